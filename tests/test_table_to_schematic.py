# Schematic writer tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("table_to_schematic", ROOT / "cells" / "table_to_schematic.py")
schematic = importlib.util.module_from_spec(specification)
specification.loader.exec_module(schematic)

TABLE = """# kahto_test
ports vdd vss sink
MOS M5 nfet_01v8 0.5 4 sink cmfb degen vss | sink
RES R5 res_high_po_0p35 400 degen vss vss | degeneration
"""


def write_table(tmp_path, text):
    path = tmp_path / "kahto_test.tbl"
    path.write_text(text)
    return path


def test_resistor_line(tmp_path):
    print("typing out a res_high_po_0p35 line")
    ports, devices, wires = schematic.parse(write_table(tmp_path, TABLE))
    resistor = devices[1]
    assert resistor["nets"] == {"p": "degen", "m": "vss", "b": "vss"}
    assert resistor["l"] == 400
    lines = schematic.write("kahto_test", ports, devices, wires, "kahto_test.tbl").splitlines()

    # instance of the kit symbol, with its three pins labelled
    index = lines.index("C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 "
                        "{name=R5 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}")
    labels = [line.split()[2:4] + [line.split("lab=")[1].rstrip("}")] for line in lines[index + 1:index + 4]]
    assert labels == [["900", "-30", "degen"], ["900", "30", "vss"], ["880", "0", "vss"]]
    assert lines[index + 4].startswith("T {degeneration} 1020 -20")


@pytest.mark.parametrize("old, new, message", [
    ("400 degen", "degen", "6 fields"),
    ("400 degen", "4OO degen", "not a number"),
    ("400 degen", "-400 degen", "not positive"),
    ("res_high_po_0p35", "res_high_po_0p36", "unknown resistor model"),
    ("| degeneration", "", "6 fields and a reason"),
])
def test_garbled_resistor_line_fails(tmp_path, old, new, message):
    print(f"reading a resistor line with {old!r} as {new!r}")
    with pytest.raises(schematic.TableError, match=message):
        schematic.parse(write_table(tmp_path, TABLE.replace(old, new)))
