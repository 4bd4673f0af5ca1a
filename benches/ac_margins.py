#!/usr/bin/env python3
# KAHTO saturation margins

import math
import os
import re
import sys
from pathlib import Path

# figure name, instance under xdut, kit device
DEVICES = (
    ("m1a", "xpair.xm1a_1", "nfet_01v8"),
    ("m1b", "xpair.xm1b_1", "nfet_01v8"),
    ("m2a", "xfold.xm2a_1", "pfet_01v8"),
    ("m2b", "xfold.xm2b_1", "pfet_01v8"),
    ("m3a", "xfold.xm3a", "nfet_01v8"),
    ("m3b", "xfold.xm3b", "nfet_01v8"),
    ("m4a", "xfold.xm4a", "pfet_01v8_lvt"),
    ("m4b", "xfold.xm4b", "pfet_01v8_lvt"),
    ("m5a", "xfold.xm5a_1", "nfet_01v8"),
    ("m5b", "xfold.xm5b_1", "nfet_01v8"),
    ("m9a", "xquad.xm9a_1", "nfet_01v8"),
    ("m9b", "xquad.xm9b_1", "nfet_01v8"),
    ("m9c", "xquad.xm9c_1", "nfet_01v8"),
    ("m9d", "xquad.xm9d_1", "nfet_01v8"),
    ("ib", "xcmfb.xmib_1", "pfet_01v8"),
    ("m11", "xcmfb.xm11", "pfet_01v8_lvt"),
)
SENSE = "v(xdut.sense)"
REF = "v(xdut.ref)"

# No voltage in a 1.98 V macro is this large; a larger one is a failed operating point.
LARGEST_VOLTAGE = 5.0

PRINTED = re.compile(r"\s*(@m\.[\w.]+\[\w+\]|v\([\w.]+\))\s*=\s*(\S*)\s*$")


class MarginError(Exception):
    pass


def say(text):
    print(f"ac_margins: {text}", file=sys.stderr, flush=True)


def vector(instance, model, quantity):
    return f"@m.xdut.{instance}.msky130_fd_pr__{model}[{quantity}]"


def printed_values(text):
    """{vector name: text of its value} of the deck's print lines for nodes and devices."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name = match[1].lower()
        if name in values:
            raise MarginError(f"the log holds {name} twice")
        values[name] = match[2]
    return values


def voltage(values, name):
    text = values.get(name.lower())
    if text is None:
        raise MarginError(f"the deck printed no value for {name}; a device renumbered by extraction "
                          f"cannot be read by its schematic name")
    try:
        number = float(text)
    except ValueError:
        raise MarginError(f"the value of {name} is not a number: {text!r}") from None
    if not math.isfinite(number) or abs(number) > LARGEST_VOLTAGE:
        raise MarginError(f"the value of {name} is not a circuit voltage: {text!r}")
    return number


def margins(values):
    """{figure name: V_DS - V_DSsat} of every device, in the order of DEVICES."""
    found = {}
    for name, instance, model in DEVICES:
        vds = voltage(values, vector(instance, model, "vds"))
        vdsat = voltage(values, vector(instance, model, "vdsat"))

        # A negative V_DSsat means the magnitudes above no longer hold for this model.
        if not vdsat > 0:
            raise MarginError(f"{name} has V_DSsat {vdsat:g} V, and a magnitude must be positive")
        found[name] = vds - vdsat
    return found


def worst(found):
    """(name, margin) of the smallest margin; the first listed wins a tie."""
    if not found:
        raise MarginError("no margins to take the smallest of")
    for name, margin in found.items():
        if not isinstance(margin, float) or not math.isfinite(margin):
            raise MarginError(f"the margin of {name} is {margin!r}")
    name = min(found, key=found.get)
    return name, found[name]


def figures(text):
    """The printed figures, in order, from the text of the deck's log."""
    values = printed_values(text)
    found = margins(values)
    name, smallest = worst(found)
    result = {f"{device}_margin_v": margin for device, margin in found.items()}
    result["sense_less_ref_v"] = voltage(values, SENSE) - voltage(values, REF)
    result["margin_worst_v"] = smallest
    instance = {device: path for device, path, _ in DEVICES}[name]
    say(f"worst margin {smallest:.4f} V at {name} ({instance})")
    return result


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("Error: ac_margins: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        say(f"reading {log}")
        text = log.read_text()
        result = figures(text)
    except (OSError, UnicodeDecodeError) as error:
        print(f"Error: ac_margins: cannot read {log}: {error}", file=sys.stderr)
        return 1
    except MarginError as error:
        print(f"Error: ac_margins: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
