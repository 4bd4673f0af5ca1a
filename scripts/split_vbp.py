#!/usr/bin/env python3
# Split vbp of kahto_bias

import argparse
import sys
from pathlib import Path

CELL = "kahto_bias"
SPLIT = "kahto_bias_vbp_split"

# The drains that sum the current of the vbp node go to vbp_drive. Every other pin on vbp,
# the gates of the diode and of every source unit, stays on the vbp port as the gate line.
DRIVERS = ("XMp_casc", "XMp_sink_casc", "XMboost_switch")
SWITCH = "XMboost_switch"
NEW_PORTS = ("vbp_drive", "boost_en", "boost_gate")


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


def split(text):
    """Netlist text of kahto_bias_vbp_split, made from the netlist of kahto_bias."""
    ports, body = cell_cards(text, CELL)
    if "vbp" not in ports:
        raise SplitError(f"{CELL} has no port vbp")
    nets = {net for words in body for net in words[1:]}
    if taken := [net for net in ("vbp_drive", "boost_gate") if net in ports or net in nets]:
        raise SplitError(f"{CELL} already uses {', '.join(taken)}")
    if "boost_en" in ports:
        raise SplitError(f"{CELL} has boost_en as a port, not as an internal net")

    # drains of the drivers, then the gate of the boost switch
    seen = {name: 0 for name in DRIVERS}
    lines = []
    for words in body:
        words = list(words)
        if words[0] in seen:
            seen[words[0]] += 1
            if words[1] != "vbp":
                raise SplitError(f"{words[0]} has its drain on {words[1]}, not on vbp")
            words[1] = "vbp_drive"
            if words[0] == SWITCH:
                if words[2] != "boost_en":
                    raise SplitError(f"{SWITCH} has its gate on {words[2]}, not on boost_en")
                words[2] = "boost_gate"
        lines.append(" ".join(words))
    if wrong := [name for name, count in seen.items() if count != 1]:
        raise SplitError(f"{CELL} holds {', '.join(wrong)} other than once")

    head = [f"* {SPLIT}", f".subckt {SPLIT} {' '.join(ports + list(NEW_PORTS))}"]
    return "\n".join(head + lines + [f".ends {SPLIT}", ""])


def main(argv):
    parser = argparse.ArgumentParser(description=f"Write {SPLIT} from the netlist of {CELL}.")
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
