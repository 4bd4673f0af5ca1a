# KAHTO

KAHTO is a trimmed, microwatt, fully differential folded-cascode OTA hard macro
for the SkyWater SKY130 process at 1.8 V. It is the offset-cancellation
integrator of an optical receiver, where a slow loop around the limiting
amplifier nulls the DC offset on a few microamps. An NMOS input pair in weak
inversion folds into cascode branches. A differential difference amplifier
(DDA) compares both outputs with the 0.9 V reference. Its reference halves
draw from a fold node fed by a fixed source, and the rest of that source flows
through an lvt cascode into the diode M10, which drives the NMOS sinks with a
ratio K near 1.6. The output common mode is therefore set by matching rather
than by process, and the common-mode loop stays faster than the differential
one at the ends of the usable range. A 6-bit sign-magnitude current DAC steers
a constant sink current between the two folding nodes, so a production trim
nulls the input offset to well under 0.4 mV without moving the output common
mode.

```
  iref --> [kahto_bias] -- vbn, vbp, vbn_casc, vbp_casc, vbn_dac --> all blocks

  inp, inn --> [kahto_pair] -- fold_n, fold_p --> [kahto_fold] --+--> outn, outp
                    | tail                           ^     ^      |
  trim_sign,   --> [kahto_trim] -- steers between ---+     | cmfb |
  trim4..trim0        |            fold_n and fold_p       |      |
                      +-- fixed sink on ref --------> [kahto_cmfb]|
                                    Ib -> ref -> M11 -> M10 ^ sense, ref, tail1, tail2
  vcm ----------------------------> [kahto_cmfb_quad] <-+-- outp, outn
```

## Results

All figures below come from one run of `.ci/run` on a clean clone, which
runs `signoff run signoff/kahto.toml` (`make test`) on the schematic netlists
with estimated wire loads. No block is drawn yet, so nothing here is from an
extracted layout. Unsampled rows are judged at all five corners: tt (tt,
27 C, 1.8 V), ss_cold (ss, 0 C, 1.62 V, high passives), ff_hot (ff, 70 C,
1.98 V, low passives), fs_low_hot (fs, 70 C, 1.62 V, low passives) and
sf_low_cold (sf, 0 C, 1.62 V, high passives). Sampled rows use 30 fixed-seed
mismatch samples at tt, ss_cold and ff_hot, and the trim bench sweeps 1.62,
1.8 and 1.98 V at 0, 27 and 70 C itself.

| Figure | Limit | Worst | Where | View |
|---|---|---|---|---|
| DC gain | at least 80 dB | 84.0 dB | sf_low_cold | schematic |
| Unity-gain frequency, 1 pF per output | at least 0.8 MHz | 0.96 MHz | fs_low_hot | schematic |
| Phase margin | at least 60 deg | 73.7 deg | fs_low_hot | schematic |
| Common-mode over differential loop speed | at least 1.0 | 1.55 | ss_cold | schematic |
| Common-mode phase margin | at least 50 deg | 54.8 deg | ss_cold | schematic |
| Loop speed at Vod = +-0.1 V | at least 1.0 | 1.07 | sf_low_cold | schematic |
| Common-mode phase margin at Vod = +-0.1 V | at least 50 deg | 64.6 deg | fs_low_hot | schematic |
| Start-up from the low rail | at most 20 us | 1.9 us | fs_low_hot | schematic |
| Start-up from the high rail | at most 20 us | 6.3 us | ff_hot | schematic |
| Integrator start-up, reset closed, from either rail | at most 20 us | 6.0 us | ff_hot | schematic |
| Power-up from a supply ramp, common mode within 1 mV | at most 100 us | 78 us | fs_low_hot | schematic |
| Offset after trim, 27 C, 1.8 V | at most 0.4 mV | 0.17 mV | ss_cold, sample 6 | schematic |
| Offset over supply and temperature | at most 1.5 mV | 0.69 mV | tt, sample 2 | schematic |
| Output common-mode error | at most 10 mV | 4.9 mV | ff_hot, sample 15 | schematic |
| Output common-mode error at Vod = +-0.1 V | at most 10 mV | 7.8 mV | ff_hot, sample 15 | schematic |
| Output common-mode error without mismatch, codes -31, 0, +31 | at most 2 mV | 0.35 mV | ff_hot | schematic |
| Output common-mode error, sigma | at most 2.5 mV | 1.87 mV | ff_hot | schematic |
| Output common-mode error, mean | reported | -0.06 to 0.18 mV | tt, ss_cold, ff_hot | schematic |
| Untrimmed offset, sigma | reported | 2.78 to 2.98 mV | tt, ss_cold, ff_hot | schematic |
| Trim range | at least 10 mV | 10.40 mV | sf_low_cold | schematic |
| Trim step | at most 0.35 mV | 0.340 mV | ss_cold | schematic |
| Trim range on samples (reported) | at least 10 mV | 10.04 mV | tt, sample 5 | schematic |
| Trim step on samples (reported) | at most 0.35 mV | **0.466 mV (missed)** | tt, sample 20 | schematic |
| Worst saturation margin (M1 to M5, M9, Ib, M11) | at least 0.1 V | 0.149 V | sf_low_cold | schematic |
| Supply current with the reference | at most 8 uA | 6.99 uA | tt | schematic |
| Integrator ramp error | at most 2% | 0.75% / 1.02% | tt / fs_low_hot | schematic |
| Input noise at 100 kHz (stretch) | at most 150 nV/rtHz | **184.1 nV/rtHz (missed)** | fs_low_hot | schematic |
| Model against transistors | at most 10% | not built | | |

The sampled trim step is a report beside the locked trim rows, which judge
the DAC without mismatch, and it gates nothing. The missed stretch rows and
every part not built yet are listed in `signoff/pending`, which CI prints. The
reasons and the attempts are in `doc/design_notes.rst`, and the findings of
the plan reviews in `doc/design_review.rst`. The crossings of the ranges
(`make crossings`, `doc/crossings.rst`) and the noise of each device group
(`make noise-breakdown`, `doc/noise_breakdown.rst`) are runs outside CI.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground and substrate |
| inp, inn | input | differential input, common mode 0.9 V |
| outp, outn | output | differential output, common mode held at vcm |
| vcm | input | 0.9 V common-mode reference, gate load only |
| iref | input | 1 uA reference current sunk into the macro from a source on vdd |
| trim_sign | input | 0 steers the set bits to fold_n (positive shift), 1 to fold_p |
| trim4 .. trim0 | input | trim magnitude, binary, CMOS levels of vdd |

Code c = m for trim_sign = 0 and c = -m for trim_sign = 1 shifts the
input-referred offset by about c times 0.34 mV.

## Using the macro

- The usable differential output range is +-0.1 V. The DDA runs in weak
  inversion, so the common-mode loop loses speed beyond it (see the design
  review, item C1).
- In the integrator, keep the reset switches across the feedback capacitors
  closed for at least 100 us after the supply and the 1 uA reference are
  applied. The trim reference charges its unit gates with about 27 nA and
  needs up to 82 us to settle within 1% after a supply ramp (`power_up` at
  five corners, schematic). With reset closed the macro starts from either
  rail within a few microseconds once the bias has settled.
- The trim code is found at 27 C and 1.8 V by `scripts/trim.py`, which works
  as a production tester would (bisection on operating points in unity-gain
  feedback).

## Building and testing

The project needs xschem, ngspice (with its shared library), Magic, Python 3 and the
SKY130 PDK under `$PDK_ROOT`, as well as `signoff`, the sign-off command of
this machine, which judges every row against the locked limits. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the six leaf cells into `build/` and runs the integrator bench at tt with `signoff sim` |
| `make layout` | draws the pair and the quad with Magic into `build/layout/` and their pictures into `doc/` |
| `make test` | builds the netlists and the layouts, runs the pytest cases in `tests/`, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs every short bench once at each of the five crossings and writes the crossings page in `doc/` |
| `make noise-breakdown` | lists the input-referred noise of each device group at tt and ff_hot on the noise breakdown page in `doc/` |
| `make trim-statistics` | trims 2,000 samples of the Verilog-A model, drawn from transistor trim runs, and writes the trim statistics page in `doc/` |

The last two are reports outside CI. Their crossing corners and the noise
breakdown bench are defined in `reports/kahto.toml`, which includes
`signoff/kahto.toml`, so CI never signs them off. Both exit non-zero when a
run fails. Give `CROSSINGS_RUNS=` or `NOISE_RUNS=` to keep the runs outside
`build/`.

`make trim-statistics` is outside CI as well. It runs the trim bench on 30
mismatch samples at tt and without mismatch at the nine supply and
temperature points, fits the offset, LSB and drift parameters of the model
to them, and trims the model on samples drawn from those distributions. Give
`STATISTICS_SAMPLES=` and `STATISTICS_SEED=` to change the count and the
seed, and `STATISTICS_JOBS=` to set the cores of `signoff sim`. It exits
non-zero when a run or a sample fails to simulate, and lists every failed
sample on the page.

`.ci/run` installs the Python packages it needs (pytest, and klayout for
the layout pictures), prints the pending list and runs `make test` from a
clean build.

## Layout of the pair and the quad

The input pair and the DDA quad are drawn, because their matching sets the
offset and the common-mode error. `layout/kahto_pair.tcl` and
`layout/kahto_cmfb_quad.tcl` place the kit's nfet generator (W 10, L 3.2) in
one row each, ABBA and ABCDDCBA, with a dummy of the same size at each end.
The second half of each row mirrors the first, and each half turns its
source outward. Gates are contacted on top and strapped to metal2 buses
above the row, sources and drains to metal2 buses below it, and a p+ ring
with taps on li and metal1 carries vss. `layout/row.tcl` holds the row
procedure that both scripts call. `make layout` runs Magic in batch, writes
the GDS into `build/layout/` and draws the pictures below with
`scripts/layout_png.py`.

![kahto_pair layout](doc/kahto_pair_layout.png)

![kahto_cmfb_quad layout](doc/kahto_cmfb_quad_layout.png)

Every bench of `signoff/kahto.toml` simulates the capacitance-only netlists
that `signoff` extracts from these two cells, and the other four cells as
schematics. Each drawn cell also has a configuration of its own, which runs
DRC (Magic and KLayout), LVS, the extraction and one row on the cell alone.

| Configuration | Bench | Row |
|---|---|---|
| `signoff/kahto_pair.toml` | `pair_offset`: 700 nA from an ideal source into the tail, both drains at vdd less 0.35 V, inputs about 0.9 V | `pair_offset_sigma`, sigma of the differential input at which the drain currents are equal, at most 0.75 mV |
| `signoff/kahto_cmfb_quad.toml` | `quad_balance`: 700 nA into each tail, sense and ref at vdd less 0.38 V, vcm at 0.9 V, outp and outn together | `quad_offset_sigma`, sigma of the output common mode less vcm at which the sense and ref currents are equal, at most 0.75 mV |

Both rows take 30 mismatch samples at each of the five corners, which the two
configurations include from `signoff/kahto_cells.corners.toml` (`make test`
does not run that file as a configuration). On the extracted cells the pair
gives 0.64 mV and the quad 0.36 mV at every corner. The benches also print
each side's gm (about 8.5 uA/V at tt), and the quad bench prints the largest
deviation of a half's gm from the mean of the four. The pair's configuration
also plants a layout fault, a finger of M1a strapped to fold_p, which LVS
must catch.

| Cell | Area | Wiring capacitance |
|---|---|---|
| kahto_pair | 565 um2 | 26.8 fF |
| kahto_cmfb_quad | 989 um2 | 63.4 fF |

Extraction renumbers the devices inside a drawn cell, so the ac bench reads
the saturation margins of M1a, M1b and M9a to M9d from replicas at the top
level. Each is a device of the same size whose gate, drain and bulk are held
at the real device's V_GS, V_DS and V_BS by ideal sources, with its source at
ground, so it loads no node of the macro.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, typed out by `cells/table_to_schematic.py` from the device tables in `cells/tables/` (the tables carry the reason for each size and are hand-written, except `kahto_trim.tbl`, which `cells/trim_table.py` generates) |
| `src/` | the hand-written top level `kahto_ota.spice` |
| `layout/` | Magic Tcl scripts of the drawn pair and quad |
| `benches/` | ngspice decks of the sign-off benches |
| `scripts/` | the trim tester, the two report scripts and the layout pictures |
| `reports/` | the configuration of the reports outside CI |
| `signoff/` | sign-off configurations of the macro and of the pair and quad, their shared corners, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, the generated crossings and noise breakdown pages, and the layout pictures that `make layout` draws |
