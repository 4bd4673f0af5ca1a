#!/usr/bin/env python3
# KAHTO noise breakdown

import argparse
import importlib.util
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "cells" / "tables"

# the device tables are read by the parser that writes the schematics from them
_reader_spec = importlib.util.spec_from_file_location("table_to_schematic", ROOT / "cells" / "table_to_schematic.py")
TABLE_READER = importlib.util.module_from_spec(_reader_spec)
_reader_spec.loader.exec_module(TABLE_READER)
CONFIG = "reports/kahto.toml"
BENCH = "noise_breakdown"
CORNERS = ("tt", "ff_hot")
CONTRIBUTIONS = "noise_contributions.txt"

# The groups must add up to the deck's own total within this fraction of the power.
SUM_TOLERANCE = 1e-3

# The operating-point replicas sit on ideal sources, so any noise of theirs at the output is a fault of the deck.
REPLICA_TOLERANCE = 1e-9
REPLICA_PREFIX = "xreplica_"
REPLICAS = "operating-point replicas"

MOS_SOURCES = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
RESISTOR_SOURCES = ("1overf", "thermal")
FLICKER_SOURCE = "1overf"

# label, cell instance, device pattern, unit printed by the deck; at most one may match
# The pair and the quad are drawn, and their extracted devices are numbered (x0, x1, ...) with the
# dummies among them, so every device of those cells joins its cell's group.
GROUPS = (
    ("trim DAC", "xtrim", r"", None),
    ("bias", "xbias", r"", None),
    ("M1 input pair", "xpair", r"", "m1"),
    ("M0 tail", "xfold", r"xm0_", "m0"),
    ("M2 sources", "xfold", r"xm2", "m2"),
    ("M4 PMOS cascodes", "xfold", r"xm4", "m4"),
    ("M3 NMOS cascodes", "xfold", r"xm3", "m3"),
    ("M5 sinks", "xfold", r"xm5|xr5", "m5"),
    ("M9 quad", "xquad", r"", "m9a"),
    ("M7 DDA tails", "xcmfb", r"xm7", "m7"),
    ("Ib fold source", "xcmfb", r"xmib_", "mib"),
    ("M10 and M11", "xcmfb", r"xm1[01]|xr10", "m10"),
    ("Is and M12 balance", "xcmfb", r"xmis_|xm12", "mis"),
)
UNITS = {
    "m1": ("xpair", "xm1a_1"), "m0": ("xfold", "xm0_1"), "m2": ("xfold", "xm2a_1"),
    "m4": ("xfold", "xm4a"), "m3": ("xfold", "xm3a"), "m5": ("xfold", "xm5a_1"),
    "m9a": ("xquad", "xm9a_1"), "m9b": ("xquad", "xm9b_1"), "m7": ("xcmfb", "xm7a_1"),
    "mib": ("xcmfb", "xmib_1"), "m11": ("xcmfb", "xm11"), "m10": ("xcmfb", "xm10_1"),
    "mis": ("xcmfb", "xmis_1"), "m12": ("xcmfb", "xm12"),
}
UNIT_FIGURES = ("gm_ua", "id_na", "margin_mv")

# drawn cells, whose units the deck reads from replicas and whose units in parallel come from the device table
REPLICATED = {"xpair": "kahto_pair", "xquad": "kahto_cmfb_quad"}
EXTRACTED_DEVICE = re.compile(r"x\d+")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()#,]*)\s*=\s*(\S+)\s*$")


class BreakdownError(Exception):
    pass


def say(text):
    sys.stdout.write(f"noise_breakdown: {text}\n")
    sys.stdout.flush()


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise BreakdownError(f"garbled value {text!r} for {name}") from None
    if not math.isfinite(value):
        raise BreakdownError(f"value {text!r} for {name} is not finite")
    return value


# Reading the run

def read_values(text, source):
    """Every "name = number" line of an ngspice print, by name."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise BreakdownError(f"{source} prints {name} twice")
        values[name] = number(value, name)
    if not values:
        raise BreakdownError(f"{source} holds no values")
    return values


def split_sources(values):
    """Device totals and their sources from ngspice's noise summary vectors."""
    devices = {}
    for name, value in values.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        devices.setdefault(name, {"total": None, "sources": {}})
    for name in list(devices):
        for separator, sources in ((".", MOS_SOURCES), ("_", RESISTOR_SOURCES)):
            head, _, tail = name.rpartition(separator)
            if tail in sources and head in devices:
                devices[head]["sources"][tail] = values[name]
                del devices[name]
                break
    for name, device in devices.items():
        device["total"] = values[name]
    if not devices:
        raise BreakdownError("the noise summary holds no device contributions")
    return devices


def instance_path(name):
    """Instance names from the top of the deck down to the device."""
    if name.startswith("onoise."):
        parts = name.split(".")[2:]
        if len(parts) > 1 and "sky130_fd_pr__" in parts[-1]:
            parts = parts[:-1]
        return parts
    if name.startswith("onoise_r."):
        parts = name[len("onoise_r."):].split(".")
    elif name.startswith("onoise_"):
        parts = [name[len("onoise_"):]]
    else:
        raise BreakdownError(f"unexpected noise vector {name}")

    # A kit resistor is a subcircuit whose own resistors sit below the cell's instance (xr5a_1.x0.rbody),
    # so only the bench, the cell and the device name the resistor.
    if parts[0] == "xdut" and len(parts) > 3:
        parts = parts[:3]
    return parts


def group_of(path):
    if path[0].startswith(REPLICA_PREFIX):
        return REPLICAS
    if path[0] != "xdut":
        return "bench"
    if len(path) < 3:
        return "other"
    cell, device = path[1], path[2]
    labels = [label for label, cells, pattern, _ in GROUPS if re.fullmatch(cells, cell) and re.match(pattern, device)]
    if len(labels) > 1:
        raise BreakdownError(f"{'.'.join(path)} falls in more than one group: {', '.join(labels)}")
    return labels[0] if labels else f"other in {cell}"


def breakdown(values):
    """Input-referred noise of each group, with its share of the total power."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise BreakdownError(f"the noise summary has no {name}")
    if values["inoise_spectrum"] <= 0:
        raise BreakdownError("the input-referred total is not positive")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    total_power = values["onoise_spectrum"] ** 2

    # check each device against its sources
    groups = {}
    for name, device in split_sources(values).items():
        power = device["total"] ** 2
        source_power = sum(value ** 2 for value in device["sources"].values())
        if device["sources"] and abs(source_power - power) > SUM_TOLERANCE * total_power:
            raise BreakdownError(f"the sources of {name} do not add up to its total")
        path = instance_path(name)
        group = groups.setdefault(group_of(path),
                                  {"instances": set(), "power": 0.0, "flicker": 0.0, "names": []})
        group["instances"].add(".".join(path))
        group["power"] += power
        group["flicker"] += device["sources"].get(FLICKER_SOURCE, 0.0) ** 2
        group["names"].append(name)

    # check that the replicas stay off the output
    replicas = groups.get(REPLICAS, {"power": 0.0})["power"]
    if replicas > REPLICA_TOLERANCE * total_power:
        raise BreakdownError(f"the operating-point replicas reach the output with "
                             f"{100 * replicas / total_power:.3g}% of the noise power")

    # check that the groups add up to the total
    summed = sum(group["power"] for group in groups.values())
    if abs(summed - total_power) > SUM_TOLERANCE * total_power:
        raise BreakdownError(f"the groups add up to {math.sqrt(summed) / gain * 1e9:.5g} nV/rtHz, "
                             f"not {values['inoise_spectrum'] * 1e9:.5g}")

    rows = []
    for label, group in groups.items():
        rows.append({
            "group": label,
            "devices": len(group["instances"]),
            "nv": math.sqrt(group["power"]) / gain * 1e9,
            "share": 100 * group["power"] / total_power,
            "flicker": 100 * group["flicker"] / group["power"] if group["power"] > 0 else 0.0,
            "names": group["names"],
        })
    rows.sort(key=lambda row: -row["share"])
    return {"rows": rows, "total_nv": values["inoise_spectrum"] * 1e9,
            "sum_nv": math.sqrt(summed) / gain * 1e9, "gain": gain}


def table_devices(cell, tables):
    """Instance names of the transistors in a cell's device table, as the netlist names them."""
    path = tables / f"{cell}.tbl"
    if not path.is_file():
        raise BreakdownError(f"{path} is missing")
    try:
        _, devices, _ = TABLE_READER.parse(path)
    except TABLE_READER.TableError as error:
        raise BreakdownError(str(error)) from None
    names = ["x" + device["name"].lower() for device in devices if "w" in device]
    if not names:
        raise BreakdownError(f"{path} lists no transistors")
    return names


def unit_table(figures, rows, tables=TABLES):
    """gm, current and margin of one unit per group, with gm scaled to the parallel units."""
    names = {row["group"]: row["names"] for row in rows}
    paths = {tuple(instance_path(name)) for group in names.values() for name in group}
    units = []
    for key, (cell, device) in UNITS.items():
        try:
            gm, current, margin = (figures[f"{key}_{figure}"] for figure in UNIT_FIGURES)
        except KeyError as missing:
            raise BreakdownError(f"the deck printed no {missing.args[0]}") from None
        devices = [path[2] for path in paths if len(path) == 3 and path[0] == "xdut" and path[1] == cell]
        if not devices:
            raise BreakdownError(f"no noise contribution from {cell}")

        # count the units of a drawn cell in its table, since extraction renumbers them
        label, source = f"{cell}.{device}", f"the noise summary of {cell}"
        if cell in REPLICATED:
            devices = table_devices(REPLICATED[cell], tables)
            label, source = f"{label} (replica)", f"the table of {REPLICATED[cell]}"
        stem = re.sub(r"_\d+$", "", device)
        pattern = re.escape(stem) + (r"_\d+" if stem != device else "")
        parallel = sum(1 for name in devices if re.fullmatch(pattern, name))
        if parallel == 0:
            raise BreakdownError(f"{source} holds no unit {device}")
        units.append({"unit": label, "key": key, "parallel": parallel, "gm": gm * parallel,
                      "id": current, "gm_id": gm / current * 1e3 if current > 0 else 0.0, "margin": margin})
    gm1 = next(unit["gm"] for unit in units if unit["key"] == "m1")
    for unit in units:
        unit["gm_ratio"] = unit["gm"] / gm1
    return units


def check_extracted(rows, corner):
    """Fail unless the drawn cells of the run are their extractions, whose devices Magic numbers."""
    paths = [instance_path(name) for row in rows for name in row["names"]]
    for cell in REPLICATED:
        devices = {path[2] for path in paths if len(path) == 3 and path[0] == "xdut" and path[1] == cell}
        drawn = [device for device in devices if not EXTRACTED_DEVICE.fullmatch(device)]
        if not devices or drawn:
            raise BreakdownError(f"{corner}: {cell} is not the extracted layout "
                                 f"(devices {', '.join(sorted(devices)[:4]) or 'none'})")


def collect(folder, corner):
    """Breakdown and unit table of one finished run."""
    runs = list((folder / "spec" / BENCH).glob("*/run.log"))
    if len(runs) != 1:
        raise BreakdownError(f"{corner}: expected one run.log under {folder}, found {len(runs)}")
    run = runs[0].parent
    figures = read_values(runs[0].read_text(errors="replace"), f"{corner} run.log")
    contributions = run / CONTRIBUTIONS
    if not contributions.is_file():
        raise BreakdownError(f"{corner}: the deck wrote no {CONTRIBUTIONS}")
    values = read_values(contributions.read_text(errors="replace"), f"{corner} {CONTRIBUTIONS}")
    result = breakdown(values)
    if "vn_nv" not in figures:
        raise BreakdownError(f"{corner}: the deck printed no vn_nv")
    if abs(figures["vn_nv"] - result["total_nv"]) > 1e-4 * figures["vn_nv"]:
        raise BreakdownError(f"{corner}: vn_nv {figures['vn_nv']:.6g} differs from the summary total")
    check_extracted(result["rows"], corner)
    result["units"] = unit_table(figures, result["rows"])
    return result


def simulate(corner, runs):
    folder = runs / f"{BENCH}_{corner}"
    # clear the folder so a run that never starts cannot leave an old run.log to read
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1",
               "--out", str(folder)]
    say(f"running {BENCH} at {corner}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BreakdownError(f"{corner}: signoff sim exited with {done.returncode}\n{done.stdout}{done.stderr}")
    return collect(folder, corner)


# Page

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def page(results, command):
    lines = [
        "Noise breakdown",
        "===============",
        "",
        "This page is generated by ``scripts/noise_breakdown.py``, so edit the script",
        f"instead and run ``{command}`` again. Every figure comes from the netlist that",
        "CI signs off: the drawn input pair (kahto_pair) and DDA quad (kahto_cmfb_quad)",
        "extracted from their layout, and the other cells as schematics. Each corner",
        f"is one run of ``signoff sim {CONFIG} {BENCH} --corner CORNER``.",
        "",
        "The deck ``benches/noise_breakdown.sp`` runs ``.noise`` on kahto_ota at",
        "100 kHz as the noise testbench does, and ngspice's summary gives the output",
        "noise of every device source. Each group below is referred to the input",
        "through the same gain, so its share is a share of the total noise power and",
        "the shares add up to 100%. The flicker column is the part of a group's own",
        "power that comes from its 1/f sources.",
        "",
        "Extraction numbers the devices of the pair and the quad, so each of those",
        "groups holds every device of its cell, the end dummies included. The dummies",
        "have every terminal on vss and make no noise. The operating-point replicas",
        "of the deck sit on ideal sources and add no noise at the outputs, which the",
        "script checks.",
        "",
    ]
    for corner, result in results.items():
        title = f"Contributions at {corner}"
        lines += [title, "-" * len(title), ""]
        rows = [[row["group"], row["devices"], f"{row['nv']:.3g}", f"{row['share']:.2f}", f"{row['flicker']:.0f}"]
                for row in result["rows"]]
        rows.append(["sum of the groups", sum(row["devices"] for row in result["rows"]),
                     f"{result['sum_nv']:.5g}", "100", ""])
        lines += table(["Group", "Devices", "nV/rtHz", "Share of power (%)", "Flicker (%)"], rows)
        lines += [f"The deck's own total is {result['total_nv']:.5g} nV/rtHz, and the gain from the",
                  f"input to the output is {result['gain']:.4g} at 100 kHz.", ""]
        lines += ["The operating point of one unit of each group is listed below. The gm",
                  "column is that of all the units in parallel on one side, and the margin is",
                  "the unit's drain voltage over its V_DSsat. A unit of the pair or the quad is",
                  "read from a top-level replica biased as that unit, and the count of its",
                  "units in parallel comes from the cell's device table.", ""]
        units = [[unit["unit"], unit["parallel"], f"{unit['gm']:.3g}", f"{unit['gm_ratio']:.2f}",
                  f"{unit['id']:.4g}", f"{unit['gm_id']:.3g}", f"{unit['margin']:.0f}"]
                 for unit in result["units"]]
        lines += table(["Unit", "In parallel", "gm (uA/V)", "gm / gm1", "Id per unit (nA)", "gm/Id (1/V)",
                        "Margin (mV)"], units)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of each device group.")
    parser.add_argument("--runs", default="build/noise_breakdown", help="folder for the signoff runs")
    parser.add_argument("--page", default="doc/noise_breakdown.rst", help="page to write")
    arguments = parser.parse_args(argv)
    runs = (ROOT / arguments.runs).resolve()
    runs.mkdir(parents=True, exist_ok=True)

    # run both corners side by side, one ngspice each
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {corner: pool.submit(simulate, corner, runs) for corner in CORNERS}
            results = {corner: future.result() for corner, future in futures.items()}
    except BreakdownError as error:
        say(f"failed: {error}")
        return 1

    for corner, result in results.items():
        say(f"{corner}: {result['total_nv']:.5g} nV/rtHz, groups add up to {result['sum_nv']:.5g}")
        for row in result["rows"][:4]:
            say(f"  {row['group']}: {row['nv']:.3g} nV/rtHz, {row['share']:.1f}% of the power")
    (ROOT / arguments.page).write_text(page(results, "make noise-breakdown"))
    say(f"wrote {arguments.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
