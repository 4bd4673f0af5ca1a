#!/usr/bin/env python3
# KAHTO saturation margins

import math
import os
import re
import sys
from pathlib import Path

# figure name, instance, kit device
DEVICES = (
    ("m1a", "xreplica_m1a", "nfet_01v8"),
    ("m1b", "xreplica_m1b", "nfet_01v8"),
    ("m2a", "xdut.xfold.xm2a_1", "pfet_01v8"),
    ("m2b", "xdut.xfold.xm2b_1", "pfet_01v8"),
    ("m3a", "xdut.xfold.xm3a", "nfet_01v8"),
    ("m3b", "xdut.xfold.xm3b", "nfet_01v8"),
    ("m4a", "xdut.xfold.xm4a", "pfet_01v8_lvt"),
    ("m4b", "xdut.xfold.xm4b", "pfet_01v8_lvt"),
    ("m5a", "xdut.xfold.xm5a_1", "nfet_01v8"),
    ("m5b", "xdut.xfold.xm5b_1", "nfet_01v8"),
    ("m9a", "xreplica_m9a", "nfet_01v8"),
    ("m9b", "xreplica_m9b", "nfet_01v8"),
    ("m9c", "xreplica_m9c", "nfet_01v8"),
    ("m9d", "xreplica_m9d", "nfet_01v8"),
    ("ib", "xdut.xcmfb.xmib_1", "pfet_01v8"),
    ("m11", "xdut.xcmfb.xm11", "pfet_01v8_lvt"),
)

# drain, gate and source of the real device behind each replica; every bulk is on ground
REPLICAS = {
    "m1a": ("v(xdut.fold_n)", "v(inp)", "v(xdut.tail)"),
    "m1b": ("v(xdut.fold_p)", "v(inn)", "v(xdut.tail)"),
    "m9a": ("v(xdut.sense)", "v(outp)", "v(xdut.tail1)"),
    "m9b": ("v(xdut.ref)", "v(vcm)", "v(xdut.tail1)"),
    "m9c": ("v(xdut.ref)", "v(vcm)", "v(xdut.tail2)"),
    "m9d": ("v(xdut.sense)", "v(outn)", "v(xdut.tail2)"),
}
SENSE = "v(xdut.sense)"
REF = "v(xdut.ref)"

# A replica's terminal voltages come from ideal sources, so they agree with the nodes to microvolts.
REPLICA_TOLERANCE = 1e-3

# No voltage in a 1.98 V macro is this large; a larger one is a failed operating point.
LARGEST_VOLTAGE = 5.0

PRINTED = re.compile(r"\s*(@m\.[\w.]+\[\w+\]|v\([\w.]+\))\s*=\s*(\S*)\s*$")


class MarginError(Exception):
    pass


def say(text):
    print(f"ac_margins: {text}", file=sys.stderr, flush=True)


def vector(instance, model, quantity):
    return f"@m.{instance}.msky130_fd_pr__{model}[{quantity}]"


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


def check_replicas(values):
    """Fail unless every replica sits at the V_GS, V_DS and V_BS of the nodes it copies."""
    instances = {name: (instance, model) for name, instance, model in DEVICES}
    for name, (drain, gate, source) in REPLICAS.items():
        instance, model = instances[name]
        source_voltage = voltage(values, source)
        wanted = {
            "vgs": voltage(values, gate) - source_voltage,
            "vds": voltage(values, drain) - source_voltage,
            "vbs": -source_voltage,
        }
        for quantity, expected in wanted.items():
            found = voltage(values, vector(instance, model, quantity))
            if abs(found - expected) > REPLICA_TOLERANCE:
                raise MarginError(f"the replica of {name} has {quantity} {found:.6g} V, "
                                  f"but its nodes give {expected:.6g} V")


def margins(values):
    """{figure name: V_DS - V_DSsat} of every device, in the order of DEVICES."""
    check_replicas(values)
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
