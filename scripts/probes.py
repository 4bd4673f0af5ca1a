#!/usr/bin/env python3
# Bench probe resolution

import ast
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_PREFIX = "sky130_fd_pr__"

# number of nodes of each SPICE element that has a fixed count
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "w": 2,
               "q": 3, "j": 3, "m": 4, "s": 4, "t": 4, "k": 0}

DEVICE_READ = re.compile(r"@([a-z])\.([\w.]+)\[\w+\]")
NET_PATH = re.compile(r"(?<![\w.@$])(x\w*(?:\.\w+)+)")
NODE_VOLTAGE = re.compile(r"\bv\((x\w*(?:\.\w+)+)\)")
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?\$ROOT/([^'\"\s]+)", re.I | re.M)

# control commands whose words are not vectors
NOT_VECTORS = {"echo", "set", "unset", "shell", "source", "cd"}

# commands and statements that name vectors, where a script's bare path counts
VECTOR_COMMANDS = {"save", "print", "let", "meas", "measure", "plot", "wrdata", "write", "alter", "if", "while"}
PROBE_STATEMENTS = {".save", ".print", ".meas", ".measure", ".probe", ".plot", ".ic", ".nodeset"}


class ProbeError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    nets: set = field(default_factory=set)
    instances: dict = field(default_factory=dict)
    elements: set = field(default_factory=set)


@dataclass
class Probe:
    kind: str
    path: str
    where: str

    def __str__(self):
        return "@" + self.path if self.kind == "device" else self.path


def spice_lines(text, source="netlist"):
    """Logical lines, lower case, with continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].split(" $ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ProbeError(f"{source}, line {number}: a continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def element_nodes(fields, where):
    """Nodes of one element line, and for a subcircuit call the name of its cell."""
    letter = fields[0][0]
    words = [word for word in fields[1:] if "=" not in word]
    if letter in ("x", "n"):
        if len(words) < 2:
            raise ProbeError(f"{where}: {fields[0]} names no nodes and cell")
        return words[:-1], words[-1]
    if letter in ("e", "g"):
        count = 4 if len(words) >= 5 and re.fullmatch(r"[-+]?[\d.]+(e[-+]?\d+)?", words[4]) else 2
    elif letter == "a":
        return [word for word in words[:-1] if word not in "[]~%"], None
    elif letter in NODE_COUNTS:
        count = NODE_COUNTS[letter]
    else:
        raise ProbeError(f"{where}: {fields[0]} is no SPICE element")
    if len(words) < count:
        raise ProbeError(f"{where}: {fields[0]} has fewer than {count} nodes")
    return words[:count], None


def split_deck(lines, source):
    """(subcircuit bodies by name, top-level element lines, control lines)."""
    bodies, top, control = {}, [], []
    body, in_control = None, False
    for line in lines:
        word = line.split()[0]
        if in_control:
            if word == ".endc":
                in_control = False
            else:
                control.append(line)
        elif word == ".control":
            in_control = True
        elif word == ".subckt":
            if body is not None:
                raise ProbeError(f"{source}: .subckt {line.split()[1:2]} inside {body[0]}")
            if len(line.split()) < 2:
                raise ProbeError(f"{source}: a .subckt line without a name")
            body = (line.split()[1], line.split()[2:], [])
        elif word == ".ends":
            if body is None:
                raise ProbeError(f"{source}: .ends outside a subcircuit")
            bodies[body[0]] = body
            body = None
        elif body is not None:
            body[2].append(line)
        else:
            top.append(line)
    if body is not None:
        raise ProbeError(f"{source}: .subckt {body[0]} has no .ends")
    if in_control:
        raise ProbeError(f"{source}: .control has no .endc")
    return bodies, top, control


def subcircuits(text, source="netlist"):
    """{name: Subcircuit} of every subcircuit in a netlist."""
    bodies, _, _ = split_deck(spice_lines(text, source), source)
    return cells_of(bodies, source)


def cells_of(bodies, source):
    found = {}
    for name, ports, lines in bodies.values():
        cell = Subcircuit(name, [port for port in ports if "=" not in port])
        cell.nets.update(cell.ports)
        for line in lines:
            fields = line.split()
            if fields[0].startswith("."):
                continue
            nodes, called = element_nodes(fields, f"{source}, {name}")
            cell.nets.update(nodes)
            cell.elements.add(fields[0])
            if called:
                cell.instances[fields[0]] = called
        found[name] = cell
    return found


def extracted(text, source="extraction"):
    """The extracted subcircuit with only its ports and labelled nets; Magic names the rest with a '#'."""
    cells = subcircuits(text, source)
    if len(cells) != 1:
        raise ProbeError(f"{source} holds {len(cells)} subcircuits, not one")
    cell = next(iter(cells.values()))
    cell.nets = {net for net in cell.nets if "#" not in net and "/" not in net}
    return cell


def extract(gds, cell, folder):
    """Extract one drawn cell with Magic into folder, and return the netlist text."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ProbeError(f"{gds} is missing; make layout draws it")
    magicrc = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not magicrc.is_file():
        raise ProbeError(f"{magicrc} is missing; set PDK_ROOT")
    script = Path(folder) / f"{cell}.tcl"
    script.write_text("\n".join([
        "crashbackups stop", "drc off", f"gds read {gds}", f"load {cell}", "select top cell",
        "extract no all", "extract all", "ext2spice lvs", "ext2spice hierarchy off",
        "ext2spice subcircuit top on", f"ext2spice -o {cell}.spice", "quit -noprompt", ""]))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                              cwd=folder, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ProbeError("magic is not installed") from None
    netlist = Path(folder) / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise ProbeError(f"Magic wrote no netlist of {cell}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return netlist.read_text()


def library(configuration, folder):
    """{name: Subcircuit} of every configured cell, each drawn one from its own extraction."""
    cells = {}
    for entry in configuration.get("cell", []):
        name = entry["name"]
        if "layout" in entry:
            cells[name] = extracted(extract(ROOT / entry["layout"], name, folder), f"extraction of {name}")
        else:
            path = ROOT / entry["schematic"]
            if not path.is_file():
                raise ProbeError(f"{path} is missing; make cells writes it")
            found = subcircuits(path.read_text(), str(path))
            if name not in found:
                raise ProbeError(f"{path} defines no subcircuit {name}")
            cells[name] = found[name]
    return cells


def deck_probes(text, source):
    """(probes, top-level instances, own and included subcircuits) of one deck."""
    own = {}
    for name in INCLUDE.findall(text):
        path = ROOT / name
        if not path.is_file():
            raise ProbeError(f"{source}: the included {path} is missing")
        own |= subcircuits(path.read_text(), str(path))

    # ngspice reads the first line as the title
    bodies, top, control = split_deck(spice_lines(text.partition("\n")[2], source), source)
    own |= cells_of(bodies, source)

    instances, probes = {}, []
    for line in top:
        fields = line.split()
        if fields[0] in PROBE_STATEMENTS:
            probes += line_probes(line, source)
        if fields[0].startswith("."):
            continue
        nodes, called = element_nodes(fields, source)
        if called:
            instances[fields[0]] = called
        probes += [Probe("net", node, f"{source}: {fields[0]}") for node in nodes if "." in node]
    for line in control:
        if line.split()[0] not in NOT_VECTORS:
            probes += line_probes(line, source)
    return probes, instances, own


def line_probes(line, source, nets=NET_PATH):
    where = f"{source}: {line[:60]}"
    found = [Probe("device", f"{letter}.{path}", where) for letter, path in DEVICE_READ.findall(line)]
    return found + [Probe("net", path, where) for path in nets.findall(DEVICE_READ.sub(" ", line))]


def script_probes(text, source):
    """Probes in the deck lines that a Python script writes, read from its string literals."""
    try:
        tree = ast.parse(text, source)
    except SyntaxError as error:
        raise ProbeError(f"{source} is not Python: {error}") from None
    probes = []
    for node in ast.walk(tree):
        if not (isinstance(node, ast.Constant) and isinstance(node.value, str)):
            continue

        # a bare path counts on a vector command only, since a file name looks alike
        for line in node.value.lower().splitlines():
            words = line.split()
            command = bool(words) and (words[0] in VECTOR_COMMANDS or words[0] in PROBE_STATEMENTS)
            probes += line_probes(line, source, NET_PATH if command else NODE_VOLTAGE)
    return probes


def resolve(probe, instances, cells):
    """None where the probe names a node or device that ngspice will find, else the reason."""
    parts = probe.path.split(".")
    letter = parts.pop(0) if probe.kind == "device" else None
    *walk, last = parts
    if not walk:
        return None if probe.kind == "net" else f"{probe.path} names no instance"
    if walk[0] not in instances:
        return f"the deck has no instance {walk[0]}"
    cell = instances[walk[0]]
    for step, instance in enumerate(walk[1:], 1):
        if cell not in cells:
            return f"{'.'.join(walk[:step])} is a {cell}, which holds no instance {instance}"
        if instance not in cells[cell].instances:
            return f"{cell} has no instance {instance}"
        cell = cells[cell].instances[instance]
    if probe.kind == "device":
        if cell.startswith(KIT_PREFIX) and last == letter + cell:
            return None
        if cell in cells and last in cells[cell].elements and last[0] == letter:
            return None
        return f"{cell} holds no device {last}"
    if cell not in cells:
        return f"{'.'.join(walk)} is a {cell}, which holds no nets"
    if last in cells[cell].ports:
        return f"{last} is a port of {cell}, which ngspice names after the net it is connected to"
    if last not in cells[cell].nets:
        return f"{cell} has no net {last}"
    return None


def bench_sources(configuration):
    """(bench name, deck or script path, kind) of every bench of a configuration."""
    found = []
    for bench in configuration.get("bench", []):
        if "deck" in bench:
            found.append((bench["name"], ROOT / bench["deck"], "deck"))
        else:
            script = next((word for word in bench["command"].split() if word.endswith(".py")), None)
            if script is None:
                raise ProbeError(f"the command of {bench['name']} runs no Python script")
            found.append((bench["name"], ROOT / script, "script"))
    return found


def unresolved(name, path, kind, cells):
    """[(probe, reason)] of every probe of one bench that does not resolve."""
    if not path.is_file():
        raise ProbeError(f"{path} of bench {name} is missing")
    text, source = path.read_text(), str(path.relative_to(ROOT))
    if kind == "deck":
        probes, instances, own = deck_probes(text, source)
    else:
        # a script places the macro as xdut
        probes, instances = script_probes(text, source), {"xdut": "kahto_ota"}
        own = subcircuits((ROOT / "src" / "kahto_ota.spice").read_text(), "src/kahto_ota.spice")

    # configured cells replace a deck's own copies, as signoff does
    known = own | cells
    unique = {}
    for probe in probes:
        unique.setdefault((probe.kind, probe.path), probe)
    failed = []
    for probe in unique.values():
        reason = resolve(probe, instances, known)
        if reason:
            failed.append((probe, reason))
    print(f"probes: {name}: {len(unique)} probes, {len(failed)} unresolved", flush=True)
    return failed


def main(argv):
    configuration = tomllib.loads((ROOT / "signoff" / "kahto.toml").read_text())
    with tempfile.TemporaryDirectory() as folder:
        try:
            cells = library(configuration, folder)
            failed = [item for name, path, kind in bench_sources(configuration)
                      for item in unresolved(name, path, kind, cells)]
        except ProbeError as error:
            print(f"Error: probes: {error}", file=sys.stderr)
            return 1
    for probe, reason in failed:
        print(f"Error: probes: {probe.where}: {probe}: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
