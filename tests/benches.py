# Bench decks on synthetic cells

import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")


def edited(text, edit=None):
    """Text with the one place of edit[0] replaced by edit[1], or unchanged without an edit."""
    if edit:
        assert text.count(edit[0]) == 1, edit[0]
        text = text.replace(edit[0], edit[1])
    return text


def parameter_line(parameters, form="g"):
    return ".param " + " ".join(f"{name}={value:{form}}" for name, value in parameters.items())


def run_bench(tmp_path, deck_name, head, subject, edit=None):
    """Run benches/deck_name with its own includes replaced by the head lines; returns the run and its figures."""
    deck = edited((ROOT / "benches" / deck_name).read_text(), edit)
    body = [line for line in deck.splitlines()[1:] if not line.startswith(".include")]
    lines = [f"* {deck_name} on a synthetic cell"] + head + body
    (tmp_path / deck_name).write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    print(f"running {deck_name} {subject}")
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {match[1]: float(match[2]) for match in map(FIGURE_LINE.fullmatch, done.stdout.splitlines()) if match}
    return done, figures


def bisect(function, low, high, steps=200):
    """Root of an increasing function between low and high."""
    assert function(low) < 0 < function(high)
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return (low + high) / 2


def deck_lines(deck_name, cell):
    """Lines of benches/deck_name, which must include the cell's netlist."""
    print(f"checking the instances in benches/{deck_name}")
    lines = (ROOT / "benches" / deck_name).read_text().splitlines()
    assert f".include $ROOT/build/{cell}.spice" in lines
    return lines


def table_ports(cell):
    return (ROOT / "cells" / "tables" / f"{cell}.tbl").read_text().splitlines()[1].split()[1:]


def cell_configuration(name):
    """signoff/name.toml, which must be a configuration of kind analog on the cell corners and the macro's kit."""
    print(f"checking signoff/{name}.toml")
    configuration = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    assert configuration["kind"] == "analog"
    assert configuration["include"] == "signoff/kahto_cells.corners.toml"
    assert configuration["spice"] == tomllib.loads((ROOT / "signoff" / "kahto.toml").read_text())["spice"]
    return configuration


def corners(path="signoff/kahto.limits.toml"):
    return tomllib.loads((ROOT / path).read_text())["corner"]


def specification_corners():
    return [corner["name"] for corner in corners()]
