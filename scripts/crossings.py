#!/usr/bin/env python3
# KAHTO crossings

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import configuration

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "reports/kahto.toml"
BENCHES = ("ac", "cmloop", "startup", "integrator", "trim_dac", "noise", "power_down")

# printed beside the judged figures, with no row of their own
REPORTED = {
    "ac": ("m9_margin_v", "sense_less_ref_v", "out_cm_v"),
    "integrator": ("cm_excursion_mv",),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(?:\s+\S.*)?$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
PASSIVES = {None: "typical", "low": "low", "high": "high"}


class CrossingError(Exception):
    pass


def say(text):
    sys.stdout.write(f"crossings: {text}\n")
    sys.stdout.flush()


# Configuration

def load_configuration(path):
    """Corners and rows of a configuration and of every file it includes."""
    try:
        merged = configuration.load_configuration(path)
    except configuration.ConfigurationError as error:
        raise CrossingError(str(error)) from None
    return merged["corner"], merged["spec"]


def view_text(path):
    """Which view of each leaf cell the benches simulate, as a sentence."""
    cells = configuration.load_configuration(path)["cell"]
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    schematic = [cell["name"] for cell in cells if not cell.get("layout")]
    if not cells:
        raise CrossingError(f"{path} lists no cells")
    if not schematic:
        return f"Every figure simulates the capacitance-only extractions of all {len(drawn)} drawn leaf cells."
    if not drawn:
        return "Every figure simulates the schematics of the leaf cells."
    return (f"Every figure simulates the capacitance-only extractions of {', '.join(drawn)} "
            f"and the schematics of {', '.join(schematic)}.")


def crossing_corners(path):
    """The corners that the report configuration defines itself, after checking them."""
    corners, _ = load_configuration(path)
    own = [corner for corner in corners if corner["file"] == path]
    if not own:
        raise CrossingError(f"{path} defines no crossing corners")
    names = [corner["name"] for corner in corners]
    for corner in own:
        if names.count(corner["name"]) > 1:
            raise CrossingError(f"corner {corner['name']} is defined twice")
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise CrossingError(f"corner {corner['name']} has no {key}")
        if corner.get("res") != corner.get("cap"):
            raise CrossingError(f"corner {corner['name']} mixes res and cap")
    return own


def limits_for(rows, bench):
    """Rows that judge a bench at a crossing, by figure name.

    Rows held to named corners, and mismatch rows, do not apply to a crossing.
    """
    limits = {}
    for row in rows:
        figure = row.get("figure", "")
        if not figure.startswith(bench + ".") or "corners" in row or "samples" in row:
            continue
        name = figure[len(bench) + 1:]
        if "min" not in row and "max" not in row:
            raise CrossingError(f"row {row['name']} has neither min nor max")
        limits.setdefault(name, []).append(row)
    return limits


def expected_figures(bench, limits):
    names = list(limits)
    names += [name for name in REPORTED.get(bench, ()) if name not in names]
    if not names:
        raise CrossingError(f"no row judges bench {bench}")
    return names


# Reading and judging a run

def read_figures(text, names):
    """Values printed under each name, and a problem for each name without valid values."""
    values = {name: [] for name in names}
    problems = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in values:
            continue
        name, token = match.groups()
        if not NUMBER.match(token) or not math.isfinite(float(token)):
            problems.setdefault(name, f"garbled value {token!r} for {name}")
            continue
        values[name].append(float(token))
    for name in names:
        if not values[name]:
            problems.setdefault(name, f"no value printed for {name}")
    return values, problems


def margin(value, row):
    """Distance inside the row's limits; negative when the value misses."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def judge(values, rows):
    """Worst value of a figure against its rows, and whether it is met."""
    if not values:
        raise CrossingError("no value to judge")
    if not rows:
        return values[-1], "reported"
    worst = min(values, key=lambda value: min(margin(value, row) for row in rows))
    missed = [row for row in rows if margin(worst, row) < 0]
    if not missed:
        return worst, "met"
    if all(row.get("stretch") for row in missed):
        return worst, "missed (stretch)"
    return worst, "missed"


def signoff_failure(returncode, output):
    """Why signoff's own report voids a run, or None.

    signoff sim also exits with 1 when a row is missed, so a non-zero exit only
    counts as a failure when no missed row accounts for it.
    """
    for line in output.splitlines():
        if re.match(r"^row \S+, not measured", line):
            return line.strip()
    for line in output.splitlines():
        if "; see " in line and "run.log" in line:
            return line.strip()
    if returncode != 0 and not re.search(r"^row \S+, missed", output, re.M):
        last = [line.strip() for line in output.splitlines() if line.strip()]
        return f"signoff sim exited with {returncode}" + (f": {last[-1]}" if last else "")
    return None


def collect(bench, folder, returncode, output, limits):
    """Cells of one run, figure name to (value or None, status), and its problems."""
    names = expected_figures(bench, limits)
    failure = signoff_failure(returncode, output)
    logs = configuration.run_logs(folder, bench)
    if failure is None and len(logs) != 1:
        failure = f"expected one run.log or command.log, found {len(logs)}"
    values, problems = {name: [] for name in names}, {}
    if len(logs) == 1:
        # a post script prints its figures into post.log beside the deck's run.log
        text = "\n".join(log.read_text(errors="replace") for log in (logs[0], logs[0].with_name("post.log"))
                          if log.is_file())
        values, problems = read_figures(text, names)
    cells = {}
    for name in names:
        if failure or name in problems:
            cells[name] = (None, "failed")
        else:
            cells[name] = judge(values[name], limits.get(name, []))
    return cells, ([failure] if failure else []) + list(problems.values())


def run_one(config, bench, corner, runs):
    folder = runs / f"{bench}__{corner['name']}"
    # clear the folder so a run that never starts cannot leave an old run.log to read;
    # the crossings are nominal runs, so rows with mismatch samples are run without them
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", corner["name"],
               "--at", f"vdd={corner['vdd']}", "--at", f"temp={corner['temp']}", "--samples", "0", "-j", "1",
               "--out", str(folder)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return folder, 127, f"signoff sim did not start: {error}"
    return folder, done.returncode, done.stdout + done.stderr


# Page

def limit_text(rows):
    if not rows:
        return "no row"
    parts = []
    for row in rows:
        unit = f" {row['unit']}" if row.get("unit") else ""
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g}{unit}")
        if "max" in row:
            bounds.append(f"at most {row['max']:g}{unit}")
        text = " and ".join(bounds) + (" (stretch)" if row.get("stretch") else "")
        if text not in parts:
            parts.append(text)
    return ", ".join(parts)


def cell_text(cell):
    value, status = cell
    if status == "failed":
        return "**failed**"
    text = f"{value:.4g}"
    if status.startswith("missed"):
        return f"**{text} {status}**"
    return text


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def page(corners, limits, results, failures, command, view):
    lines = [
        "Crossings",
        "=========",
        "",
        "This page is generated by ``scripts/crossings.py``. Edit the script instead,",
        f"and run ``{command}`` again. {view}",
        "",
        "The five corners of the specification pair the slow process with the low",
        "supply and the fast process with the high supply. The crossings below break",
        "those pairings within the ranges of the specification, and every short",
        "testbench is run once at each of them, outside CI. They are defined in",
        "``reports/kahto.toml``, which includes the sign-off configuration, so every",
        "limit is the specification's own.",
        "",
    ]
    lines += list_table(
        ["Crossing", "Process", "Supply (V)", "Temperature (C)", "Passives"],
        [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
          PASSIVES[corner.get("res")]] for corner in corners])
    lines += [
        "A missed figure is shown in bold with the word missed. A run that fails,",
        "or that prints no valid value for a figure, is shown as failed. Rows that",
        "the specification holds to named corners, and mismatch rows, are not",
        "applied here. The trim DAC rows are specified at 27 C and 1.8 V, but at a",
        "crossing the DAC runs at the crossing's own supply and temperature and is",
        "compared with the same limits.",
        "",
    ]
    for bench in BENCHES:
        title = f"{bench} testbench"
        lines += [title, "-" * len(title), ""]
        rows = []
        for name in expected_figures(bench, limits[bench]):
            rows.append([name, limit_text(limits[bench].get(name, []))]
                        + [cell_text(results[bench][corner["name"]][name]) for corner in corners])
        lines += list_table(["Figure", "Limit"] + [corner["name"] for corner in corners], rows)
    missed = [(bench, corner, name, cell) for bench in BENCHES for corner in results[bench]
              for name, cell in results[bench][corner].items() if cell[1].startswith("missed")]
    lines += ["Summary", "-------", ""]
    if missed:
        lines += ["These figures miss their limits:", ""]
        lines += [f"- {bench}.{name} at {corner}: {cell[0]:.4g} ({cell[1]})" for bench, corner, name, cell in missed]
        lines.append("")
    else:
        lines += ["Every figure meets its limit.", ""]
    if failures:
        lines += ["These runs failed:", ""]
        lines += [f"- {bench} at {corner}: {reason}" for bench, corner, reason in failures]
    else:
        lines += ["Every run finished and printed every figure."]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every short testbench once at each crossing.")
    parser.add_argument("--config", default=CONFIG, help="configuration that defines the crossings")
    parser.add_argument("--runs", default="build/crossings", help="folder for the signoff runs")
    parser.add_argument("--page", default="doc/crossings.rst", help="page to write")
    parser.add_argument("--jobs", type=int, choices=range(1, 9), default=2, metavar="1..8",
                        help="ngspice runs at a time, one thread each")
    arguments = parser.parse_args(argv)

    # read corners and limits before anything runs
    try:
        corners = crossing_corners(arguments.config)
        _, rows = load_configuration(arguments.config)
        limits = {bench: limits_for(rows, bench) for bench in BENCHES}
        for bench in BENCHES:
            expected_figures(bench, limits[bench])
    except CrossingError as error:
        say(f"failed: {error}")
        return 1
    runs = (ROOT / arguments.runs).resolve()
    runs.mkdir(parents=True, exist_ok=True)

    # run every bench at every crossing, longest benches first
    jobs = [(bench, corner) for bench in ("power_down", "startup", "integrator", "cmloop", "trim_dac", "ac", "noise")
            for corner in corners]
    results = {bench: {} for bench in BENCHES}
    failures = []
    say(f"{len(jobs)} runs at {len(corners)} crossings, {arguments.jobs} at a time")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [(bench, corner, pool.submit(run_one, arguments.config, bench, corner, runs))
                   for bench, corner in jobs]
        for bench, corner, future in futures:
            folder, returncode, output = future.result()
            cells, problems = collect(bench, folder, returncode, output, limits[bench])
            results[bench][corner["name"]] = cells
            failures += [(bench, corner["name"], problem) for problem in problems]
            missed = [name for name, cell in cells.items() if cell[1].startswith("missed")]
            state = "failed: " + "; ".join(problems) if problems else (
                "missed " + ", ".join(missed) if missed else "every figure met")
            say(f"{bench} at {corner['name']}: {state}")

    command = "make crossings" if arguments.config == CONFIG else f"python3 scripts/crossings.py --config {arguments.config}"
    (ROOT / arguments.page).write_text(page(corners, limits, results, failures, command, view_text(arguments.config)))
    say(f"wrote {arguments.page}")
    if failures:
        say(f"{len(failures)} problems in the runs, see {arguments.page}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
