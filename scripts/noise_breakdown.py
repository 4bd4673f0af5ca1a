#!/usr/bin/env python3
# KAHTO noise breakdown

import argparse
import importlib.util
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "cells" / "tables"


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# the device tables are read by the parser that writes the schematics from them, and the netlists by the probe check
TABLE_READER = load("table_to_schematic", ROOT / "cells" / "table_to_schematic.py")
SPICE_READER = load("probes", ROOT / "scripts" / "probes.py")
CONFIG = "reports/kahto.toml"
BENCH = "noise_breakdown"
CORNERS = ("tt", "ff_hot")
CONTRIBUTIONS = "noise_contributions.txt"
NETLIST = "cells.spice"
MACRO = ROOT / "src" / "kahto_ota.spice"

# The groups must add up to the deck's own total within this fraction of the power.
SUM_TOLERANCE = 1e-3

# The operating-point replicas sit on ideal sources, so any noise of theirs at the output is a fault of the deck.
REPLICA_TOLERANCE = 1e-9
REPLICA_PREFIX = "xreplica_"
REPLICAS = "operating-point replicas"

MOS_SOURCES = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")
RESISTOR_SOURCES = ("1overf", "thermal")
FLICKER_SOURCE = "1overf"

KIT_PREFIX = "sky130_fd_pr__"
DUMMIES = "dummies"

# label, cell instance, kit model, W, L and drain net, where None matches anything
# A resistor is matched by its model alone, because Magic splits each one into its segments.
GROUPS = (
    ("trim DAC", "xtrim", None, None, None, None),
    ("bias", "xbias", None, None, None, None),
    ("M1 input pair", "xpair", "nfet_01v8", 10, 3.2, None),
    ("M0 tail", "xfold", "nfet_01v8", 2, 5, None),
    ("M2 sources", "xfold", "pfet_01v8", 2, 14, None),
    ("M4 PMOS cascodes", "xfold", "pfet_01v8_lvt", 48, 6, None),
    ("M3 NMOS cascodes", "xfold", "nfet_01v8", 12, 3, None),
    ("M5 sinks", "xfold", "nfet_01v8", 0.5, 3.6, None),
    ("M5 sinks", "xfold", "res_high_po_0p35", None, None, None),
    ("M9 quad", "xquad", "nfet_01v8", 10, 3.2, None),
    ("M7 DDA tails", "xcmfb", "nfet_01v8", 2, 5, None),
    ("Ib fold source", "xcmfb", "pfet_01v8", 2, 14, "ref"),
    ("M10 and M11", "xcmfb", "nfet_01v8", 0.5, 4.04, None),
    ("M10 and M11", "xcmfb", "pfet_01v8_lvt", 5.35, 1, None),
    ("M10 and M11", "xcmfb", "res_high_po_0p35", None, None, None),
    ("Is and M12 balance", "xcmfb", "pfet_01v8", 2, 14, "sense"),
    ("Is and M12 balance", "xcmfb", "pfet_01v8_lvt", 4.6, 2, None),
    ("cmfb park switch", "xcmfb", "nfet_01v8", 0.42, 0.5, None),
)
UNITS = {
    "m1": ("xpair", "xm1a_1"), "m0": ("xfold", "xm0_1"), "m2": ("xfold", "xm2a_1"),
    "m4": ("xfold", "xm4a"), "m3": ("xfold", "xm3a"), "m5": ("xfold", "xm5a_1"),
    "m9a": ("xquad", "xm9a_1"), "m9b": ("xquad", "xm9b_1"), "m7": ("xcmfb", "xm7a_1"),
    "mib": ("xcmfb", "xmib_1"), "m11": ("xcmfb", "xm11"), "m10": ("xcmfb", "xm10_1"),
    "mis": ("xcmfb", "xmis_1"), "m12": ("xcmfb", "xm12"),
}
UNIT_FIGURES = ("gm_ua", "id_na", "margin_mv")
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

@dataclass(frozen=True)
class Device:
    model: str
    width: float | None
    length: float | None
    nets: tuple

    @property
    def dummy(self):
        return len(set(self.nets)) == 1

    @property
    def resistor(self):
        return self.model.startswith("res_")

    def __str__(self):
        sizes = " ".join(f"{name} {value:g}" for name, value in (("W", self.width), ("L", self.length))
                         if value is not None)
        return f"{self.model} {sizes} on {' '.join(self.nets)}"


def spice_bodies(text, source):
    try:
        bodies, _, _ = SPICE_READER.split_deck(SPICE_READER.spice_lines(text, source), source)
    except SPICE_READER.ProbeError as error:
        raise BreakdownError(str(error)) from None
    return bodies


def read_netlist(text, source):
    """{cell: {device: Device}} of every kit device in the netlist of a run's cells, in lower case."""
    cells = {}
    for cell, _, lines in spice_bodies(text, source).values():
        devices = cells.setdefault(cell, {})
        for line in lines:
            fields = line.split()
            if not fields[0].startswith("x"):
                continue
            where = f"{source}: {cell}.{fields[0]}"
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 3 or not words[-1].startswith(KIT_PREFIX):
                raise BreakdownError(f"{where} is no kit device")
            model, nets = words[-1][len(KIT_PREFIX):], tuple(words[:-1])
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            width, length = (number(parameters[key], f"{where} {key}") if key in parameters else None
                             for key in ("w", "l"))
            device = Device(model, width, length, nets)
            if not device.resistor and (width is None or length is None or len(nets) != 4):
                raise BreakdownError(f"{where} is a {model} without four nets, W and L")
            devices[fields[0]] = device
    if not any(cells.values()):
        raise BreakdownError(f"{source} holds no kit devices")
    return cells


def macro_cells(path=MACRO):
    """{instance: cell} of the leaf cells in kahto_ota."""
    bodies = spice_bodies(path.read_text(), str(path))
    if "kahto_ota" not in bodies:
        raise BreakdownError(f"{path} defines no kahto_ota")
    return {line.split()[0]: line.split()[-1] for line in bodies["kahto_ota"][2] if line.startswith("x")}


INSTANCES = macro_cells()


def drawn_cells(config=ROOT / CONFIG):
    """Cells that have a layout in a configuration or in the files it includes."""
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BreakdownError(f"{config} cannot be read: {error}") from None
    drawn = {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        drawn |= drawn_cells(ROOT / name)
    return drawn


def views(cells):
    """Extracted or schematic for each leaf cell of a run, from how its devices are named."""
    found = {}
    for cell in INSTANCES.values():
        devices = cells.get(cell)
        if not devices:
            raise BreakdownError(f"the netlist holds no devices of {cell}")
        extracted = all(EXTRACTED_DEVICE.fullmatch(name) for name in devices)
        found[cell] = "extracted" if extracted else "schematic"
    return found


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
    elif parts[0].startswith(REPLICA_PREFIX):
        parts = parts[:1]
    return parts


def same(value, wanted):
    return wanted is None or (value is not None and math.isclose(value, wanted, rel_tol=1e-6))


def matches(device, model, width, length, drain):
    # Magic lists the two channel terminals by position, so a drain may stand in the source's place.
    return ((model is None or device.model == model) and same(device.width, width) and same(device.length, length)
            and (drain is None or drain in (device.nets[0], device.nets[2])))


def cell_device(path, cells):
    """The netlist entry of a device inside a leaf cell of the macro."""
    name = ".".join(path)
    if len(path) != 3 or path[1] not in INSTANCES:
        raise BreakdownError(f"{name} is no device of a leaf cell")
    device = cells.get(INSTANCES[path[1]], {}).get(path[2])
    if device is None:
        raise BreakdownError(f"{name} is not in the netlist of {INSTANCES[path[1]]}")
    return device


def group_of(path, cells):
    if path[0].startswith(REPLICA_PREFIX):
        return REPLICAS
    if path[0] != "xdut":
        return "bench"
    device = cell_device(path, cells)

    # every terminal on one net makes a dummy, whatever its size
    if device.dummy:
        return DUMMIES
    labels = [label for label, instance, model, width, length, drain in GROUPS
              if instance == path[1] and matches(device, model, width, length, drain)]
    if not labels:
        raise BreakdownError(f"{'.'.join(path)} ({device}) falls in no group")
    if len(labels) > 1:
        raise BreakdownError(f"{'.'.join(path)} ({device}) falls in more than one group: {', '.join(labels)}")
    return labels[0]


def breakdown(values, cells):
    """Input-referred noise of each group, with its share of the total power."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise BreakdownError(f"the noise summary has no {name}")
    if values["inoise_spectrum"] <= 0:
        raise BreakdownError("the input-referred total is not positive")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    total_power = values["onoise_spectrum"] ** 2

    # check each device against its sources
    groups, resistors = {}, {}
    for name, device in split_sources(values).items():
        power = device["total"] ** 2
        source_power = sum(value ** 2 for value in device["sources"].values())
        if device["sources"] and abs(source_power - power) > SUM_TOLERANCE * total_power:
            raise BreakdownError(f"the sources of {name} do not add up to its total")
        path = instance_path(name)
        label = group_of(path, cells)
        group = groups.setdefault(label, {"instances": set(), "power": 0.0, "flicker": 0.0, "names": []})
        group["instances"].add(".".join(path))
        group["power"] += power
        group["flicker"] += device["sources"].get(FLICKER_SOURCE, 0.0) ** 2
        group["names"].append(name)
        if path[0] == "xdut" and label != DUMMIES and cell_device(path, cells).resistor:
            resistors[".".join(path)] = resistors.get(".".join(path), 0.0) + power

    # check that the poly resistors make noise, which some kit models lose in ngspice
    silent = sorted(name for name, power in resistors.items() if power == 0)
    if silent:
        raise BreakdownError(f"the poly resistors {', '.join(silent[:3])} make no noise")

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
    paths = {tuple(instance_path(name)) for row in rows for name in row["names"]}
    units = []
    for key, (instance, device) in UNITS.items():
        try:
            gm, current, margin = (figures[f"{key}_{figure}"] for figure in UNIT_FIGURES)
        except KeyError as missing:
            raise BreakdownError(f"the deck printed no {missing.args[0]}") from None
        if not any(len(path) == 3 and path[:2] == ("xdut", instance) for path in paths):
            raise BreakdownError(f"no noise contribution from {instance}")

        # count the units in the cell's table, since extraction renumbers them
        cell = INSTANCES[instance]
        stem = re.sub(r"_\d+$", "", device)
        pattern = re.escape(stem) + (r"_\d+" if stem != device else "")
        parallel = sum(1 for name in table_devices(cell, tables) if re.fullmatch(pattern, name))
        if parallel == 0:
            raise BreakdownError(f"the table of {cell} holds no unit {device}")
        units.append({"unit": f"{instance}.{device}", "key": key, "parallel": parallel, "gm": gm * parallel,
                      "id": current, "gm_id": gm / current * 1e3 if current > 0 else 0.0, "margin": margin})
    gm1 = next(unit["gm"] for unit in units if unit["key"] == "m1")
    for unit in units:
        unit["gm_ratio"] = unit["gm"] / gm1
    return units


def check_views(cells, corner, drawn):
    """The view of each leaf cell, failing where a drawn cell ran as its schematic."""
    found = views(cells)
    schematic = sorted(cell for cell in drawn if found.get(cell) != "extracted")
    if schematic:
        raise BreakdownError(f"{corner}: {', '.join(schematic)} drawn but simulated from the schematic")
    return found


def collect(folder, corner, drawn=None):
    """Breakdown, views and unit table of one finished run."""
    runs = list((folder / "spec" / BENCH).glob("*/run.log"))
    if len(runs) != 1:
        raise BreakdownError(f"{corner}: expected one run.log under {folder}, found {len(runs)}")
    run = runs[0].parent
    figures = read_values(runs[0].read_text(errors="replace"), f"{corner} run.log")
    for name in (CONTRIBUTIONS, NETLIST):
        if not (run / name).is_file():
            raise BreakdownError(f"{corner}: the run left no {name}")
    values = read_values((run / CONTRIBUTIONS).read_text(errors="replace"), f"{corner} {CONTRIBUTIONS}")
    cells = read_netlist((run / NETLIST).read_text(errors="replace"), f"{corner} {NETLIST}")
    result = breakdown(values, cells)
    if "vn_nv" not in figures:
        raise BreakdownError(f"{corner}: the deck printed no vn_nv")
    if abs(figures["vn_nv"] - result["total_nv"]) > 1e-4 * figures["vn_nv"]:
        raise BreakdownError(f"{corner}: vn_nv {figures['vn_nv']:.6g} differs from the summary total")
    result["views"] = check_views(cells, corner, drawn_cells() if drawn is None else drawn)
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
        f"instead and run ``{command}`` again. Each corner is one run of",
        f"``signoff sim {CONFIG} {BENCH} --corner CORNER``, which simulates the",
        "capacitance-only extraction of every cell that has a layout in",
        "``signoff/kahto.toml`` and the schematic of every other cell. The runs below",
        "used these views:",
        "",
    ]
    cells = list(next(iter(results.values()))["views"])
    lines += table(["Cell"] + list(results), [[cell] + [result["views"][cell] for result in results.values()]
                                               for cell in cells])
    lines += [
        "The deck ``benches/noise_breakdown.sp`` runs ``.noise`` on kahto_ota at",
        "100 kHz as the noise testbench does, and ngspice's summary gives the output",
        "noise of every device source. Each group below is referred to the input",
        "through the same gain, so its share is a share of the total noise power and",
        "the shares add up to 100%. The flicker column is the part of a group's own",
        "power that comes from its 1/f sources.",
        "",
        "Magic numbers the devices of an extracted cell (x0, x1, ...), so a device is",
        "placed in its group by its kit model, W and L as the run's netlist gives them.",
        "The Ib and Is sources of kahto_cmfb have one size and are told apart by the",
        "net on their drain (ref or sense). A degeneration resistor joins the group of",
        "the device above it. A device with every terminal on one net is a dummy, which",
        "makes no noise.",
        "",
        "Each corner also lists the operating point of one unit of each group. Every",
        "unit is read from a top-level replica biased as that unit, and the count of its",
        "units in parallel on one side comes from the cell's device table. The gm column",
        "is that of all those units together, and the margin is the unit's drain voltage",
        "over its V_DSsat. The node between an M10 half and its resistor is no port of",
        "kahto_cmfb, so the M10 replica carries its own copy of R10. The replicas sit on",
        "ideal sources and add no noise at the outputs, which the script checks.",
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
        say(f"  views: {', '.join(f'{cell} {view}' for cell, view in result['views'].items())}")
        for row in result["rows"][:4]:
            say(f"  {row['group']}: {row['nv']:.3g} nV/rtHz, {row['share']:.1f}% of the power")
    (ROOT / arguments.page).write_text(page(results, "make noise-breakdown"))
    say(f"wrote {arguments.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
