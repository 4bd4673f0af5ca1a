# Cell bench tests

import math
import re
import subprocess

import pytest
from benches import (CASES, ROOT, bisect, cell_configuration, corners, deck_lines, parameter_line, run_bench,
                     specification_corners, table_ports)

TAIL = 700e-9
I0 = 350e-9
COMMON = 0.9
PAIR = {"vth_n": 0.56, "vth_p": 0.56, "slope_n": 0.040, "slope_p": 0.042}
QUAD = {"vth_a": 0.56, "vth_b": 0.56, "vth_c": 0.56, "vth_d": 0.56,
        "slope_a": 0.040, "slope_b": 0.041, "slope_c": 0.043, "slope_d": 0.039}


def current(gate, source, vth, slope):
    return I0 * math.exp((gate - source - vth) / slope)


def tail_voltage(*devices):
    """Tail node voltage at which the devices, (gate, vth, slope) each, share the tail current."""
    return bisect(lambda tail: TAIL - sum(current(gate, tail, vth, slope) for gate, vth, slope in devices), -1, 2)


def run_deck(tmp_path, deck_name, cell_file, parameters, edit=None):
    """Run a bench deck with its cell replaced by a synthetic one."""
    # Start the tails near their level, because Newton runs away on the bare exponentials from zero,
    # and tighten reltol, at whose default these stop up to 0.1% off in current.
    tails = ["tail"] if cell_file == "synthetic_pair.spice" else ["tail1", "tail2"]
    head = [".param vdd=1.8", f".param i0={I0:g}", parameter_line(parameters), f".include {CASES / cell_file}",
            ".nodeset " + " ".join(f"v({tail})=0.34" for tail in tails), ".option reltol=1e-6"]
    return run_bench(tmp_path, deck_name, head, f"on {cell_file} with {parameters}", edit)


# Input pair

def pair_expected(parameters):
    """Figures of benches/pair_offset.sp on the synthetic pair, worked from its two devices."""
    n = (COMMON, parameters["vth_n"], parameters["slope_n"])
    p = (COMMON, parameters["vth_p"], parameters["slope_p"])
    tail = tail_voltage(n, p)
    id_n = current(COMMON, tail, *n[1:])
    id_p = current(COMMON, tail, *p[1:])
    gm_n = id_n / parameters["slope_n"]
    gm_p = id_p / parameters["slope_p"]

    # equal currents put each side at the V_GS that carries half the tail
    gate_source_n = parameters["vth_n"] + parameters["slope_n"] * math.log(TAIL / 2 / I0)
    gate_source_p = parameters["vth_p"] + parameters["slope_p"] * math.log(TAIL / 2 / I0)
    return {"pair_offset_mv": (gate_source_n - gate_source_p) * 1e3, "id_fold_n_na": id_n * 1e9,
            "id_fold_p_na": id_p * 1e9, "gm_fold_n_ua_per_v": gm_n * 1e6, "gm_fold_p_ua_per_v": gm_p * 1e6,
            "pair_gm_ua_per_v": 2 * gm_n * gm_p / (gm_n + gm_p) * 1e6, "tail_v": tail}


@pytest.mark.parametrize("vth_n, vth_p", [(0.563, 0.560), (0.560, 0.563), (0.5605, 0.560)])
def test_pair_offset_on_synthetic_pair(tmp_path, vth_n, vth_p):
    parameters = PAIR | {"vth_n": vth_n, "vth_p": vth_p}
    done, figures = run_deck(tmp_path, "pair_offset.sp", "synthetic_pair.spice", parameters)
    assert done.returncode == 0, done.stdout[-2000:]
    expected = pair_expected(parameters)
    print(f"expected {expected}")
    assert figures["pair_offset_mv"] == pytest.approx(expected["pair_offset_mv"], abs=0.002)
    for name in ("id_fold_n_na", "id_fold_p_na", "gm_fold_n_ua_per_v", "gm_fold_p_ua_per_v", "pair_gm_ua_per_v"):
        assert figures[name] == pytest.approx(expected[name], rel=1e-3), name
    assert figures["tail_v"] == pytest.approx(expected["tail_v"], abs=1e-4)


def test_pair_without_crossing_fails(tmp_path):
    parameters = PAIR | {"vth_n": 0.60}
    done, figures = run_deck(tmp_path, "pair_offset.sp", "synthetic_pair.spice", parameters)
    assert done.returncode != 0
    assert "Error: pair_offset: the drain currents do not cross within +-30 mV" in done.stdout
    assert "pair_offset_mv" not in figures


def test_pair_without_zero_point_fails(tmp_path):
    # The currents cross at -5 mV, but a sweep that stops short of zero has no zero-input values.
    parameters = PAIR | {"vth_n": 0.555}
    done, figures = run_deck(tmp_path, "pair_offset.sp", "synthetic_pair.spice", parameters,
                             edit=("dc vdiff -30m 30m 0.1m", "dc vdiff -30m -1m 0.1m"))
    assert done.returncode != 0
    assert "Error: pair_offset: a value at zero input was not measured" in done.stdout
    assert "pair_offset_mv" not in figures


# DDA quad

def quad_expected(parameters):
    """Figures of benches/quad_balance.sp on the synthetic quad, worked from its four devices."""
    def halves(common):
        tail1 = tail_voltage((common, parameters["vth_a"], parameters["slope_a"]),
                             (COMMON, parameters["vth_b"], parameters["slope_b"]))
        tail2 = tail_voltage((COMMON, parameters["vth_c"], parameters["slope_c"]),
                             (common, parameters["vth_d"], parameters["slope_d"]))
        gates = {"a": (common, tail1), "b": (COMMON, tail1), "c": (COMMON, tail2), "d": (common, tail2)}
        return {half: current(gate, source, parameters[f"vth_{half}"], parameters[f"slope_{half}"])
                for half, (gate, source) in gates.items()}

    def imbalance(common):
        currents = halves(common)
        return currents["a"] + currents["d"] - currents["b"] - currents["c"]

    balance = bisect(imbalance, COMMON - 0.1, COMMON + 0.1)
    currents = halves(balance)
    gm = {half: currents[half] / parameters[f"slope_{half}"] for half in "abcd"}
    mean = sum(gm.values()) / 4
    expected = {f"gm_m9{half}_ua_per_v": value * 1e6 for half, value in gm.items()}
    expected["quad_offset_mv"] = (balance - COMMON) * 1e3
    expected["quad_gm_spread_pct"] = max(abs(value - mean) for value in gm.values()) / mean * 100
    return expected


@pytest.mark.parametrize("shifts", [
    {"vth_a": 0.562}, {"vth_b": 0.562}, {"vth_d": 0.563, "vth_c": 0.561}, {"vth_c": 0.563, "vth_a": 0.561},
])
def test_quad_balance_on_synthetic_quad(tmp_path, shifts):
    parameters = QUAD | shifts
    done, figures = run_deck(tmp_path, "quad_balance.sp", "synthetic_quad.spice", parameters)
    assert done.returncode == 0, done.stdout[-2000:]
    expected = quad_expected(parameters)
    print(f"expected {expected}")
    assert figures["quad_offset_mv"] == pytest.approx(expected["quad_offset_mv"], abs=0.002)
    for half in "abcd":
        name = f"gm_m9{half}_ua_per_v"
        assert figures[name] == pytest.approx(expected[name], rel=1e-3), name
    assert figures["quad_gm_spread_pct"] == pytest.approx(expected["quad_gm_spread_pct"], abs=0.02)
    assert figures["i_sense_na"] == pytest.approx(700, rel=1e-3)
    assert figures["i_ref_na"] == pytest.approx(700, rel=1e-3)


def test_quad_offset_is_half_the_sum_of_the_threshold_steps(tmp_path):
    # With equal slopes the balance lies at half of (vth_a - vth_b) + (vth_d - vth_c).
    parameters = QUAD | {f"slope_{half}": 0.040 for half in "abcd"} | {"vth_a": 0.563, "vth_c": 0.561}
    done, figures = run_deck(tmp_path, "quad_balance.sp", "synthetic_quad.spice", parameters)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["quad_offset_mv"] == pytest.approx(((0.563 - 0.560) + (0.560 - 0.561)) / 2 * 1e3, abs=0.002)


def test_quad_without_crossing_fails(tmp_path):
    parameters = QUAD | {"vth_a": 0.62, "vth_d": 0.62}
    done, figures = run_deck(tmp_path, "quad_balance.sp", "synthetic_quad.spice", parameters)
    assert done.returncode != 0
    assert "Error: quad_balance: the sense and ref currents do not cross within +-30 mV" in done.stdout
    assert "quad_offset_mv" not in figures
    assert "quad_gm_spread_pct" not in figures


def test_quad_with_a_dead_half_fails(tmp_path):
    # A half whose ac run reads nothing must stop the deck, not give a spread.
    done, figures = run_deck(tmp_path, "quad_balance.sp", "synthetic_quad.spice", dict(QUAD),
                             edit=("alter @voutn[acmag] = 1", "alter @voutn[acmag] = 0"))
    assert done.returncode != 0
    assert "Error: quad_balance: a half has no positive gm" in done.stdout
    assert "quad_gm_spread_pct" not in figures


# Decks and configurations

@pytest.mark.parametrize("deck, cell, instance", [
    ("pair_offset.sp", "kahto_pair", "xpair inp inn fold_n fold_p tail 0 kahto_pair"),
    ("quad_balance.sp", "kahto_cmfb_quad", "xquad outp outn vcm_gate sense ref tail1 tail2 0 kahto_cmfb_quad"),
])
def test_deck_instantiates_its_cell_alone(deck, cell, instance):
    lines = deck_lines(deck, cell)
    assert [line for line in lines if line.lower().startswith("x")] == [instance]
    assert len(table_ports(cell)) == len(instance.split()) - 2


@pytest.mark.parametrize("config, cell, bench, row, figure", [
    ("kahto_pair", "kahto_pair", "pair_offset", "pair_offset_sigma", "pair_offset.pair_offset_mv"),
    ("kahto_cmfb_quad", "kahto_cmfb_quad", "quad_balance", "quad_offset_sigma", "quad_balance.quad_offset_mv"),
])
def test_cell_configuration(config, cell, bench, row, figure):
    configuration = cell_configuration(config)
    assert [entry["name"] for entry in configuration["cell"]] == [cell]
    assert configuration["cell"][0]["schematic"] == f"build/{cell}.spice"
    assert [entry["name"] for entry in configuration["bench"]] == [bench]
    (spec,) = configuration["spec"]
    assert (spec["name"], spec["figure"], spec["samples"], spec["statistic"], spec["max"]) == \
        (row, figure, 30, "sigma", 0.75)
    assert spec["corners"] == specification_corners()


def test_cell_corners_are_the_specification_corners():
    print("comparing the cell corners with the specification's")
    assert corners("signoff/kahto_cells.corners.toml") == corners("signoff/kahto.limits.toml")


def test_make_runs_configurations_only():
    print("listing the configurations that make test runs")
    done = subprocess.run(["make", "-n", "test"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    loop = re.search(r"for config in ([^;]*);", done.stdout)
    assert loop, done.stdout
    assert sorted(loop[1].split()) == ["signoff/kahto.toml", "signoff/kahto_bias.toml",
                                       "signoff/kahto_cmfb.toml", "signoff/kahto_cmfb_quad.toml",
                                       "signoff/kahto_fold.toml", "signoff/kahto_pair.toml",
                                       "signoff/kahto_trim.toml"]
