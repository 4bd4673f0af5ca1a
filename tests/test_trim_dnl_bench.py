# Trim DAC step bench tests

import math

import pytest
from benches import (CASES, ROOT, cell_configuration, deck_lines, parameter_line, run_bench, specification_corners,
                     table_ports)

DECK = "trim_dnl.sp"
VDD = 1.8
DIODE_CURRENT = 26.5e-9
DIODE_UNITS = 19
UNIT_VTH = 0.5
UNIT_KP = 2e-6
NOMINAL = {f"weight_{half}{bit}": 2 ** bit for bit in range(5) for half in "ab"}
DRAINS = {f"drain_{bit}{half}": 0.62 for bit in range(5) for half in "ab"} | {"drain_ref": 0.49}
SOURCES = {"rise_dac": 45e-6, "rise_ref": 40e-6}


def run_deck(tmp_path, parameters, edit=None):
    """Run the bench deck with the cell and the kit's nfet replaced by synthetic ones."""
    values = {"vdd": VDD, "unit_vth": UNIT_VTH, "unit_kp": UNIT_KP} | NOMINAL | DRAINS | SOURCES | parameters
    head = [parameter_line(values), f".include {CASES / 'synthetic_trim.spice'}"]
    return run_bench(tmp_path, DECK, head, f"with {parameters}", edit)


def currents(weights, code):
    """Half-units on fold_n and fold_p at a code, steered as the table's logic steers them."""
    negative = code < 0
    fold_n = fold_p = 0.0
    for bit in range(5):
        on = bool(abs(code) >> bit & 1)
        a, b = weights[f"weight_a{bit}"], weights[f"weight_b{bit}"]
        fold_p += a if on and negative else 0
        fold_n += a if not (on and negative) else 0
        fold_n += b if on and not negative else 0
        fold_p += b if not (on and not negative) else 0
    return fold_n, fold_p


def expected(parameters):
    """Figures of the bench on the synthetic cell, worked from its weights and voltages."""
    values = NOMINAL | DRAINS | SOURCES | parameters
    half = DIODE_CURRENT / DIODE_UNITS
    difference = [half * (n - p) for n, p in (currents(values, code) for code in range(-31, 32))]
    lsb = (difference[-1] - difference[0]) / 62
    steps = [(high - low) / lsb for low, high in zip(difference, difference[1:])]
    dnl = [abs(step - 1) for step in steps]
    worst = max(dnl)
    gate = UNIT_VTH + math.sqrt(half / (UNIT_KP / 2 * 2 / 5))
    drains = [values[f"drain_{bit}{half_name}"] for bit in range(5) for half_name in "ab"]
    unit_vds = min(drains) - values["rise_dac"]
    ref_vds = values["drain_ref"] - values["rise_ref"]
    return {
        "dnl_max_lsb": worst,
        "step_max_lsb": max(steps),
        "step_min_lsb": min(steps),
        "worst_step_codes": [code for code, error in zip(range(-31, 31), dnl) if error > worst - 1e-6],
        "lsb_na": lsb * 1e9,
        "total_spread_lsb": 0.0,
        "ref_na": 59 * half * 1e9,
        "unit_vds_min_v": unit_vds,
        "unit_vdsat_max_v": gate - values["rise_dac"] - UNIT_VTH,
        "unit_margin_v": unit_vds - (gate - values["rise_dac"] - UNIT_VTH),
        "ref_unit_vds_min_v": ref_vds,
        "ref_unit_margin_v": ref_vds - (gate - values["rise_ref"] - UNIT_VTH),
        "cascode_vds_min_v": VDD - 0.35 - max(drains),
        "source_rise_uv": max(values["rise_dac"], values["rise_ref"]) * 1e6,
    }


def check(figures, want):
    print(f"expected {want}")
    for name in ("dnl_max_lsb", "step_max_lsb", "step_min_lsb", "total_spread_lsb"):
        assert figures[name] == pytest.approx(want[name], abs=1e-4), name
    assert figures["worst_step_code"] in want["worst_step_codes"]
    # gmin across the nineteen diode units takes about 10 pA of the 26.5 nA
    for name in ("lsb_na", "ref_na"):
        assert figures[name] == pytest.approx(want[name], rel=1e-3), name
    assert figures["source_rise_uv"] == pytest.approx(want["source_rise_uv"], rel=1e-4)
    for name in ("unit_vds_min_v", "ref_unit_vds_min_v", "cascode_vds_min_v"):
        assert figures[name] == pytest.approx(want[name], abs=1e-6), name

    # the same 10 pA leaves the gate line about 12 uV low
    for name in ("unit_vdsat_max_v", "unit_margin_v", "ref_unit_margin_v"):
        assert figures[name] == pytest.approx(want[name], abs=5e-5), name


# Figures on known weights

def test_nominal_weights_give_equal_steps(tmp_path):
    done, figures = run_deck(tmp_path, {})
    assert done.returncode == 0, done.stdout[-2000:]
    check(figures, expected({}))

    # one LSB is two half-units of 26.5 nA / 19
    assert figures["lsb_na"] == pytest.approx(2 * 26.5 / 19, rel=1e-3)
    assert figures["dnl_max_lsb"] < 1e-4


@pytest.mark.parametrize("weights", [
    {"weight_b4": 16.8},
    {"weight_a4": 16.8},
    {"weight_b4": 15.2},
    {"weight_b4": 16.4, "weight_a3": 7.5},
    {"weight_b4": 16.3, "weight_a3": 8.6},
    {"weight_a0": 1.3, "weight_b1": 1.8},
], ids=["b4_heavy", "a4_heavy", "b4_light", "b4_over_a3", "a3_over_b4", "low_bits"])
def test_planted_weights(tmp_path, weights):
    done, figures = run_deck(tmp_path, weights)
    assert done.returncode == 0, done.stdout[-2000:]
    check(figures, expected(weights))


def test_heavy_b4_is_worst_at_the_positive_carry(tmp_path):
    # Half B of bit 4 enters only at +16, so the step from +15 carries all of its excess.
    done, figures = run_deck(tmp_path, {"weight_b4": 16.8})
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["worst_step_code"] == 15
    assert figures["step_max_lsb"] > 1.3
    assert figures["dnl_max_lsb"] == pytest.approx(figures["step_max_lsb"] - 1, abs=1e-6)


@pytest.mark.parametrize("drains, worst_low, worst_high", [
    ({"drain_0a": 0.55, "drain_4b": 0.70}, 0.55, 0.70),
    ({"drain_0a": 0.70, "drain_4b": 0.55}, 0.55, 0.70),
    ({"drain_2b": 0.57, "drain_3a": 0.66}, 0.57, 0.66),
])
def test_operating_point_picks_the_worst_drain(tmp_path, drains, worst_low, worst_high):
    done, figures = run_deck(tmp_path, drains)
    assert done.returncode == 0, done.stdout[-2000:]
    check(figures, expected(drains))
    assert figures["unit_vds_min_v"] == pytest.approx(worst_low - SOURCES["rise_dac"], abs=1e-6)
    assert figures["cascode_vds_min_v"] == pytest.approx(VDD - 0.35 - worst_high, abs=1e-6)


@pytest.mark.parametrize("rises", [{"rise_dac": 60e-6, "rise_ref": 20e-6}, {"rise_dac": 20e-6, "rise_ref": 60e-6}])
def test_source_rise_is_the_higher_source(tmp_path, rises):
    done, figures = run_deck(tmp_path, rises)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["source_rise_uv"] == pytest.approx(60, rel=1e-4)


# Inputs that must stop the deck

def assert_stopped(done, figures, message):
    assert done.returncode != 0
    assert message in done.stdout, done.stdout[-2000:]
    assert "dnl_max_lsb" not in figures
    assert "lsb_na" not in figures


def test_missing_dac_bias_fails(tmp_path):
    done, figures = run_deck(tmp_path, {}, edit=("idac vdd vbn_dac 26.5n", "idac vdd vbn_dac 0"))
    assert_stopped(done, figures, "Error: trim_dnl: the differential current does not rise from code -31 to +31")


def test_swapped_sign_fails(tmp_path):
    done, figures = run_deck(tmp_path, {}, edit=("v(code) < -0.5 ?", "v(code) > 0.5 ?"))
    assert_stopped(done, figures, "Error: trim_dnl: the differential current does not rise from code -31 to +31")


def test_swapped_outputs_fail(tmp_path):
    done, figures = run_deck(tmp_path, {}, edit=("xtrim vdd 0 fold_n fold_p ref", "xtrim vdd 0 fold_p fold_n ref"))
    assert_stopped(done, figures, "Error: trim_dnl: the differential current does not rise from code -31 to +31")


def test_short_sweep_fails(tmp_path):
    done, figures = run_deck(tmp_path, {}, edit=("dc vcode -31 31 1", "dc vcode -31 30 1"))
    assert_stopped(done, figures, "Error: trim_dnl: the code sweep has 62 points, not the 63 codes from -31 to +31")


def test_shifted_sweep_fails(tmp_path):
    done, figures = run_deck(tmp_path, {}, edit=("dc vcode -31 31 1", "dc vcode -30 32 1"))
    assert_stopped(done, figures, "Error: trim_dnl: the code sweep does not run from -31 to +31")


# Deck and configuration

def test_deck_instantiates_its_cell_alone():
    lines = deck_lines(DECK, "kahto_trim")
    instances = [line for line in lines if line.lower().startswith("x")]
    cells = [line for line in instances if "sky130_fd_pr__" not in line]
    assert cells == ["xtrim vdd 0 fold_n fold_p ref trim_sign trim4 trim3 trim2 trim1 trim0 vbn_dac vbn_casc pd_b "
                     "kahto_trim"]
    assert len(table_ports("kahto_trim")) == len(cells[0].split()) - 2

    # nineteen diode units, each its own instance so that each takes its own mismatch draw
    diode = [line for line in instances if line.startswith("xdac_")]
    assert len(diode) == DIODE_UNITS
    assert all(" m=" not in line for line in instances)


def test_configuration():
    configuration = cell_configuration("kahto_trim")
    assert [entry["name"] for entry in configuration["cell"]] == ["kahto_trim"]
    assert configuration["cell"][0]["schematic"] == "build/kahto_trim.spice"
    assert configuration["cell"][0]["layout"] == "build/layout/kahto_trim.gds"
    assert [entry["name"] for entry in configuration["bench"]] == ["trim_dnl"]
    (spec,) = configuration["spec"]
    assert (spec["name"], spec["figure"], spec["cell"], spec["samples"], spec["max"]) == \
        ("trim_dnl", "trim_dnl.dnl_max_lsb", "kahto_trim", 30, 1.0)
    assert "statistic" not in spec
    assert spec["corners"] == specification_corners()
    (fault,) = configuration["fault"]
    assert fault["fails"] == "lvs"
    assert (ROOT / fault["patch"]).read_text().startswith("Deliberate test bug:")
