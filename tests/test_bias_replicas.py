# Bias replica bench tests

import math

import pytest
from benches import (CASES, ROOT, cell_configuration, deck_lines, edited, parameter_line, run_bench,
                     specification_corners, table_ports)

DECK = "bias_replicas.sp"
CELL = "synthetic_bias.spice"
VDD = 1.8
DEVICES = {"vth_n": 0.45, "kp_n": 5e-5, "vth_p": 0.45, "kp_p": 1.2e-4, "vth_lvt": 0.3, "kp_lvt": 1e-4}
LINES = {"vbn_drift": 0, "vbp_drift": 0, "vbn_dac_drift": 0, "vbn_casc_level": 1.17, "vbp_casc_drop": 0.93, "vbn_dac_level": 0.46,
         "ready_level": 1.75, "boost_level": 0}
TAIL = 100e-9
SOURCE = 190e-9


def square_law(kp, w, l, overdrive):
    return kp / 2 * w / l * overdrive ** 2


def overdrive(current, kp, w, l):
    return math.sqrt(2 * current / (kp * w / l))


def levels(tail_error_pct, source_error_pct):
    """vbn and the vbp drop that give the unit replicas these errors."""
    vbn = DEVICES["vth_n"] + overdrive(TAIL * (1 + tail_error_pct / 100), DEVICES["kp_n"], 2, 5)
    drop = DEVICES["vth_p"] + overdrive(SOURCE * (1 + source_error_pct / 100), DEVICES["kp_p"], 2, 14)
    return {"vbn_level": vbn, "vbp_drop": drop}


def run_deck(tmp_path, parameters, cell_edit=None, deck_edit=None):
    """Run the bench deck with kahto_bias and the kit devices replaced by synthetic ones."""
    (tmp_path / CELL).write_text(edited((CASES / CELL).read_text(), cell_edit))
    head = [f".param vdd={VDD}", parameter_line(parameters, ".9g"), f".include {tmp_path / CELL}"]
    return run_bench(tmp_path, DECK, head, f"on {CELL} with {parameters}", deck_edit)


def expected(parameters):
    """Figures of the deck on the synthetic cell, worked from the square law."""
    tail = square_law(DEVICES["kp_n"], 2, 5, parameters["vbn_level"] - DEVICES["vth_n"])
    source = square_law(DEVICES["kp_p"], 2, 14, parameters["vbp_drop"] - DEVICES["vth_p"])
    dac = square_law(DEVICES["kp_n"], 2, 5, parameters["vbn_dac_level"] - DEVICES["vth_n"])
    tail_error = (tail / TAIL - 1) * 100
    source_error = (source / SOURCE - 1) * 100

    # M3 carries 1 uA below vbn_casc, M4 carries 1 uA above vbp_casc
    sink = parameters["vbn_casc_level"] - DEVICES["vth_n"] - overdrive(1e-6, DEVICES["kp_n"], 12, 3)
    fold = VDD - parameters["vbp_casc_drop"] + DEVICES["vth_lvt"] + overdrive(1e-6, DEVICES["kp_lvt"], 48, 6)
    return {"copy_error_pct": max(abs(tail_error), abs(source_error)), "tail_error_pct": tail_error,
            "source_error_pct": source_error, "i_tail_unit_na": tail * 1e9, "i_source_unit_na": source * 1e9,
            "i_dac_unit_na": dac * 1e9, "vbn_v": parameters["vbn_level"], "vbp_from_vdd_v": parameters["vbp_drop"],
            "vbn_casc_v": parameters["vbn_casc_level"], "vbp_casc_from_vdd_v": parameters["vbp_casc_drop"],
            "vbn_dac_v": parameters["vbn_dac_level"], "ready_v": parameters["ready_level"], "sink_level_v": sink,
            "fold_from_vdd_v": VDD - fold,
            "m2_margin_v": VDD - fold - (parameters["vbp_drop"] - DEVICES["vth_p"])}


# Known answers

@pytest.mark.parametrize("tail_error, source_error", [(3, -5), (-6, 2), (4, 1), (-2, -7), (0, 0)])
def test_figures_on_synthetic_cell(tmp_path, tail_error, source_error):
    parameters = DEVICES | LINES | levels(tail_error, source_error)
    done, figures = run_deck(tmp_path, parameters)
    assert done.returncode == 0, done.stdout[-2000:]
    answers = expected(parameters)
    print(f"expected {answers}")
    for name in ("copy_error_pct", "tail_error_pct", "source_error_pct"):
        assert figures[name] == pytest.approx(answers[name], abs=0.005), name
    for name in ("i_tail_unit_na", "i_source_unit_na", "i_dac_unit_na"):
        assert figures[name] == pytest.approx(answers[name], rel=2e-3), name
    for name in ("vbn_v", "vbp_from_vdd_v", "vbn_casc_v", "vbp_casc_from_vdd_v", "vbn_dac_v", "ready_v",
                 "sink_level_v", "fold_from_vdd_v", "m2_margin_v"):
        assert figures[name] == pytest.approx(answers[name], abs=1e-4), name


def test_copy_error_takes_the_larger_line_in_either_order(tmp_path):
    results = []
    for tail_error, source_error in ((8, -3), (-3, 8)):
        done, figures = run_deck(tmp_path, DEVICES | LINES | levels(tail_error, source_error))
        assert done.returncode == 0, done.stdout[-2000:]
        results.append(figures)
    print(f"copy errors {[figures['copy_error_pct'] for figures in results]}")
    assert results[0]["copy_error_pct"] == pytest.approx(8, abs=0.005)
    assert results[1]["copy_error_pct"] == pytest.approx(8, abs=0.005)
    assert results[0]["tail_error_pct"] == pytest.approx(8, abs=0.005)
    assert results[1]["tail_error_pct"] == pytest.approx(-3, abs=0.005)


# Bias not up, drifting or unreadable

def failed(done, figures, message):
    assert done.returncode != 0
    assert f"Error: bias_replicas: {message}" in done.stdout
    assert "copy_error_pct" not in figures


def test_ready_low_fails(tmp_path):
    done, figures = run_deck(tmp_path, DEVICES | LINES | levels(0, 0) | {"ready_level": 0.9})
    failed(done, figures, "ready stays low, so the bias is not up")


def test_boost_left_on_fails(tmp_path):
    done, figures = run_deck(tmp_path, DEVICES | LINES | levels(0, 0) | {"boost_level": 1.8})
    failed(done, figures, "the boost is still on")


@pytest.mark.parametrize("line", ["vbn_drift", "vbp_drift", "vbn_dac_drift"])
def test_drifting_line_fails(tmp_path, line):
    # A line moving by 1 mV over the last 30 us moves its replica current by 2% or more.
    done, figures = run_deck(tmp_path, DEVICES | LINES | levels(0, 0) | {line: 1e-3 / 30e-6})
    failed(done, figures, "a replica current still drifts after 250 us")


def test_dead_line_fails(tmp_path):
    # vbp at vdd turns every source unit off.
    done, figures = run_deck(tmp_path, DEVICES | LINES | levels(0, 0) | {"vbp_drop": 0})
    failed(done, figures, "a replica carries under a tenth of its current, so its line is down")


def test_cell_without_ready_fails(tmp_path):
    done, figures = run_deck(tmp_path, DEVICES | LINES | levels(0, 0),
                             cell_edit=("vready ready vss {ready_level}", ""))
    failed(done, figures, "a level after wake-up was not measured")


def test_short_run_fails(tmp_path):
    done, figures = run_deck(tmp_path, DEVICES | LINES | levels(0, 0),
                             deck_edit=("tran 0.2u 300u 0 0.5u", "tran 0.2u 200u 0 0.5u"))
    failed(done, figures, "the transient stopped before the end of the last window")


# Deck and configuration

def test_deck_instantiates_kahto_bias_once():
    lines = deck_lines(DECK, "kahto_bias")
    instances = [line for line in lines if line.split()[-1:] == ["kahto_bias"]]
    assert instances == ["xbias vdd 0 iref vbn vbp vbn_casc vbp_casc vbn_dac pd pd_b kahto_bias"]
    assert len(table_ports("kahto_bias")) == len(instances[0].split()) - 2


def test_configuration():
    configuration = cell_configuration("kahto_bias")
    (cell,) = configuration["cell"]
    assert (cell["name"], cell["schematic"], cell["layout"]) == \
        ("kahto_bias", "build/kahto_bias.spice", "build/layout/kahto_bias.gds")
    (bench,) = configuration["bench"]
    assert (bench["name"], bench["deck"]) == ("bias_replicas", f"benches/{DECK}")
    (spec,) = configuration["spec"]
    assert (spec["name"], spec["figure"], spec["cell"], spec["samples"], spec["max"]) == \
        ("bias_copy_error", "bias_replicas.copy_error_pct", "kahto_bias", 30, 10)
    assert spec["corners"] == specification_corners()
    (fault,) = configuration["fault"]
    assert fault["fails"] == "lvs"
    assert (ROOT / fault["patch"]).read_text().startswith("Deliberate test bug:")


def test_table_has_no_wire_loads():
    print("checking that the drawn cell's table carries no estimated wire loads")
    table = (ROOT / "cells" / "tables" / "kahto_bias.tbl").read_text()
    assert not [line for line in table.splitlines() if line.startswith("WIRE")]
