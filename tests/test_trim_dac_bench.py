# Trim DAC transfer tests (scripts/trim.py --transfer, the trim_dac bench)

import csv
import importlib.util
import math
from pathlib import Path

import pytest
from test_trim import figures, run_trim

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "trim.py"
FIGURES = ("range_mv", "step_mv", "step_min_mv", "offset_zero_mv", "cm_span_mv", "cm_zero_mv")
CODES = range(-31, 32)
LSB = 0.33e-3

specification = importlib.util.spec_from_file_location("trim", SCRIPT)
trim = importlib.util.module_from_spec(specification)
specification.loader.exec_module(trim)


# Figures from a known transfer

def linear(offset, lsb):
    return {code: offset + code * lsb for code in CODES}


def flat(level):
    return {code: level for code in CODES}


def test_linear_dac_known_answer():
    figures = trim.transfer_figures(linear(1e-3, LSB), flat(0.0))
    assert figures["range_mv"] == pytest.approx(31 * 0.33)
    assert figures["step_mv"] == pytest.approx(0.33)
    assert figures["step_min_mv"] == pytest.approx(0.33)
    assert figures["offset_zero_mv"] == pytest.approx(1.0)
    assert figures["cm_span_mv"] == 0
    assert figures["cm_zero_mv"] == 0


def test_reversed_dac_gives_negative_least_step():
    figures = trim.transfer_figures(linear(-1e-3, -LSB), flat(0.0))
    assert figures["step_min_mv"] == pytest.approx(-0.33)
    assert figures["step_mv"] == pytest.approx(0.33)
    assert figures["range_mv"] == pytest.approx(31 * 0.33)
    assert figures["offset_zero_mv"] == pytest.approx(-1.0)


@pytest.mark.parametrize("shorter_end", [31, -31])
def test_range_takes_the_shorter_end_either_side(shorter_end):
    offsets = linear(0.0, LSB)
    # pull one end code back by 2 mV: that side now sets the range
    offsets[shorter_end] -= math.copysign(2e-3, shorter_end)
    figures = trim.transfer_figures(offsets, flat(0.0))
    assert figures["range_mv"] == pytest.approx(31 * 0.33 - 2.0)


@pytest.mark.parametrize("carry", [-16, 15])
def test_largest_step_found_at_any_code(carry):
    offsets = linear(0.0, LSB)
    for code in CODES:
        if code > carry:
            offsets[code] += 0.2e-3
    figures = trim.transfer_figures(offsets, flat(0.0))
    assert figures["step_mv"] == pytest.approx(0.53)
    assert figures["step_min_mv"] == pytest.approx(0.33)


@pytest.mark.parametrize("backward", [-20, 20])
def test_backward_step_sets_the_least_step(backward):
    offsets = linear(0.0, LSB)
    offsets[backward] = offsets[backward - 1] - 0.1e-3
    figures = trim.transfer_figures(offsets, flat(0.0))
    assert figures["step_min_mv"] == pytest.approx(-0.1)


@pytest.mark.parametrize("high, low", [(-31, 31), (31, -31), (5, -7)])
def test_common_mode_span_wherever_the_ends_fall(high, low):
    commons = flat(-0.4e-3)
    commons[high] = 1.0e-3
    commons[low] = -1.5e-3
    figures = trim.transfer_figures(linear(0.0, LSB), commons)
    assert figures["cm_span_mv"] == pytest.approx(2.5)
    assert figures["cm_zero_mv"] == pytest.approx(-0.4)


@pytest.mark.parametrize("damage", ["missing", "extra", "nan", "none"])
def test_damaged_transfer_is_refused(damage):
    offsets = linear(0.0, LSB)
    if damage == "missing":
        del offsets[7]
    elif damage == "extra":
        offsets[32] = 0.0
    elif damage == "nan":
        offsets[3] = math.nan
    else:
        offsets[-3] = None
    with pytest.raises(trim.TrimError):
        trim.transfer_figures(offsets, flat(0.0))
    with pytest.raises(trim.TrimError):
        trim.transfer_figures(linear(0.0, LSB), offsets)


# End to end through ngspice

def run_transfer(tmp_path, dut="trim_dac_ota.spice", **parameters):
    done, folder = run_trim(tmp_path, dut=dut, extra_arguments=["--transfer"],
                            **({"cmm": 0, "fail": 10} | parameters))
    return done, figures(done.stdout), folder


def common_mode_mv(code, cm0=0.0, cmc=0.0, cmm=0.0):
    return (cm0 + cmc * code + cmm * abs(code)) * 1e3


def test_transfer_of_synthetic_dac(tmp_path):
    done, figures, folder = run_transfer(tmp_path, cm0=-0.4e-3, cmc=0.01e-3, cmm=0.1e-3)
    assert done.returncode == 0
    assert tuple(figures) == FIGURES
    assert figures["range_mv"] == pytest.approx(31 * 0.33, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(0.33, abs=1e-4)
    assert figures["step_min_mv"] == pytest.approx(0.33, abs=1e-4)
    assert figures["offset_zero_mv"] == pytest.approx(0, abs=1e-4)
    # 0.1 mV per unit of magnitude and 0.01 mV per code: 3.41 mV at code 31 against 0 at code 0
    assert figures["cm_span_mv"] == pytest.approx(3.41, abs=1e-4)
    assert figures["cm_zero_mv"] == pytest.approx(-0.4, abs=1e-4)

    with open(folder / "trim_dac.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == list(CODES)
    for row in rows:
        code = int(row["code"])
        assert float(row["offset_mv"]) == pytest.approx(code * 0.33, abs=1e-3)
        assert float(row["common_mv"]) == pytest.approx(common_mode_mv(code, -0.4e-3, 0.01e-3, 0.1e-3), abs=1e-4)


def test_transfer_of_reversed_dac(tmp_path):
    done, figures, _ = run_transfer(tmp_path, lsb=-LSB)
    assert done.returncode == 0
    assert figures["step_min_mv"] == pytest.approx(-0.33, abs=1e-4)


@pytest.mark.parametrize("dut, parameters, message", [
    ("trim_dac_ota.spice", {"fail": 0.5}, "out of range for sqrt"),
    ("missing_ota.spice", {}, "no amplifier netlist"),
    ("misnamed_ota.spice", {}, "unknown subckt"),
])
def test_failed_transfer_gives_no_figures(tmp_path, dut, parameters, message):
    done, figures, folder = run_transfer(tmp_path, dut=dut, **parameters)
    assert done.returncode != 0
    assert figures == {}
    assert message in done.stderr
    assert not (folder / "trim_dac.csv").exists()
