#!/usr/bin/env python3
# KAHTO datasheet plots

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import configuration as configurations  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kahto.toml"
WORK = "build/datasheet"
COPY_CONFIG = "build/datasheet/datasheet.toml"
SAMPLES_CSV = "build/trim_statistics/samples.csv"
SAMPLE_COLUMNS = ("sample", "offset_untrimmed_mv", "code", "offset_trimmed_mv", "offset_pvt_worst_mv")
SCRIPT = "scripts/datasheet_plots.py"

# 640 x 400 pixels
FIGURE_SIZE = (6.4, 4.0)
DPI = 100

# the common-mode speed sweep; the bench's own three points run first
SWEEP_VOD = tuple(round(-0.2 + 0.05 * step, 2) for step in range(9))
BENCH_VOD = (0.0, 0.1, -0.1)
HOLD_RELEASE_S = 2.01e-6
STARTUP_BAND_V = 0.01
STARTUP_WINDOW_S = 60e-6
RAMP_WINDOW_V = (0.01, 0.1)
TRIM_CODES = tuple(range(-31, 32))

# A copy must reproduce the bench's figures exactly; these bounds only compare the
# waveforms with the bench's own measures, which interpolate the same points.
UGF_TOLERANCE = 2e-3
PHASE_TOLERANCE_DEG = 0.5
GAIN_TOLERANCE_DB = 0.01
SETTLE_TOLERANCE_S = 0.05e-6
SLOPE_TOLERANCE = 2e-3
TRIM_TOLERANCE_MV = 1e-5
VOD_TOLERANCE_V = 5e-3
# the worst offset over supply and temperature includes the trim condition itself
PVT_TOLERANCE_MV = 0.01

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(?:\s+\S.*)?$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")

PLOTS = ("open_loop", "cm_loop", "startup", "integrator", "trim", "cm_speed", "offset", "power_down")


class DatasheetError(Exception):
    pass


def say(text):
    sys.stdout.write(f"datasheet_plots: {text}\n")
    sys.stdout.flush()


# Configuration

def load_configuration(path):
    """Corners, benches and rows of a configuration and of every file it includes."""
    try:
        return configurations.load_configuration(path)
    except configurations.ConfigurationError as error:
        raise DatasheetError(str(error)) from None


def bench_entry(configuration, name):
    entries = [bench for bench in configuration["bench"] if bench.get("name") == name]
    if len(entries) != 1:
        raise DatasheetError(f"expected one bench {name} in {CONFIG}, found {len(entries)}")
    entry = entries[0]
    if "deck" not in entry:
        raise DatasheetError(f"bench {name} has no deck")
    return entry


def spec_row(configuration, name):
    rows = [row for row in configuration["spec"] if row.get("name") == name]
    if len(rows) != 1:
        raise DatasheetError(f"expected one row {name} in {CONFIG}, found {len(rows)}")
    return rows[0]


def bench_condition(configuration, bench):
    """Supply and temperature that the nominal rows of a bench fix, as --at arguments."""
    conditions = []
    for row in configuration["spec"]:
        if not str(row.get("figure", "")).startswith(f"{bench}.") or row.get("samples"):
            continue
        condition = tuple(sorted(row.get("at", {}).items()))
        if condition not in conditions:
            conditions.append(condition)
    if len(conditions) > 1:
        raise DatasheetError(f"the rows of {bench} hold it at different conditions: {conditions}")
    if conditions and any(isinstance(value, list) for _, value in conditions[0]):
        raise DatasheetError(f"the rows of {bench} sweep a condition, which one plot cannot show")
    return conditions[0] if conditions else ()


# Deck copies

def edit_deck(text, edits, source):
    """Apply (action, anchor, lines) edits, each at the one line whose text is the anchor.

    "after" inserts the lines below the anchor and "replace" puts them in its place,
    both with the anchor's indentation.
    """
    lines = text.splitlines()
    for action, anchor, new in edits:
        found = [index for index, line in enumerate(lines) if line.strip() == anchor]
        if len(found) != 1:
            raise DatasheetError(f"{source}: expected one line {anchor!r}, found {len(found)}")
        index = found[0]
        indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
        block = [indent + line if line else line for line in new]
        if action == "after":
            lines[index + 1:index + 1] = block
        elif action == "replace":
            lines[index:index + 1] = block
        else:
            raise DatasheetError(f"unknown deck edit {action}")
    return "\n".join(lines) + "\n"


WAVEFORM_OUTPUT = ("set wr_singlescale", "set wr_vecnames")


def ac_edits():
    return [
        ("after", ".control", WAVEFORM_OUTPUT),
        ("after", "let adiff = (v(outp) - v(outn)) / (v(inp) - v(inn))", ["wrdata ac_adiff adiff"]),
    ]


def cmloop_edits():
    extra = [vod for vod in SWEEP_VOD if vod not in BENCH_VOD]
    count = len(BENCH_VOD) + len(extra)
    points = [f"let vod_points[{len(BENCH_VOD) + index}] = {vod:g}" for index, vod in enumerate(extra)]
    return [
        ("after", ".control", WAVEFORM_OUTPUT),
        ("replace", "let vod_points = vector(3)", [f"let vod_points = vector({count})"]),
        ("after", "let vod_points[2] = -0.1", points),
        ("replace", "let ratio = vector(3)", [f"let ratio = vector({count})"]),
        ("replace", "let margin = vector(3)", [f"let margin = vector({count})"]),
        ("replace", "while point lt 3", [f"while point lt {count}"]),
        ("after", 'set phase_dm_text = "$&phase_dm"',
         ['set point_text = "$&point"', "wrdata cmloop_adiff_$point_text adiff"]),
        ("after", 'set phase_cm_text = "$&phase_cm"', ["wrdata cmloop_tcm_$point_text tcm"]),
        ("after", "print ugf_ratio pm_deg ugf_ratio_swing pm_deg_swing", [
            "",
            "* differential output and common-mode error of each point, after the figures",
            f"let vod_out = vector({count})",
            f"let cm_out = vector({count})",
            "let point = 0",
            f"while point lt {count}",
            "  let vod_now = vod_points[point]",
            "  alter vodset dc = $&vod_now",
            "  op",
            "  let vod_op = v(outp) - v(outn)",
            "  let cm_op = (v(outp) + v(outn)) / 2 - v(vcm)",
            '  set vod_text = "$&vod_op"',
            '  set cm_text = "$&cm_op"',
            "  setplot const",
            "  let vod_out[point] = $vod_text",
            "  let cm_out[point] = $cm_text",
            "  let point = point + 1",
            "end",
            "setplot new",
            "let vod_set = const.vod_points",
            "let vod_output = const.vod_out",
            "let cm_error = const.cm_out",
            "let speed_ratio = const.ratio",
            "let cm_margin = const.margin",
            "setscale vod_set",
            "wrdata cmloop_sweep vod_output cm_error speed_ratio cm_margin",
        ]),
    ]


def startup_edits():
    return [
        ("after", ".control", WAVEFORM_OUTPUT),
        ("after", "tran 10n 60u", ["wrdata startup v(outp_l) v(outn_l) v(outp_h) v(outn_h) v(vcm)"]),
    ]


def integrator_edits():
    return [
        ("after", ".control", WAVEFORM_OUTPUT),
        ("after", "let vod_ideal = v(outp_i) - v(outn_i)", ["wrdata integrator vod vod_ideal"]),
    ]


def power_down_edits():
    return [
        ("after", ".control", WAVEFORM_OUTPUT),
        ("after", "wrdata power_down_short.txt vod cm v(pd)", ["let pd_level = v(pd)",
                                                             "wrdata power_down vod cm pd_level"]),
    ]


# copy bench: original bench, deck edits, names whose values grow with the extra sweep points
COPIES = {
    "ac_plot": ("ac", ac_edits, ()),
    "cmloop_plot": ("cmloop", cmloop_edits, ("ugf_dm", "phase_dm", "ugf_cm", "phase_cm")),
    "startup_plot": ("startup", startup_edits, ()),
    "integrator_plot": ("integrator", integrator_edits, ()),
    "power_down_plot": ("power_down_short", power_down_edits, ()),
}

# benches that write the plot's data into their own run folder, so they run uncopied
DIRECT = {"trim_dac_plot": "trim_dac"}


def bench_of(job):
    return COPIES[job][0] if job in COPIES else DIRECT[job]


def copy_deck(original_text, copy, deck):
    lines = original_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DatasheetError(f"{deck} has no title line")
    edited = edit_deck(original_text, COPIES[copy][1](), deck)
    title, rest = edited.split("\n", 1)
    return f"{title}\n* generated by {SCRIPT} from {deck}, with waveform output\n{rest}"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise DatasheetError(f"cannot write {value!r} into a configuration")


def write_copies(configuration, copies):
    """Copied decks and the configuration that adds them to the project's own."""
    work = ROOT / WORK
    work.mkdir(parents=True, exist_ok=True)
    lines = [f"# Generated by {SCRIPT}", f'include = "{CONFIG}"', ""]
    for copy in copies:
        original = bench_entry(configuration, COPIES[copy][0])
        deck = original["deck"]
        try:
            text = (ROOT / deck).read_text()
        except FileNotFoundError:
            raise DatasheetError(f"deck {deck} is missing") from None
        path = f"{WORK}/{copy}.sp"
        (ROOT / path).write_text(copy_deck(text, copy, deck))
        lines += ["[[bench]]", f'name = "{copy}"', f'deck = "{path}"']
        lines += [f"{key} = {toml_value(value)}" for key, value in original.items()
                  if key not in ("name", "deck", "file")]
        lines.append("")
    (ROOT / COPY_CONFIG).write_text("\n".join(lines))


# Runs

def signoff_failure(returncode, output, judged):
    """Why signoff voids a run, or None; a missed row also exits with 1 on a judged bench."""
    for line in output.splitlines():
        if re.match(r"^row \S+, not measured", line):
            return line.strip()
    for line in output.splitlines():
        if "; see " in line and "run.log" in line:
            return line.strip()
    missed = judged and re.search(r"^row \S+, missed", output, re.M)
    if returncode != 0 and not missed:
        last = [line.strip() for line in output.splitlines() if line.strip()]
        return f"signoff sim exited with {returncode}" + (f": {last[-1]}" if last else "")
    return None


def run_folder(folder, bench):
    """The one run folder of a bench: a deck leaves run.log, a command command.log."""
    logs = configurations.run_logs(folder, bench)
    if len(logs) != 1:
        raise DatasheetError(f"expected one run.log or command.log of {bench} under {folder}, found {len(logs)}")
    return logs[0].parent


def simulate(config, bench, corner, condition, runs):
    folder = runs / f"{bench}__{corner}"
    # clear the folder so a run that never starts cannot leave old files to read
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    for key, value in condition:
        command += ["--at", f"{key}={value}"]
    say(f"running {bench} at {corner}")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"signoff sim did not start: {error}") from None
    output = done.stdout + done.stderr
    failure = signoff_failure(done.returncode, output, judged=config == CONFIG)
    if failure:
        raise DatasheetError(f"{bench} at {corner}: {failure}")
    return run_folder(folder, bench)


def printed_figures(folder):
    """Every value printed under a name in a run's log and its post script's log, in order."""
    figures = {}
    for name in ("run.log", "command.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(match.group(2))
    if not figures:
        raise DatasheetError(f"{folder} holds no printed figures")
    return figures


def compare_figures(original, copy, growing, source):
    """The copy must print what the bench prints; a looped measure may only add later values."""
    if set(original) != set(copy):
        names = sorted(set(original) ^ set(copy))
        raise DatasheetError(f"{source}: the copy and the bench print different names: {', '.join(names)}")
    for name, values in original.items():
        if name in growing:
            same = copy[name][:len(values)] == values
        else:
            same = copy[name] == values
        if not same:
            raise DatasheetError(f"{source}: {name} is {', '.join(copy[name])} in the copy "
                                 f"but {', '.join(values)} in the bench")


def figure(figures, name, source):
    values = figures.get(name)
    if not values:
        raise DatasheetError(f"{source} printed no {name}")
    token = values[-1]
    if not NUMBER.match(token) or not math.isfinite(float(token)):
        raise DatasheetError(f"{source} printed a garbled {name}: {token!r}")
    return float(token)


# Waveform files

def read_wrdata(path, names, complex_names=(), increasing=True):
    """Scale and vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = lines[0]
    expected = []
    for name in names:
        expected += [name, name] if name in complex_names else [name]
    if header[1:] != expected:
        raise DatasheetError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(expected)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} columns, expected {len(header)}")
        if not all(NUMBER.match(field) for field in fields):
            raise DatasheetError(f"{path}, line {number}: garbled value")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.abs(table) >= 1e20):
        raise DatasheetError(f"{path} holds a value that is not finite")
    scale = table[:, 0]
    if increasing and not np.all(np.diff(scale) > 0):
        raise DatasheetError(f"{path}: the {header[0]} column does not increase")
    vectors = {}
    column = 1
    for name in names:
        if name in complex_names:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return scale, vectors


def gain_phase(response):
    """Gain in dB and phase in degrees, unwrapped from the first point."""
    return 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def crossing(scale, values, level, direction):
    """First point where values cross level, falling (-1) or rising (+1), interpolated in the scale."""
    above = values > level
    for index in range(len(values) - 1):
        if direction < 0 and above[index] and not above[index + 1]:
            break
        if direction > 0 and not above[index] and above[index + 1]:
            break
    else:
        raise DatasheetError(f"no {'falling' if direction < 0 else 'rising'} crossing of {level:g}")
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return scale[index] + fraction * (scale[index + 1] - scale[index])


def last_crossing(scale, values, level):
    sides = values > level
    changes = np.nonzero(sides[1:] != sides[:-1])[0]
    if len(changes) == 0:
        return None
    index = changes[-1]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return scale[index] + fraction * (scale[index + 1] - scale[index])


def at_scale(scale, values, point):
    return float(np.interp(point, scale, values))


def loop_figures(frequency, response):
    """Unity-gain frequency and the phase there, as the benches' meas finds them."""
    gain, phase = gain_phase(response)
    ugf = crossing(frequency, gain, 0.0, -1)
    return ugf, at_scale(frequency, phase, ugf)


def check_close(value, expected, tolerance, what, relative=False):
    bound = tolerance * abs(expected) if relative else tolerance
    if not abs(value - expected) <= bound:
        raise DatasheetError(f"{what}: the waveform gives {value:.6g}, the bench printed {expected:.6g}")


# Reading each run

def read_ac(folder, figures, corner):
    frequency, vectors = read_wrdata(folder / "ac_adiff", ["adiff"], ["adiff"])
    response = vectors["adiff"]
    gain, phase = gain_phase(response)
    ugf, phase_ugf = loop_figures(frequency, response)
    source = f"ac at {corner}"
    check_close(at_scale(frequency, gain, 1.0), figure(figures, "gain_db", source), GAIN_TOLERANCE_DB,
                f"{source}, gain at 1 Hz")
    check_close(ugf, figure(figures, "ugf_hz", source), UGF_TOLERANCE, f"{source}, unity-gain frequency",
                relative=True)
    check_close(phase_ugf, figure(figures, "phase_ugf", source), PHASE_TOLERANCE_DEG, f"{source}, phase")
    return {"frequency": frequency, "gain": gain, "phase": phase, "gain_db": figure(figures, "gain_db", source),
            "ugf_mhz": figure(figures, "ugf_mhz", source), "pm_deg": figure(figures, "pm_deg", source),
            "margin_worst_v": figure(figures, "margin_worst_v", source)}


def read_sweep(folder, figures, corner):
    """Speed ratio and margin of each point of the extended cmloop deck, sorted by output."""
    source = f"cmloop at {corner}"
    order = list(BENCH_VOD) + [vod for vod in SWEEP_VOD if vod not in BENCH_VOD]
    vod_set, vectors = read_wrdata(folder / "cmloop_sweep", ["vod_output", "cm_error", "speed_ratio", "cm_margin"],
                                   increasing=False)
    if not np.allclose(vod_set, order, atol=1e-9):
        raise DatasheetError(f"{source}: the sweep ran at {vod_set.tolist()}, expected {order}")
    output = vectors["vod_output"]
    sign = np.sign(output[np.argmax(np.abs(vod_set))] * vod_set[np.argmax(np.abs(vod_set))])
    if sign == 0 or np.max(np.abs(output - sign * vod_set)) > VOD_TOLERANCE_V:
        raise DatasheetError(f"{source}: the output {output.tolist()} does not follow the vodset source")
    ratio, margin = vectors["speed_ratio"], vectors["cm_margin"]
    if np.any(ratio <= 0):
        raise DatasheetError(f"{source}: a speed ratio is not positive")
    check_close(ratio[0], figure(figures, "ugf_ratio", source), 1e-6, f"{source}, ratio at Vod = 0", relative=True)
    check_close(margin[0], figure(figures, "pm_deg", source), 1e-4, f"{source}, margin at Vod = 0")
    check_close(min(ratio[1], ratio[2]), figure(figures, "ugf_ratio_swing", source), 1e-6,
                f"{source}, ratio at the ends of the range", relative=True)
    keep = np.argsort(output)
    say(f"{source}: output common mode within {1e3 * np.max(np.abs(vectors['cm_error'])):.2f} mV of vcm "
        f"from Vod = {output.min():.2f} to {output.max():.2f} V")
    return {"vod": output[keep], "ratio": ratio[keep], "margin": margin[keep], "cm_error": vectors["cm_error"][keep],
            "ugf_ratio": figure(figures, "ugf_ratio", source),
            "ugf_ratio_swing": figure(figures, "ugf_ratio_swing", source)}


def read_cmloop(folder, figures, corner):
    source = f"cmloop at {corner}"
    frequency, differential = read_wrdata(folder / "cmloop_adiff_0", ["adiff"], ["adiff"])
    cm_frequency, common = read_wrdata(folder / "cmloop_tcm_0", ["tcm"], ["tcm"])
    curves = {}
    for name, scale, response, printed in (("differential", frequency, differential["adiff"], "ugf_dm_mhz"),
                                           ("common", cm_frequency, common["tcm"], "ugf_cm_mhz")):
        ugf, phase_ugf = loop_figures(scale, response)
        check_close(ugf / 1e6, figure(figures, printed, source), UGF_TOLERANCE, f"{source}, {name} loop",
                    relative=True)
        gain, phase = gain_phase(response)
        curves[name] = {"frequency": scale, "gain": gain, "phase": phase, "ugf_mhz": ugf / 1e6,
                        "pm_deg": 180 + phase_ugf}
    check_close(curves["common"]["pm_deg"], figure(figures, "pm_deg", source), PHASE_TOLERANCE_DEG,
                f"{source}, common-mode phase margin")
    check_close(curves["differential"]["pm_deg"], figure(figures, "pm_dm_deg", source), PHASE_TOLERANCE_DEG,
                f"{source}, differential phase margin")
    curves["sweep"] = read_sweep(folder, figures, corner)
    return curves


def settle_time(time, outp, outn, vcm):
    """Release to the last exit from the band, or the whole window if the case has not settled."""
    error = np.abs((outp + outn) / 2 - vcm)
    if at_scale(time, error, STARTUP_WINDOW_S) >= STARTUP_BAND_V:
        return STARTUP_WINDOW_S - HOLD_RELEASE_S
    last = last_crossing(time, error, STARTUP_BAND_V)
    if last is None:
        raise DatasheetError("the common mode never crosses its band")
    return last - HOLD_RELEASE_S


def read_startup(folder, figures, corner):
    source = f"startup at {corner}"
    names = ["v(outp_l)", "v(outn_l)", "v(outp_h)", "v(outn_h)", "v(vcm)"]
    time, vectors = read_wrdata(folder / "startup", names)
    cases = {}
    for case, suffix in (("low", "l"), ("high", "h")):
        outp, outn = vectors[f"v(outp_{suffix})"], vectors[f"v(outn_{suffix})"]
        settle = settle_time(time, outp, outn, vectors["v(vcm)"])
        printed = figure(figures, f"settle_{case}_us", source)
        check_close(settle * 1e6, printed, SETTLE_TOLERANCE_S * 1e6, f"{source}, settling from the {case} rail")
        cases[case] = {"outp": outp, "outn": outn, "settle_us": printed}
    return {"time": time, "vcm": vectors["v(vcm)"], "cases": cases}


def ramp_slope(time, vod):
    start = crossing(time, vod, RAMP_WINDOW_V[0], 1)
    stop = crossing(time, vod, RAMP_WINDOW_V[1], 1)
    return (RAMP_WINDOW_V[1] - RAMP_WINDOW_V[0]) / (stop - start), start, stop


def read_integrator(folder, figures, corner):
    source = f"integrator at {corner}"
    time, vectors = read_wrdata(folder / "integrator", ["vod", "vod_ideal"])
    slope, start, stop = ramp_slope(time, vectors["vod"])
    ideal, _, _ = ramp_slope(time, vectors["vod_ideal"])
    check_close(slope / 1e3, figure(figures, "slope_v_per_ms", source), SLOPE_TOLERANCE, f"{source}, slope",
                relative=True)
    check_close(100 * (slope / ideal - 1), figure(figures, "ramp_error_signed_pct", source), 100 * SLOPE_TOLERANCE,
                f"{source}, ramp error")
    return {"time": time, "vod": vectors["vod"], "vod_ideal": vectors["vod_ideal"], "window": (start, stop),
            "ramp_error_pct": figure(figures, "ramp_error_signed_pct", source),
            "slope_v_per_ms": figure(figures, "slope_v_per_ms", source)}


def read_power_down(folder, figures, corner):
    source = f"power_down_short at {corner}"
    time, vectors = read_wrdata(folder / "power_down", ["vod", "cm", "pd_level"])
    high = time[vectors["pd_level"] > 0.5 * vectors["pd_level"].max()]
    if len(high) < 2:
        raise DatasheetError(f"{source}: pd never rises")
    before = at_scale(time, vectors["vod"], high[0] - 1e-6)
    check_close(before * 1e3, figure(figures, "vod_before_mv", source), 0.01, f"{source}, Vod before power-down")
    return {"time": time, "vod": vectors["vod"], "cm": vectors["cm"], "window": (high[0], high[-1]),
            "kick_mv": figure(figures, "kick_mv", source), "held_error_mv": figure(figures, "held_error_mv", source),
            "wake_settle_us": figure(figures, "wake_settle_us", source)}


def read_trim_table(path):
    """Codes and offsets (mV) of the trim_dac bench's table, every row complete and finite."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    codes, offsets = [], []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["code", "offset_mv", "common_mv"]:
            raise DatasheetError(f"{path} has the columns {reader.fieldnames}, not code, offset_mv, common_mv")
        for line, row in enumerate(reader, start=2):
            try:
                code, offset, common = int(row["code"]), float(row["offset_mv"]), float(row["common_mv"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {line} is not numeric: {row}") from None
            if not (math.isfinite(offset) and math.isfinite(common)):
                raise DatasheetError(f"{path} line {line} holds a value that is not finite: {row}")
            codes.append(code)
            offsets.append(offset)
    return np.array(codes), np.array(offsets)


def read_trim(folder, figures, corner):
    source = f"trim_dac at {corner}"
    codes, offset = read_trim_table(folder / "trim_dac.csv")
    if not np.array_equal(codes, TRIM_CODES):
        raise DatasheetError(f"{source}: codes {codes.tolist()}, expected -31 to 31")
    zero = offset[31]
    up, down = abs(offset[-1] - zero), abs(zero - offset[0])
    check_close(min(up, down), figure(figures, "range_mv", source), TRIM_TOLERANCE_MV, f"{source}, range")
    check_close(np.max(np.abs(np.diff(offset))), figure(figures, "step_mv", source), TRIM_TOLERANCE_MV,
                f"{source}, step")
    check_close(zero, figure(figures, "offset_zero_mv", source), TRIM_TOLERANCE_MV, f"{source}, code zero")
    return {"code": codes, "shift": offset - zero, "range_mv": figure(figures, "range_mv", source),
            "step_mv": figure(figures, "step_mv", source)}


# Offset samples

def read_samples(path):
    """Columns of the trim statistics file, checked row by row."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; the histogram is drawn from the trim statistics "
                             f"of the model samples, which must be written first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise DatasheetError(f"{path} is empty")
    header = [field.strip() for field in rows[0]]
    if tuple(header) != SAMPLE_COLUMNS:
        raise DatasheetError(f"{path}: columns {', '.join(header)}, expected {', '.join(SAMPLE_COLUMNS)}")
    columns = {name: [] for name in SAMPLE_COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if not any(field.strip() for field in row):
            continue
        if len(row) != len(SAMPLE_COLUMNS):
            raise DatasheetError(f"{path}, line {number}: {len(row)} fields, expected {len(SAMPLE_COLUMNS)}")
        for name, field in zip(SAMPLE_COLUMNS, row):
            if not NUMBER.match(field.strip()):
                raise DatasheetError(f"{path}, line {number}: garbled {name} {field!r}")
            columns[name].append(float(field))
    if not columns["sample"]:
        raise DatasheetError(f"{path} holds no samples")
    data = {name: np.array(values) for name, values in columns.items()}
    if not np.all(np.isfinite(np.concatenate(list(data.values())))):
        raise DatasheetError(f"{path} holds a value that is not finite")
    for name in ("sample", "code"):
        if not np.all(data[name] == np.round(data[name])):
            raise DatasheetError(f"{path}: a {name} is not a whole number")
    if len(set(data["sample"])) != len(data["sample"]):
        raise DatasheetError(f"{path}: a sample is listed twice")
    if np.any(np.abs(data["code"]) > 31):
        raise DatasheetError(f"{path}: a code is outside -31 to 31")
    # The worst offset over supply and temperature is signed, as the trim statistics write it.
    short = np.abs(data["offset_pvt_worst_mv"]) < np.abs(data["offset_trimmed_mv"]) - PVT_TOLERANCE_MV
    if np.any(short):
        sample = int(data["sample"][np.argmax(short)])
        raise DatasheetError(f"{path}: sample {sample} has a worst offset over supply and temperature "
                             f"below its trimmed offset")
    return data


# Plots

def new_figure(rows=1, columns=1, **options):
    figure_, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return figure_, axes


def save(figure_, path):
    figure_.savefig(path, dpi=DPI)
    plt.close(figure_)
    say(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def bode(axes, frequency, gain, phase, label, **style):
    axes[0].semilogx(frequency, gain, label=label, **style)
    axes[1].semilogx(frequency, phase, **style)


def finish_bode(figure_, axes, title):
    axes[0].axhline(0, color="0.6", linewidth=0.8)
    axes[0].set_ylabel("Gain (dB)")
    axes[1].set_ylabel("Phase (deg)")
    axes[1].set_xlabel("Frequency (Hz)")
    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=7, loc="lower left")
    figure_.align_ylabels(axes)
    figure_.tight_layout()


def plot_open_loop(results, path):
    figure_, axes = new_figure(2, 1, sharex=True)
    for corner, result in results.items():
        label = f"{corner}: {result['gain_db']:.1f} dB, {result['ugf_mhz']:.2f} MHz, PM {result['pm_deg']:.1f} deg"
        bode(axes, result["frequency"], result["gain"], result["phase"], label, linewidth=1)
    finish_bode(figure_, axes, "Open-loop differential gain, 1 pF per output")
    save(figure_, path)


def plot_cm_loop(result, corner, path):
    figure_, axes = new_figure(2, 1, sharex=True)
    for name, label in (("common", "common-mode loop"), ("differential", "differential loop")):
        curve = result[name]
        bode(axes, curve["frequency"], curve["gain"], curve["phase"],
             f"{label}: {curve['ugf_mhz']:.2f} MHz, PM {curve['pm_deg']:.1f} deg", linewidth=1)
    finish_bode(figure_, axes, f"Loop gains at {corner}, Vod = 0, 1 pF per output")
    save(figure_, path)


def plot_startup(result, corner, path):
    figure_, axis = new_figure()
    time_us = result["time"] * 1e6
    for case, rail, color in (("low", "vss", "C0"), ("high", "vdd", "C3")):
        data = result["cases"][case]
        axis.plot(time_us, data["outp"], color=color, linewidth=2.5, alpha=0.5,
                  label=f"from {rail}, outp, settled {data['settle_us']:.1f} us after release")
        axis.plot(time_us, data["outn"], color=color, linewidth=1, linestyle="--", label=f"from {rail}, outn")
    axis.plot(time_us, result["vcm"], color="0.3", linewidth=0.8, linestyle=":", label="vcm")
    axis.axvline(HOLD_RELEASE_S * 1e6, color="0.6", linewidth=0.8)
    slowest = max(data["settle_us"] for data in result["cases"].values())
    axis.set_xlim(0, 5 * math.ceil((HOLD_RELEASE_S * 1e6 + 2 * slowest) / 5))
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Output (V)")
    axis.set_title(f"Start-up from either rail at {corner}, outputs held until 2 us", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure_.tight_layout()
    save(figure_, path)


def plot_integrator(result, corner, path):
    figure_, axes = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    time_ms = result["time"] * 1e3
    axes[0].plot(time_ms, result["vod"], linewidth=1.2, label="kahto_ota")
    axes[0].plot(time_ms, result["vod_ideal"], linewidth=1, linestyle="--", label="ideal amplifier, gain 1e5")
    for axis in axes:
        axis.axvspan(result["window"][0] * 1e3, result["window"][1] * 1e3, color="0.9")
        axis.grid(True, linewidth=0.3)
    axes[1].plot(time_ms, (result["vod"] - result["vod_ideal"]) * 1e3, linewidth=1, color="C2")
    axes[0].set_ylabel("Vod (V)")
    axes[1].set_ylabel("Difference (mV)")
    axes[1].set_xlabel("Time (ms)")
    axes[0].set_title(f"Integrator ramp at {corner}, slope {result['slope_v_per_ms']:.4g} V/ms, "
                      f"error {result['ramp_error_pct']:+.2f}%", fontsize=10)
    axes[0].legend(fontsize=7, loc="upper left")
    figure_.align_ylabels(axes)
    figure_.tight_layout()
    save(figure_, path)


def plot_power_down(result, corner, path):
    figure_, axes = new_figure(2, 1, sharex=True)
    time_us = result["time"] * 1e6
    axes[0].plot(time_us, result["vod"] * 1e3, linewidth=1.2)
    axes[1].plot(time_us, result["cm"], linewidth=1.2, color="C1")
    for axis in axes:
        axis.axvspan(result["window"][0] * 1e6, result["window"][1] * 1e6, color="0.9", label="pd high")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Vod (mV)")
    axes[1].set_ylabel("Output common mode (V)")
    axes[1].set_xlabel("Time (us)")
    axes[0].set_title(f"Integrator held across power-down at {corner}, code +31\n"
                      f"kick {result['kick_mv']:.2f} mV, held error {result['held_error_mv']:.2f} mV, "
                      f"bias back in {result['wake_settle_us']:.1f} us", fontsize=9)
    axes[0].legend(fontsize=7, loc="lower right")
    figure_.align_ylabels(axes)
    figure_.tight_layout()
    save(figure_, path)


def plot_trim(results, condition, step_limit, path):
    figure_, axes = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner, result in results.items():
        axes[0].plot(result["code"], result["shift"], marker=".", markersize=3, linewidth=0.8,
                     label=f"{corner}: range {result['range_mv']:.2f} mV, step {result['step_mv']:.3f} mV")
        axes[1].plot(result["code"][1:], np.diff(result["shift"]), marker=".", markersize=3, linewidth=0.8)
    axes[1].axhline(step_limit, color="C3", linewidth=0.8, linestyle="--")
    axes[1].text(-31, step_limit, f"specification, at most {step_limit:g} mV", fontsize=7, color="C3",
                 verticalalignment="top")
    axes[0].set_ylabel("Shift from code 0 (mV)")
    axes[1].set_ylabel("Step into code (mV)")
    axes[1].set_xlabel("Trim code")
    axes[1].set_xlim(-32, 32)
    axes[0].set_title(f"Trim transfer, input referred, without mismatch{condition}", fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, loc="upper left")
    figure_.align_ylabels(axes)
    figure_.tight_layout()
    save(figure_, path)


def plot_cm_speed(results, limit, path):
    figure_, axis = new_figure()
    for corner, result in results.items():
        axis.plot(result["vod"], result["ratio"], marker="o", markersize=3, linewidth=1, label=corner)
    axis.axhline(limit, color="C3", linewidth=0.8, linestyle="--", label=f"specification, at least {limit:g}")
    axis.axvspan(-0.1, 0.1, color="0.92", label="usable range")
    axis.set_xlabel("Differential output Vod (V)")
    axis.set_ylabel("Common-mode over differential UGF")
    axis.set_title("Common-mode loop speed against the differential output", fontsize=10)
    axis.set_ylim(bottom=0)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower center")
    figure_.tight_layout()
    save(figure_, path)


def plot_offset(data, limits, path):
    figure_, axes = new_figure(1, 2)
    count = len(data["sample"])
    untrimmed = data["offset_untrimmed_mv"]
    axes[0].hist(untrimmed, bins=30, color="C0")
    axes[0].set_title(f"Before trim, sigma {np.std(untrimmed, ddof=1) if count > 1 else 0:.2f} mV", fontsize=9)
    axes[0].set_xlabel("Input offset (mV)")
    axes[0].set_ylabel(f"Samples (of {count})")
    trimmed = np.abs(data["offset_trimmed_mv"])
    worst = np.abs(data["offset_pvt_worst_mv"])
    top = max(limits["pvt"], float(np.max(worst))) * 1.05
    bins = np.linspace(0, top, 31)
    axes[1].hist(trimmed, bins=bins, color="C2", alpha=0.8, label="27 C, 1.8 V")
    axes[1].hist(worst, bins=bins, color="C1", alpha=0.6, label="worst over supply and temperature")
    axes[1].axvline(limits["trimmed"], color="C2", linestyle="--", linewidth=0.8,
                    label=f"specification, {limits['trimmed']:g} mV")
    axes[1].axvline(limits["pvt"], color="C1", linestyle="--", linewidth=0.8,
                    label=f"specification, {limits['pvt']:g} mV")
    axes[1].set_title("After trim, magnitude", fontsize=9)
    axes[1].set_xlabel("Input offset (mV)")
    axes[1].legend(fontsize=6, loc="upper right")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure_.tight_layout()
    save(figure_, path)


# Main

def plan(plots, corners):
    """Runs that the chosen plots need, as (copy bench, corner)."""
    runs = []
    needs = {
        "open_loop": [("ac_plot", corner) for corner in corners],
        "cm_loop": [("cmloop_plot", "tt")],
        "cm_speed": [("cmloop_plot", "tt"), ("cmloop_plot", "ss_cold")],
        "startup": [("startup_plot", "tt")],
        "integrator": [("integrator_plot", "tt")],
        "trim": [("trim_dac_plot", corner) for corner in corners],
        "power_down": [("power_down_plot", "tt")],
    }
    for name in plots:
        runs += [run for run in needs.get(name, []) if run not in runs]
    return runs


READERS = {"ac_plot": read_ac, "cmloop_plot": read_cmloop, "startup_plot": read_startup,
           "integrator_plot": read_integrator, "trim_dac_plot": read_trim, "power_down_plot": read_power_down}


def run_pair(copy, corner, condition, runs):
    """The bench and its copy at one corner, checked against each other and read;
    a bench of DIRECT alone."""
    if copy in DIRECT:
        folder = simulate(CONFIG, DIRECT[copy], corner, condition, runs)
        return READERS[copy](folder, printed_figures(folder), corner)
    original = COPIES[copy][0]
    bench_folder = simulate(CONFIG, original, corner, condition, runs)
    copy_folder = simulate(COPY_CONFIG, copy, corner, condition, runs)
    bench_figures = printed_figures(bench_folder)
    copy_figures = printed_figures(copy_folder)
    compare_figures(bench_figures, copy_figures, COPIES[copy][2], f"{original} at {corner}")
    say(f"{copy} at {corner} prints the figures of {original}")
    return READERS[copy](copy_folder, copy_figures, corner)


def condition_text(condition):
    values = dict(condition)
    if not values:
        return ""
    parts = []
    if "temp" in values:
        parts.append(f"{values['temp']:g} C")
    if "vdd" in values:
        parts.append(f"{values['vdd']:g} V")
    return ", " + ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from copies of the benches.")
    parser.add_argument("--runs", default="build/datasheet/runs", help="folder for the signoff runs")
    parser.add_argument("--doc", default="doc", help="folder for the plots")
    parser.add_argument("--samples", default=SAMPLES_CSV, help="trim statistics of the model samples")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"plots to make, from {', '.join(PLOTS)}")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    plots = [name.strip() for name in arguments.only.split(",") if name.strip()]
    unknown = [name for name in plots if name not in PLOTS]
    if unknown or not plots:
        say(f"failed: unknown plot {', '.join(unknown) or '(none)'}; choose from {', '.join(PLOTS)}")
        return 1
    doc = (ROOT / arguments.doc).resolve()

    # read every input before anything runs
    try:
        configuration = load_configuration(CONFIG)
        corners = [corner["name"] for corner in configuration["corner"]]
        if not corners or "tt" not in corners or "ss_cold" not in corners:
            raise DatasheetError(f"{CONFIG} lacks the corners tt and ss_cold")
        samples = None
        if "offset" in plots:
            samples = read_samples((ROOT / arguments.samples).resolve())
            offset_limits = {"trimmed": spec_row(configuration, "offset_trimmed")["max"],
                             "pvt": spec_row(configuration, "offset_trimmed_pvt")["max"]}
        speed_limit = spec_row(configuration, "cm_loop_speed")["min"]
        step_limit = spec_row(configuration, "trim_step")["max"]
        jobs = plan(plots, corners)
        conditions = {copy: bench_condition(configuration, bench_of(copy)) for copy, _ in jobs}
        write_copies(configuration, sorted({copy for copy, _ in jobs if copy in COPIES}))
    except DatasheetError as error:
        say(f"failed: {error}")
        return 1
    runs = (ROOT / arguments.runs).resolve()
    runs.mkdir(parents=True, exist_ok=True)
    doc.mkdir(parents=True, exist_ok=True)

    # run each bench and its copy, longest first, one ngspice per run
    order = ("startup_plot", "trim_dac_plot", "power_down_plot", "integrator_plot", "cmloop_plot", "ac_plot")
    jobs.sort(key=lambda job: order.index(job[0]))
    say(f"{sum(1 if copy in DIRECT else 2 for copy, _ in jobs)} runs, {arguments.jobs} at a time")
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(run_pair, job[0], job[1], conditions[job[0]], runs) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except DatasheetError as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            say(f"failed: {failure}")
        return 1

    # draw
    try:
        if "open_loop" in plots:
            plot_open_loop({corner: results[("ac_plot", corner)] for corner in corners},
                           doc / "datasheet_open_loop.png")
        if "cm_loop" in plots:
            plot_cm_loop(results[("cmloop_plot", "tt")], "tt", doc / "datasheet_cm_loop.png")
        if "cm_speed" in plots:
            plot_cm_speed({corner: results[("cmloop_plot", corner)]["sweep"] for corner in ("tt", "ss_cold")},
                          speed_limit, doc / "datasheet_cm_speed.png")
        if "startup" in plots:
            plot_startup(results[("startup_plot", "tt")], "tt", doc / "datasheet_startup.png")
        if "integrator" in plots:
            plot_integrator(results[("integrator_plot", "tt")], "tt", doc / "datasheet_integrator.png")
        if "trim" in plots:
            plot_trim({corner: results[("trim_dac_plot", corner)] for corner in corners},
                      condition_text(conditions["trim_dac_plot"]), step_limit, doc / "datasheet_trim.png")
        if "offset" in plots:
            plot_offset(samples, offset_limits, doc / "datasheet_offset.png")
        if "power_down" in plots:
            plot_power_down(results[("power_down_plot", "tt")], "tt", doc / "datasheet_power_down.png")
    except DatasheetError as error:
        say(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
