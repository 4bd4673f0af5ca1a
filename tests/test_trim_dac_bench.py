# Trim DAC bench tests

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_dac.sp"
CASES = Path(__file__).resolve().parent / "cases"
INCLUDE = ".include $ROOT/src/kahto_ota.spice"
FIGURE_LINE = re.compile(r"^([a-z_]+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$", re.I)
FIGURES = ("range_mv", "step_mv", "step_min_mv", "offset_zero_mv", "cm_span_mv", "cm_zero_mv")
LSB = 0.33e-3
DEFAULTS = {"gain": 1e6, "lsb": LSB, "cm0": 0, "cmc": 0, "cmm": 0, "fail": 10}


def run_deck(tmp_path, dut="trim_dac_ota.spice", **parameters):
    deck = DECK.read_text()
    assert deck.count(INCLUDE) == 1, "the bench no longer includes the top level as expected"
    values = DEFAULTS | parameters
    title, _, body = deck.partition("\n")
    header = ".param vdd=1.8 " + " ".join(f"{name}={value:g}" for name, value in values.items())
    text = "\n".join([title, header, ".temp 27", body.replace(INCLUDE, f".include {CASES / dut}")])
    (tmp_path / "trim_dac.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    print(f"running the trim DAC bench on {dut} with {parameters or 'default parameters'}")
    done = subprocess.run(["ngspice", "-b", "trim_dac.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in FIGURES:
            figures[match[1]] = float(match[2])
    return done, figures


def common_mode_mv(code, cm0=0.0, cmc=0.0, cmm=0.0):
    return (cm0 + cmc * code + cmm * abs(code)) * 1e3


@pytest.mark.parametrize("cm0, cmc, cmm", [
    (0.4e-3, 0.01e-3, 0.1e-3),
    (0.4e-3, -0.01e-3, 0.1e-3),
    (-0.4e-3, 0.02e-3, -0.1e-3),
    (-0.4e-3, -0.02e-3, -0.1e-3),
    (0.2e-3, 0.05e-3, 0.0),
    (0.2e-3, -0.05e-3, 0.0),
])
def test_common_mode_span_and_zero(tmp_path, cm0, cmc, cmm):
    done, figures = run_deck(tmp_path, cm0=cm0, cmc=cmc, cmm=cmm)
    assert done.returncode == 0, done.stdout[-2000:]
    assert tuple(figures) == FIGURES

    # span over all 63 codes wherever the largest and smallest fall
    levels = [common_mode_mv(code, cm0, cmc, cmm) for code in range(-31, 32)]
    assert figures["cm_span_mv"] == pytest.approx(max(levels) - min(levels), abs=1e-4)
    assert figures["cm_zero_mv"] == pytest.approx(cm0 * 1e3, abs=1e-4)


def test_common_mode_known_answer(tmp_path):
    done, figures = run_deck(tmp_path, cm0=-0.4e-3, cmc=0.01e-3, cmm=0.1e-3)
    assert done.returncode == 0
    # 0.1 mV per unit of magnitude and 0.01 mV per code: 3.41 mV at code 31 against 0 at code 0
    assert figures["cm_span_mv"] == pytest.approx(3.41, abs=1e-4)
    assert figures["cm_zero_mv"] == pytest.approx(-0.4, abs=1e-4)


def test_offset_figures_unchanged(tmp_path):
    done, figures = run_deck(tmp_path)
    assert done.returncode == 0
    assert figures["range_mv"] == pytest.approx(31 * LSB * 1e3, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)
    assert figures["step_min_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)
    assert figures["cm_span_mv"] == pytest.approx(0, abs=1e-6)


def test_reversed_dac_gives_negative_step(tmp_path):
    done, figures = run_deck(tmp_path, lsb=-LSB)
    assert done.returncode == 0
    assert figures["step_min_mv"] == pytest.approx(-LSB * 1e3, rel=1e-3)


def test_failed_operating_point_gives_no_figures(tmp_path):
    done, figures = run_deck(tmp_path, fail=0.5)
    assert figures == {}
    assert "Error: trim_dac: an operating point failed" in done.stdout


def test_missing_amplifier_gives_no_figures(tmp_path):
    done, figures = run_deck(tmp_path, dut="missing_ota.spice")
    assert figures == {}
