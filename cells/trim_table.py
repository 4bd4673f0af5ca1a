#!/usr/bin/env python3
# Trim DAC table writer

import sys
from pathlib import Path

BITS = 5

# About 83 nA from ref, which with the constant sink of 43 nA a side leaves M10 the current for K near 1.6
COMPENSATION_HALF_UNITS = 59

CASCODE_WIDTH_PER_HALF_UNIT = 0.5
CASCODE_LENGTH = 2
WIDEST_CASCODE_HALF_UNITS = 8

PORTS = "vdd vss fold_n fold_p ref trim_sign trim4 trim3 trim2 trim1 trim0 vbn_dac vbn_casc pd_b"
OUTPUT = Path(__file__).resolve().parent / "tables" / "kahto_trim.tbl"


def mos(name, model, width, length, drain, gate, source, body, reason):
    return f"MOS {name} {model} {width:g} {length:g} {drain} {gate} {source} {body} | {reason}"


def cascode_pieces(half_units):
    """Half-unit counts of the parallel devices that carry one cascode's current."""
    pieces = [WIDEST_CASCODE_HALF_UNITS] * (half_units // WIDEST_CASCODE_HALF_UNITS)
    rest = half_units % WIDEST_CASCODE_HALF_UNITS
    for weight in (4, 2, 1):
        if rest >= weight:
            pieces.append(weight)
            rest -= weight
    return pieces


def units():
    lines = ["# unit sources, 2^k half-units in each half of bit k, A on drain<k>a and B on drain<k>b"]
    for bit in range(BITS - 1, -1, -1):
        count = 2 ** bit
        for half in "ab":
            for index in range(1, count + 1):
                name = f"MU{bit}{half.upper()}_{index}"
                reason = f"bit {bit} half {half.upper()} unit {index} of {count}, same as MU4A_1"
                if name == "MU4A_1":
                    reason = ("DAC half-unit, the same W 2 L 5 device as the nineteen-unit DAC diode in kahto_bias, "
                              "so it sinks about 1.4 nA and two half-units make the LSB of about 2.8 nA")
                lines.append(mos(name, "nfet_01v8", 2, 5, f"drain{bit}{half}", "vbn_dac", "dac_ground", "vss", reason))

    lines += ["", "# compensating sink from ref, always on"]
    for index in range(1, COMPENSATION_HALF_UNITS + 1):
        reason = f"compensating unit {index} of {COMPENSATION_HALF_UNITS}, same as MU4A_1"
        if index == 1:
            reason += (f". {COMPENSATION_HALF_UNITS} half-units (about 83 nA) from ref leave M10 the current "
                       "that balances the sinks at K near 1.6 with the constant 31 LSB sink included")
        lines.append(mos(f"MUC_{index}", "nfet_01v8", 2, 5, "drain_ref", "vbn_dac", "ref_ground", "vss", reason))

    lines += ["", "# source switches, open in power-down"]
    lines.append(mos("MGROUND", "nfet_01v8", 4, 0.5, "dac_ground", "pd_b", "vss", "vss",
                     "opens the sources of the code units in power-down. The gate line vbn_dac is held then, and "
                     "the units would otherwise empty the folding nodes, whose collapse puts the full channel "
                     "capacitance of the pair on the inputs. About 30 uV at 87 nA"))
    lines.append(mos("MGROUND_REF", "nfet_01v8", 4, 0.5, "ref_ground", "pd_b", "vss", "vss",
                     "opens the sources of the compensating units on their own node, so in power-down no "
                     "leakage path runs from the folding nodes through the code units into ref. About 30 uV at 83 nA"))

    lines += ["", "# dummies at the row ends"]
    for index in (1, 2):
        lines.append(mos(f"MDU{index}", "nfet_01v8", 2, 5, "vss", "vss", "vss", "vss",
                         "end dummy, same size as the units"))
    return lines


def cascodes():
    lines = ["# steering cascodes, one pair for each half"]
    for bit in range(BITS - 1, -1, -1):
        pieces = cascode_pieces(2 ** bit)
        for half in "ab":
            for side in "np":
                for number, piece in enumerate(pieces, 1):
                    width = piece * CASCODE_WIDTH_PER_HALF_UNIT
                    name = f"MC{bit}{half.upper()}{side.upper()}" + (f"_{number}" if len(pieces) > 1 else "")
                    if bit == 0 and half == "a" and side == "n":
                        reason = ("half-unit cascode to fold_n. W 0.5 L 2 for each half-unit gives every cascode "
                                  "the same current density, so all steering units sit at the same V_DS (at least "
                                  "0.43 V against a V_DSsat of 0.04 V at every corner). An off cascode passes under "
                                  "1 fA at ff 70 C, against 1.4 nA for a half-unit")
                    elif len(pieces) > 1:
                        reason = (f"part {number} of the bit {bit} half {half.upper()} cascode to fold_{side}, "
                                  f"W {width:g} for {piece} half-units")
                    else:
                        reason = (f"bit {bit} half {half.upper()} cascode to fold_{side}, "
                                  f"W {width:g} for {piece} half-unit{'s' if piece > 1 else ''}")
                    lines.append(mos(name, "nfet_01v8", width, CASCODE_LENGTH, f"fold_{side}",
                                     f"casc_{half}{side}{bit}", f"drain{bit}{half}", "vss", reason))

    lines += ["", "# compensating cascode, gate on vbn_casc"]
    lines.append(mos("MCC", "nfet_01v8", CASCODE_WIDTH_PER_HALF_UNIT, CASCODE_LENGTH, "ref", "vbn_casc", "drain_ref",
                     "vss", f"the bit 0 cascode device for all {COMPENSATION_HALF_UNITS} compensating half-units. "
                     "Its V_GS is 0.1 V above that of the steering cascodes, which leaves the units at least 0.35 V "
                     "of V_DS. At the steering density (W 10.5) its capacitance cost 0.3 deg of common-mode phase "
                     "margin"))
    return lines


def nand(prefix, output, first, second, stack, purpose):
    return [
        mos(f"{prefix}_PA", "pfet_01v8", 0.42, 0.5, output, first, "vdd", "vdd",
            f"{purpose}, logic size as MSIGNP"),
        mos(f"{prefix}_PB", "pfet_01v8", 0.42, 0.5, output, second, "vdd", "vdd", "NAND pull-up, logic size as MSIGNP"),
        mos(f"{prefix}_NA", "nfet_01v8", 0.42, 0.5, output, first, stack, "vss",
            "NAND series pull-down, logic size as MSIGNN"),
        mos(f"{prefix}_NB", "nfet_01v8", 0.42, 0.5, stack, second, "vss", "vss",
            "NAND series pull-down, logic size as MSIGNN"),
    ]


def inverter(prefix, output, source):
    return [
        mos(f"{prefix}_P", "pfet_01v8", 0.42, 0.5, output, source, "vdd", "vdd",
            f"inverter of {source}, logic size as MSIGNP"),
        mos(f"{prefix}_N", "nfet_01v8", 0.42, 0.5, output, source, "vss", "vss",
            f"inverter of {source}, logic size as MSIGNN"),
    ]


def driver(prefix, gate, source, first):
    if first:
        pull_up = ("driver pull-up from vbn_casc, so an enabled cascode gate sits at vbn_casc. LVT because with "
                   "the well at vdd a standard pfet passes only 1 nA at ss 0 C")
        pull_down = "driver pull-down to vss, and when off the only DC path from vbn_casc (about 2 pA at ff 70 C)"
    else:
        pull_up = f"driver pull-up of {gate}, as MDAN0_P"
        pull_down = f"driver pull-down of {gate}, as MDAN0_N"
    return [
        mos(f"{prefix}_P", "pfet_01v8_lvt", 0.42, 0.5, gate, source, "vbn_casc", "vdd", pull_up),
        mos(f"{prefix}_N", "nfet_01v8", 0.42, 0.5, gate, source, "vss", "vss", pull_down),
    ]


def logic():
    lines = ["# sign inverter",
             mos("MSIGNP", "pfet_01v8", 0.42, 0.5, "sign_b", "trim_sign", "vdd", "vdd",
                 "minimum width at L 0.5 to cut leakage, which costs nothing because the trim is static"),
             mos("MSIGNN", "nfet_01v8", 0.42, 0.5, "sign_b", "trim_sign", "vss", "vss",
                 "minimum width, L 0.5 to cut leakage")]

    # A leaves fold_n only for a set bit with trim_sign 1, B leaves fold_p only for a set bit with trim_sign 0
    for bit in range(BITS):
        lines += ["", f"# bit {bit} gates and drivers"]
        lines += nand(f"MGN{bit}", f"en_n{bit}_b", f"trim{bit}", "sign_b", f"stack_n{bit}",
                      f"NAND of trim{bit} and sign_b, low when both halves go to fold_n")
        lines += inverter(f"MIN{bit}", f"en_n{bit}", f"en_n{bit}_b")
        lines += nand(f"MGP{bit}", f"en_p{bit}_b", f"trim{bit}", "trim_sign", f"stack_p{bit}",
                      f"NAND of trim{bit} and trim_sign, low when both halves go to fold_p")
        lines += inverter(f"MIP{bit}", f"en_p{bit}", f"en_p{bit}_b")
        lines += driver(f"MDAN{bit}", f"casc_an{bit}", f"en_p{bit}", bit == 0)
        lines += driver(f"MDAP{bit}", f"casc_ap{bit}", f"en_p{bit}_b", False)
        lines += driver(f"MDBN{bit}", f"casc_bn{bit}", f"en_n{bit}_b", False)
        lines += driver(f"MDBP{bit}", f"casc_bp{bit}", f"en_n{bit}", False)
    return lines


def table():
    sections = [["# kahto_trim, generated by cells/trim_table.py", f"ports {PORTS}"],
                units(), cascodes(), logic()]
    return "\n\n".join("\n".join(section) for section in sections) + "\n"


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: trim_table.py [OUTPUT.tbl]")
    output = Path(argv[1]) if len(argv) == 2 else OUTPUT
    text = table()
    output.write_text(text)
    count = sum(line.startswith("MOS ") for line in text.splitlines())
    print(f"wrote {output} with {count} devices")


if __name__ == "__main__":
    main(sys.argv)
