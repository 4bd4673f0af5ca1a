# Fold bench tests

import math

import pytest
from benches import (CASES, cell_configuration, deck_lines, parameter_line, run_bench, specification_corners,
                     table_ports)

DECK = "fold_sources.sp"
VDD = 1.8
FEED = 190e-9
FOLD = {"i0": 190e-9, "slope": 0.1, "vth_diode": 1.0, "vth_n": 1.0, "vth_p": 1.0, "units_n": 7, "units_p": 7}


def run_deck(tmp_path, parameters, cell_file="synthetic_fold.spice"):
    """Run the bench deck on a synthetic fold cell and a synthetic diode."""
    head = [f".param vdd={VDD:g}", parameter_line(parameters), f".include {CASES / cell_file}",
            f".include {CASES / 'synthetic_pfet.spice'}", ".option reltol=1e-6"]
    return run_bench(tmp_path, DECK, head, f"on {cell_file} with {parameters}")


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
    lines = deck_lines(DECK, "kahto_fold")
    cells = [line.split() for line in lines if line.lower().startswith("x") and line.split()[-1] == "kahto_fold"]
    assert len(cells) == 1
    assert len(table_ports("kahto_fold")) == len(cells[0]) - 2


def test_fold_configuration():
    configuration = cell_configuration("kahto_fold")
    assert [(entry["name"], entry["schematic"], entry["layout"]) for entry in configuration["cell"]] == \
        [("kahto_fold", "build/kahto_fold.spice", "build/layout/kahto_fold.gds")]
    assert [entry["name"] for entry in configuration["bench"]] == ["fold_sources"]
    (spec,) = configuration["spec"]
    assert (spec["name"], spec["figure"], spec["cell"], spec["samples"], spec["statistic"], spec["max"]) == \
        ("fold_mismatch_sigma", "fold_sources.fold_delta_na", "kahto_fold", 30, "sigma", 11)
    assert spec["corners"] == specification_corners()
