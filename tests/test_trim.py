# Offset trim tests

import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "trim.py"
CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ("code", "offset_pre_mv", "offset_mv", "offset_pvt_mv", "cm_error_mv", "cm_error_swing_mv", "cm_trim_mv",
           "cm_code_m31_mv", "cm_code_0_mv", "cm_code_p31_mv", "cm_codes_mv")
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = ([-+]?\d+(?:\.\d+)?)")
POINTS = [(supply, temperature) for temperature in (0, 27, 70) for supply in (1.62, 1.8, 1.98)]
LSB = 0.33e-3

specification = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(specification)
specification.loader.exec_module(trim)


def linear_amplifier(offset, lsb, calls=None):
    def measure(code):
        if calls is not None:
            calls.append(code)
        return offset + code * lsb
    return measure


def offset_at(code, vos0, lsb=LSB, tc=0.0, psr=0.0, supply=1.8, temperature=27):
    return vos0 + code * lsb + tc * (temperature - 27) + psr * (supply - 1.8)


# Search on a known amplifier

@pytest.mark.parametrize("vos0, expected", [(4.1e-3, -12), (-4.1e-3, 12)])
def test_search_finds_code(vos0, expected):
    print(f"searching a linear amplifier with {vos0 * 1e3:+.1f} mV")
    calls = []
    code, seen = trim.search(linear_amplifier(vos0, LSB, calls))
    assert code == expected
    assert seen[0] == pytest.approx(vos0)
    assert len(calls) == len(set(calls)) <= 9


@pytest.mark.parametrize("vos0, expected", [(4.1e-3, 12), (-4.1e-3, -12)])
def test_search_follows_reversed_dac(vos0, expected):
    print(f"searching a reversed DAC with {vos0 * 1e3:+.1f} mV")
    code, _ = trim.search(linear_amplifier(vos0, -LSB))
    assert code == expected


def test_expected_codes_separate_wrong_models():
    print("checking that a doubled LSB or a swapped DAC sign gives other codes")
    assert trim.search(linear_amplifier(4.1e-3, 2 * LSB))[0] != -12
    assert trim.search(linear_amplifier(-4.1e-3, 2 * LSB))[0] != 12
    assert trim.search(linear_amplifier(4.1e-3, -LSB))[0] != -12


def test_search_matches_exhaustive_scan():
    print("comparing the bisection with all 63 codes over -10..10 mV")
    for step in range(-40, 41):
        vos0 = step * 0.2537e-3
        calls = []
        measure = linear_amplifier(vos0, LSB, calls)
        code, _ = trim.search(measure)
        assert len(calls) <= 9
        best = min(abs(vos0 + candidate * LSB) for candidate in range(-31, 32))
        assert abs(vos0 + code * LSB) == pytest.approx(best, abs=1e-12), vos0


@pytest.mark.parametrize("vos0, expected", [(15e-3, -31), (-15e-3, 31)])
def test_search_keeps_end_code_beyond_range(vos0, expected):
    print(f"searching an offset of {vos0 * 1e3:+.1f} mV beyond the trim range")
    assert trim.search(linear_amplifier(vos0, LSB))[0] == expected


def test_search_rejects_dead_dac():
    print("searching a DAC that does nothing")
    with pytest.raises(trim.TrimError, match="trim DAC"):
        trim.search(linear_amplifier(4.1e-3, 0.0))


def test_reversals_flag_non_monotonic_steps():
    print("checking the monotonicity warning")
    seen = {-31: -10e-3, 0: 1e-3, 1: 0.5e-3, 31: 10e-3}
    assert trim.reversals(seen, 1) == [(0, 1)]
    assert trim.reversals({code: -value for code, value in seen.items()}, -1) == [(0, 1)]


# Trim pin levels

@pytest.mark.parametrize("code, levels", [
    (0, "000000"), (1, "000001"), (12, "001100"), (-12, "101100"), (31, "011111"), (-31, "111111"), (-1, "100001"),
])
def test_trim_levels(code, levels):
    print(f"pin levels of code {code:+d}")
    pins = trim.trim_levels(code)
    assert list(pins) == list(trim.TRIM_PINS)
    assert "".join("1" if high else "0" for high in pins.values()) == levels


@pytest.mark.parametrize("code", [32, -32, 1.5, "3"])
def test_trim_levels_reject_bad_codes(code):
    print(f"pin levels of bad code {code!r}")
    with pytest.raises(trim.TrimError):
        trim.trim_levels(code)


# Largest over the sweep

@pytest.mark.parametrize("values, expected", [
    ([-0.9, 0.3, 0.5, -0.1], 0.9),
    ([0.3, 0.5, -0.1, -0.9], 0.9),
    ([0.7, -0.2, 0.1, -0.6], 0.7),
    ([-0.6, 0.1, -0.2, 0.7], 0.7),
    ([-1e-3, -2e-3, -3e-3], 3e-3),
])
def test_largest_takes_magnitude_in_any_order(values, expected):
    print(f"largest magnitude of {values}")
    assert trim.largest(values) == expected
    assert trim.largest(reversed(values)) == expected


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [math.nan, 0.1], [0.1, math.inf], [0.1, "0.2"], [None]])
def test_largest_rejects_bad_lists(values):
    print(f"largest magnitude of bad list {values}")
    with pytest.raises(trim.TrimError):
        trim.largest(values)


# Signed largest and the common-mode codes

@pytest.mark.parametrize("values, expected", [
    ([-0.9, 0.3, 0.5, -0.1], -0.9),
    ([0.3, 0.5, -0.1, -0.9], -0.9),
    ([0.7, -0.2, 0.1, -0.6], 0.7),
    ([-0.6, 0.1, -0.2, 0.7], 0.7),
    ([-1e-3, -2e-3, -3e-3], -3e-3),
    ([0.4, -0.4, 0.1], 0.4),
    ([-0.4, 0.4, 0.1], 0.4),
])
def test_signed_largest_keeps_sign_in_any_order(values, expected):
    print(f"signed largest of {values}")
    assert trim.signed_largest(values) == expected
    assert trim.signed_largest(reversed(values)) == expected


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [math.nan, 0.1], [0.1, -math.inf], ["0.2"], [None]])
def test_signed_largest_rejects_bad_lists(values):
    print(f"signed largest of bad list {values}")
    with pytest.raises(trim.TrimError):
        trim.signed_largest(values)


@pytest.mark.parametrize("code, label", [(-31, "m31"), (0, "0"), (31, "p31"), (-1, "m1")])
def test_code_label(code, label):
    print(f"label of code {code:+d}")
    assert trim.code_label(code) == label


def cm_model(code, supply, temperature, cm0=0.3e-3, cms=2e-3, cmt=20e-6, cmc=0.05e-3):
    return cm0 + cms * (supply - 1.8) + cmt * (temperature - 27) + cmc * code


def test_code_sweep_visits_each_code_and_point():
    print("sweeping a model of the common mode over the codes")
    rows = trim.code_sweep(cm_model)
    assert [(code, supply, temperature) for code, supply, temperature, _ in rows] == [
        (code, supply, temperature) for code in (-31, 0, 31) for supply, temperature in POINTS]


@pytest.mark.parametrize("cmc, expected", [
    (0.05e-3, {"cm_code_m31_mv": -2.15e-3, "cm_code_0_mv": 1.52e-3, "cm_code_p31_mv": 3.07e-3, "cm_codes_mv": 3.07e-3}),
    (-0.05e-3, {"cm_code_m31_mv": 3.07e-3, "cm_code_0_mv": 1.52e-3, "cm_code_p31_mv": -2.15e-3, "cm_codes_mv": 3.07e-3}),
])
def test_code_figures_take_signed_worst_per_code(cmc, expected):
    print(f"common-mode figures with {cmc * 1e3:+.2f} mV per code")
    rows = trim.code_sweep(lambda code, supply, temperature: cm_model(code, supply, temperature, cmc=cmc))
    for order in (rows, rows[::-1]):
        assert trim.code_figures(order) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("damage", ["nan", "missing code", "short", "extra"])
def test_code_figures_reject_damaged_sweeps(damage):
    print(f"common-mode figures of a sweep with {damage}")
    rows = trim.code_sweep(cm_model)
    if damage == "nan":
        rows[13] = rows[13][:3] + (math.nan,)
    elif damage == "missing code":
        rows = [row for row in rows if row[0] != 31]
    elif damage == "short":
        rows = rows[:-1]
    else:
        rows.append((12, 1.8, 27, 0.0))
    with pytest.raises(trim.TrimError):
        trim.code_figures(rows)


def test_code_sweep_stops_on_failed_point():
    print("sweeping with an operating point that fails")

    def failing(code, supply, temperature):
        if code == 31 and temperature == 70:
            raise trim.TrimError("op failed")
        return 0.0

    with pytest.raises(trim.TrimError, match="op failed"):
        trim.code_sweep(failing)


# Result checks

@pytest.mark.parametrize("values", [
    {"outp": 0.9},
    {"outp": 0.9, "outn": None},
    {"outp": 0.9, "outn": "abc"},
    {"outp": 0.9, "outn": "0.9V"},
    {"outp": 0.9, "outn": "nan"},
    {"outp": math.nan, "outn": 0.9},
    {"outp": 0.9, "outn": -math.inf},
    {"outp": 1e32, "outn": 0.9},
])
def test_measured_rejects_garbled_results(values):
    print(f"checking results {values}")
    with pytest.raises(trim.TrimError):
        trim.measured(values, ("outp", "outn"), -0.5, 2.3)


def test_measured_passes_good_results():
    print("checking good results")
    assert trim.measured({"outp": 0.91, "outn": "0.89"}, ("outp", "outn"), -0.5, 2.3) == [0.91, 0.89]


def environment_for(folder):
    return {"SIGNOFF_HEADER": str(CASES / "fake_header.spice"), "SIGNOFF_NETLIST": str(CASES / "fake_header.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt",
            "SIGNOFF_PROCESS": "tt", "SIGNOFF_SEED": ""}


def test_environment_accepts_empty_seed(tmp_path):
    print("reading a complete environment")
    settings = trim.read_environment(environment_for(tmp_path))
    assert settings.vdd == 1.8 and settings.temp == 27 and settings.seed == ""


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_VDD", "nan"), ("SIGNOFF_TEMP", ""), ("SIGNOFF_HEADER", "/nonexistent/header.spice"),
    ("SIGNOFF_DIR", "/nonexistent/run"), ("SIGNOFF_PROCESS", None),
])
def test_environment_rejects_bad_values(tmp_path, name, value):
    print(f"reading an environment with {name} set to {value!r}")
    environment = environment_for(tmp_path)
    if value is None:
        del environment[name]
    else:
        environment[name] = value
    with pytest.raises(trim.TrimError):
        trim.read_environment(environment)


# End to end through ngspice

def run_trim(tmp_path, dut="synthetic_ota.spice", startup=None, extra=None, extra_arguments=(), **parameters):
    header = tmp_path / "header.spice"
    overrides = " ".join(f"{name}={value}" for name, value in parameters.items())
    header.write_text((CASES / "fake_header.spice").read_text() + (f".param {overrides}\n" if overrides else ""))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    folder = tmp_path / "run"
    folder.mkdir()

    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith(("SIGNOFF_", "KAHTO_")) and name != "SPICE_USERINIT_DIR"}
    environment |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                    "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                    "SIGNOFF_SEED": "7", "KAHTO_DUT": str(CASES / dut)}
    if startup:
        environment["SPICE_USERINIT_DIR"] = str(startup)
    for name, value in (extra or {}).items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value

    print(f"running trim.py on {dut} with {overrides or 'default parameters'}")
    done = subprocess.run([sys.executable, str(SCRIPT), *extra_arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(done.stderr)
    return done, folder


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"stdout holds a line that is not a figure: {line!r}"
        values[match[1]] = float(match[2])
    return values


@pytest.mark.parametrize("vos0, expected", [(4.1e-3, -12), (-4.1e-3, 12)])
def test_trims_synthetic_amplifier(tmp_path, vos0, expected):
    done, folder = run_trim(tmp_path, vos0=vos0)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert tuple(values) == FIGURES
    assert values["code"] == expected
    assert values["offset_pre_mv"] == pytest.approx(vos0 * 1e3, abs=1e-3)
    trimmed = abs(offset_at(expected, vos0)) * 1e3
    assert values["offset_mv"] == pytest.approx(trimmed, abs=1e-3)
    assert values["offset_pvt_mv"] == pytest.approx(trimmed, abs=1e-3)
    assert values["cm_error_mv"] == pytest.approx(0, abs=1e-3)
    assert values["cm_trim_mv"] == pytest.approx(0, abs=1e-3)
    assert values["cm_codes_mv"] == pytest.approx(0, abs=1e-3)

    with open(folder / "trim_code.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 1 and int(rows[0]["code"]) == expected and rows[0]["seed"] == "7"


def test_trims_reversed_dac(tmp_path):
    done, _ = run_trim(tmp_path, vos0=4.1e-3, lsb=-LSB)
    assert done.returncode == 0
    assert figures(done.stdout)["code"] == 12


def test_sweep_follows_supply_and_temperature(tmp_path):
    drift = {"vos0": -4.1e-3, "tc": 5e-6, "psr": 1e-3, "cm0": 2e-3, "cms": 10e-3}
    done, folder = run_trim(tmp_path, **drift)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["code"] == 12

    # Trim pins left at 1.8 V while the supply moves would shift the code by about 1.
    points = [(supply, temperature) for temperature in (0, 27, 70) for supply in (1.62, 1.8, 1.98)]
    expected = max(abs(offset_at(12, drift["vos0"], tc=drift["tc"], psr=drift["psr"], supply=supply,
                                 temperature=temperature)) for supply, temperature in points)
    assert values["offset_pvt_mv"] == pytest.approx(expected * 1e3, abs=1e-3)
    assert values["cm_error_mv"] == pytest.approx((drift["cm0"] + drift["cms"] * 0.18) * 1e3, abs=1e-3)

    with open(folder / "trim_pvt.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [(float(row["vdd"]), float(row["temp"])) for row in rows] == points


def test_swing_ends_shift_output_and_common_mode(tmp_path):
    # Vod moves to about +-0.1 V; the linear term tells the two ends apart and the
    # square term checks the size of the shift.
    shape = {"vos0": 4.1e-3, "cm0": 1e-3, "cml": 0.02, "cmq": 0.5}
    done, folder = run_trim(tmp_path, **shape)
    assert done.returncode == 0
    values = figures(done.stdout)
    trimmed = offset_at(-12, shape["vos0"])

    with open(folder / "trim_swing.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 18
    for row in rows:
        vod = float(row["swing_v"]) + trimmed
        assert float(row["vod_mv"]) == pytest.approx(vod * 1e3, abs=1e-3)
        common = shape["cm0"] + shape["cml"] * vod + shape["cmq"] * vod * vod
        assert float(row["cm_error_mv"]) == pytest.approx(common * 1e3, abs=1e-3)

    worst = shape["cm0"] + shape["cml"] * (0.1 + trimmed) + shape["cmq"] * (0.1 + trimmed) ** 2
    assert values["cm_error_swing_mv"] == pytest.approx(worst * 1e3, abs=1e-3)
    assert values["cm_error_mv"] == pytest.approx((shape["cm0"] + shape["cml"] * trimmed
                                                   + shape["cmq"] * trimmed ** 2) * 1e3, abs=1e-3)


def test_runs_with_signoff_startup_file(tmp_path):
    startup = tmp_path / "startup"
    startup.mkdir()
    (startup / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                        "set ngbehavior=hsa\n")
    done, folder = run_trim(tmp_path, startup=startup, vos0=4.1e-3)
    assert done.returncode == 0
    assert figures(done.stdout)["code"] == -12
    assert "Compatibility modes selected: hs a" in (folder / "trim_ngspice.log").read_text()


def test_ngspice_output_stays_off_stdout(tmp_path):
    done, folder = run_trim(tmp_path, dut="chatty_ota.spice", vos0=4.1e-3)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["code"] == -12 and values["offset_mv"] > 0
    assert "code = 99" not in done.stderr
    assert "code = 99" in (folder / "trim_ngspice.log").read_text()


def test_offset_beyond_trim_range_keeps_end_code(tmp_path):
    done, _ = run_trim(tmp_path, vos0=15e-3)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["code"] == -31
    assert values["offset_mv"] == pytest.approx(abs(offset_at(-31, 15e-3)) * 1e3, abs=1e-3)


@pytest.mark.parametrize("dut, parameters, extra, message", [
    ("failing_op_ota.spice", {}, {}, "out of range for sqrt"),
    ("runaway_ota.spice", {}, {}, "outside"),
    ("misnamed_ota.spice", {}, {}, "unknown subckt"),
    ("synthetic_ota.spice", {"vos0": 4.1e-3, "lsb": 0}, {}, "trim DAC"),
    ("missing_ota.spice", {}, {}, "no amplifier netlist"),
    ("synthetic_ota.spice", {"undefined_parameter": "{nokit}"}, {}, "ngspice"),
    ("synthetic_ota.spice", {}, {"KAHTO_LIBNGSPICE": "/nonexistent/libngspice.so"}, "ngspice library"),
    ("synthetic_ota.spice", {}, {"SIGNOFF_VDD": "1.8V"}, "SIGNOFF_VDD"),
    ("synthetic_ota.spice", {}, {"SIGNOFF_TEMP": None}, "SIGNOFF_TEMP"),
])
def test_failure_exits_without_figures(tmp_path, dut, parameters, extra, message):
    done, _ = run_trim(tmp_path, dut=dut, extra=extra, **parameters)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("cmc", [0.05e-3, -0.05e-3])
def test_common_mode_at_trim_code_and_end_codes(tmp_path, cmc):
    model = {"cm0": 0.3e-3, "cms": 2e-3, "cmt": 20e-6, "cmc": cmc}
    done, folder = run_trim(tmp_path, vos0=4.1e-3, **model)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert tuple(values) == FIGURES
    assert values["code"] == -12

    # signed, at 1.8 V and 27 C with the recorded code
    assert values["cm_trim_mv"] == pytest.approx(cm_model(-12, 1.8, 27, cmc=cmc) * 1e3, abs=1e-3)

    worst = {code: max((cm_model(code, supply, temperature, cmc=cmc) for supply, temperature in POINTS), key=abs)
             for code in (-31, 0, 31)}
    assert values["cm_code_m31_mv"] == pytest.approx(worst[-31] * 1e3, abs=1e-3)
    assert values["cm_code_0_mv"] == pytest.approx(worst[0] * 1e3, abs=1e-3)
    assert values["cm_code_p31_mv"] == pytest.approx(worst[31] * 1e3, abs=1e-3)
    assert values["cm_codes_mv"] == pytest.approx(max(map(abs, worst.values())) * 1e3, abs=1e-3)
    assert (values["cm_code_m31_mv"] < 0) == (cmc > 0)

    with open(folder / "trim_cm_codes.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [(int(row["code"]), float(row["vdd"]), float(row["temp"])) for row in rows] == [
        (code, supply, temperature) for code in (-31, 0, 31) for supply, temperature in POINTS]
    for row in rows:
        expected = cm_model(int(row["code"]), float(row["vdd"]), float(row["temp"]), cmc=cmc)
        assert float(row["cm_error_mv"]) == pytest.approx(expected * 1e3, abs=1e-3)
        assert row["seed"] == "7"


# Warm starts

def test_warm_deck_sets_each_node_but_the_trim_cell_and_unlabelled_nets():
    deck = ["* bench", "vsupply vdd 0 1.8", ".end"]
    voltages = {"outp": 0.91, "xdut.tail": 0.3401234567891, "xdut.xtrim.stack_p0": 1.37, "trim4": 1.8,
                "trim4_drive": 1.8, "trim_sign": 0.0, "xdut.xbias.net_100_22_n27_86": 0.4,
                "xdut.xfold.net_3_1_n5_2": 1.2, "xdut.xfold.x12.x0.rb": 1.1, "xdut.xfold.sink_n": 0.2}
    warm = trim.warm_deck(deck, voltages)
    assert warm[:2] == deck[:2]
    assert warm[-1] == ".end" and warm.count(".end") == 1
    nodesets = [line for line in warm if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(outp)=0.91", ".nodeset v(xdut.tail)=0.3401234567891",
                        ".nodeset v(xdut.xfold.sink_n)=0.2"]


def test_warm_deck_refuses_a_solution_without_nodes():
    with pytest.raises(trim.TrimError):
        trim.warm_deck(["* bench", ".end"], {"trim0": 0.0, "xdut.xtrim.en_p0_b": 1.8})


DIODE_DECK = ["* diode string", "vsupply vdd 0 1.8", "r1 vdd a 10k", "d1 a b dmod", "d2 b 0 dmod",
              ".model dmod d is=1e-14", ".end"]


@pytest.fixture
def spice(tmp_path):
    with open(tmp_path / "ngspice.log", "w") as log:
        yield trim.Ngspice(trim.LIBRARY, log)


def test_solution_holds_node_voltages_only(spice):
    spice.load(DIODE_DECK)
    values = spice.op(("a", "b"))
    solution = spice.solution()
    assert set(solution) == {"vdd", "a", "b"}
    assert solution["vdd"] == pytest.approx(1.8)
    assert solution["a"] == pytest.approx(values["a"]) and solution["b"] == pytest.approx(values["b"])
    # two diodes in series near 0.65 V each; a swapped node or halved string would fail this
    assert 1.1 < solution["a"] < 1.5 and solution["a"] == pytest.approx(2 * solution["b"], rel=0.02)


def test_warm_start_gives_the_cold_answer(spice):
    spice.load(DIODE_DECK)
    spice.command(f"option {trim.TOLERANCES}")
    spice.command("alter vsupply dc=1.5")
    cold = spice.op(("a",))["a"]
    spice.command("alter vsupply dc=1.8")
    start = spice.solution() | {"a": spice.op(("a",))["a"]}
    spice.command("remcirc")
    spice.load(trim.warm_deck(DIODE_DECK, {name: value + 0.05 for name, value in start.items()}))
    spice.command(f"option {trim.TOLERANCES}")
    spice.command("alter vsupply dc=1.5")
    assert spice.op(("a",))["a"] == pytest.approx(cold, abs=1e-9)


# Search with pd toggled between measurements

def test_toggle_schedule_of_three_codes():
    pins, pd, times = trim.toggle_schedule([0, 31, -31])
    assert times == pytest.approx([20e-6, 221e-6, 422e-6])
    assert [time for time, _ in pd] == pytest.approx([0, 21e-6, 121e-6, 222e-6, 322e-6])
    assert [high for _, high in pd] == [False, True, False, True, False]
    # each code changes halfway through the pd pulse before its measurement
    assert pins["trim4"] == [(0.0, False), (pytest.approx(71e-6), True), (pytest.approx(272e-6), True)]
    assert [high for _, high in pins["trim_sign"]] == [False, False, True]


def test_toggle_schedule_refuses_bad_codes():
    with pytest.raises(trim.TrimError):
        trim.toggle_schedule([])
    with pytest.raises(trim.TrimError):
        trim.toggle_schedule([0, 32])


def test_pwl_from_level_changes():
    text = trim.pwl([(0.0, False), (1e-6, True), (2e-6, True), (3e-6, False)], 1.8)
    assert text == "pwl(0 0 1e-06 0 1.01e-06 1.8 3e-06 1.8 3.01e-06 0)"
    assert trim.pwl([(0.0, True)], 1.62) == "pwl(0 1.62)"
    with pytest.raises(trim.TrimError):
        trim.pwl([(0.0, False), (1e-6, True), (1e-6, False)], 1.8)


@pytest.mark.parametrize("when, expected", [(0.5, 5.0), (2.25, -1.25), (0.0, 0.0), (3.0, -5.0)])
def test_at_time_interpolates(when, expected):
    assert trim.at_time([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 0.0, -5.0], when) == pytest.approx(expected)


@pytest.mark.parametrize("times, values, when", [
    ([0.0, 1.0], [0.0, 1.0], 1.5),
    ([0.0, 1.0], [0.0, 1.0], -0.1),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
    ([0.0], [0.0], 0.0),
])
def test_at_time_refuses_bad_waveforms(times, values, when):
    with pytest.raises(trim.TrimError):
        trim.at_time(times, values, when)


@pytest.mark.parametrize("direct, toggled, expected", [
    ({0: 1e-3, 5: -2e-3}, {0: 1.01e-3, 5: -2.03e-3}, 0.03e-3),
    ({0: 1e-3, 5: -2e-3}, {0: 0.97e-3, 5: -2.01e-3}, 0.03e-3),
])
def test_toggle_shift_takes_the_largest_change_either_way(direct, toggled, expected):
    assert trim.toggle_shift(direct, toggled) == pytest.approx(expected)


@pytest.mark.parametrize("direct, toggled", [({0: 1e-3}, {0: 1e-3, 5: 0.0}), ({}, {}), ({0: 1e-3}, {0: math.nan})])
def test_toggle_shift_refuses_other_codes_or_values(direct, toggled):
    with pytest.raises(trim.TrimError):
        trim.toggle_shift(direct, toggled)


def test_toggled_deck_drives_every_pin():
    settings = trim.Settings(header=Path("h.spice"), netlist=Path("n.spice"), folder=Path("."), vdd=1.8, temp=27,
                             corner="tt", process="tt", seed="")
    deck = trim.bench_deck(settings, Path("dut.spice"))
    toggled = trim.toggled_deck(deck, [0, 31], 1.8)
    assert "vtrim4 trim4_drive 0 pwl(0 0 7.1e-05 0 7.101e-05 1.8)" in toggled
    assert "vpd pd_drive 0 pwl(0 0 2.1e-05 0 2.101e-05 1.8 0.000121 1.8 0.00012101 0)" in toggled
    assert "rpd pd_drive pd 1k" in toggled and "rpd vss pd 1k" not in toggled
    with pytest.raises(trim.TrimError, match="pd"):
        trim.toggled_deck([line for line in deck if not line.startswith("rpd")], [0, 31], 1.8)


def searched_codes(vos0):
    codes = []
    trim.search(linear_amplifier(vos0, LSB, codes))
    return codes


@pytest.mark.parametrize("drift, expected_per_pulse", [(0.0, 0.0), (1e-9, 0.18e-3), (-2e-9, -0.36e-3)])
def test_toggled_search_finds_a_remembered_shift(tmp_path, drift, expected_per_pulse):
    done, folder = run_trim(tmp_path, dut="toggle_ota.spice", vos0=4.1e-3, drift=drift, memory_gain=1,
                            extra_arguments=["--toggled"])
    assert done.returncode == 0
    values = figures(done.stdout)
    assert tuple(values) == ("code", "shift_mv", "first_shift_mv")
    assert values["code"] == -12
    pulses = len(searched_codes(4.1e-3)) - 1
    # the last code sees every pulse: a factor of 2 or a lost sign in the memory would show
    assert values["shift_mv"] == pytest.approx(abs(pulses * expected_per_pulse) * 1e3, abs=2e-4)
    assert values["first_shift_mv"] == pytest.approx(0, abs=1e-6)
    with open(folder / "trim_toggle.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == searched_codes(4.1e-3)
    for order, row in enumerate(rows):
        assert float(row["change_uv"]) == pytest.approx(order * expected_per_pulse * 1e6, abs=0.2)
