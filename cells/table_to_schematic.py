#!/usr/bin/env python3
"""Schematic writer for the leaf cells.

Reads a device table (cells/tables/CELL.tbl) and types out the xschem
schematic cells/CELL.sch, with every terminal joined by a net label and
each device's sizing reason placed beside it as a text.

Table lines:
    ports NAME ...                         port order of the subcircuit
    MOS NAME MODEL W L D G S B | reason    one kit transistor (nf = 1)
    RES NAME MODEL L P M B | reason        one kit poly resistor of fixed width, L in um
    WIRE NET VALUE | reason                estimated wire load from NET to vss
    # text                                 comment, ignored
"""

import math
import sys
from pathlib import Path

DIFFUSION_UM = 0.29
COLUMNS = 4
PITCH_X = 900
PITCH_Y = 220

# pin offsets of the kit symbols (x, y)
NFET_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PFET_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
CAPA_PINS = {"p": (0, -30), "m": (0, 30)}
RES_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}

MODELS = {
    "nfet_01v8": NFET_PINS,
    "nfet_01v8_lvt": NFET_PINS,
    "pfet_01v8": PFET_PINS,
    "pfet_01v8_lvt": PFET_PINS,
    "pfet_01v8_hvt": PFET_PINS,
}
RESISTORS = {
    "res_high_po_0p35": RES_PINS,
    "res_high_po_0p69": RES_PINS,
    "res_high_po_1p41": RES_PINS,
    "res_xhigh_po_0p35": RES_PINS,
    "res_xhigh_po_0p69": RES_PINS,
    "res_xhigh_po_1p41": RES_PINS,
}


class TableError(Exception):
    pass


def junction(width):
    """Return (area um2, perimeter um) of one single-finger diffusion."""
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return round(area, 4), round(perimeter, 4)


def size(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}:{number}: size {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise TableError(f"{path}:{number}: size {text!r} is not positive")
    return value


def parse(path):
    ports, devices, wires = [], [], []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        body, _, reason = line.partition("|")
        fields = body.split()
        reason = reason.strip()
        kind = fields[0]
        if kind == "ports":
            ports = fields[1:]
        elif kind == "MOS":
            if len(fields) != 9 or not reason:
                raise TableError(f"{path}:{number}: MOS needs 8 fields and a reason")
            name, model, width, length, d, g, s, b = fields[1:]
            if model not in MODELS:
                raise TableError(f"{path}:{number}: unknown model {model}")
            devices.append(dict(name=name, model=model, w=size(width, path, number),
                                l=size(length, path, number), nets=dict(d=d, g=g, s=s, b=b),
                                reason=reason))
        elif kind == "RES":
            if len(fields) != 7 or not reason:
                raise TableError(f"{path}:{number}: RES needs 6 fields and a reason")
            name, model, length, plus, minus, body = fields[1:]
            if model not in RESISTORS:
                raise TableError(f"{path}:{number}: unknown resistor model {model}")
            devices.append(dict(name=name, model=model, l=size(length, path, number),
                                nets=dict(p=plus, m=minus, b=body), reason=reason))
        elif kind == "WIRE":
            if len(fields) != 3 or not reason:
                raise TableError(f"{path}:{number}: WIRE needs net, value and reason")
            wires.append(dict(net=fields[1], value=fields[2], reason=reason))
        else:
            raise TableError(f"{path}:{number}: unknown line kind {kind}")
    if not ports:
        raise TableError(f"{path}: no ports line")
    names = [d["name"] for d in devices]
    if len(names) != len(set(names)):
        raise TableError(f"{path}: repeated device name")
    return ports, devices, wires


def label(x, y, net, index):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={net}}}"


def text(x, y, words):
    words = words.replace("{", "(").replace("}", ")")
    return f"T {{{words}}} {x} {y} 0 0 0.25 0.25 {{}}"


def mos_line(device, x, y):
    w = device["w"]
    area, perimeter = junction(w)
    fmt = lambda v: f"{v:g}"
    return (f"C {{sky130_fd_pr/{device['model']}.sym}} {x} {y} 0 0 "
            f"{{name={device['name']} W={fmt(w)} L={fmt(device['l'])} nf=1 "
            f"ad={fmt(area)} as={fmt(area)} pd={fmt(perimeter)} ps={fmt(perimeter)} "
            f"nrd={fmt(round(DIFFUSION_UM / w, 4))} nrs={fmt(round(DIFFUSION_UM / w, 4))} "
            f"sa=0 sb=0 sd=0 model={device['model']} spiceprefix=X mult=1}}")


def res_line(device, x, y):
    return (f"C {{sky130_fd_pr/{device['model']}.sym}} {x} {y} 0 0 "
            f"{{name={device['name']} L={device['l']:g} model={device['model']} spiceprefix=X mult=1}}")


def write(cell, ports, devices, wires, source_name):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(text(0, -300, f"{cell}: typed out by cells/table_to_schematic.py from {source_name}"))
    labels = 0

    # ports
    for index, port in enumerate(ports, 1):
        x, y = -400, index * 40
        lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{index} lab={port} sim_pinnumber={index}}}")

    # devices on a grid with labels and reasons
    for index, device in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        if device["model"] in RESISTORS:
            lines.append(res_line(device, x, y))
            pins = RESISTORS[device["model"]]
        else:
            lines.append(mos_line(device, x, y))
            pins = MODELS[device["model"]]
        for pin, (dx, dy) in pins.items():
            labels += 1
            lines.append(label(x + dx, y + dy, device["nets"][pin], labels))
        lines.append(text(x + 120, y - 20, device["reason"]))

    # estimated wire loads
    base = (math.ceil(len(devices) / COLUMNS) + 1) * PITCH_Y
    for index, wire in enumerate(wires):
        x = (index % COLUMNS) * PITCH_X
        y = base + (index // COLUMNS) * PITCH_Y
        net = wire["net"]
        lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=Cw_{net} m=1 value={wire['value']} footprint=1206 device=\"wire load\"}}")
        for pin, (dx, dy) in CAPA_PINS.items():
            labels += 1
            lines.append(label(x + dx, y + dy, net if pin == "p" else "vss", labels))
        lines.append(text(x + 60, y - 20, wire["reason"]))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: table_to_schematic.py TABLE OUTPUT.sch")
    table, output = Path(argv[1]), Path(argv[2])
    cell = output.stem
    print(f"writing {output} from {table}")
    ports, devices, wires = parse(table)
    output.write_text(write(cell, ports, devices, wires, f"cells/tables/{table.name}"))


if __name__ == "__main__":
    main(sys.argv)
