#!/usr/bin/env python3
# KAHTO offset trim

import argparse
import contextlib
import csv
import ctypes
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DUT = ROOT / "src" / "kahto_ota.spice"
LIBRARY = "/usr/local/lib/libngspice.so"

FULL_SCALE = 31
TRIM_PINS = ("trim_sign", "trim4", "trim3", "trim2", "trim1", "trim0")
POWER_DOWN_PIN = "pd"
REFERENCE_CM = 0.9
PVT_SUPPLIES = (1.62, 1.8, 1.98)
PVT_TEMPERATURES = (0, 27, 70)
SWING_ENDS = (0.1, -0.1)
COMMON_MODE_CODES = (-FULL_SCALE, 0, FULL_SCALE)
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_SEED")

# A DAC that moves the offset by less than this from code -31 to +31 is taken as
# disconnected, and the run stops instead of guessing its polarity.
SMALLEST_SPAN = 1e-3

# An output further than this outside the rails is a runaway behavioural source
# (ngspice clamps a division by zero to 1e32), not a circuit result.
RAIL_MARGIN = 0.5

# Every operating point converges to these tolerances. A warm start (below) ends
# Newton as soon as no node voltage or device current moves by more than the
# tolerance in one step. At ngspice's defaults (reltol 1e-3, vntol 1 uV) that left
# the output 55 uV from the cold answer after a change of code; at reltol 1e-7 it
# was still 0.26 uV off on a mismatch sample, from the input pair's tail node held
# to vntol; with vntol at 1 nV as well, warm and cold agree within 0.001 uV.
TOLERANCES = "reltol=1e-7 vntol=1e-9"

# Nodes that get no nodeset in a warm start: the trim cell's logic and switch nodes
# and the pins that drive them move between the rails when the code changes, and a
# nodeset at the old level stalls Newton. Inside the other drawn cells only the
# labelled nets get one: the unlabelled nets, which the extraction names net_X_Y by
# position (resistor segments, stacked units), and the inner nodes of the kit's device
# subcircuits follow their neighbours. Every nodeset costs each Newton iteration a
# search of its matrix row, so on the extracted macro the 288 nodesets of every node
# made a trim sample take 131 s, and the 63 labelled ones 69 s, with the same figures.
NO_NODESET = re.compile(r"^(xdut\.xtrim\.|trim|xdut\.x\w+\.(net_|x\w*\.))")

# Search with pd toggled between measurements (review item R25): pd is high for
# TOGGLE_HOLD between two measurements, the code changes halfway through it, and
# each offset is read TOGGLE_WAKE after pd falls; the first code is read at
# TOGGLE_LEAD from the operating point. EDGE is every pin's edge.
TOGGLE_HOLD = 100e-6
TOGGLE_WAKE = 100e-6
TOGGLE_LEAD = 20e-6
TOGGLE_GAP = 1e-6
EDGE = 10e-9

# ngspice notes that a cold start fell back from plain Newton iteration
STEPPING = re.compile(r"gmin stepping|source stepping|transient op", re.I)

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|aborted|timestep too small|cannot recover|there aren't any circuits|"
                     r"no such command|undefined parameter|unable to open|could not find|unknown subckt|"
                     r"too (few|many) parameters", re.I)


class TrimError(Exception):
    pass


def say(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


# Search and result checks

def trim_levels(code):
    """Pin levels (True for the supply) that set code -31..31 in sign-magnitude."""
    if not isinstance(code, int) or abs(code) > FULL_SCALE:
        raise TrimError(f"trim code {code!r} is outside -{FULL_SCALE}..{FULL_SCALE}")
    magnitude = abs(code)
    levels = {"trim_sign": code < 0}
    for bit in range(4, -1, -1):
        levels[f"trim{bit}"] = bool(magnitude >> bit & 1)
    return levels


def search(measure, full_scale=FULL_SCALE):
    """Bisect for the code with the smallest |offset|. Returns (code, {code: offset})."""
    seen = {}

    def offset(code):
        if code not in seen:
            seen[code] = measure(code)
        return seen[code]

    # untrimmed offset
    offset(0)

    # DAC polarity from the end codes
    low, high = -full_scale, full_scale
    span = offset(high) - offset(low)
    if not abs(span) >= SMALLEST_SPAN:
        raise TrimError(f"the trim DAC moves the offset by only {span * 1e3:.4g} mV from code {low} to {high}")
    direction = 1 if span > 0 else -1

    def rising(code):
        return direction * offset(code)

    # offset beyond the trim range
    if rising(low) >= 0:
        return low, seen
    if rising(high) <= 0:
        return high, seen

    # bisection on the zero crossing
    while high - low > 1:
        middle = (low + high) // 2
        if rising(middle) < 0:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda code: (abs(offset(code)), abs(code)))
    return best, seen


def reversals(seen, direction):
    """Adjacent measured codes whose offsets step against the DAC direction."""
    codes = sorted(seen)
    return [(first, second) for first, second in zip(codes, codes[1:])
            if direction * (seen[second] - seen[first]) < 0]


def measured(values, names, low=-math.inf, high=math.inf):
    """The named results as floats, each present, numeric, finite and within low..high."""
    numbers = []
    for name in names:
        value = values.get(name)
        if value is None:
            raise TrimError(f"ngspice gave no result for {name}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise TrimError(f"the result for {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise TrimError(f"the result for {name} is {number}")
        if not low <= number <= high:
            raise TrimError(f"the result for {name} ({number:.6g} V) lies outside {low:g} to {high:g} V")
        numbers.append(number)
    return numbers


def largest(values):
    """Largest magnitude of the values. Rejects an empty list and non-finite entries."""
    values = list(values)
    if not values:
        raise TrimError("no values to take the largest of")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"cannot take the largest of a list holding {value!r}")
    return max(abs(value) for value in values)


def signed_largest(values):
    """The value of largest magnitude, with its sign. A tie between signs goes to the positive one."""
    values = list(values)
    magnitude = largest(values)
    return max(value for value in values if abs(value) == magnitude)


def code_label(code):
    """Figure name part of a code: m31, 0, p31."""
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def code_sweep(common_at):
    """(code, supply, temperature, common mode error) at each common-mode code and supply/temperature point."""
    return [(code, supply, temperature, common_at(code, supply, temperature))
            for code in COMMON_MODE_CODES for temperature in PVT_TEMPERATURES for supply in PVT_SUPPLIES]


def code_figures(rows):
    """Signed largest common-mode error of each code and the largest magnitude of all, in volts."""
    points = len(PVT_SUPPLIES) * len(PVT_TEMPERATURES)
    figures = {}
    for code in COMMON_MODE_CODES:
        errors = [common for trial, _, _, common in rows if trial == code]
        if len(errors) != points:
            raise TrimError(f"code {code:+d} has {len(errors)} common-mode points, not {points}")
        figures[f"cm_code_{code_label(code)}_mv"] = signed_largest(errors)
    if len(rows) != points * len(COMMON_MODE_CODES):
        raise TrimError(f"the common-mode sweep holds {len(rows)} points, not {points * len(COMMON_MODE_CODES)}")
    figures["cm_codes_mv"] = largest(row[3] for row in rows)
    return figures


def transfer_figures(offsets, commons):
    """Figures of the DAC transfer, in mV, from the offset and the output common mode
    less the reference (volts) at every code -31..31.

    range_mv is the smaller shift from code 0 to either end code, step_mv the largest
    adjacent-code step in magnitude, step_min_mv the smallest with its sign (negative
    where the DAC steps backwards), cm_span_mv the spread of the common mode over
    the codes.
    """
    codes = list(range(-FULL_SCALE, FULL_SCALE + 1))
    for name, values in (("offset", offsets), ("common mode", commons)):
        if sorted(values) != codes:
            raise TrimError(f"the {name} transfer holds codes {sorted(values)}, not -{FULL_SCALE} to {FULL_SCALE}")
        for code in codes:
            value = values[code]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"the {name} at code {code:+d} is {value!r}")
    zero = offsets[0]
    steps = [offsets[code + 1] - offsets[code] for code in codes[:-1]]
    levels = [commons[code] for code in codes]
    return {
        "range_mv": min(abs(offsets[FULL_SCALE] - zero), abs(zero - offsets[-FULL_SCALE])) * 1e3,
        "step_mv": max(abs(step) for step in steps) * 1e3,
        "step_min_mv": min(steps) * 1e3,
        "offset_zero_mv": zero * 1e3,
        "cm_span_mv": (max(levels) - min(levels)) * 1e3,
        "cm_zero_mv": commons[0] * 1e3,
    }


def toggle_schedule(codes):
    """Pin levels over time for measuring the codes in order with pd raised between
    two measurements. Returns ({pin: [(time, high)]}, [(time, pd high)], [measure time])."""
    codes = list(codes)
    if not codes:
        raise TrimError("no codes to measure")
    levels = [trim_levels(code) for code in codes]
    pins = {pin: [(0.0, levels[0][pin])] for pin in TRIM_PINS}
    pd = [(0.0, False)]
    times = [TOGGLE_LEAD]
    for level in levels[1:]:
        rise = times[-1] + TOGGLE_GAP
        fall = rise + TOGGLE_HOLD
        pd += [(rise, True), (fall, False)]
        for pin in TRIM_PINS:
            pins[pin].append((rise + TOGGLE_HOLD / 2, level[pin]))
        times.append(fall + TOGGLE_WAKE)
    return pins, pd, times


def pwl(changes, supply):
    """A PWL source text from (time, high) level changes, each with an EDGE-long edge."""
    points = []
    level = None
    for time, high in changes:
        value = supply if high else 0.0
        if level is None:
            points.append((0.0, value))
        elif value != level:
            points += [(time, level), (time + EDGE, value)]
        level = value
    for (first, _), (second, _) in zip(points, points[1:]):
        if not second > first:
            raise TrimError(f"PWL times do not increase: {points}")
    return "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def at_time(times, values, when):
    """Linear interpolation of a waveform at one time inside it."""
    if len(times) != len(values) or len(times) < 2:
        raise TrimError("a waveform needs matching time and value vectors of two points or more")
    if not times[0] <= when <= times[-1]:
        raise TrimError(f"{when:g} s lies outside the waveform, {times[0]:g} to {times[-1]:g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (when - times[low]) / span


def toggle_shift(direct, toggled):
    """Largest change (V) of a searched code's offset between its operating point
    and the toggled transient; both must hold the same codes."""
    if not direct or set(direct) != set(toggled):
        raise TrimError(f"the toggled run measured codes {sorted(toggled)}, the search {sorted(direct)}")
    return largest(toggled[searched] - direct[searched] for searched in direct)


# Run settings

@dataclass
class Settings:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    corner: str
    process: str
    seed: str


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"{name} is not a finite number: {text!r}")
    return value


def read_environment(environ):
    missing = [name for name in ENVIRONMENT if name not in environ]
    if missing:
        raise TrimError(f"missing environment variables: {', '.join(missing)}")
    settings = Settings(
        header=Path(environ["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(environ["SIGNOFF_NETLIST"]).resolve(),
        folder=Path(environ["SIGNOFF_DIR"]).resolve(),
        vdd=number("SIGNOFF_VDD", environ["SIGNOFF_VDD"]),
        temp=number("SIGNOFF_TEMP", environ["SIGNOFF_TEMP"]),
        corner=environ["SIGNOFF_CORNER"],
        process=environ["SIGNOFF_PROCESS"],
        seed=environ["SIGNOFF_SEED"],
    )
    for name, path in (("SIGNOFF_HEADER", settings.header), ("SIGNOFF_NETLIST", settings.netlist)):
        if not path.is_file():
            raise TrimError(f"{name} names no file: {path}")
    if not settings.folder.is_dir():
        raise TrimError(f"SIGNOFF_DIR names no folder: {settings.folder}")
    return settings


# ngspice shared library

class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


OUTPUT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


@contextlib.contextmanager
def working_folder(folder):
    before = os.getcwd()
    os.chdir(folder)
    try:
        yield
    finally:
        os.chdir(before)


class Ngspice:
    def __init__(self, library, log):
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise TrimError(f"cannot load the ngspice library: {error}") from None
        self.log = log
        self.problems = []
        self.stopped = None
        self.fallback = False
        self.stepped = False
        self.plot = ""

        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # keep the callbacks referenced for the life of the library
        self.callbacks = (OUTPUT(self._output), OUTPUT(self._status), EXIT(self._exit), RUNNING(self._running))

        # The library reads .spiceinit only from the working folder and ignores
        # SPICE_USERINIT_DIR, which the sign-off tool uses to set ngbehavior=hsa
        # for the kit models. Start it from that folder to pick the file up.
        startup = os.environ.get("SPICE_USERINIT_DIR") or os.getcwd()
        with working_folder(startup):
            status = self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                               None, None, self.callbacks[3], None)
        self._check("start-up", status)
        self.command("set num_threads=1")

    def _output(self, text, ident, user):
        line = text.decode(errors="replace")
        _, _, message = line.partition(" ")
        self.log.write(message + "\n")
        if FAILURE.search(message):
            self.problems.append(message.strip())
        if "transient op" in message.lower():
            self.fallback = True
        if STEPPING.search(message):
            self.stepped = True
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.stopped = status
        return 0

    def _running(self, running, ident, user):
        return 0

    def _check(self, what, status):
        messages = "; ".join(list(dict.fromkeys(self.problems))[:3])
        if self.stopped is not None:
            raise TrimError(f"ngspice gave up during {what}: {messages or 'no message'}")
        if status or self.problems:
            raise TrimError(f"ngspice failed during {what}: {messages or f'status {status}'}")

    def command(self, text):
        if self.stopped is not None:
            raise TrimError(f"ngspice has stopped and cannot run {text}")
        self.problems.clear()
        self._check(text, self.library.ngSpice_Command(text.encode()))

    def load(self, lines):
        self.problems.clear()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self._check("loading the bench", self.library.ngSpice_Circ(array))

    def vector(self, name):
        """A real vector of one value, or None."""
        values = self.series(name)
        return values[0] if values is not None and len(values) == 1 else None

    def series(self, name):
        """A whole real vector of the current plot, or None."""
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            return None
        info = pointer.contents
        if info.v_length < 1 or not info.v_realdata:
            return None
        return [info.v_realdata[index] for index in range(info.v_length)]

    def op(self, nodes):
        """Node voltages of a new operating point, None for any that it lacks."""
        self.fallback = False
        self.stepped = False
        self.command("op")

        # A failed op can leave the previous plot current, and a bare name can
        # resolve to a constant (v(c) gives the speed of light), so read only
        # from the new plot by its full name.
        plot = (self.library.ngSpice_CurPlot() or b"").decode()
        if plot == self.plot or not plot.startswith("op"):
            raise TrimError(f"op left no new plot (current plot {plot or 'none'})")
        self.plot = plot
        if self.fallback:
            say("the operating point converged only through the transient fallback")
        return {node: self.vector(f"{plot}.v({node})") for node in nodes}

    def solution(self):
        """Every node voltage of the current operating point, by node name."""
        names = self.library.ngSpice_AllVecs(self.plot.encode())
        voltages = {}
        index = 0
        while names and names[index]:
            name = names[index].decode()
            index += 1
            if "#" in name:
                continue
            value = self.vector(f"{self.plot}.{name}")
            if value is None or not math.isfinite(value):
                raise TrimError(f"the operating point has no finite value for {name}")
            voltages[name] = value
        if not voltages:
            raise TrimError(f"the operating point {self.plot} holds no node voltages")
        return voltages


# Bench

def bench_deck(settings, dut):
    lines = ["* KAHTO trim bench",
             f'.include "{settings.header}"',
             f'.include "{settings.netlist}"',
             f'.include "{dut}"',
             "xdut vdd vss inp inn outp outn vcm iref " + " ".join(TRIM_PINS) + f" {POWER_DOWN_PIN} kahto_ota",
             "* supplies and references",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             f"vreference vcm 0 {REFERENCE_CM}",
             "* source pushes 1 uA from vdd into the iref pin",
             "ireference vdd iref 1u",
             "* unity-gain feedback; vswing shifts the differential output to an end of its range",
             "vswing swing outn 0",
             "rplus inp swing 1k",
             "rminus inn outp 1k",
             "* trim pins"]
    for pin in TRIM_PINS:
        lines += [f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} 1k"]
    lines += ["* power-down pin held low", f"r{POWER_DOWN_PIN} vss {POWER_DOWN_PIN} 1k"]
    return lines + [".end"]


def warm_deck(deck, voltages):
    """The deck with a nodeset on each node of a solution, except those of NO_NODESET."""
    nodesets = [f".nodeset v({name})={value!r}" for name, value in sorted(voltages.items())
                if not NO_NODESET.match(name)]
    if not nodesets:
        raise TrimError("the solution holds no node to start from")
    body = [line for line in deck if line.strip().lower() != ".end"]
    return body + ["* warm start from the last cold operating point"] + nodesets + [".end"]


class Bench:
    """Operating points of one deck in one ngspice session.

    An operating point of the full amplifier from no starting point needs gmin
    stepping and about 1700 Newton iterations, and ngspice's dc sweep restarts that
    way at every point. From the node voltages of a solution of the same circuit
    Newton converges in about 20. So each cold start reloads the deck with
    nodesets from its solution, and the next points start there; a point that
    still falls back to stepping gives the next warm start. Nodesets set only
    where Newton starts, and every point converges to TOLERANCES.
    """

    def __init__(self, spice, deck):
        self.spice = spice
        self.deck = deck
        self.points = 0
        self.cold = 0
        self.reload()

    def reload(self):
        """Load the deck as it is, with no nodesets."""
        self.load(self.deck)

    def load(self, lines):
        self.spice.load(lines)
        self.spice.command(f"option {TOLERANCES}")

    def measure(self, code, supply, temperature, swing=0.0):
        """(Vod, output common mode less the reference) in volts, in unity-gain feedback.

        With swing at zero Vod is the offset Vos; otherwise Vod is about swing + Vos.
        """
        self.spice.command(f"option temp={temperature:g}")
        self.spice.command(f"alter vsupply dc={supply:g}")
        self.spice.command(f"alter vswing dc={swing:g}")
        for pin, high in trim_levels(code).items():
            self.spice.command(f"alter v{pin} dc={supply if high else 0:g}")
        values = self.spice.op(("outp", "outn"))
        outp, outn = measured(values, ("outp", "outn"), -RAIL_MARGIN, supply + RAIL_MARGIN)
        self.points += 1
        if self.spice.stepped:
            self.cold += 1
            self.warm(self.spice.solution())
        return outp - outn, (outp + outn) / 2 - REFERENCE_CM

    def warm(self, voltages):
        """Reload the deck so that the next operating points start from these voltages."""
        self.spice.command("remcirc")
        self.load(warm_deck(self.deck, voltages))


# Output streams and files

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def divert(log_path):
    """Keep Python's streams and point descriptors 1 and 2 at the log."""
    # The sign-off tool reads figures from both streams, and ngspice's C code can
    # write to them directly, so only Python's duplicated streams stay on them.
    sys.stdout.flush()
    sys.stderr.flush()
    sys.stdout = os.fdopen(os.dup(1), "w", buffering=1)
    sys.stderr = os.fdopen(os.dup(2), "w", buffering=1)
    log = os.open(log_path, os.O_WRONLY | os.O_CREAT | os.O_TRUNC | os.O_APPEND, 0o644)
    os.dup2(log, 1)
    os.dup2(log, 2)
    os.close(log)


# One sample

def start(settings, dut, name, what):
    """Check the amplifier netlist, move into the run folder, send ngspice's output to
    NAME_ngspice.log and write the bench deck to NAME_bench.spice. Returns (deck, log path)."""
    if not dut.is_file():
        raise TrimError(f"no amplifier netlist at {dut}")
    os.chdir(settings.folder)
    log_path = settings.folder / f"{name}_ngspice.log"
    divert(log_path)
    say(f"{what}corner {settings.corner}, seed {settings.seed or 'none'}, log in {log_path}")
    deck = bench_deck(settings, dut)
    (settings.folder / f"{name}_bench.spice").write_text("\n".join(deck) + "\n")
    return deck, log_path


def run(settings, dut, library):
    # one session for the whole sample
    deck, log_path = start(settings, dut, "trim", "")
    with open(log_path, "a", buffering=1) as log:
        spice = Ngspice(library, log)
        bench = Bench(spice, deck)

        # search at the trim condition
        commons = {}

        def offset_at(code):
            vos, common = bench.measure(code, settings.vdd, settings.temp)
            commons[code] = common
            say(f"code {code:+d} gives {vos * 1e3:+.4f} mV, common mode {common * 1e3:+.3f} mV off")
            return vos

        code, seen = search(offset_at)
        direction = 1 if seen[FULL_SCALE] > seen[-FULL_SCALE] else -1
        for first, second in reversals(seen, direction):
            say(f"the trim DAC is not monotonic between codes {first:+d} and {second:+d}")
        if abs(code) == FULL_SCALE:
            say(f"the offset lies outside the trim range, so the end code {code:+d} is kept")
        say(f"chose code {code:+d} after {len(seen)} operating points")
        write_csv(settings.folder / "trim_search.csv", ("code", "vos_mv"),
                  [(searched, f"{vos * 1e3:.6f}") for searched, vos in seen.items()])
        write_csv(settings.folder / "trim_code.csv",
                  ("seed", "corner", "process", "code", "vos_pre_mv", "vos_trimmed_mv"),
                  [(settings.seed, settings.corner, settings.process, code,
                    f"{seen[0] * 1e3:.6f}", f"{seen[code] * 1e3:.6f}")])

        # supply and temperature sweep with the code
        points = []
        for temperature in PVT_TEMPERATURES:
            for supply in PVT_SUPPLIES:
                vos, common = bench.measure(code, supply, temperature)
                say(f"{supply:g} V {temperature:g} C gives {vos * 1e3:+.4f} mV, "
                    f"common mode {common * 1e3:+.3f} mV off")
                points.append((supply, temperature, vos, common))
        write_csv(settings.folder / "trim_pvt.csv",
                  ("seed", "corner", "code", "vdd", "temp", "vos_mv", "cm_error_mv"),
                  [(settings.seed, settings.corner, code, f"{supply:g}", f"{temperature:g}",
                    f"{vos * 1e3:.6f}", f"{common * 1e3:.6f}") for supply, temperature, vos, common in points])

        # common mode at both ends of the usable output range
        ends = []
        for temperature in PVT_TEMPERATURES:
            for supply in PVT_SUPPLIES:
                for swing in SWING_ENDS:
                    vod, common = bench.measure(code, supply, temperature, swing)
                    say(f"{supply:g} V {temperature:g} C with {vod * 1e3:+.1f} mV out gives "
                        f"common mode {common * 1e3:+.3f} mV off")
                    ends.append((supply, temperature, swing, vod, common))
        write_csv(settings.folder / "trim_swing.csv",
                  ("seed", "corner", "code", "vdd", "temp", "swing_v", "vod_mv", "cm_error_mv"),
                  [(settings.seed, settings.corner, code, f"{supply:g}", f"{temperature:g}", f"{swing:g}",
                    f"{vod * 1e3:.6f}", f"{common * 1e3:.6f}") for supply, temperature, swing, vod, common in ends])

        # common mode at the end codes and code zero over the same points
        def common_at(trial, supply, temperature):
            _, common = bench.measure(trial, supply, temperature)
            say(f"code {trial:+d} at {supply:g} V {temperature:g} C gives common mode {common * 1e3:+.3f} mV off")
            return common

        coded = code_sweep(common_at)
        write_csv(settings.folder / "trim_cm_codes.csv", ("seed", "corner", "code", "vdd", "temp", "cm_error_mv"),
                  [(settings.seed, settings.corner, trial, f"{supply:g}", f"{temperature:g}", f"{common * 1e3:.6f}")
                   for trial, supply, temperature, common in coded])
        code_errors = code_figures(coded)
        say(f"{bench.cold} of {bench.points} operating points started cold, the rest from the last cold one")

    return {
        "code": str(code),
        "offset_pre_mv": f"{seen[0] * 1e3:.4f}",
        "offset_mv": f"{abs(seen[code]) * 1e3:.4f}",
        "offset_pvt_mv": f"{largest(point[2] for point in points) * 1e3:.4f}",
        "cm_error_mv": f"{largest(point[3] for point in points) * 1e3:.4f}",
        "cm_error_swing_mv": f"{largest(end[4] for end in ends) * 1e3:.4f}",
        "cm_trim_mv": f"{commons[code] * 1e3:.4f}",
        **{name: f"{value * 1e3:.4f}" for name, value in code_errors.items()},
    }


def run_transfer(settings, dut, library):
    """The trim_dac bench: offset and output common mode at all 63 codes at the run's condition."""
    deck, log_path = start(settings, dut, "trim_dac", "transfer at ")
    offsets, commons = {}, {}
    with open(log_path, "a", buffering=1) as log:
        bench = Bench(Ngspice(library, log), deck)
        for code in range(-FULL_SCALE, FULL_SCALE + 1):
            offsets[code], commons[code] = bench.measure(code, settings.vdd, settings.temp)
        say(f"{bench.cold} of {bench.points} operating points started cold, the rest from the last cold one")
    write_csv(settings.folder / "trim_dac.csv", ("code", "offset_mv", "common_mv"),
              [(code, f"{offsets[code] * 1e3:.6f}", f"{commons[code] * 1e3:.6f}") for code in offsets])
    figures = transfer_figures(offsets, commons)
    return {name: f"{value:.6f}" for name, value in figures.items()}


def toggled_deck(deck, codes, supply):
    """The trim bench deck with its trim pins and pd driven by the toggled schedule."""
    pins, pd, _ = toggle_schedule(codes)
    lines, driven = [], set()
    for line in deck:
        words = line.split()
        pin = words[0][1:] if words and words[0].startswith("v") else None
        if pin in TRIM_PINS and words[1:] == [f"{pin}_drive", "0", "0"]:
            lines.append(f"v{pin} {pin}_drive 0 {pwl(pins[pin], supply)}")
            driven.add(pin)
        elif words == [f"r{POWER_DOWN_PIN}", "vss", POWER_DOWN_PIN, "1k"]:
            lines += [f"v{POWER_DOWN_PIN} {POWER_DOWN_PIN}_drive 0 {pwl(pd, supply)}",
                      f"r{POWER_DOWN_PIN} {POWER_DOWN_PIN}_drive {POWER_DOWN_PIN} 1k"]
            driven.add(POWER_DOWN_PIN)
        else:
            lines.append(line)
    missing = set(TRIM_PINS + (POWER_DOWN_PIN,)) - driven
    if missing:
        raise TrimError(f"the bench deck has no source for {', '.join(sorted(missing))} to drive")
    return lines


def run_toggled(settings, dut, library):
    """The trim search, then its codes again in one transient with pd raised between measurements."""
    deck, log_path = start(settings, dut, "trim_toggle", "search with pd toggled at ")
    with open(log_path, "a", buffering=1) as log:
        spice = Ngspice(library, log)
        bench = Bench(spice, deck)

        def offset_at(code):
            vos, _ = bench.measure(code, settings.vdd, settings.temp)
            say(f"code {code:+d} gives {vos * 1e3:+.5f} mV at its operating point")
            return vos

        code, direct = search(offset_at)
        codes = list(direct)
        say(f"the search chose code {code:+d} after codes {', '.join(f'{c:+d}' for c in codes)}")

        # the same codes in the same order, in one transient with pd toggled between them
        toggled = toggled_deck(deck, codes, settings.vdd)
        (settings.folder / "trim_toggle_transient.spice").write_text("\n".join(toggled) + "\n")
        _, _, times = toggle_schedule(codes)
        spice.command("remcirc")
        spice.load(toggled)
        # ngspice's default tolerances, Gear integration as in the power-down benches
        spice.command("option reltol=1e-3 vntol=1e-6 method=gear")
        spice.command(f"option temp={settings.temp:g}")
        spice.command("save outp outn")
        spice.command(f"tran 50n {times[-1] + TOGGLE_GAP:.9g} 0 0.5u")
        plot = (spice.library.ngSpice_CurPlot() or b"").decode()
        if not plot.startswith("tran"):
            raise TrimError(f"the transient left no plot (current plot {plot or 'none'})")
        time, outp, outn = (spice.series(f"{plot}.{name}") for name in ("time", "v(outp)", "v(outn)"))
        if time is None or outp is None or outn is None:
            raise TrimError("the transient holds no time, outp or outn")
        vod = [high - low for high, low in zip(outp, outn)]
        measured_at = {searched: at_time(time, vod, when) for searched, when in zip(codes, times)}

    shift = toggle_shift(direct, measured_at)
    write_csv(settings.folder / "trim_toggle.csv", ("order", "code", "time_us", "direct_mv", "toggled_mv", "change_uv"),
              [(order, searched, f"{when * 1e6:.3f}", f"{direct[searched] * 1e3:.6f}",
                f"{measured_at[searched] * 1e3:.6f}", f"{(measured_at[searched] - direct[searched]) * 1e6:.4f}")
               for order, (searched, when) in enumerate(zip(codes, times))])
    for searched, when in zip(codes, times):
        say(f"code {searched:+d} at {when * 1e6:.1f} us gives {measured_at[searched] * 1e3:+.5f} mV, "
            f"{(measured_at[searched] - direct[searched]) * 1e6:+.3f} uV from its operating point")
    first = codes[0]
    return {
        "code": str(code),
        "shift_mv": f"{shift * 1e3:.6f}",
        "first_shift_mv": f"{abs(measured_at[first] - direct[first]) * 1e3:.6f}",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset trim search and supply/temperature check of kahto_ota, "
                                                 "with --transfer the offset at every trim code, with --toggled the search "
                                                 "repeated with pd raised between measurements.")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--transfer", action="store_true",
                       help="the trim_dac bench: offset and common mode at codes -31 to 31, no search")
    modes.add_argument("--toggled", action="store_true",
                       help="the trim_toggle bench: the search, then its codes with pd raised between them")
    parser.add_argument("--dut", default=os.environ.get("KAHTO_DUT", str(DUT)),
                        help="netlist that defines kahto_ota (default: KAHTO_DUT or src/kahto_ota.spice)")
    parser.add_argument("--library", default=os.environ.get("KAHTO_LIBNGSPICE", LIBRARY),
                        help="ngspice shared library (default: KAHTO_LIBNGSPICE or %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        settings = read_environment(os.environ)
        measure = run_transfer if arguments.transfer else run_toggled if arguments.toggled else run
        figures = measure(settings, Path(arguments.dut).resolve(), arguments.library)
    except TrimError as error:
        print(f"Error: trim: {error}", file=sys.stderr, flush=True)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
