# DDA amplifier bench tests

import math

import pytest
from benches import (CASES, bisect, cell_configuration, deck_lines, parameter_line, run_bench, specification_corners,
                     table_ports)

DECK = "dda_offset.sp"
VDD = 1.8
VCM = 0.9
TRIM = 83e-9
REPLICA = 273.5e-9
RATIO_M10 = 0.5 / 4.04 / 0.4
DDA = {"slope": 0.04, "i0_n": 100e-9, "i0_p": 190e-9, "rsheet": 1000,
       "vth_bench_n": 0.5, "vth_bench_p": 0.8, "vth_casc": 0.45,
       "vth_ib": 0.8, "vth_is": 0.8, "vth_tail1": 0.5, "vth_tail2": 0.5, "vth_m10_1": 0.5, "vth_m10_2": 0.5,
       "units_ib": 7, "units_is": 5, "units_tail1": 7, "units_tail2": 7}


def run_deck(tmp_path, parameters, cell_file="synthetic_cmfb.spice", edit=None):
    """Run the bench deck on a synthetic cell and synthetic kit devices."""
    # Start the nodes near their levels, because Newton runs away on the bare exponentials from
    # zero, and tighten reltol, at whose default these stop up to 0.1% off in current.
    head = [f".param vdd={VDD:g}", parameter_line(parameters), f".include {CASES / cell_file}",
            f".include {CASES / 'synthetic_dda_kit.spice'}",
            ".nodeset v(tail1)=0.34 v(tail2)=0.34 v(quad_tail1)=0.34 v(quad_tail2)=0.34 v(ref)=1.4 v(sense)=1.4",
            ".option reltol=1e-6"]
    return run_bench(tmp_path, DECK, head, f"on {cell_file} with {parameters}", edit)


def expected(parameters):
    """Figures of the deck, worked from the bench diodes, the replica and the synthetic cell."""
    slope = parameters["slope"]
    resistor = 527 * parameters["rsheet"]

    # the bench diodes set vbn and vbp at their unit currents, and each group copies its own share
    vbn = parameters["vth_bench_n"] + slope * math.log(100e-9 / parameters["i0_n"])
    source_gate = parameters["vth_bench_p"] + slope * math.log(190e-9 / parameters["i0_p"])
    tails = [parameters[f"units_{tail}"] * parameters["i0_n"]
             * math.exp((vbn - parameters[f"vth_{tail}"]) / slope) for tail in ("tail1", "tail2")]
    fold = parameters["units_ib"] * parameters["i0_p"] * math.exp((source_gate - parameters["vth_ib"]) / slope)

    # the replica sets the cmfb level, and each diode half takes what its own threshold allows there
    level = (parameters["vth_bench_n"] + slope * math.log(REPLICA / (parameters["i0_n"] * RATIO_M10))
             + REPLICA * resistor)

    def half_current(threshold):
        def excess(current):
            return current - parameters["i0_n"] * RATIO_M10 * math.exp((level - current * resistor - threshold) / slope)
        return bisect(excess, 0, 2e-6)

    diode = half_current(parameters["vth_m10_1"]) + half_current(parameters["vth_m10_2"])

    # the quad halves split each tail by the output common mode against vcm
    target = fold - TRIM - diode
    offset = slope * math.log(sum(tails) / target - 1)
    return {"dda_offset_mv": offset * 1e3, "dda_ref_error_na": (fold - sum(tails) / 2 - TRIM - diode) * 1e9,
            "quad_slope_ua_per_v": sum(tails) / (4 * slope) * 1e6, "tail1_na": tails[0] * 1e9,
            "tail2_na": tails[1] * 1e9, "cmfb_v": level}


@pytest.mark.parametrize("shifts", [
    {},
    {"vth_ib": 0.799},
    {"vth_ib": 0.8008},
    {"vth_tail1": 0.4985, "vth_tail2": 0.5005},
    {"vth_tail1": 0.5005, "vth_tail2": 0.4985},
    {"vth_m10_1": 0.502, "vth_m10_2": 0.4995},
    {"vth_m10_1": 0.4995, "vth_m10_2": 0.502},
    {"vth_ib": 0.7995, "vth_tail2": 0.501, "vth_m10_1": 0.501, "vth_is": 0.79},
])
def test_offset_on_synthetic_cell(tmp_path, shifts):
    parameters = DDA | shifts
    done, figures = run_deck(tmp_path, parameters)
    assert done.returncode == 0, done.stdout[-2000:]
    want = expected(parameters)
    print(f"expected {want}")
    assert figures["dda_offset_mv"] == pytest.approx(want["dda_offset_mv"], abs=0.002)
    assert figures["dda_ref_error_na"] == pytest.approx(want["dda_ref_error_na"], abs=0.02)
    for name in ("quad_slope_ua_per_v", "tail1_na", "tail2_na"):
        assert figures[name] == pytest.approx(want[name], rel=1e-3), name
    assert figures["cmfb_v"] == pytest.approx(want["cmfb_v"], abs=1e-5)


def test_fold_source_one_percent_high_moves_the_common_mode_down(tmp_path):
    # 0.4 mV at 40 mV per e-fold adds 1% of 1.33 uA to ref, which the quad's 8.75 uA/V near balance
    # answers with about -1.53 mV.
    done, figures = run_deck(tmp_path, DDA | {"vth_ib": 0.7996})
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["dda_ref_error_na"] == pytest.approx(1330 * (math.exp(0.01) - 1), abs=0.02)
    assert figures["dda_offset_mv"] == pytest.approx(-1.53, abs=0.01)


def test_tail_order_does_not_matter(tmp_path):
    # Only the sum of the tails reaches ref, so swapping the two tails leaves the offset.
    done, first = run_deck(tmp_path, DDA | {"vth_tail1": 0.499, "vth_tail2": 0.5015})
    assert done.returncode == 0, done.stdout[-2000:]
    done, second = run_deck(tmp_path, DDA | {"vth_tail1": 0.5015, "vth_tail2": 0.499})
    assert done.returncode == 0, done.stdout[-2000:]
    assert first["dda_offset_mv"] == pytest.approx(second["dda_offset_mv"], abs=0.002)
    assert first["tail1_na"] == pytest.approx(second["tail2_na"], rel=1e-4)


def test_missing_fold_unit_fails(tmp_path):
    # One fold source unit short is 190 nA, about 21 mV of common mode, outside the sweep.
    done, figures = run_deck(tmp_path, DDA | {"units_ib": 6})
    assert done.returncode != 0
    assert "Error: dda_offset: cmfb does not reach the replica level within +-10 mV of output common mode" \
        in done.stdout
    assert "dda_offset_mv" not in figures


@pytest.mark.parametrize("missing", [{"units_tail1": 6}, {"units_tail2": 6}])
def test_tail_without_seven_units_fails(tmp_path, missing):
    done, figures = run_deck(tmp_path, DDA | missing)
    assert done.returncode != 0
    assert "Error: dda_offset: a tail current is not seven times the 100 nA bias unit" in done.stdout
    assert "dda_offset_mv" not in figures


def test_sweep_that_misses_the_reference_fails(tmp_path):
    # The balance lies near -3.8 mV, but a sweep that stops short of vcm has no values there.
    done, figures = run_deck(tmp_path, DDA | {"vth_ib": 0.799},
                             edit=("dc vout 0.89 0.91 0.05m", "dc vout 0.89 0.899 0.05m"))
    assert done.returncode != 0
    assert "Error: dda_offset: a value at the reference common mode was not measured" in done.stdout
    assert "dda_offset_mv" not in figures


def test_cell_under_another_name_fails(tmp_path):
    done, figures = run_deck(tmp_path, DDA, cell_file="misnamed_cmfb.spice")
    assert done.returncode != 0
    assert "dda_offset_mv" not in figures


def test_deck_instantiates_the_cell_alone():
    lines = deck_lines(DECK, "kahto_cmfb")
    cells = [line.split() for line in lines if line.lower().startswith("x") and line.split()[-1] == "kahto_cmfb"]
    assert len(cells) == 1
    assert len(table_ports("kahto_cmfb")) == len(cells[0]) - 2


def test_cmfb_configuration():
    configuration = cell_configuration("kahto_cmfb")
    assert [(entry["name"], entry["schematic"], entry["layout"]) for entry in configuration["cell"]] == \
        [("kahto_cmfb", "build/kahto_cmfb.spice", "build/layout/kahto_cmfb.gds")]
    assert [entry["name"] for entry in configuration["bench"]] == ["dda_offset"]
    (spec,) = configuration["spec"]
    assert (spec["name"], spec["figure"], spec["cell"], spec["samples"], spec["statistic"], spec["max"]) == \
        ("dda_offset_sigma", "dda_offset.dda_offset_mv", "kahto_cmfb", 30, "sigma", 1.38)
    assert spec["corners"] == specification_corners()
