# Model fit tests

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "model.py"
SOURCE = ROOT / "src" / "kahto_ota.va"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")

specification = importlib.util.spec_from_file_location("model", SCRIPT)
model = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model)

FREQUENCIES = [10 ** (step / 40) for step in range(0, 361)]
GAIN, POLE1, POLE2 = 19300.0, 56.0, 4.3e6
GM, OWN = 8.4e-6, 0.23e-12


def sampled(gain, pole1, pole2, scale=1.0):
    return [scale * model.two_pole(frequency, gain, pole1, pole2) for frequency in FREQUENCIES]


def crossing(gain, pole1, pole2):
    """Unity-gain frequency of a two-pole response by bisection on its magnitude."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(model.two_pole(middle, gain, pole1, pole2)) > 1 else (low, middle)
    return low


def write_table(path, names, columns):
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, frequency in enumerate(FREQUENCIES):
        fields = [f"{frequency:.10e}"]
        for column in columns:
            fields += [f"{column[index].real:.10e}", f"{column[index].imag:.10e}"]
        lines.append(" " + " ".join(fields))
    path.write_text("\n".join(lines) + "\n")


# Two-pole fit on known responses

def test_fit_recovers_one_pole_response():
    print("fitting a one-pole response with 85.7 dB and a pole at 56 Hz")
    fit = model.fit_two_pole(FREQUENCIES, sampled(GAIN, POLE1, math.inf))
    assert fit.gain == pytest.approx(GAIN, rel=0.01)
    assert fit.pole1 == pytest.approx(POLE1, rel=0.01)
    assert fit.pole2 == math.inf
    assert fit.residual < 1e-6


@pytest.mark.parametrize("pole2", [4.3e6, 2.0e6])
def test_fit_recovers_two_pole_response(pole2):
    print(f"fitting a two-pole response with poles at 56 Hz and {pole2:g} Hz")
    fit = model.fit_two_pole(FREQUENCIES, sampled(GAIN, POLE1, pole2))
    assert fit.gain == pytest.approx(GAIN, rel=0.01)
    assert fit.pole1 == pytest.approx(POLE1, rel=0.01)
    assert fit.pole2 == pytest.approx(pole2, rel=0.01)


def test_fit_recovers_response_read_from_a_table(tmp_path):
    print("fitting a two-pole response written and read back as an ngspice table")
    path = tmp_path / "open_loop_0.txt"
    write_table(path, ["adiff"], [sampled(GAIN, POLE1, POLE2)])
    frequencies, response = model.response(tmp_path, "open_loop_0.txt", "adiff")
    fit = model.fit_two_pole(frequencies, response)
    assert (fit.gain, fit.pole1, fit.pole2) == pytest.approx((GAIN, POLE1, POLE2), rel=0.01)


def test_fit_refuses_swapped_sign():
    print("fitting a two-pole response with its sign swapped")
    with pytest.raises(model.ModelError, match="phase at unity gain"):
        model.fit_two_pole(FREQUENCIES, sampled(GAIN, POLE1, POLE2, scale=-1))


def test_fit_follows_a_factor_of_two():
    print("fitting a two-pole response twice as large")
    single = model.fit_two_pole(FREQUENCIES, sampled(GAIN, POLE1, POLE2))
    double = model.fit_two_pole(FREQUENCIES, sampled(GAIN, POLE1, POLE2, scale=2))
    assert double.gain / single.gain == pytest.approx(2, rel=0.01)
    assert double.pole1 == pytest.approx(single.pole1, rel=0.01)


def test_fit_refuses_three_pole_response():
    print("fitting a response with two more poles at the unity-gain frequency")
    ugf = GAIN * POLE1
    response = [value / (1 + 1j * frequency / ugf) ** 2
                for frequency, value in zip(FREQUENCIES, sampled(GAIN, POLE1, math.inf))]
    with pytest.raises(model.ModelError):
        model.fit_two_pole(FREQUENCIES, response)


def test_fit_refuses_response_without_crossing():
    print("fitting a response that never reaches 0 dB")
    with pytest.raises(model.ModelError, match="0 dB"):
        model.fit_two_pole(FREQUENCIES, sampled(1e3, 1e8, 1e9))


@pytest.mark.parametrize("damage", ["nan", "short", "falling", "zero frequency", "real"])
def test_fit_refuses_damaged_response(damage):
    print(f"fitting a response with {damage}")
    frequencies, response = list(FREQUENCIES), sampled(GAIN, POLE1, POLE2)
    if damage == "nan":
        response[100] = complex(math.nan, 0)
    elif damage == "short":
        response = response[:-1]
    elif damage == "falling":
        frequencies[10], frequencies[11] = frequencies[11], frequencies[10]
    elif damage == "zero frequency":
        frequencies[0] = 0.0
    else:
        response[5] = 1.0
    with pytest.raises(model.ModelError):
        model.fit_two_pole(frequencies, response)


# Unity-gain crossing and figures

@pytest.mark.parametrize("pole2", [4.3e6, 0.5e6])
def test_unity_crossing_matches_bisection(pole2):
    print(f"unity-gain crossing with the second pole at {pole2:g} Hz")
    frequency, phase = model.unity_crossing(FREQUENCIES, sampled(GAIN, POLE1, pole2))
    expected = crossing(GAIN, POLE1, pole2)
    assert frequency == pytest.approx(expected, rel=1e-3)
    expected_phase = -math.degrees(math.atan(expected / POLE1) + math.atan(expected / pole2))
    assert phase == pytest.approx(expected_phase, abs=0.1)


def test_phase_is_unwrapped_past_minus_180():
    print("unwrapping a phase that passes -180 deg")
    response = [model.two_pole(frequency, 1.0, 1.0, 1.0) / (1 + 1j * frequency) for frequency in FREQUENCIES]
    phases = model.unwrapped_phase(response)
    assert phases[-1] == pytest.approx(-270, abs=0.1)
    assert all(second <= first + 1e-9 for first, second in zip(phases, phases[1:]))


def test_loop_figures_of_two_pole_response():
    print("gain, unity-gain frequency and phase margin of a known response")
    gain_db, ugf, margin = model.loop_figures(FREQUENCIES, sampled(GAIN, POLE1, POLE2))
    assert gain_db == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    expected = crossing(GAIN, POLE1, POLE2)
    assert ugf == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / POLE2)), abs=0.1)


# Parameters from the fits

def test_split_load_recovers_gm_and_own_capacitance():
    print("splitting a transconductor of 8.4 uA/V with 0.23 pF of its own")
    bandwidths = [GM / (2 * math.pi * (load + OWN)) for load in model.LOADS]
    gm, own = model.split_load(bandwidths, model.LOADS)
    assert gm == pytest.approx(GM, rel=1e-6)
    assert own == pytest.approx(OWN, rel=1e-6)


@pytest.mark.parametrize("bandwidths, loads", [
    ((0.6e6, 1.0e6), (1e-12, 2e-12)),
    ((1.0e6, 0.6e6), (2e-12, 1e-12)),
    ((1.0e6, 1.0e6), (1e-12, 2e-12)),
    ((1.0e6, 0.4e6), (1e-12, 2e-12)),
])
def test_split_load_refuses_inconsistent_bandwidths(bandwidths, loads):
    print(f"splitting bandwidths {bandwidths} at loads {loads}")
    with pytest.raises(model.ModelError):
        model.split_load(bandwidths, loads)


def transconductor_fits(scale=1.0):
    r_out = GAIN / GM
    fits = []
    for load in model.LOADS:
        pole1 = 1 / (2 * math.pi * r_out * (load + OWN))
        fits.append(model.fit_two_pole(FREQUENCIES, sampled(GAIN, pole1, POLE2, scale=scale)))
    return fits


def test_differential_parameters_recover_the_amplifier():
    print("fitting gm_dm, r_out, c_out and p2 from the responses at both loads")
    parameters = model.differential_parameters(transconductor_fits(), model.LOADS)
    assert parameters["gm_dm"] == pytest.approx(GM, rel=0.01)
    assert parameters["r_out"] == pytest.approx(GAIN / GM, rel=0.01)
    assert parameters["c_out"] == pytest.approx(OWN, rel=0.02)
    assert parameters["p2"] == pytest.approx(POLE2, rel=0.01)


def test_differential_parameters_double_with_the_response():
    print("fitting the amplifier with its response doubled at both loads")
    single = model.differential_parameters(transconductor_fits(), model.LOADS)
    double = model.differential_parameters(transconductor_fits(scale=2), model.LOADS)
    assert double["gm_dm"] / single["gm_dm"] == pytest.approx(2, rel=0.01)
    assert double["r_out"] == pytest.approx(single["r_out"], rel=0.01)


def test_common_mode_parameters_keep_the_gain_bandwidth():
    print("common-mode gm and pole from a fitted loop")
    fit = model.Fit(4e4, 45.0, 2.8e6, 0.0)
    parameters = model.common_mode_parameters(fit, 1.23e-12)
    assert parameters["gm_cm"] == pytest.approx(2 * math.pi * 4e4 * 45.0 * 1.23e-12, rel=1e-9)
    assert parameters["p_cm"] == 2.8e6
    with pytest.raises(model.ModelError):
        model.common_mode_parameters(fit, 0.0)


def test_sense_width_from_the_slower_loop():
    print("tanh sense width from the loop's gain-bandwidth at Vod = 0.1 V")
    share = 1 / math.cosh(0.05 / 0.085) ** 2
    assert model.sense_width(1.8e6, share * 1.8e6)["v_sense"] == pytest.approx(0.085, rel=1e-9)
    assert model.sense_width(1.8e6, 0.5 * share * 1.8e6)["v_sense"] < 0.085
    for faster in (1.8e6, 2.0e6):
        with pytest.raises(model.ModelError):
            model.sense_width(1.8e6, faster)


# Trim, reference, supply and swing

def test_trim_parameters_in_any_order():
    print("offset, LSB and common mode from the end codes")
    vod = {-31: -10.32e-3, 0: 0.10e-3, 31: 10.52e-3}
    common = {-31: 0.20e-3, 0: 0.12e-3, 31: 0.26e-3}
    expected = {"vos": 0.10e-3, "lsb": 20.84e-3 / 62, "cm_error": 0.12e-3, "cm_per_code": 0.06e-3 / 62}
    for order in (list(vod), list(vod)[::-1]):
        result = model.trim_parameters({code: vod[code] for code in order}, {code: common[code] for code in order})
        assert result == pytest.approx(expected, rel=1e-9)


def test_trim_parameters_follow_a_swapped_dac():
    print("a DAC that moves the offset the other way gives a negative LSB")
    result = model.trim_parameters({-31: 10.4e-3, 0: 0.0, 31: -10.4e-3}, {-31: 0.0, 0: 0.0, 31: 0.0})
    assert result["lsb"] == pytest.approx(-10.4e-3 / 31, rel=1e-9)


@pytest.mark.parametrize("vod", [{-31: 0.0, 0: 0.0}, {-31: 0.0, 0: 0.0, 31: math.nan}, {-31: 0.0, 0: 0.0, 31: "x"},
                                 {-31: 0.0, 0: 0.0, 30: 0.0}])
def test_trim_parameters_refuse_damaged_codes(vod):
    print(f"trim parameters from {vod}")
    with pytest.raises(model.ModelError):
        model.trim_parameters(vod, {-31: 0.0, 0: 0.0, 31: 0.0})


@pytest.mark.parametrize("code, levels", [(0, "000000"), (5, "000101"), (-5, "100101"), (31, "011111"),
                                          (-31, "111111")])
def test_trim_levels(code, levels):
    print(f"pin levels of code {code:+d}")
    pins = model.trim_levels(code)
    assert list(pins) == list(model.TRIM_PINS)
    assert "".join("1" if high else "0" for high in pins.values()) == levels


def test_reference_parameters():
    print("iref pin voltage and resistance")
    result = model.reference_parameters(0.552, 0.552 + 0.1e-6 * 44.6e3)
    assert result == pytest.approx({"v_iref": 0.552, "r_iref": 44.6e3}, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.reference_parameters(0.552, 0.550)


def test_steered_current():
    print("current limit from the fully steered pair")
    assert model.steered_current(0.69e-6, -0.71e-6)["i_max"] == pytest.approx(0.70e-6, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.steered_current(-0.69e-6, 0.71e-6)


def settled(drive, rest, resistance, edge, soft, upward):
    """Output of the model where the faded drive meets the output resistance, by bisection."""
    low, high = (rest, rest + 5) if upward else (rest - 5, rest)
    for _ in range(200):
        middle = (low + high) / 2
        width = (edge - middle) / soft if upward else (middle - edge) / soft
        share = 1 - math.exp(-math.exp(min(width, 40)))
        excess = drive * share - abs(middle - rest) / resistance
        if (excess > 0) == upward:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_swing_parameters_recover_the_fade():
    print("fade edges and width from clipped outputs at two drives")
    rest, resistance, drives = 0.9, 2.3e9, (8e-9, 40e-9)
    high = [settled(drive, rest, resistance, 1.30, 0.05, True) for drive in drives]
    low = [settled(drive, rest, resistance, 0.49, 0.05, False) for drive in drives]
    result = model.swing_parameters(high, low, rest, drives, resistance)
    assert result == pytest.approx({"vout_high": 1.30, "vout_low": 0.49, "v_soft": 0.05}, rel=1e-6)


@pytest.mark.parametrize("high, low, drives, resistance", [
    ([1.30, 1.25], [0.40, 0.30], (8e-9, 40e-9), 2.3e9),
    ([1.30, 1.40], [0.30, 0.40], (8e-9, 40e-9), 2.3e9),
    ([0.95, 1.40], [0.40, 0.30], (8e-9, 40e-9), 2.3e9),
    ([1.30, 1.40], [0.40, 0.30], (8e-9, 40e-9), 1e7),
    ([1.30, 1.40], [0.40, 0.30], (40e-9, 8e-9), 2.3e9),
    # the lower output has not clipped at the weaker drive
    ([1.6176, 1.6783], [0.7755, 0.1361], (41.7e-9, 208e-9), 1.5e8),
])
def test_swing_parameters_refuse_outputs_outside_the_fade(high, low, drives, resistance):
    print(f"swing from outputs {high} and {low} at {drives} A into {resistance:g} ohm")
    with pytest.raises(model.ModelError):
        model.swing_parameters(high, low, 0.9, drives, resistance)


def test_swing_takes_the_narrower_side_in_either_order():
    print("narrower output range of two sides")
    parameters = {"cm_error": 0.0, "gm_dm": GM, "i_max": 0.7e-6, "vos": 0.0, "r_out": 2.3e9}
    inputs = model.swing_inputs(GAIN, 1.8)
    drives = [model.drive_current(GM, 0.7e-6, level) / 2 for level in inputs]
    high = [settled(drive, 0.9, 2.3e9, 1.30, 0.05, True) for drive in drives]
    low = [settled(drive, 0.9, 2.3e9, 0.49, 0.05, False) for drive in drives]
    wider_high = [value + 0.02 for value in high]
    wider_low = [value - 0.02 for value in low]
    first = model.swing_from_sweeps(high, low, wider_low, wider_high, parameters, inputs)
    second = model.swing_from_sweeps(wider_high, wider_low, low, high, parameters, inputs)
    assert first == pytest.approx(second, rel=1e-12)
    assert first["vout_high"] == pytest.approx(1.30, rel=1e-6)
    assert first["vout_low"] == pytest.approx(0.49, rel=1e-6)
    assert model.narrower((0.1, 1.6), (0.2, 1.5)) == model.narrower((0.2, 1.5), (0.1, 1.6)) == (0.2, 1.5)
    assert model.narrower((0.1, 1.5), (0.2, 1.6)) == model.narrower((0.2, 1.6), (0.1, 1.5)) == (0.2, 1.5)


def test_swing_inputs_scale_with_the_gain():
    print("swing inputs at 20 and 100 times the supply over the gain")
    assert model.swing_inputs(2e4, 1.8) == pytest.approx((20 * 1.8 / 2e4, 100 * 1.8 / 2e4), rel=1e-12)
    assert model.swing_inputs(1e3, 1.8)[0] == pytest.approx(20 * model.swing_inputs(2e4, 1.8)[0], rel=1e-12)
    with pytest.raises(model.ModelError):
        model.swing_inputs(0.0, 1.8)


def test_common_mode_loop_from_impedances():
    print("common-mode loop gain from the open and closed impedances")
    loop = [model.two_pole(frequency, 3e4, 45.0, 2.8e6) for frequency in FREQUENCIES]
    opened = [2.3e9 / (1 + 1j * frequency / 56.0) for frequency in FREQUENCIES]
    closed = [value / (1 + gain) for value, gain in zip(opened, loop)]
    recovered = model.common_mode_loop(opened, closed)
    assert all(abs(found - expected) <= 1e-9 * abs(expected) for found, expected in zip(recovered, loop))
    with pytest.raises(model.ModelError):
        model.common_mode_loop(opened, closed[:-1])


# Simulator output

@pytest.mark.parametrize("case", ["model_nan_ac.txt", "model_short_ac.txt", "model_other_vector_ac.txt",
                                  "model_header_only_ac.txt", "no_such_file.txt"])
def test_garbled_tables_fail(case):
    print(f"reading the damaged table {case}")
    with pytest.raises(model.ModelError):
        model.response(CASES, case, "adiff")


def test_operating_log_is_read():
    print("reading the operating-point log")
    values = model.printed((CASES / "model_operating.log").read_text(), model.OPERATING_NAMES)
    assert values["vod_p31"] == pytest.approx(10.41866588e-3)
    assert values["iref_voltage_stepped"] == pytest.approx(0.5564657844)


@pytest.mark.parametrize("edit", [("vod_p31 = 1.041866588e-02\n", ""),
                                  ("vod_p31 = 1.041866588e-02", "vod_p31 = nan"),
                                  ("vod_p31 = 1.041866588e-02", "vod_p31 = 1.04e-02V"),
                                  ("cm_0 = 1.177841868e-04\n", "cm_0 = 1.177841868e-04\ncm_0 = 0\n")])
def test_damaged_operating_log_fails(edit):
    print(f"reading the operating-point log with {edit[0].strip()!r} changed")
    text = (CASES / "model_operating.log").read_text()
    assert edit[0] in text
    with pytest.raises(model.ModelError):
        model.printed(text.replace(edit[0], edit[1]), model.OPERATING_NAMES)


def test_failures_are_found_in_a_log():
    print("finding the failed op in a log")
    problems = model.failures((CASES / "model_failed_op.log").read_text())
    assert any("out of bounds" in line for line in problems)
    assert any("aborted" in line for line in problems)
    assert not model.failures((CASES / "model_operating.log").read_text())


def test_probe_copy_comes_from_cmloop():
    print("reading the probed copy of the top from benches/cmloop.sp")
    lines = model.probe_copy((ROOT / "benches/cmloop.sp").read_text())
    assert lines[0].startswith(".subckt kahto_ota_cmprobe ") and lines[-1].strip() == ".ends kahto_ota_cmprobe"
    with pytest.raises(model.ModelError):
        model.probe_copy("* no probe here\n")


def test_model_card_holds_every_parameter():
    print("writing a model card")
    card = model.model_card("kahto_fit", {"gm_dm": GM, "p2": POLE2})
    assert card == ".model kahto_fit kahto_ota gm_dm=8.4e-06 p2=4300000"
    with pytest.raises(model.ModelError):
        model.model_card("kahto_fit", {"gm_dm": GM, "p2": math.inf})


# Verilog-A model through OpenVAF and ngspice

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    compiler = shutil.which("openvaf")
    assert compiler, "openvaf is not on the PATH, so the model cannot be compiled"
    folder = tmp_path_factory.mktemp("osdi")
    target = folder / "kahto_ota.osdi"
    print(f"compiling {SOURCE} with {compiler}")
    done = subprocess.run([compiler, str(SOURCE), "-o", str(target)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert target.is_file()
    return target


def test_model_compiles(osdi):
    print(f"compiled model at {osdi}")
    assert osdi.stat().st_size > 0


def test_tiny_model_deck(tmp_path, osdi):
    shutil.copy(osdi, tmp_path / "kahto_ota.osdi")
    shutil.copy(CASES / "model_unity_gain.sp", tmp_path / "deck.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("running the model in unity-gain feedback at codes +5 and -5, and powered down")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    assert not model.failures(done.stdout + done.stderr)
    values = model.printed(done.stdout, ["vod_plus", "vod_minus", "cm_plus", "iref_voltage", "supply_current",
                                         "held_current", "pd_supply_current", "pd_held_current"])
    assert values["vod_plus"] == pytest.approx(1e-3 + 5 * 0.34e-3, rel=1e-3)
    assert values["vod_minus"] == pytest.approx(1e-3 - 5 * 0.34e-3, rel=1e-3)
    assert values["cm_plus"] == pytest.approx(0.902, abs=1e-5)
    assert values["iref_voltage"] == pytest.approx(0.55, abs=1e-6)
    assert values["supply_current"] == pytest.approx(3 * 6e-6 + 3e-9 + 4e-6, rel=1e-6)
    assert values["pd_supply_current"] == pytest.approx(3e-9, rel=1e-3)
    assert values["pd_held_current"] < 1e-15
    assert values["held_current"] == pytest.approx(0.7e-6 * math.tanh(8.4e-6 * 0.301 / 0.7e-6), rel=1e-3)


def settings_in(folder, vdd=1.8):
    return model.Settings(header=folder / "header.spice", netlist=folder / "cells.spice", folder=folder, vdd=vdd,
                          temp=27.0, corner="tt", process="tt", seed="")


KNOWN = {"gm_dm": GM, "i_max": 0.7e-6, "r_out": GAIN / GM, "c_out": OWN, "p2": POLE2, "gm_cm": 14e-6, "p_cm": 2.8e6,
         "v_sense": 0.085, "vos": 0.2e-3, "lsb": 0.34e-3, "cm_error": 0.1e-3, "cm_per_code": 0.0, "idd": 6e-6,
         "v_iref": 0.55, "r_iref": 45e3, "vout_high": 1.30, "vout_low": 0.49, "v_soft": 0.05}


def test_model_deck_figures_match_its_parameters(tmp_path, osdi):
    print("running the model deck on known parameters")
    inputs = model.swing_inputs(GAIN, 1.8)
    figures = model.model_figures(settings_in(tmp_path), osdi, KNOWN, inputs)
    assert (tmp_path / "model.sp").read_text().count(f"pre_osdi {osdi}") == 1

    # The fade takes about exp(-exp(8)) of the drive at rest, far below 0.01 dB.
    capacitance = model.LOADS[0] + OWN
    pole1 = 1 / (2 * math.pi * KNOWN["r_out"] * capacitance)
    assert figures["gain_model_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["ugf_model_mhz"] == pytest.approx(crossing(GAIN, pole1, POLE2) / 1e6, rel=0.01)
    heavy = 1 / (2 * math.pi * KNOWN["r_out"] * (model.LOADS[1] + OWN))
    assert figures["ugf_model_2p_mhz"] == pytest.approx(crossing(GAIN, heavy, POLE2) / 1e6, rel=0.01)

    # common-mode loop: gm_cm r_out through the output pole and p_cm
    cm_ugf = crossing(KNOWN["gm_cm"] * KNOWN["r_out"], pole1, KNOWN["p_cm"])
    assert figures["cm_ratio_model"] == pytest.approx(cm_ugf / crossing(GAIN, pole1, POLE2), rel=0.01)
    slowed = KNOWN["gm_cm"] * KNOWN["r_out"] / math.cosh(model.SENSE_VOD / 2 / KNOWN["v_sense"]) ** 2
    assert figures["cm_ratio_swing_model"] == pytest.approx(crossing(slowed, pole1, KNOWN["p_cm"])
                                                            / crossing(GAIN, pole1, POLE2), rel=0.02)

    # end codes and swing
    assert figures["vos_model_mv"] == pytest.approx(0.2, rel=1e-3)
    assert figures["lsb_model_mv"] == pytest.approx(0.34, rel=1e-3)
    drive = model.drive_current(GM, 0.7e-6, inputs[1] + KNOWN["vos"]) / 2
    assert figures["swing_high_model_v"] == pytest.approx(settled(drive, 0.9001, KNOWN["r_out"], 1.30, 0.05, True),
                                                          abs=2e-3)


def test_model_deck_doubles_its_bandwidth_with_gm(tmp_path, osdi):
    print("running the model deck with gm_dm doubled")
    inputs = model.swing_inputs(GAIN, 1.8)
    single = model.model_figures(settings_in(tmp_path), osdi, KNOWN, inputs)
    doubled = KNOWN | {"gm_dm": 2 * GM, "r_out": GAIN / (2 * GM)}
    double = model.model_figures(settings_in(tmp_path), osdi, doubled, inputs)
    assert double["gain_model_db"] == pytest.approx(single["gain_model_db"], abs=0.01)
    assert double["ugf_model_mhz"] > 1.6 * single["ugf_model_mhz"]


def test_model_deck_fails_on_a_bad_parameter(tmp_path, osdi):
    print("running the model deck with a negative fade width")
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.model_figures(settings_in(tmp_path), osdi, KNOWN | {"v_soft": -0.05}, model.swing_inputs(GAIN, 1.8))


# Command line

def test_script_fails_without_environment(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    print("running the script without the sign-off environment")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert "missing environment variables" in done.stderr
    assert not FIGURE_LINE.search(done.stdout)


def test_script_fails_without_compiled_model(tmp_path):
    print("checking for a missing and a stale compiled model")
    source = tmp_path / "kahto_ota.va"
    source.write_text("// stand-in\n")
    with pytest.raises(model.ModelError, match="no compiled model"):
        model.compiled_model(source, tmp_path / "kahto_ota.osdi")
    target = tmp_path / "kahto_ota.osdi"
    target.write_text("")
    os.utime(target, (1, 1))
    with pytest.raises(model.ModelError, match="older"):
        model.compiled_model(source, target)
