#!/usr/bin/env python3
# Datasheet electrical table

import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

import configuration

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kahto.toml"
CELLS = ("kahto_pair", "kahto_fold", "kahto_cmfb_quad", "kahto_cmfb", "kahto_bias", "kahto_trim")
TYPICAL = "tt"
BEGIN = ".. electrical table begins"
END = ".. electrical table ends"

# datasheet wording of each row, in table order
LABELS = {
    "dc_gain": "Differential DC gain, 1 pF per output",
    "unity_gain_frequency": "Unity-gain frequency, 1 pF per output",
    "phase_margin": "Phase margin",
    "cm_loop_speed": "Common-mode over differential loop speed",
    "cm_loop_phase_margin": "Common-mode loop phase margin",
    "cm_loop_speed_swing": "Loop speed ratio at Vod = +-0.1 V",
    "cm_loop_phase_margin_swing": "Common-mode phase margin at Vod = +-0.1 V",
    "saturation_margin": "Smallest V_DS less V_DSsat",
    "startup_from_low": "Start-up from the low rail",
    "startup_from_high": "Start-up from the high rail",
    "integrator_startup_from_low": "Integrator start-up, reset closed, from the low rail",
    "integrator_startup_from_high": "Integrator start-up, reset closed, from the high rail",
    "power_up_settled": "Power-up until the common mode is within 1 mV",
    "offset_untrimmed": "Untrimmed input offset, sigma",
    "offset_trimmed": "Input offset after trim, 27 C, 1.8 V",
    "offset_trimmed_pvt": "Input offset after trim, 1.62 to 1.98 V, 0 to 70 C",
    "trim_range": "Trim range, input-referred",
    "trim_step": "Trim step, input-referred",
    "trim_range_sampled": "Trim range on mismatch samples",
    "trim_step_sampled": "Trim step on mismatch samples",
    "cm_error": "Output common-mode error",
    "cm_error_swing": "Output common-mode error at Vod = +-0.1 V",
    "cm_nominal": "Output common-mode error without mismatch, codes -31, 0, +31",
    "cm_sigma": "Output common-mode error, sigma",
    "cm_mean": "Output common-mode error, mean",
    "supply_current": "Supply current with the 1 uA reference",
    "integrator_typical": "Integrator ramp error, typical",
    "integrator": "Integrator ramp error",
    "input_noise": "Input noise density at 100 kHz",
    "model_agreement": "Model unity-gain frequency against the transistors",
    "model_dc_gain": "Model differential DC gain",
}


class TableError(Exception):
    pass


def say(text):
    print(f"datasheet_table: {text}", file=sys.stderr, flush=True)


def read_rows(path):
    """{row name: its [[spec]] table} of a configuration and the files it includes."""
    try:
        return {row["name"]: row for row in configuration.load_configuration(path)["spec"]}
    except configuration.ConfigurationError as error:
        raise TableError(str(error)) from None


def read_values(path):
    """{row name: [(where, value, unit)]} from a run's values.csv."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} is not a values table of a sign-off run")
    values = {}
    for record in records:
        text = record["value"]
        if text == "":
            continue
        try:
            number = float(text)
        except ValueError:
            raise TableError(f"{path}: the value of {record['row']} at {record['where']} is {text!r}") from None
        if not math.isfinite(number):
            raise TableError(f"{path}: the value of {record['row']} at {record['where']} is {text!r}")
        values.setdefault(record["row"], []).append((record["where"], number, record["unit"]))
    return values


def summary(entries):
    """(least, typical, greatest) of a row's values; typical is the median at the typical corner."""
    if not entries:
        raise TableError("a row has no values")
    numbers = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where.split()[0] == TYPICAL]
    middle = statistics.median(typical) if typical else None
    return min(numbers), middle, max(numbers)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def scope_text(row):
    if "samples" in row:
        corners = ", ".join(row.get("corners", ["all five corners"]))
        statistic = row.get("statistic")
        kind = f"{statistic} of {row['samples']} samples" if statistic else f"{row['samples']} samples"
        return f"{kind}, {corners}"
    return ", ".join(row["corners"]) if "corners" in row else "five corners"


def number_text(value):
    return "" if value is None else f"{value:.4g}"


def run_view(run):
    """The view of the transistor rows, from which leaf cells the run simulated as extractions."""
    netlists = run / "netlists"
    drawn = [cell for cell in CELLS if (netlists / f"{cell}.spice").is_file()]
    if not drawn:
        return "schematic"
    if len(drawn) == len(CELLS):
        return "six extracted cells"
    return "extracted " + ", ".join(cell.removeprefix("kahto_") for cell in drawn)


def table(rows, values, view):
    lines = []
    for name, label in LABELS.items():
        if name not in rows:
            raise TableError(f"no [[spec]] row is named {name}")
        row = rows[name]
        bench = row["figure"].split(".")[0]
        row_view = view
        if bench == "model":
            row_view = "model against transistors" if row["figure"].endswith("_error_pct") else "model"
        if name not in values:
            lines.append((label, "", "", "", row.get("unit", ""), limit_text(row), bench, scope_text(row),
                          "not measured"))
            continue
        least, typical, greatest = summary(values[name])
        lines.append((label, number_text(least), number_text(typical), number_text(greatest),
                      row.get("unit", ""), limit_text(row), bench, scope_text(row), row_view))
    return lines


def render(lines, command):
    header = ("Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Bench", "Over", "View")
    out = [BEGIN, f".. generated by scripts/datasheet_table.py from {command}; do not edit by hand", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for line in (header, *lines):
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out + ["", END])


def splice(document, block):
    """The document with the text between its table markers replaced by block."""
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise TableError("the datasheet needs exactly one pair of electrical table markers")
    start = document.index(BEGIN)
    end = document.index(END) + len(END)
    if end < start:
        raise TableError("the electrical table markers are in the wrong order")
    return document[:start] + block + document[end:]


def main(argv):
    parser = argparse.ArgumentParser(description="write the datasheet's electrical table from a sign-off run")
    parser.add_argument("run", type=Path, help="the run's folder, such as build/signoff/kahto")
    parser.add_argument("datasheet", type=Path, help="the datasheet whose table markers are filled")
    parser.add_argument("--command", default="signoff run signoff/kahto.toml",
                        help="the command that made the run, as the table names it")
    args = parser.parse_args(argv[1:])

    try:
        say(f"reading {args.run}")
        values = read_values(args.run / "spec" / "values.csv")
        view = run_view(args.run)
        say(f"transistor rows are from the {view}")
        block = render(table(read_rows(CONFIG), values, view), args.command)
        text = splice(args.datasheet.read_text(), block)
    except OSError as error:
        print(f"Error: datasheet_table: cannot read {args.datasheet}: {error}", file=sys.stderr)
        return 1
    except TableError as error:
        print(f"Error: datasheet_table: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    say(f"filled the electrical table of {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
