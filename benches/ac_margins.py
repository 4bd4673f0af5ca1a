#!/usr/bin/env python3
# KAHTO saturation margins

import math
import os
import re
import sys
from pathlib import Path

# kit device, and the drain, gate, source and bulk nets of the real unit behind each replica
# The M5 sources are the deck's own copies, so a source that leaves vss changes the deck alone.
REPLICAS = {
    "m1a": ("nfet_01v8", "xdut.fold_n", "inp", "xdut.tail", "0"),
    "m1b": ("nfet_01v8", "xdut.fold_p", "inn", "xdut.tail", "0"),
    "m2a": ("pfet_01v8", "xdut.fold_n", "xdut.vbp", "vdd", "vdd"),
    "m2b": ("pfet_01v8", "xdut.fold_p", "xdut.vbp", "vdd", "vdd"),
    "m3a": ("nfet_01v8", "outn", "xdut.vbn_casc", "xdut.xfold.sink_n", "0"),
    "m3b": ("nfet_01v8", "outp", "xdut.vbn_casc", "xdut.xfold.sink_p", "0"),
    "m4a": ("pfet_01v8_lvt", "outn", "xdut.vbp_casc", "xdut.fold_n", "vdd"),
    "m4b": ("pfet_01v8_lvt", "outp", "xdut.vbp_casc", "xdut.fold_p", "vdd"),
    "m5a": ("nfet_01v8", "xdut.xfold.sink_n", "xdut.cmfb", "replica_m5a_s", "0"),
    "m5b": ("nfet_01v8", "xdut.xfold.sink_p", "xdut.cmfb", "replica_m5b_s", "0"),
    "m9a": ("nfet_01v8", "xdut.sense", "outp", "xdut.tail1", "0"),
    "m9b": ("nfet_01v8", "xdut.ref", "vcm", "xdut.tail1", "0"),
    "m9c": ("nfet_01v8", "xdut.ref", "vcm", "xdut.tail2", "0"),
    "m9d": ("nfet_01v8", "xdut.sense", "outn", "xdut.tail2", "0"),
    "ib": ("pfet_01v8", "xdut.ref", "xdut.vbp", "vdd", "vdd"),
    "m11": ("pfet_01v8_lvt", "xdut.cmfb", "xdut.vbp_casc", "xdut.ref", "vdd"),
}

# figure name, instance, kit device
DEVICES = tuple((name, f"xreplica_{name}", model) for name, (model, *_) in REPLICAS.items())
SENSE = "v(xdut.sense)"
REF = "v(xdut.ref)"

# A replica's terminals sit on ideal sources, so its voltages agree with the nets but for the
# drop across its own source and drain resistance, about 0.1 mV.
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


def node_vector(net):
    return f"v({net})"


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
        raise MarginError(f"the deck printed no value for {name}")
    try:
        number = float(text)
    except ValueError:
        raise MarginError(f"the value of {name} is not a number: {text!r}") from None
    if not math.isfinite(number) or abs(number) > LARGEST_VOLTAGE:
        raise MarginError(f"the value of {name} is not a circuit voltage: {text!r}")
    return number


def net_voltage(values, net):
    return 0.0 if net == "0" else voltage(values, node_vector(net))


def check_replicas(values):
    """Fail unless every replica sits at the V_GS, V_DS and V_BS of the nets it copies."""
    for name, (model, drain, gate, source, bulk) in REPLICAS.items():
        instance = f"xreplica_{name}"

        # ngspice gives a PMOS its voltages with the signs of an NMOS
        sign = -1.0 if model.startswith("pfet") else 1.0
        source_voltage = net_voltage(values, source)
        wanted = {
            "vgs": sign * (net_voltage(values, gate) - source_voltage),
            "vds": sign * (net_voltage(values, drain) - source_voltage),
            "vbs": sign * (net_voltage(values, bulk) - source_voltage),
        }
        for quantity, expected in wanted.items():
            found = voltage(values, vector(instance, model, quantity))
            if abs(found - expected) > REPLICA_TOLERANCE:
                raise MarginError(f"the replica of {name} has {quantity} {found:.6g} V, "
                                  f"but its nets give {expected:.6g} V")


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
