#!/usr/bin/env python3
# KAHTO model fit

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import trim
from trim import FULL_SCALE, POWER_DOWN_PIN, TRIM_PINS, Settings

ROOT = Path(__file__).resolve().parent.parent
DUT = ROOT / "src" / "kahto_ota.spice"
MODEL_SOURCE = ROOT / "src" / "kahto_ota.va"
MODEL = ROOT / "build" / "kahto_ota.osdi"
CMLOOP = ROOT / "benches" / "cmloop.sp"

END_CODES = (-FULL_SCALE, 0, FULL_SCALE)
REFERENCE_CM = 0.9
REFERENCE_CURRENT = 1e-6
REFERENCE_STEP = 0.1e-6
LOADS = (1e-12, 2e-12)
SENSE_VOD = 0.1

# The swing is read at two inputs that would drive a linear output this many times the supply
# past the rest level, so both outputs sit in their fade whatever the gain.
SWING_OVERDRIVES = (20, 100)

# Input that steers the whole tail current to one side of a weak-inversion pair.
FULL_STEER = 0.3


# The two-pole fit covers the response up to this multiple of the unity-gain frequency. Above
# it the feedforward zero and the higher poles of the transistors take over.
FIT_SPAN = 2.0

# Power-down current is averaged from this long after pd rises to twice as long, once the
# inner nodes have drained.
POWER_DOWN_SETTLE = 150e-6

# Largest RMS misfit of the natural log of the response (0.1 is about 0.9 dB and 5.7 deg)
# that still counts as a two-pole amplifier.
FIT_RESIDUAL = 0.1
FIT_ITERATIONS = 200
FIT_TOLERANCE = 1e-9

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|cannot recover|there aren't any circuits|"
                     r"no such command|undefined parameter|unable to open|could not find|unknown subckt|"
                     r"too (few|many) parameters|transient op|no such vector|not found|singular matrix|"
                     r"out of bounds", re.I)
PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


class ModelError(Exception):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def finite(name, value):
    """value as a finite float, or a ModelError naming it."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


# Responses

def two_pole(frequency, gain, pole1, pole2):
    """gain / ((1 + j f / pole1) (1 + j f / pole2))."""
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def unwrapped_phase(response):
    """Phase in degrees of each point, continuous from the first point."""
    phases = []
    for value in response:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def unity_crossing(frequencies, response):
    """(frequency, phase in degrees) where the magnitude first falls through 1.

    Both are interpolated linearly against the log of the frequency, magnitude in dB.
    """
    check_response(frequencies, response)
    decibels = [20 * math.log10(abs(value)) if value else -math.inf for value in response]
    phases = unwrapped_phase(response)
    for index in range(1, len(frequencies)):
        if decibels[index - 1] >= 0 > decibels[index]:
            share = decibels[index - 1] / (decibels[index - 1] - decibels[index])
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            frequency = math.exp(low + share * (high - low))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return frequency, phase
    raise ModelError("the response never falls through 0 dB")


def check_response(frequencies, response):
    if len(frequencies) != len(response) or len(frequencies) < 2:
        raise ModelError(f"a response needs matching frequency and value lists, not {len(frequencies)} and "
                         f"{len(response)} points")
    for frequency in frequencies:
        if not (isinstance(frequency, float) and math.isfinite(frequency) and frequency > 0):
            raise ModelError(f"a response holds the frequency {frequency!r}")
    if any(second <= first for first, second in zip(frequencies, frequencies[1:])):
        raise ModelError("the frequencies of a response do not rise")
    for value in response:
        if not (isinstance(value, complex) and math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ModelError(f"a response holds the value {value!r}")


def loop_figures(frequencies, response):
    """(gain in dB at the first point, unity-gain frequency in Hz, phase margin in deg) of a loop response."""
    frequency, phase = unity_crossing(frequencies, response)
    return 20 * math.log10(abs(response[0])), frequency, 180 + phase


# Two-pole fit

class Fit(NamedTuple):
    gain: float
    pole1: float
    pole2: float
    residual: float


def solve(matrix, vector):
    """Solution of a small linear system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if not abs(rows[pivot][column]) > 1e-300:
            raise ModelError("the fit's normal equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    solution = [0.0] * size
    for row in reversed(range(size)):
        solution[row] = (rows[row][size] - sum(rows[row][index] * solution[index]
                                               for index in range(row + 1, size))) / rows[row][row]
    return solution


def first_guess(frequencies, response):
    """(gain, pole1, unity-gain frequency over pole2) from the DC gain, the gain-bandwidth and the phase at unity gain."""
    gain = abs(response[0])
    ugf, phase = unity_crossing(frequencies, response)
    excess = -90 - phase
    if not -5 < excess < 85:
        raise ModelError(f"the phase at unity gain is {phase:.1f} deg, which no amplifier with two poles apart "
                         f"and a positive gain gives")
    return gain, ugf / gain, math.tan(math.radians(max(excess, 0)))


def fit_two_pole(frequencies, response, span=FIT_SPAN):
    """Fit of the two-pole response closest to the points up to span times the unity-gain frequency.

    The fit is a Levenberg-Marquardt search on the complex log of the response, so gain
    errors and phase errors weigh alike. It works in the logs of the gain and the first pole
    and in the unity-gain frequency over the second pole, which is zero for a one-pole
    response, so such a response gives an infinite pole2.
    """
    check_response(frequencies, response)
    ugf, _ = unity_crossing(frequencies, response)
    points = [(frequency, value) for frequency, value in zip(frequencies, response) if frequency <= span * ugf]
    if len(points) < 6:
        raise ModelError(f"only {len(points)} points lie below {span:g} times the unity-gain frequency")
    gain, pole1, share = first_guess(frequencies, response)
    parameters = [math.log(gain), math.log(pole1), share]

    def model_log(frequency, trial):
        return trial[0] - cmath.log(1 + 1j * frequency / math.exp(trial[1])) - cmath.log(1 + 1j * frequency * trial[2] / ugf)

    def residuals(trial):
        return [wrapped(cmath.log(value) - model_log(frequency, trial)) for frequency, value in points]

    def misfit(errors):
        return sum(abs(error) ** 2 for error in errors)

    errors = residuals(parameters)
    damping = 1e-3
    for _ in range(FIT_ITERATIONS):
        # take the Jacobian of the model's log in its three parameters
        rows = []
        for frequency, _ in points:
            ratio = 1j * frequency / math.exp(parameters[1])
            second = 1j * frequency / ugf
            rows.append([1 + 0j, ratio / (1 + ratio), -second / (1 + second * parameters[2])])
        normal = [[sum((row[i].conjugate() * row[k]).real for row in rows) for k in range(3)] for i in range(3)]
        gradient = [sum((row[i].conjugate() * error).real for row, error in zip(rows, errors)) for i in range(3)]

        # widen the damping until the step lowers the misfit
        while True:
            damped = [[normal[i][k] * (1 + damping if i == k else 1) for k in range(3)] for i in range(3)]
            step = solve(damped, gradient)
            trial = [value + change for value, change in zip(parameters, step)]
            trial_errors = residuals(trial)
            if misfit(trial_errors) <= misfit(errors):
                break
            damping *= 10
            if damping > 1e12:
                raise ModelError("the two-pole fit cannot lower its misfit")
        parameters, errors = trial, trial_errors
        damping = max(damping / 10, 1e-9)
        if max(abs(change) for change in step) < FIT_TOLERANCE:
            break
    else:
        raise ModelError(f"the two-pole fit did not converge in {FIT_ITERATIONS} steps")

    residual = math.sqrt(misfit(errors) / len(points))
    if not residual <= FIT_RESIDUAL:
        raise ModelError(f"the two-pole fit misses the response by {residual:.3g} (natural log, RMS), "
                         f"more than {FIT_RESIDUAL}")
    if parameters[2] < -FIT_TOLERANCE:
        raise ModelError("the response needs a second pole in the right half plane")
    pole2 = ugf / parameters[2] if parameters[2] > FIT_TOLERANCE else math.inf
    return Fit(math.exp(parameters[0]), math.exp(parameters[1]), pole2, residual)


def wrapped(error):
    """A complex log error with its phase brought into -pi..pi."""
    return complex(error.real, math.remainder(error.imag, 2 * math.pi))


# Model parameters from the fits

def split_load(bandwidths, loads):
    """(gm, own capacitance) of a transconductor whose gain-bandwidth is gm / (2 pi (load + own)) at two loads."""
    (first, second), (load1, load2) = bandwidths, loads
    if not (first > 0 and second > 0 and load2 > load1 > 0):
        raise ModelError(f"cannot split the load from bandwidths {bandwidths} at loads {loads}")
    if not first > second:
        raise ModelError(f"the gain-bandwidth does not fall with the load: {first:.4g} Hz at {load1:g} F, "
                         f"{second:.4g} Hz at {load2:g} F")
    own = (second * load2 - first * load1) / (first - second)
    if own < 0:
        raise ModelError(f"the two loads give a negative own capacitance of {own:.3g} F")
    return 2 * math.pi * first * (load1 + own), own


def differential_parameters(fits, loads):
    """gm_dm, r_out, c_out and p2 from the two-pole fits at each load."""
    gm, own = split_load([fit.gain * fit.pole1 for fit in fits], loads)
    return {"gm_dm": gm, "r_out": fits[0].gain / gm, "c_out": own, "p2": fits[0].pole2}


def common_mode_parameters(fit, capacitance):
    """gm_cm and p_cm that give the fitted common-mode loop its gain-bandwidth on each output's capacitance."""
    if not capacitance > 0:
        raise ModelError(f"the output capacitance {capacitance!r} is not positive")
    return {"gm_cm": 2 * math.pi * fit.gain * fit.pole1 * capacitance, "p_cm": fit.pole2}


def sense_width(bandwidth, swing_bandwidth, vod=SENSE_VOD):
    """v_sense of the model's tanh sense, whose common-mode gain falls as sech^2(vod / (2 v_sense)),
    from the common-mode loop's gain-bandwidth at Vod = 0 and at Vod = vod."""
    if not (bandwidth > 0 and swing_bandwidth > 0 and vod > 0):
        raise ModelError(f"cannot read a sense width from {bandwidth!r} Hz and {swing_bandwidth!r} Hz at {vod!r} V")
    share = swing_bandwidth / bandwidth
    if not share < 1:
        raise ModelError(f"the common-mode loop is {share:.3g} times as fast at Vod = {vod:g} V as at Vod = 0, "
                         f"which a tanh sense cannot give")
    return {"v_sense": vod / 2 / math.acosh(1 / math.sqrt(share))}


def trim_parameters(vod, common):
    """vos, lsb, cm_error and cm_per_code from the outputs at codes -31, 0 and +31 in unity-gain feedback."""
    for name, values in (("differential output", vod), ("common-mode error", common)):
        if sorted(values) != sorted(END_CODES):
            raise ModelError(f"the {name} is given at codes {sorted(values)}, not {list(END_CODES)}")
        for code, value in values.items():
            finite(f"the {name} at code {code:+d}", value)
    span = 2 * FULL_SCALE
    return {"vos": vod[0], "lsb": (vod[FULL_SCALE] - vod[-FULL_SCALE]) / span,
            "cm_error": common[0], "cm_per_code": (common[FULL_SCALE] - common[-FULL_SCALE]) / span}


def fade_argument(share):
    """Edge widths x at which the model's fade 1 - exp(-exp(x)) leaves this share of the drive."""
    return math.log(-math.log1p(-share))


def fade_share(output, rest, current, resistance):
    """Share of the drive current left where the output settles, from (output - rest) = share * current * resistance."""
    share = (output - rest) / (current * resistance)
    if not 0 < share < 1:
        raise ModelError(f"an output at {output:.4g} V with {current:.3g} A into {resistance:.3g} ohm from "
                         f"{rest:.4g} V does not lie in the fade")
    return share


def swing_parameters(high, low, rest, drives, resistance):
    """vout_high, vout_low and v_soft of the output fade from the clipped outputs at two drive currents.

    high and low hold the upper and lower output at each drive. The model's output settles where
    share * drive * r_out = output - rest, with share = 1 - exp(-exp((vout_high - output) / v_soft))
    at the top, so two drives give v_soft and the edge. Each side gives its own v_soft; the model
    takes their mean, and the edges are placed for it at the stronger drive.
    """
    if len(high) != 2 or len(low) != 2 or len(drives) != 2:
        raise ModelError("the swing needs the outputs at exactly two drives")
    weak, strong = drives
    if not 0 < weak < strong:
        raise ModelError(f"the drives {drives} do not rise")
    for name, value in (("rest level", rest), ("resistance", resistance), *[("output", value) for value in high + low]):
        finite(f"the swing {name}", value)
    if not (low[1] < low[0] < rest < high[0] < high[1]):
        raise ModelError(f"the outputs {low} and {high} do not move out from {rest:.4g} V with the drive")

    widths_high = [fade_argument(fade_share(output, rest, drive, resistance)) for output, drive in zip(high, drives)]
    widths_low = [fade_argument(fade_share(output, rest, -drive, resistance)) for output, drive in zip(low, drives)]
    soft_high = (high[1] - high[0]) / (widths_high[0] - widths_high[1])
    soft_low = (low[0] - low[1]) / (widths_low[0] - widths_low[1])
    soft = (soft_high + soft_low) / 2
    if not (soft_high > 0 and soft_low > 0):
        raise ModelError(f"the clipped outputs give a fade width of {soft_high:.3g} V at the top and "
                         f"{soft_low:.3g} V at the bottom, and both must be positive")
    return {"vout_high": high[1] + soft * widths_high[1], "vout_low": low[1] - soft * widths_low[1], "v_soft": soft}


def swing_inputs(gain, supply, overdrives=SWING_OVERDRIVES):
    """Differential inputs at which a linear output would lie each overdrive times the supply past its rest."""
    if not (gain > 0 and supply > 0):
        raise ModelError(f"cannot set swing inputs from gain {gain!r} and supply {supply!r}")
    return tuple(overdrive * supply / gain for overdrive in overdrives)


def drive_current(gm, limit, level):
    """Differential output current of the model's input stage, limit * tanh(gm * level / limit)."""
    return limit * math.tanh(gm * level / limit)


def steered_current(forward, reverse):
    """i_max from the differential output current with the pair steered fully each way."""
    limit = (forward - reverse) / 2
    if not limit > 0:
        raise ModelError(f"the steered pair gives {forward:.3g} A and {reverse:.3g} A, no positive current limit")
    return {"i_max": limit}


def narrower(first, second):
    """(bottom, top) of the narrower range of two outputs, each given as (bottom, top)."""
    return max(first[0], second[0]), min(first[1], second[1])


def reference_parameters(voltage, stepped_voltage, step=REFERENCE_STEP):
    """v_iref and r_iref of the iref pin from its voltage at 1 uA and at 1 uA plus step."""
    resistance = (stepped_voltage - voltage) / step
    if not resistance > 0:
        raise ModelError(f"the iref pin falls from {voltage:.4g} V to {stepped_voltage:.4g} V as its current rises")
    return {"v_iref": voltage, "r_iref": resistance}


def common_mode_loop(open_impedance, closed_impedance):
    """Loop gain Z_open / Z_closed - 1 at each point."""
    if len(open_impedance) != len(closed_impedance):
        raise ModelError("the open and closed impedances have different lengths")
    loop = []
    for opened, closed in zip(open_impedance, closed_impedance):
        if closed == 0:
            raise ModelError("the closed common-mode impedance is zero")
        loop.append(opened / closed - 1)
    return loop


# Simulator output

def read_table(path, names):
    """{name: list of values} and the scale from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors take two columns, real and imaginary; real vectors one.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise ModelError(f"{path} holds {len(lines)} lines, too few for a table")
    header = lines[0].split()
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        columns.setdefault(name.lower(), []).append(index)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ModelError(f"{path} line {number} holds {len(fields)} fields, not {len(header)}")
        rows.append([finite(f"{path} line {number}", field) for field in fields])
    scale = [row[0] for row in rows]
    table = {}
    for name in names:
        found = columns.get(name.lower())
        if not found:
            raise ModelError(f"{path} holds no vector {name}")
        if len(found) == 1:
            table[name] = [row[found[0]] for row in rows]
        elif len(found) == 2:
            table[name] = [complex(row[found[0]], row[found[1]]) for row in rows]
        else:
            raise ModelError(f"{path} holds {len(found)} columns named {name}")
    return scale, table


def printed(text, names):
    """{name: float} of the named scalars that the log prints as "name = value", each exactly once."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in values:
                raise ModelError(f"the log prints {name} twice")
            values[name] = finite(name, match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"the log prints no value for {', '.join(missing)}")
    return values


def failures(text):
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


# Run settings

def read_environment(environ):
    try:
        return trim.read_environment(environ)
    except trim.TrimError as error:
        raise ModelError(str(error)) from None


# Decks

def transistor_head(title, settings, dut):
    return [f"* {title}", f'.include "{settings.header}"', f'.include "{settings.netlist}"', f'.include "{dut}"']


def pin_lines(tag, levels):
    """Trim pins of one bench, each from its own source through 1 kohm; levels maps a pin to its source name.
    The power-down pin is held low from trim_low."""
    return [f"r{pin}{tag} {levels[pin]} {pin}{tag} 1k" for pin in TRIM_PINS] + [
        f"r{POWER_DOWN_PIN}{tag} trim_low {POWER_DOWN_PIN}{tag} 1k"]


def open_loop_lines(tag, load, instance, vod=None):
    """The open-loop bench of benches/ac.sp around one amplifier, its nodes suffixed with tag.

    instance is a format string with {tag}; the trim pins sit at code zero. With vod, a source
    in the feedback path shifts the differential output as vodset does in benches/cmloop.sp.
    """
    feedback = [f"lfbp{tag} outn{tag} inp{tag} 1e12"] if vod is None else [
        f"lfbp{tag} outn{tag} fbp{tag} 1e12", f"vodset{tag} fbp{tag} inp{tag} dc {vod:g}"]
    return [f"* open loop {tag or ''}".rstrip(),
            f"iref{tag} vdd iref{tag} 1u",
            *pin_lines(tag, {pin: "trim_low" for pin in TRIM_PINS}),
            instance.format(tag=tag),
            f"cloadp{tag} outp{tag} 0 {load:g}",
            f"cloadn{tag} outn{tag} 0 {load:g}",
            *feedback,
            f"lfbn{tag} outp{tag} inn{tag} 1e12",
            f"cinp{tag} sigp{tag} inp{tag} 1",
            f"cinn{tag} sign{tag} inn{tag} 1"]


SHARED_SOURCES = ["vsupply vdd 0 {vdd}", "vref vcm_src 0 0.9", "rvcm vcm_src vcm 1k", "vtrim trim_low 0 0"]
PORTS = ("vdd {vss} inp{tag} inn{tag} outp{tag} outn{tag} vcm iref{tag} " + " ".join(f"{pin}{{tag}}" for pin in TRIM_PINS)
         + f" {POWER_DOWN_PIN}{{tag}}")


def open_loop_deck(settings, dut):
    lines = transistor_head("kahto open loop at two loads", settings, dut) + SHARED_SOURCES
    lines += open_loop_lines("", LOADS[0], "xdut " + PORTS.format(vss="0", tag="{tag}") + " kahto_ota")
    lines += ["vinp sigp 0 dc 0 ac 0.5", "vinn sign 0 dc 0 ac -0.5", ".control", "set wr_singlescale",
              "set wr_vecnames", "save outp outn inp inn"]
    for index, load in enumerate(LOADS):
        lines += [f"alter cloadp = {load:g}", f"alter cloadn = {load:g}", "ac dec 40 1 1e9",
                  "let adiff = (v(outp) - v(outn)) / (v(inp) - v(inn))", f"wrdata open_loop_{index}.txt adiff"]
    return lines + [".endc", ".end"]


def probe_copy(text):
    """The probed copy of kahto_ota from the text of benches/cmloop.sp."""
    match = re.search(r"^\.subckt kahto_ota_cmprobe .*?^\.ends kahto_ota_cmprobe\s*$", text, re.M | re.S)
    if not match:
        raise ModelError("benches/cmloop.sp holds no subcircuit kahto_ota_cmprobe")
    return match[0].splitlines()


def common_mode_deck(settings, dut, probe):
    lines = transistor_head(f"kahto common-mode loop at Vod = 0 and {SENSE_VOD:g} V", settings, dut)
    lines += probe + SHARED_SOURCES
    lines += ["iref vdd iref 1u", *pin_lines("", {pin: "trim_low" for pin in TRIM_PINS}),
              "xdut vdd 0 inp inn outp outn vcm iref " + " ".join(TRIM_PINS) + f" {POWER_DOWN_PIN} cmfb_drive cmfb_load "
              "kahto_ota_cmprobe",
              "cloadp outp 0 1p", "cloadn outn 0 1p",
              "lfbp outn fbp 1e12", "vodset fbp inp dc 0", "lfbn outp inn 1e12",
              "vinp sigp 0 dc 0 ac 0.5", "vinn sign 0 dc 0 ac -0.5", "cinp sigp inp 1", "cinn sign inn 1",
              "* Tian probe between the cmfb driver and the sinks, as in benches/cmloop.sp",
              "vprobe cmfb_load cmfb_drive dc 0 ac 0", "iprobe 0 cmfb_drive dc 0 ac 0",
              ".control", "set wr_singlescale", "set wr_vecnames",
              "* differential loop",
              "ac dec 40 10 1e9",
              "let adiff = (v(outp) - v(outn)) / (v(inp) - v(inn))",
              "wrdata common_mode_dm.txt adiff",
              "alter @vinp[acmag] = 0", "alter @vinn[acmag] = 0"]
    for index, vod in enumerate((0, SENSE_VOD)):
        lines += [f"* common-mode loop at Vod = {vod:g} V, voltage then current injection, combined after Middlebrook",
                  f"alter vodset dc = {vod:g}",
                  "alter @iprobe[acmag] = 0", "alter @vprobe[acmag] = 1",
                  "ac dec 40 10 1e9",
                  "let tv = -v(cmfb_drive) / v(cmfb_load)",
                  "set voltage_plot = $curplot",
                  "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1",
                  "ac dec 40 10 1e9",
                  "let il = -i(vprobe)",
                  "let ti = (1 - il) / il",
                  "let tv_copy = {$voltage_plot}.tv",
                  "let tcm = (tv_copy * ti - 1) / (tv_copy + ti + 2)",
                  f"wrdata common_mode_cm_{index}.txt tcm"]
    return lines + [".endc", ".end"]


def trim_levels(code):
    """{pin: True for the supply} of a sign-magnitude trim code."""
    try:
        return trim.trim_levels(code)
    except trim.TrimError as error:
        raise ModelError(str(error)) from None


def label(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def operating_deck(settings, dut):
    """Unity-gain feedback at the end codes as scripts/trim.py's bench, then the supply and the iref pin."""
    lines = transistor_head("kahto operating points at the end codes", settings, dut)
    lines += ["xdut vdd 0 inp inn outp outn vcm iref " + " ".join(TRIM_PINS) + f" {POWER_DOWN_PIN} kahto_ota",
              "vsupply vdd 0 {vdd}", f"vreference vcm 0 {REFERENCE_CM}", "ireference vdd iref 1u",
              "rplus inp outn 1k", "rminus inn outp 1k", f"r{POWER_DOWN_PIN} 0 {POWER_DOWN_PIN} 1k"]
    for pin in TRIM_PINS:
        lines += [f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} 1k"]
    lines += [".control"]

    # Each op starts from an empty set of plots, so one that fails leaves no old vectors to read.
    for code in END_CODES:
        lines += ["destroy all"]
        lines += [f"alter v{pin} dc = {settings.vdd if high else 0:g}" for pin, high in trim_levels(code).items()]
        lines += ["op", f"let vod_{label(code)} = v(outp) - v(outn)",
                  f"let cm_{label(code)} = (v(outp) + v(outn)) / 2 - {REFERENCE_CM}",
                  f"print vod_{label(code)} cm_{label(code)}"]
        if code == 0:
            lines += ["let supply_current = -i(vsupply)", "let iref_voltage = v(iref)", "print supply_current iref_voltage"]
    lines += ["destroy all", f"alter ireference dc = {REFERENCE_CURRENT + REFERENCE_STEP:g}"]
    lines += [f"alter v{pin} dc = 0" for pin in TRIM_PINS]
    lines += ["op", "let iref_voltage_stepped = v(iref)", "print iref_voltage_stepped", ".endc", ".end"]
    return lines


OPERATING_NAMES = [f"{kind}_{label(code)}" for code in END_CODES for kind in ("vod", "cm")] + [
    "supply_current", "iref_voltage", "iref_voltage_stepped"]


def power_down_deck(settings, dut):
    """Unity-gain feedback at code zero, pd raised after 2 us; the supply pin current averaged late in power-down."""
    lines = transistor_head("kahto supply current in power-down", settings, dut)
    lines += ["xdut vdd_pin 0 inp inn outp outn vcm iref " + " ".join(TRIM_PINS) + f" {POWER_DOWN_PIN} kahto_ota",
              "vsupply vdd 0 {vdd}", "vammeter vdd vdd_pin 0", f"vreference vcm 0 {REFERENCE_CM}",
              "ireference vdd iref 1u", "rplus inp outn 1k", "rminus inn outp 1k",
              "cloadp outp 0 1p", "cloadn outn 0 1p", "vtrim trim_low 0 0",
              *pin_lines("", {pin: "trim_low" for pin in TRIM_PINS})[:-1],
              f"vpd pd_drive 0 pwl(0 0 2u 0 2.01u {{vdd}})", f"r{POWER_DOWN_PIN} pd_drive {POWER_DOWN_PIN} 1k",
              ".control", "option method=gear", "save vammeter#branch",
              f"tran 100n {POWER_DOWN_SETTLE * 2:g} 0 1u",
              f"meas tran idd_pd_avg avg vammeter#branch from={POWER_DOWN_SETTLE:g} to={POWER_DOWN_SETTLE * 2:g}",
              "let idd_pd_transistor = idd_pd_avg", "print idd_pd_transistor", ".endc", ".end"]
    return lines


def swing_lines(tag, instance):
    """Open loop with the inputs driven about 0.9 V by vid{tag}, trim pins at code zero."""
    return [f"* swing {tag}".rstrip(),
            f"iref{tag} vdd iref{tag} 1u",
            *pin_lines(tag, {pin: "trim_low" for pin in TRIM_PINS}),
            instance.format(tag=tag),
            f"cloadp{tag} outp{tag} 0 1p", f"cloadn{tag} outn{tag} 0 1p",
            f"vcmin{tag} cmin{tag} 0 {REFERENCE_CM}",
            f"evp{tag} inp{tag} cmin{tag} vid{tag} 0 0.5",
            f"evn{tag} inn{tag} cmin{tag} vid{tag} 0 -0.5",
            f"vid{tag} vid{tag} 0 0"]


def swing_control(tag, inputs):
    """Operating points at each input, upwards and then downwards, printed as swing_DIRECTION_OUTPUT_INDEX."""
    lines = []
    for direction, sign in SWING_DIRECTIONS:
        for index, level in enumerate(inputs):
            lines += ["destroy all", f"alter vid{tag} dc = {sign * level:.9g}", "op"]
            lines += [f"let swing_{direction}_{output}_{index} = v({output}{tag})" for output in ("outp", "outn")]
            lines += [f"print swing_{direction}_outp_{index} swing_{direction}_outn_{index}"]
    return lines


SWING_DIRECTIONS = (("up", 1), ("down", -1))
SWING_NAMES = [f"swing_{direction}_{output}_{index}" for direction, _ in SWING_DIRECTIONS
               for index in range(len(SWING_OVERDRIVES)) for output in ("outp", "outn")]


def swing_deck(settings, dut, inputs):
    lines = transistor_head("kahto open-loop output swing", settings, dut) + SHARED_SOURCES
    lines += swing_lines("", "xdut " + PORTS.format(vss="0", tag="{tag}") + " kahto_ota")
    lines += [".control", *swing_control("", inputs), ".endc", ".end"]
    return lines


def steer_deck(settings, dut):
    """Outputs held at the reference, the pair steered fully each way; the held currents give i_max."""
    lines = transistor_head("kahto output current with the pair steered", settings, dut) + SHARED_SOURCES
    lines += ["iref vdd iref 1u", *pin_lines("", {pin: "trim_low" for pin in TRIM_PINS}),
              "xdut " + PORTS.format(vss="0", tag="") + " kahto_ota",
              f"vholdp outp 0 {REFERENCE_CM}", f"vholdn outn 0 {REFERENCE_CM}",
              f"vcmin cmin 0 {REFERENCE_CM}", "evp inp cmin vid 0 0.5", "evn inn cmin vid 0 -0.5", "vid vid 0 0",
              ".control"]
    for name, level in (("forward", FULL_STEER), ("reverse", -FULL_STEER)):
        lines += ["destroy all", f"alter vid dc = {level:g}", "op",
                  f"let steered_{name} = i(vholdp) - i(vholdn)", f"print steered_{name}"]
    return lines + [".endc", ".end"]


def model_card(name, parameters):
    for key, value in parameters.items():
        finite(f"the model parameter {key}", value)
    fields = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} kahto_ota {fields}"


def model_deck(settings, osdi, parameters, inputs):
    """A plain ngspice deck of the fitted model: open loop at both loads, the common-mode impedance with
    and without its loop, the end codes in unity-gain feedback and the swing."""
    instance = "n{tag} " + PORTS.format(vss="0", tag="{tag}")
    lines = ["* kahto Verilog-A model on the transistor benches", f".param vdd={settings.vdd:g}",
             f".temp {settings.temp:g}",
             model_card("kahto_fit", parameters),
             model_card("kahto_open", parameters | {"gm_cm": 0.0}),
             *SHARED_SOURCES]

    # place the open loop at both loads
    for index, load in enumerate(LOADS):
        lines += open_loop_lines(f"_dm{index}", load, instance + " kahto_fit")
        lines += [f"vinp_dm{index} sigp_dm{index} 0 dc 0 ac 0.5", f"vinn_dm{index} sign_dm{index} 0 dc 0 ac -0.5"]

    # inject equal currents into both outputs, with and without the common-mode loop, at Vod = 0 and shifted
    for tag, card, vod in COMMON_MODE_COPIES:
        lines += open_loop_lines(tag, LOADS[0], instance + f" {card}", vod)
        lines += [f"vinp{tag} sigp{tag} 0 0", f"vinn{tag} sign{tag} 0 0",
                  f"icmp{tag} 0 outp{tag} dc 0 ac 1", f"icmn{tag} 0 outn{tag} dc 0 ac 1"]

    # close unity-gain feedback at the end codes
    lines += ["vtrim_high trim_high 0 {vdd}"]
    for code in END_CODES:
        tag = f"_{label(code)}"
        levels = {pin: "trim_high" if high else "trim_low" for pin, high in trim_levels(code).items()}
        lines += [f"* code {code:+d}", f"iref{tag} vdd iref{tag} 1u", *pin_lines(tag, levels),
                  instance.format(tag=tag) + " kahto_fit",
                  f"rplus{tag} inp{tag} outn{tag} 1k", f"rminus{tag} inn{tag} outp{tag} 1k"]

    # drive the open loop into the swing
    lines += swing_lines("_swing", instance + " kahto_fit")

    # power down one copy; its outputs hang on 1 Gohm to the reference so the operating point has a path
    lines += ["* power-down", "iref_pd vdd iref_pd 1u", "vammeter_pd vdd vdd_pd 0",
              *pin_lines("_pd", {pin: "trim_low" for pin in TRIM_PINS})[:-1],
              f"r{POWER_DOWN_PIN}_pd vdd {POWER_DOWN_PIN}_pd 1k",
              "n_pd " + PORTS.format(vss="0", tag="_pd").replace("vdd ", "vdd_pd ", 1) + " kahto_fit",
              "rleakp_pd outp_pd vcm 1g", "rleakn_pd outn_pd vcm 1g", "rfbp_pd inp_pd outn_pd 1k",
              "rfbn_pd inn_pd outp_pd 1k"]

    lines += [".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames", "op",
              "let idd_pd_model = vammeter_pd#branch", "print idd_pd_model"]
    for code in END_CODES:
        tag = label(code)
        lines += [f"let vod_{tag} = v(outp_{tag}) - v(outn_{tag})",
                  f"let cm_{tag} = (v(outp_{tag}) + v(outn_{tag})) / 2 - {REFERENCE_CM}",
                  f"print vod_{tag} cm_{tag}"]
    lines += ["ac dec 40 1 1e9"]
    lines += [f"let adiff_dm{index} = (v(outp_dm{index}) - v(outn_dm{index})) / (v(inp_dm{index}) - v(inn_dm{index}))"
              for index in range(len(LOADS))]
    lines += [f"let zcm{tag} = (v(outp{tag}) + v(outn{tag})) / 2" for tag, _, _ in COMMON_MODE_COPIES]
    lines += ["wrdata model_ac.txt " + " ".join(f"adiff_dm{index}" for index in range(len(LOADS))) + " "
              + " ".join(f"zcm{tag}" for tag, _, _ in COMMON_MODE_COPIES)]
    lines += swing_control("_swing", inputs)
    return lines + [".endc", ".end"]


COMMON_MODE_COPIES = (("_closed", "kahto_fit", 0.0), ("_open", "kahto_open", 0.0),
                      ("_closed_swing", "kahto_fit", SENSE_VOD), ("_open_swing", "kahto_open", SENSE_VOD))
MODEL_NAMES = [f"{kind}_{label(code)}" for code in END_CODES for kind in ("vod", "cm")]


# Running ngspice

def run_deck(folder, name, lines, outputs):
    """Write and run one deck in batch; fail on any error in its log or a missing output."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    say(f"running {deck.name}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"ngspice did not run {deck.name}: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = failures(text)
    if done.returncode or problems:
        shown = "; ".join(list(dict.fromkeys(problems))[:3]) or f"exit status {done.returncode}"
        raise ModelError(f"ngspice failed on {deck.name}: {shown} (log in {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise ModelError(f"{deck.name} wrote no {output}")
    return text


def response(folder, name, vector):
    scale, table = read_table(folder / name, [vector])
    values = table[vector]
    if not all(isinstance(value, complex) for value in values):
        raise ModelError(f"{name} holds {vector} as a real vector, not a complex one")
    return scale, values


def clipped(values):
    """[(outp, outn) at the weak and the strong input] of the upward inputs, then of the downward ones."""
    return [tuple([values[f"swing_{direction}_{output}_{index}"] for index in range(len(SWING_OVERDRIVES))]
                  for output in ("outp", "outn")) for direction, _ in SWING_DIRECTIONS]


# One corner

def fitted_model(settings, dut):
    """Simulate the transistors and fit the model's parameters; returns (parameters, transistor figures, swing inputs)."""
    folder = settings.folder
    probe = probe_copy(CMLOOP.read_text())

    # fit the differential open loop at two loads
    run_deck(folder, "open_loop", open_loop_deck(settings, dut), [f"open_loop_{index}.txt" for index in range(2)])
    responses = [response(folder, f"open_loop_{index}.txt", "adiff") for index in range(len(LOADS))]
    fits = [fit_two_pole(*item) for item in responses]
    for load, fit in zip(LOADS, fits):
        say(f"transistors at {load * 1e12:g} pF: gain {20 * math.log10(fit.gain):.2f} dB, poles {fit.pole1:.4g} Hz "
            f"and {fit.pole2:.4g} Hz, misfit {fit.residual:.3g}")
    parameters = differential_parameters(fits, LOADS)
    gain_db, ugf, margin = loop_figures(*responses[0])
    _, ugf_heavy, _ = loop_figures(*responses[1])

    # fit the common-mode loop at two differential outputs
    run_deck(folder, "common_mode", common_mode_deck(settings, dut, probe),
             ["common_mode_dm.txt", "common_mode_cm_0.txt", "common_mode_cm_1.txt"])
    _, ugf_dm_probe, _ = loop_figures(*response(folder, "common_mode_dm.txt", "adiff"))
    loops, cm_fits = [], []
    for index, vod in enumerate((0, SENSE_VOD)):
        cm = response(folder, f"common_mode_cm_{index}.txt", "tcm")
        loops.append(loop_figures(*cm))
        cm_fits.append(fit_two_pole(*cm))
        fit = cm_fits[-1]
        say(f"transistor common-mode loop at Vod = {vod:g} V: {loops[-1][0]:.2f} dB, unity gain at "
            f"{loops[-1][1] / 1e6:.4g} MHz, margin {loops[-1][2]:.1f} deg, poles {fit.pole1:.4g} Hz and "
            f"{fit.pole2:.4g} Hz, misfit {fit.residual:.3g}")
    (_, ugf_cm, cm_margin), (_, ugf_cm_swing, _) = loops
    parameters |= common_mode_parameters(cm_fits[0], LOADS[0] + parameters["c_out"])
    parameters |= sense_width(*(fit.gain * fit.pole1 for fit in cm_fits))

    # read the end codes, the supply and the reference pin
    text = run_deck(folder, "operating", operating_deck(settings, dut), [])
    values = printed(text, OPERATING_NAMES)
    trim = trim_parameters({code: values[f"vod_{label(code)}"] for code in END_CODES},
                           {code: values[f"cm_{label(code)}"] for code in END_CODES})
    parameters |= trim
    supply = values["supply_current"] - REFERENCE_CURRENT
    if not supply > 0:
        raise ModelError(f"the supply current without the reference is {supply:.3g} A")
    parameters["idd"] = supply
    parameters |= reference_parameters(values["iref_voltage"], values["iref_voltage_stepped"])

    # read the supply current in power-down
    text = run_deck(folder, "power_down", power_down_deck(settings, dut), [])
    idd_pd = printed(text, ["idd_pd_transistor"])["idd_pd_transistor"]
    if not idd_pd >= 0:
        raise ModelError(f"the supply current in power-down is {idd_pd:.3g} A")
    parameters["idd_pd"] = idd_pd

    # steer the pair for the current limit
    text = run_deck(folder, "steer", steer_deck(settings, dut), [])
    values = printed(text, ["steered_forward", "steered_reverse"])
    parameters |= steered_current(values["steered_forward"], values["steered_reverse"])

    # fit the fade to the clipped outputs
    inputs = swing_inputs(fits[0].gain, settings.vdd)
    text = run_deck(folder, "swing", swing_deck(settings, dut, inputs), [])
    (up_p, up_n), (down_p, down_n) = clipped(printed(text, SWING_NAMES))
    parameters |= swing_from_sweeps(up_p, up_n, down_p, down_n, parameters, inputs)

    transistor = {"ugf_transistor_mhz": ugf / 1e6, "gain_transistor_db": gain_db, "pm_transistor_deg": margin,
                  "ugf_transistor_2p_mhz": ugf_heavy / 1e6,
                  "cm_ratio_transistor": ugf_cm / ugf_dm_probe, "cm_pm_transistor_deg": cm_margin,
                  "cm_ratio_swing_transistor": ugf_cm_swing / ugf_dm_probe,
                  "vos_transistor_mv": trim["vos"] * 1e3, "lsb_transistor_mv": trim["lsb"] * 1e3,
                  "idd_pd_transistor_na": idd_pd * 1e9,
                  **swing_figures(up_p, up_n, down_p, down_n, "transistor")}
    return parameters, transistor, inputs


def swing_from_sweeps(up_p, up_n, down_p, down_n, parameters, inputs):
    """Fade parameters from the sweeps: outp rises and outn falls as the input rises, and the reverse."""
    rest = REFERENCE_CM + parameters["cm_error"]
    drives = [drive_current(parameters["gm_dm"], parameters["i_max"], level + parameters["vos"]) / 2
              for level in inputs]
    if not all(drive > 0 for drive in drives):
        raise ModelError(f"the offset {parameters['vos']:.3g} V outweighs the swing drive")
    ranges = [narrower((up_n[index], up_p[index]), (down_p[index], down_n[index])) for index in range(len(inputs))]
    return swing_parameters([top for _, top in ranges], [bottom for bottom, _ in ranges], rest, drives,
                            parameters["r_out"])


def swing_figures(up_p, up_n, down_p, down_n, kind):
    """Narrower output range at the stronger input, outp and outn each way."""
    bottom, top = narrower((up_n[-1], up_p[-1]), (down_p[-1], down_n[-1]))
    return {f"swing_high_{kind}_v": top, f"swing_low_{kind}_v": bottom}


def model_figures(settings, osdi, parameters, inputs):
    """Figures of the model on the same benches."""
    folder = settings.folder
    text = run_deck(folder, "model", model_deck(settings, osdi, parameters, inputs), ["model_ac.txt"])
    values = printed(text, MODEL_NAMES + SWING_NAMES + ["idd_pd_model"])
    names = [f"adiff_dm{index}" for index in range(len(LOADS))] + [f"zcm{tag}" for tag, _, _ in COMMON_MODE_COPIES]
    scale, table = read_table(folder / "model_ac.txt", names)
    gain_db, ugf, margin = loop_figures(scale, table["adiff_dm0"])
    _, ugf_heavy, _ = loop_figures(scale, table["adiff_dm1"])
    _, ugf_cm, cm_margin = loop_figures(scale, common_mode_loop(table["zcm_open"], table["zcm_closed"]))
    _, ugf_cm_swing, _ = loop_figures(scale, common_mode_loop(table["zcm_open_swing"], table["zcm_closed_swing"]))
    (up_p, up_n), (down_p, down_n) = clipped(values)
    return {"ugf_model_mhz": ugf / 1e6, "gain_model_db": gain_db, "pm_model_deg": margin,
            "ugf_model_2p_mhz": ugf_heavy / 1e6, "cm_ratio_model": ugf_cm / ugf, "cm_pm_model_deg": cm_margin,
            "cm_ratio_swing_model": ugf_cm_swing / ugf,
            "vos_model_mv": values["vod_0"] * 1e3,
            "lsb_model_mv": (values["vod_p31"] - values["vod_m31"]) / (2 * FULL_SCALE) * 1e3,
            "idd_pd_model_na": values["idd_pd_model"] * 1e9,
            **swing_figures(up_p, up_n, down_p, down_n, "model")}


def compiled_model(source=MODEL_SOURCE, osdi=MODEL):
    if not osdi.is_file():
        raise ModelError(f"no compiled model at {osdi}; run make model")
    if source.stat().st_mtime > osdi.stat().st_mtime:
        raise ModelError(f"{osdi} is older than {source}; run make model")
    return osdi


def run(settings, dut, osdi):
    if not dut.is_file():
        raise ModelError(f"no amplifier netlist at {dut}")
    say(f"corner {settings.corner}, {settings.vdd:g} V, {settings.temp:g} C, runs in {settings.folder}")
    parameters, transistor, inputs = fitted_model(settings, dut)
    for name, value in parameters.items():
        say(f"fitted {name} = {value:.6g}")
    (settings.folder / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))

    # run the fitted model on the same benches
    model = model_figures(settings, osdi, parameters, inputs)
    ugf_t = transistor["ugf_transistor_mhz"]
    figures = {"ugf_error_pct": abs(model["ugf_model_mhz"] - ugf_t) / ugf_t * 100,
               "ugf_transistor_mhz": ugf_t, "ugf_model_mhz": model["ugf_model_mhz"],
               "gain_transistor_db": transistor["gain_transistor_db"], "gain_model_db": model["gain_model_db"],
               "pm_transistor_deg": transistor["pm_transistor_deg"], "pm_model_deg": model["pm_model_deg"],
               "cm_ratio_transistor": transistor["cm_ratio_transistor"], "cm_ratio_model": model["cm_ratio_model"],
               "cm_pm_transistor_deg": transistor["cm_pm_transistor_deg"], "cm_pm_model_deg": model["cm_pm_model_deg"],
               "cm_ratio_swing_transistor": transistor["cm_ratio_swing_transistor"],
               "cm_ratio_swing_model": model["cm_ratio_swing_model"],
               "ugf_transistor_2p_mhz": transistor["ugf_transistor_2p_mhz"],
               "ugf_model_2p_mhz": model["ugf_model_2p_mhz"],
               "vos_transistor_mv": transistor["vos_transistor_mv"], "vos_model_mv": model["vos_model_mv"],
               "lsb_transistor_mv": transistor["lsb_transistor_mv"], "lsb_model_mv": model["lsb_model_mv"],
               "idd_pd_transistor_na": transistor["idd_pd_transistor_na"],
               "idd_pd_model_na": model["idd_pd_model_na"],
               "swing_high_transistor_v": transistor["swing_high_transistor_v"],
               "swing_high_model_v": model["swing_high_model_v"],
               "swing_low_transistor_v": transistor["swing_low_transistor_v"],
               "swing_low_model_v": model["swing_low_model_v"]}
    for name, value in figures.items():
        finite(name, value)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model of kahto_ota to its transistors.")
    parser.add_argument("--dut", default=str(DUT), help="netlist that defines kahto_ota (default: %(default)s)")
    parser.add_argument("--osdi", default=str(MODEL), help="compiled model (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        settings = read_environment(os.environ)
        osdi = compiled_model(osdi=Path(arguments.osdi).resolve())
        figures = run(settings, Path(arguments.dut).resolve(), osdi)
    except ModelError as error:
        print(f"Error: model: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
