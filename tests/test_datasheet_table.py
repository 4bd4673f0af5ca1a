# Datasheet electrical table tests

import shutil
from pathlib import Path

import datasheet_table
import pytest

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "datasheet_run"


def lines_of(run):
    values = datasheet_table.read_values(run / "spec" / "values.csv")
    rows = datasheet_table.read_rows(datasheet_table.CONFIG)
    return {line[0]: line for line in datasheet_table.table(rows, values, "extracted pair and quad")}


def test_corner_row_takes_least_typical_and_greatest():
    line = lines_of(RUN)[datasheet_table.LABELS["dc_gain"]]
    assert line[1:4] == ("84", "85.5", "86.5")


def test_sampled_row_takes_the_median_at_the_typical_corner():
    line = lines_of(RUN)[datasheet_table.LABELS["offset_trimmed"]]
    assert line[1:4] == ("0.05", "0.2", "0.3")


def test_least_and_greatest_hold_in_either_order():
    forward = [("tt", 1.0, "V"), ("ss_cold", 3.0, "V")]
    assert datasheet_table.summary(forward) == (1.0, 1.0, 3.0)
    assert datasheet_table.summary(forward[::-1]) == (1.0, 1.0, 3.0)


def test_row_without_value_is_not_measured():
    line = lines_of(RUN)[datasheet_table.LABELS["model_agreement"]]
    assert line[-1] == "not measured" and line[1:4] == ("", "", "")


def test_model_rows_name_their_views():
    values = {"model_dc_gain": [("tt", 85.0, "dB")], "model_agreement": [("tt", 2.0, "%")]}
    rows = datasheet_table.read_rows(datasheet_table.CONFIG)
    lines = {line[0]: line for line in datasheet_table.table(rows, values, "schematic")}
    assert lines[datasheet_table.LABELS["model_dc_gain"]][-1] == "model"
    assert lines[datasheet_table.LABELS["model_agreement"]][-1] == "model against transistors"
    assert lines[datasheet_table.LABELS["dc_gain"]][-1] == "not measured"


def document(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text(f"Title\n\n{datasheet_table.BEGIN}\nold table\n{datasheet_table.END}\n\nAfter\n")
    return path


def test_schematic_view_without_extracted_netlists(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN / "spec", run / "spec")
    output = document(tmp_path)
    assert datasheet_table.main(["datasheet_table", str(run), str(output)]) == 0
    text = output.read_text()
    assert "extracted pair and quad" not in text and "- schematic" in text
    assert "old table" not in text and text.startswith("Title") and text.endswith("After\n")


def test_missing_markers_fail(tmp_path):
    output = tmp_path / "datasheet.rst"
    output.write_text("no markers here\n")
    assert datasheet_table.main(["datasheet_table", str(RUN), str(output)]) == 1
    assert output.read_text() == "no markers here\n"


def test_missing_run_fails(tmp_path):
    output = document(tmp_path)
    assert datasheet_table.main(["datasheet_table", str(tmp_path / "none"), str(output)]) == 1


def test_garbled_value_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndc_gain,tt,8x5,dB,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(run / "spec" / "values.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ndc_gain,85\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)


def test_unknown_row_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table({}, {}, "schematic")


def test_view_names_the_extracted_cells(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    print("naming the view of a run with some cells extracted")
    for cell in datasheet_table.CELLS:
        (netlists / f"{cell}.schematic.spice").write_text("")
    assert datasheet_table.run_view(tmp_path) == "schematic"
    (netlists / "kahto_pair.spice").write_text("")
    (netlists / "kahto_trim.spice").write_text("")
    assert datasheet_table.run_view(tmp_path) == "extracted pair, trim"
    for cell in datasheet_table.CELLS:
        (netlists / f"{cell}.spice").write_text("")
    assert datasheet_table.run_view(tmp_path) == "six extracted cells"
