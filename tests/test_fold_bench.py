# Fold bench tests

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DECK = "fold_sources.sp"
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")
VDD = 1.8
FEED = 190e-9
FOLD = {"i0": 190e-9, "slope": 0.1, "vth_diode": 1.0, "vth_n": 1.0, "vth_p": 1.0, "units_n": 7, "units_p": 7}


def run_deck(tmp_path, parameters, cell_file="synthetic_fold.spice"):
    """Run the bench deck on a synthetic fold cell and a synthetic diode."""
    deck = (ROOT / "benches" / DECK).read_text()
    body = [line for line in deck.splitlines()[1:] if not line.startswith(".include")]
    head = [f"* {DECK} on a synthetic cell", f".param vdd={VDD:g}",
            ".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items()),
            f".include {CASES / cell_file}", f".include {CASES / 'synthetic_pfet.spice'}",
            ".option reltol=1e-6"]
    (tmp_path / DECK).write_text("\n".join(head + body) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    print(f"running {DECK} on {cell_file} with {parameters}")
    done = subprocess.run(["ngspice", "-b", DECK], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {match[1]: float(match[2]) for match in map(FIGURE_LINE.fullmatch, done.stdout.splitlines()) if match}
    return done, figures


def expected(parameters):
    """Figures of the deck, worked from the diode and the two sides of the synthetic cell."""
    # the feed sets the diode's gate drive, and each side mirrors it through its own threshold
    gate_drive = parameters["vth_diode"] + parameters["slope"] * math.log(FEED / parameters["i0"])
    sides = {side: parameters[f"units_{side}"] * parameters["i0"]
             * math.exp((gate_drive - parameters[f"vth_{side}"]) / parameters["slope"]) for side in "np"}
    return {"fold_delta_na": (sides["n"] - sides["p"]) * 1e9, "fold_n_ua": sides["n"] * 1e6,
            "fold_p_ua": sides["p"] * 1e6, "vsg_v": gate_drive}


@pytest.mark.parametrize("vth_n, vth_p", [(0.999, 1.0), (1.0, 0.999), (1.0, 0.9995), (1.0, 1.0)])
def test_current_difference_on_synthetic_fold(tmp_path, vth_n, vth_p):
    parameters = FOLD | {"vth_n": vth_n, "vth_p": vth_p}
    done, figures = run_deck(tmp_path, parameters)
    assert done.returncode == 0, done.stdout[-2000:]
    want = expected(parameters)
    print(f"expected {want}")
    assert figures["fold_delta_na"] == pytest.approx(want["fold_delta_na"], abs=0.01)
    for name in ("fold_n_ua", "fold_p_ua"):
        assert figures[name] == pytest.approx(want[name], rel=1e-4), name
    assert figures["vsg_v"] == pytest.approx(want["vsg_v"], abs=1e-5)


def test_one_millivolt_gives_a_percent_of_seven_units(tmp_path):
    # 1 mV at 0.1 V per e-fold moves fold_n up by e^0.01 - 1 of 7 x 190 nA, about 13.4 nA.
    done, figures = run_deck(tmp_path, FOLD | {"vth_n": 0.999})
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["fold_delta_na"] == pytest.approx(7 * 190 * (math.exp(0.01) - 1), abs=0.01)


@pytest.mark.parametrize("missing", [{"units_n": 6}, {"units_p": 6}, {"units_p": 0}])
def test_side_without_seven_units_fails(tmp_path, missing):
    done, figures = run_deck(tmp_path, FOLD | missing)
    assert done.returncode != 0
    assert "Error: fold_sources: a side's current is not seven times the 190 nA feed" in done.stdout
    assert "fold_delta_na" not in figures


def test_cell_under_another_name_fails(tmp_path):
    done, figures = run_deck(tmp_path, FOLD, cell_file="misnamed_fold.spice")
    assert done.returncode != 0
    assert "fold_delta_na" not in figures


def test_deck_instantiates_the_fold_alone():
    print(f"checking the instance in benches/{DECK}")
    lines = (ROOT / "benches" / DECK).read_text().splitlines()
    assert ".include $ROOT/build/kahto_fold.spice" in lines
    cells = [line.split() for line in lines if line.lower().startswith("x") and line.split()[-1] == "kahto_fold"]
    assert len(cells) == 1
    ports = (ROOT / "cells" / "tables" / "kahto_fold.tbl").read_text().splitlines()[1].split()[1:]
    assert len(ports) == len(cells[0]) - 2


def test_fold_configuration():
    print("checking signoff/kahto_fold.toml")
    configuration = tomllib.loads((ROOT / "signoff" / "kahto_fold.toml").read_text())
    assert configuration["kind"] == "analog"
    assert configuration["include"] == "signoff/kahto_cells.corners.toml"
    assert configuration["spice"] == tomllib.loads((ROOT / "signoff" / "kahto.toml").read_text())["spice"]
    assert [(entry["name"], entry["schematic"], entry["layout"]) for entry in configuration["cell"]] == \
        [("kahto_fold", "build/kahto_fold.spice", "build/layout/kahto_fold.gds")]
    assert [entry["name"] for entry in configuration["bench"]] == ["fold_sources"]
    (spec,) = configuration["spec"]
    assert (spec["name"], spec["figure"], spec["cell"], spec["samples"], spec["statistic"], spec["max"]) == \
        ("fold_mismatch_sigma", "fold_sources.fold_delta_na", "kahto_fold", 30, "sigma", 11)
    limits = tomllib.loads((ROOT / "signoff" / "kahto.limits.toml").read_text())
    assert spec["corners"] == [corner["name"] for corner in limits["corner"]]
