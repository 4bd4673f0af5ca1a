#!/usr/bin/env python3
# Split vbp of kahto_bias

import argparse
import re
import sys
from pathlib import Path

CELL = "kahto_bias"
SPLIT = "kahto_bias_vbp_split"

# Drivers of the vbp node by gate net, and the kit device each must be: the cascode Mp_casc,
# the sink cascode Mp_sink_casc and the boost switch. Extraction renumbers and splits devices,
# so a driver is every finger of that kind whose channel touches vbp.
DRIVERS = {
    "vbp_casc": "sky130_fd_pr__pfet_01v8_lvt",
    "vbn": "sky130_fd_pr__nfet_01v8_lvt",
    "boost_en": "sky130_fd_pr__nfet_01v8",
}
SWITCH_GATE = "boost_en"
NEW_PORTS = ("vbp_drive", "boost_en", "boost_gate")
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+")


class SplitError(Exception):
    pass


def say(text):
    print(f"split_vbp: {text}", file=sys.stderr, flush=True)


def cards(text):
    """Lines of the text with continuations joined, comments kept as they are."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined or joined[-1].startswith("*"):
                raise SplitError("a continuation line with no card before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def cell_cards(text, name):
    """(ports, element cards) of one subcircuit; comment and blank lines are dropped."""
    found, inside, ports, body = 0, False, None, []
    for card in cards(text):
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise SplitError(f".subckt {words[1:2]} inside another subcircuit")
            inside = len(words) > 1 and words[1] == name
            if inside:
                found += 1
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if found != 1:
        raise SplitError(f"the netlist defines {name} {found} times, not once")
    return ports, body


def transistor(words):
    """(drain, gate, source, bulk, model) of a kit transistor card, or None for any other card."""
    if len(words) < 6 or words[0][0].lower() not in "xm" or any("=" in word for word in words[1:6]):
        return None
    if not TRANSISTOR.fullmatch(words[5]):
        return None
    return tuple(words[1:6])


def split(text):
    """Netlist text of kahto_bias_vbp_split, made from a schematic or extracted netlist of kahto_bias."""
    ports, body = cell_cards(text, CELL)
    if "vbp" not in ports:
        raise SplitError(f"{CELL} has no port vbp")
    nets = {net for words in body for net in words[1:]}
    if taken := [net for net in ("vbp_drive", "boost_gate") if net in ports or net in nets]:
        raise SplitError(f"{CELL} already uses {', '.join(taken)}")
    if "boost_en" in ports:
        raise SplitError(f"{CELL} has boost_en as a port, not as an internal net")

    # Move the vbp end of each driver finger to vbp_drive, and the switch gate to boost_gate.
    # Every other pin on vbp stays on the gate line, and so does every capacitor, so the wiring
    # capacitance of the vbp net sits on the gate-line side of the probe.
    fingers = {gate: [] for gate in DRIVERS}
    lines = []
    for words in body:
        words = list(words)
        device = transistor(words)
        if device and device[1] in DRIVERS and "vbp" in (device[0], device[2]):
            drain, gate, source, _, model = device
            if model != DRIVERS[gate]:
                raise SplitError(f"{words[0]} on vbp has its gate on {gate} but is a {model}, not a {DRIVERS[gate]}")
            if drain == source:
                raise SplitError(f"{words[0]} has both channel ends on vbp")
            words[1 if drain == "vbp" else 3] = "vbp_drive"
            if gate == SWITCH_GATE:
                words[2] = "boost_gate"
            fingers[gate].append(words[0])
        lines.append(" ".join(words))

    # report each driver
    for gate, names in fingers.items():
        if not names:
            raise SplitError(f"{CELL} has no {DRIVERS[gate]} on vbp with its gate on {gate}")
        say(f"{len(names)} {DRIVERS[gate]} on vbp with the gate on {gate}: {' '.join(names)}")

    head = [f"* {SPLIT}", f".subckt {SPLIT} {' '.join(ports + list(NEW_PORTS))}"]
    return "\n".join(head + lines + [f".ends {SPLIT}", ""])


def main(argv):
    parser = argparse.ArgumentParser(description=f"Write {SPLIT} from a netlist of {CELL}.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv[1:])
    try:
        text = split(arguments.netlist.read_text())
    except (OSError, SplitError) as error:
        print(f"Error: split_vbp: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    say(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
