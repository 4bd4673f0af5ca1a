# KAHTO build

CELLS := kahto_pair kahto_fold kahto_cmfb_quad kahto_cmfb kahto_bias kahto_trim
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := kahto_pair kahto_cmfb_quad kahto_fold kahto_cmfb kahto_bias kahto_trim
MODEL := build/kahto_ota.osdi
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CROSSINGS_RUNS ?= build/crossings
CROSSINGS_JOBS ?= 2
NOISE_RUNS ?= build/noise_breakdown
DATASHEET_RUNS ?= build/datasheet/runs
STATISTICS_SAMPLES ?= 2000
STATISTICS_SEED ?= 1
STATISTICS_JOBS ?= 0
STATISTICS_FLAGS ?=

.PHONY: all cells schematics layout model test clean crossings noise-breakdown datasheet datasheet-table \
	trim-statistics
.SECONDARY:

# netlist the cells, draw the pair and quad, compile the model and run the integrator at tt
all: cells layout model
	signoff sim signoff/kahto.toml integrator --corner tt

cells: $(NETLISTS) build/kahto_bias_vbp_split.spice

model: $(MODEL)

# type out the schematics from their device tables
schematics: $(CELLS:%=cells/%.sch)

cells/%.sch: cells/tables/%.tbl cells/table_to_schematic.py
	$(PYTHON) cells/table_to_schematic.py $< $@

# the trim DAC table is generated
cells/tables/kahto_trim.tbl: cells/trim_table.py
	$(PYTHON) cells/trim_table.py $@

# netlist one cell; xschem needs its user folder even with an empty HOME
build/%.spice: cells/%.sch
	@mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $< > build/$*.xschem.log 2>&1
	@grep -q "^.subckt $* " $@ || { echo "xschem wrote no subcircuit $*"; cat build/$*.xschem.log; exit 1; }

# extracted kahto_bias with the vbp node split for the loop probe of benches/vbp_loop.sp
build/kahto_bias_vbp_split.spice: build/extracted/kahto_bias.spice scripts/split_vbp.py
	$(PYTHON) scripts/split_vbp.py $< $@

build/extracted/kahto_bias.spice: build/layout/kahto_bias.gds build/kahto_bias.spice signoff/kahto_bias.toml
	signoff extract signoff/kahto_bias.toml kahto_bias

# compile the Verilog-A model for ngspice
build/%.osdi: src/%.va
	@mkdir -p build
	openvaf $< -o $@

# draw the matched rows with Magic; each cell gets its own folder for the generated devices, emptied
# first because Magic would load and paint over a cell left from the previous run
layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=doc/%_layout.png)

build/layout/%.gds: layout/%.tcl layout/row.tcl
	@rm -rf build/layout/$*
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1
	@grep -q "Generating output for cell $*" build/layout/$*/magic.log || { echo "Magic wrote no GDS for $*"; cat build/layout/$*/magic.log; exit 1; }
	@! grep -n "^Error\|error while" build/layout/$*/magic.log
	mv build/layout/$*/$*.gds $@

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@

# own tests, then every sign-off configuration side by side, each printed whole when all have ended
test: cells layout model
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# short benches once at each crossing, outside CI
crossings: cells
	$(PYTHON) scripts/crossings.py --runs $(CROSSINGS_RUNS) --jobs $(CROSSINGS_JOBS)

# input-referred noise of each device group at tt and ff_hot
noise-breakdown: cells layout
	$(PYTHON) scripts/noise_breakdown.py --runs $(NOISE_RUNS)

# electrical table of the datasheet from the last sign-off run of make test
datasheet-table:
	$(PYTHON) scripts/datasheet_table.py build/signoff/kahto doc/datasheet.rst

# datasheet plots from copies of the benches, outside CI
datasheet: cells layout
	$(PYTHON) scripts/datasheet_plots.py --runs $(DATASHEET_RUNS)

# trim yield on model samples drawn from the transistor trim runs
trim-statistics: cells layout $(MODEL)
	$(PYTHON) scripts/trim_statistics.py --samples $(STATISTICS_SAMPLES) --seed $(STATISTICS_SEED) \
		--jobs $(STATISTICS_JOBS) $(STATISTICS_FLAGS)

clean:
	rm -rf build
