#!/usr/bin/env python3
# KAHTO trim statistics

import argparse
import csv
import math
import random
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402
from trim import FULL_SCALE, PVT_SUPPLIES, PVT_TEMPERATURES, TrimError, search  # noqa: E402

CONFIG = "signoff/kahto.toml"
CORNER = "tt"
TRANSISTOR_SAMPLES = 30
TRIM_SUPPLY = 1.8
TRIM_TEMPERATURE = 27
OFFSET_LIMIT = 0.4e-3
PVT_LIMIT = 1.5e-3
CONFIDENCE = 0.95
SAMPLES_HEADER = ("sample", "offset_untrimmed_mv", "code", "offset_trimmed_mv", "offset_pvt_worst_mv")
MODEL_NAME = "kahto_model"
DRAWN = ("vos", "lsb_error", "tc_vos", "sv_vos")
FOLLOWERS = ("tc_vos", "sv_vos")
WORST_LISTED = 5
CODE_RANGES = ((-31, -31), (-30, -21), (-20, -11), (-10, -1), (0, 0), (1, 10), (11, 20), (21, 30), (31, 31))

# In unity-gain feedback the model output is the offset times A/(1 + A), with A near
# 2e4, so it reads 5e-5 low. A parameter that failed to take effect shows as a
# larger difference than these.
AGREEMENT_RELATIVE = 5e-4
AGREEMENT_ABSOLUTE = 0.5e-6

# parameter sets that prove each parameter of the model takes effect before the samples
PROBES = (
    {"vos": 3e-3, "lsb": 0.3e-3, "tc_vos": 20e-6, "sv_vos": 5e-3, "tc_lsb": 0.01, "sv_lsb": 0.5},
    {"vos": -2e-3, "lsb": 0.4e-3, "tc_vos": -10e-6, "sv_vos": -3e-3, "tc_lsb": -0.005, "sv_lsb": -0.3},
)

SAMPLE = re.compile(r"_sample_(\d+)$")
TEMPERATURE_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.M | re.I)
SUPPLY_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.M | re.I)


class StatisticsError(Exception):
    pass


def say(text):
    print(f"trim_statistics: {text}", flush=True)


# Reading the transistor runs

def read_table(path, columns):
    """Rows of a CSV file that has every named column and at least one row."""
    if not path.is_file():
        raise StatisticsError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise StatisticsError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise StatisticsError(f"{path} holds no rows")
    return rows


def real(row, column, path):
    text = row.get(column)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StatisticsError(f"{path}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise StatisticsError(f"{path}: {column} is {text!r}")
    return value


def whole(row, column, path):
    text = row.get(column)
    try:
        return int(text)
    except (TypeError, ValueError):
        raise StatisticsError(f"{path}: {column} is not a whole number: {text!r}") from None


@dataclass
class Run:
    """One trim run of scripts/trim.py, offsets in volts."""
    name: str
    sample: int | None
    supply: float
    temperature: float
    offsets: dict
    code: int
    pvt: dict = field(default_factory=dict)

    @property
    def lsb(self):
        return (self.offsets[FULL_SCALE] - self.offsets[-FULL_SCALE]) / (2 * FULL_SCALE)

    @property
    def untrimmed(self):
        return self.offsets[0]

    @property
    def trimmed(self):
        return self.offsets[self.code]


def run_condition(folder):
    """Supply and temperature of a run, from the header that the sign-off tool wrote for it."""
    path = folder / "header.spice"
    if not path.is_file():
        raise StatisticsError(f"{path} is missing")
    text = path.read_text()
    values = []
    for name, pattern in (("vdd", SUPPLY_LINE), ("temperature", TEMPERATURE_LINE)):
        found = pattern.findall(text)
        if len(found) != 1:
            raise StatisticsError(f"{path} sets the {name} {len(found)} times, not once")
        values.append(real({name: found[0]}, name, path))
    return tuple(values)


def read_run(folder):
    match = SAMPLE.search(folder.name)
    sample = int(match[1]) if match else None
    supply, temperature = run_condition(folder)

    # offsets of the search
    path = folder / "trim_search.csv"
    offsets = {}
    for row in read_table(path, ("code", "vos_mv")):
        code = whole(row, "code", path)
        if code in offsets:
            raise StatisticsError(f"{path} lists code {code:+d} twice")
        offsets[code] = real(row, "vos_mv", path) * 1e-3
    for code in (0, FULL_SCALE, -FULL_SCALE):
        if code not in offsets:
            raise StatisticsError(f"{path} has no offset at code {code:+d}")

    # recorded code
    path = folder / "trim_code.csv"
    rows = read_table(path, ("code", "vos_pre_mv", "vos_trimmed_mv"))
    if len(rows) != 1:
        raise StatisticsError(f"{path} holds {len(rows)} rows, not one")
    code = whole(rows[0], "code", path)
    if code not in offsets:
        raise StatisticsError(f"{path} records code {code:+d}, which the search never measured")
    for column, searched in (("vos_pre_mv", 0), ("vos_trimmed_mv", code)):
        if abs(real(rows[0], column, path) * 1e-3 - offsets[searched]) > 1e-9:
            raise StatisticsError(f"{path}: {column} differs from the search at code {searched:+d}")

    # supply and temperature points with that code
    path = folder / "trim_pvt.csv"
    pvt = {}
    for row in read_table(path, ("code", "vdd", "temp", "vos_mv")):
        if whole(row, "code", path) != code:
            raise StatisticsError(f"{path} holds a point at code {row['code']}, not {code:+d}")
        point = (real(row, "vdd", path), real(row, "temp", path))
        if point in pvt:
            raise StatisticsError(f"{path} lists {point[0]:g} V {point[1]:g} C twice")
        pvt[point] = real(row, "vos_mv", path) * 1e-3
    expected = {(supply, temperature) for temperature in PVT_TEMPERATURES for supply in PVT_SUPPLIES}
    if set(pvt) != expected:
        raise StatisticsError(f"{path} holds {len(pvt)} points, not the {len(expected)} supply and temperature points")

    return Run(folder.name, sample, supply, temperature, offsets, code, pvt)


def read_runs(folder):
    base = Path(folder) / "spec" / "trim"
    if not base.is_dir():
        raise StatisticsError(f"{folder} holds no trim runs (no folder spec/trim)")
    runs = [read_run(child) for child in sorted(base.iterdir()) if child.is_dir()]
    if not runs:
        raise StatisticsError(f"{base} holds no runs")
    return runs


def sampled_runs(folder, count):
    """The mismatch samples of a run at the trim condition, by sample number.

    The sign-off tool adds a run without mismatch for the rows that take no
    samples, and it is left out here.
    """
    runs = [run for run in read_runs(folder) if run.sample is not None]
    for run in runs:
        if (run.supply, run.temperature) != (TRIM_SUPPLY, TRIM_TEMPERATURE):
            raise StatisticsError(f"run {run.name} is not at {TRIM_TEMPERATURE} C and {TRIM_SUPPLY} V")
    numbers = sorted(run.sample for run in runs)
    if numbers != list(range(1, count + 1)):
        raise StatisticsError(f"{folder} holds samples {numbers}, not 1 to {count}")
    return sorted(runs, key=lambda run: run.sample)


def nominal_runs(folder):
    """The runs without mismatch at each supply and temperature point, by point."""
    runs = {}
    for run in read_runs(folder):
        if run.sample is not None:
            raise StatisticsError(f"run {run.name} in {folder} is a mismatch sample, not the nominal")
        point = (run.supply, run.temperature)
        if point in runs:
            raise StatisticsError(f"{folder} holds two nominal runs at {point[0]:g} V {point[1]:g} C")
        runs[point] = run
    expected = {(supply, temperature) for temperature in PVT_TEMPERATURES for supply in PVT_SUPPLIES}
    if set(runs) != expected:
        raise StatisticsError(f"{folder} holds nominal runs at {sorted(runs)}, not at the nine points")
    return runs


# Fits

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small square system."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    scale = max(abs(value) for row in rows for value in row[:size]) or 1.0
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-12 * scale:
            raise StatisticsError("the fit is singular: its points do not separate the parameters")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(size):
            if index != column:
                factor = rows[index][column] / rows[column][column]
                rows[index] = [value - factor * lead for value, lead in zip(rows[index], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def least_squares(design, values):
    """Coefficients and residuals of the least-squares fit of values on the design rows."""
    if len(design) != len(values) or len(design) < len(design[0]):
        raise StatisticsError(f"a fit of {len(design[0])} parameters needs as many points, not {len(values)}")
    width = len(design[0])
    normal = [[sum(row[i] * row[j] for row in design) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * value for row, value in zip(design, values)) for i in range(width)]
    coefficients = solve(normal, right)
    residuals = [value - sum(c * x for c, x in zip(coefficients, row)) for row, value in zip(design, values)]
    return coefficients, residuals


def shift(supply, temperature):
    return temperature - TRIM_TEMPERATURE, supply - TRIM_SUPPLY


def lsb_drift(nominal):
    """tc_lsb (1/K), sv_lsb (1/V) and the relative residuals from the nominal LSB at the nine points."""
    reference = nominal[(TRIM_SUPPLY, TRIM_TEMPERATURE)].lsb
    if not abs(reference) > 0:
        raise StatisticsError("the nominal trim DAC has no LSB at the trim condition")
    design, values = [], []
    for (supply, temperature), run in sorted(nominal.items()):
        design.append(shift(supply, temperature))
        values.append(run.lsb / reference - 1)
    (per_kelvin, per_volt), residuals = least_squares(design, values)
    return per_kelvin, per_volt, residuals


def offset_drift(run, tc_lsb, sv_lsb):
    """tc_vos (V/K), sv_vos (V/V) of the untrimmed offset and the residuals (V) at the nine points.

    The nine points hold one code, so they give only the drift of offset and DAC
    shift together. The DAC part, code * lsb * (tc_lsb dT + sv_lsb dV), comes from
    the nominal fit and is taken off.
    """
    design, values = [], []
    for (supply, temperature), vos in sorted(run.pvt.items()):
        dt, dv = shift(supply, temperature)
        design.append((1.0, dt, dv))
        values.append(vos)
    (_, per_kelvin, per_volt), residuals = least_squares(design, values)
    dac = run.code * run.lsb
    return per_kelvin - dac * tc_lsb, per_volt - dac * sv_lsb, per_kelvin, residuals


def mean_sigma(values):
    values = list(values)
    if len(values) < 2:
        raise StatisticsError(f"a sigma needs two values or more, not {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def correlation(first, second):
    first_mean, first_sigma = mean_sigma(first)
    second_mean, second_sigma = mean_sigma(second)
    if first_sigma == 0 or second_sigma == 0:
        return 0.0
    products = [(a - first_mean) * (b - second_mean) for a, b in zip(first, second)]
    return sum(products) / (len(products) - 1) / (first_sigma * second_sigma)


def regression(inputs, outputs):
    """(intercept, slope, sigma of the scatter) of a straight-line fit of outputs on inputs."""
    inputs, outputs = list(inputs), list(outputs)
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise StatisticsError(f"a regression needs three pairs or more, not {len(inputs)} and {len(outputs)}")
    (intercept, slope), residuals = least_squares([[1.0, value] for value in inputs], outputs)
    return intercept, slope, math.sqrt(sum(value * value for value in residuals) / (len(inputs) - 2))


def transistor_figures(samples, nominal):
    """Distributions and drift parameters from the sampled and the nominal transistor runs."""
    tc_lsb, sv_lsb, lsb_residuals = lsb_drift(nominal)
    lsb_nominal = nominal[(TRIM_SUPPLY, TRIM_TEMPERATURE)].lsb
    rows = []
    worst_residual = 0.0
    squares = []
    for run in samples:
        tc_vos, sv_vos, trimmed_drift, residuals = offset_drift(run, tc_lsb, sv_lsb)
        worst_residual = max(worst_residual, max(abs(value) for value in residuals))
        squares += [value * value for value in residuals]
        rows.append({"sample": run.sample, "vos": run.untrimmed, "lsb": run.lsb,
                     "lsb_error": run.lsb / lsb_nominal - 1, "tc_vos": tc_vos, "sv_vos": sv_vos,
                     "code": run.code, "trimmed": run.trimmed, "trimmed_drift": trimmed_drift,
                     "pvt_worst": trim.signed_largest(run.pvt.values()), "points": run.pvt})
    figures = {"samples": len(samples), "lsb_nominal": lsb_nominal, "tc_lsb": tc_lsb, "sv_lsb": sv_lsb,
               "lsb_residual": max(abs(value) for value in lsb_residuals),
               "offset_residual": worst_residual, "offset_residual_rms": math.sqrt(statistics.fmean(squares)),
               "vos_tc_correlation": correlation([row["vos"] for row in rows], [row["tc_vos"] for row in rows]),
               "vos_sv_correlation": correlation([row["vos"] for row in rows], [row["sv_vos"] for row in rows]),
               "rows": rows}
    for name in DRAWN:
        figures[name] = mean_sigma(row[name] for row in rows)
    for name in FOLLOWERS:
        figures[f"{name}_on_vos"] = regression([row["vos"] for row in rows], [row[name] for row in rows])
    figures["lsb_residual_full_scale"] = figures["lsb_residual"] * FULL_SCALE * abs(lsb_nominal)
    figures["trimmed_drift"] = mean_sigma(row["trimmed_drift"] for row in rows)
    return figures


# Yield

def binomial_tail(successes, trials, probability, upper):
    """P(X >= successes) if upper, else P(X <= successes), for X binomial(trials, probability)."""
    if probability <= 0:
        return 1.0 if (successes == 0 or not upper) else 0.0
    if probability >= 1:
        return 1.0 if (successes == trials or upper) else 0.0
    counts = range(successes, trials + 1) if upper else range(0, successes + 1)
    logs = [math.lgamma(trials + 1) - math.lgamma(k + 1) - math.lgamma(trials - k + 1)
            + k * math.log(probability) + (trials - k) * math.log1p(-probability) for k in counts]
    top = max(logs)
    return min(1.0, math.exp(top) * sum(math.exp(value - top) for value in logs))


def clopper_pearson(successes, trials, confidence=CONFIDENCE):
    """Exact two-sided binomial bounds of the success share."""
    if trials < 1 or not 0 <= successes <= trials:
        raise StatisticsError(f"no binomial bounds for {successes} of {trials}")
    alpha = (1 - confidence) / 2

    # bisection to a fixed count, each step halving the bracket
    def bound(upper):
        low, high = 0.0, 1.0
        for _ in range(100):
            middle = (low + high) / 2
            if upper:
                too_low = binomial_tail(successes, trials, middle, upper=False) > alpha
            else:
                too_low = binomial_tail(successes, trials, middle, upper=True) < alpha
            if too_low:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    lower = 0.0 if successes == 0 else bound(upper=False)
    higher = 1.0 if successes == trials else bound(upper=True)
    return lower, higher


@dataclass
class Outcome:
    """A model sample and what its trim gave, offsets in volts; figures are None when it failed."""
    sample: int
    parameters: dict
    drawn: dict = field(default_factory=dict)
    code: int | None = None
    untrimmed: float | None = None
    trimmed: float | None = None
    pvt_worst: float | None = None
    lsb: float | None = None
    points: dict | None = None
    failure: str | None = None

    @property
    def failed(self):
        return self.failure is not None

    @property
    def trimmed_drift(self):
        """Temperature slope of the offset with the recorded code, V/K."""
        parameters = self.parameters
        return parameters["tc_vos"] + parameters["tc_lsb"] * self.code * parameters["lsb"]

    @property
    def meets_trim(self):
        return not self.failed and abs(self.trimmed) <= OFFSET_LIMIT

    @property
    def meets_pvt(self):
        return not self.failed and abs(self.pvt_worst) <= PVT_LIMIT

    @property
    def outside_range(self):
        return not self.failed and abs(self.code) == FULL_SCALE and abs(self.trimmed) > abs(self.lsb) / 2


def yields(outcomes):
    """Counts, shares and bounds of the samples that meet each limit. Failed samples count as misses."""
    trials = len(outcomes)
    if trials == 0:
        raise StatisticsError("no samples to take a yield of")
    result = {}
    for name, test in (("trim", lambda o: o.meets_trim), ("pvt", lambda o: o.meets_pvt),
                       ("both", lambda o: o.meets_trim and o.meets_pvt)):
        count = sum(1 for outcome in outcomes if test(outcome))
        result[name] = (count, trials, count / trials, *clopper_pearson(count, trials))
    return result


def code_counts(outcomes):
    counts = []
    for low, high in CODE_RANGES:
        counts.append(((low, high), sum(1 for o in outcomes if not o.failed and low <= o.code <= high)))
    return counts


def worst(outcomes, key, count=WORST_LISTED):
    """The samples of largest |key|, largest first; ties go to the lower sample number."""
    done = [outcome for outcome in outcomes if not outcome.failed]
    return sorted(done, key=lambda outcome: (-abs(key(outcome)), outcome.sample))[:count]


# Model bench

def model_deck():
    """scripts/trim.py's bench with the model instance in place of the transistors."""
    settings = trim.Settings(Path("header"), Path("netlist"), Path("."), TRIM_SUPPLY, TRIM_TEMPERATURE,
                             CORNER, CORNER, "")
    lines = []
    for line in trim.bench_deck(settings, Path("dut")):
        if line.startswith(".include"):
            continue
        if line.startswith("xdut "):
            nodes = line.split()[1:-1]
            lines += [f".model {MODEL_NAME} kahto_ota", f"ndut {' '.join(nodes)} {MODEL_NAME}"]
            continue
        lines.append(line)
    if not any(line.startswith("ndut ") for line in lines):
        raise StatisticsError("the trim bench has no amplifier instance to replace")
    lines.insert(1, f".param vdd={TRIM_SUPPLY:g}")
    return lines


def predicted(parameters, code, supply, temperature):
    """Offset of the model at a code, supply and temperature."""
    dt, dv = shift(supply, temperature)
    return (parameters["vos"] + parameters["tc_vos"] * dt + parameters["sv_vos"] * dv
            + code * parameters["lsb"] * (1 + parameters["tc_lsb"] * dt + parameters["sv_lsb"] * dv))


def agrees(measured, expected):
    return abs(measured - expected) <= AGREEMENT_ABSOLUTE + AGREEMENT_RELATIVE * abs(expected)


class ModelBench:
    def __init__(self, osdi, library, log):
        if not Path(osdi).is_file():
            raise StatisticsError(f"no compiled model at {osdi}; run make model")
        self.spice = trim.Ngspice(library, log)
        self.spice.command(f"osdi {Path(osdi).resolve()}")
        self.deck = model_deck()
        self.bench = trim.Bench(self.spice, self.deck)

    def reload(self):
        self.bench.reload()
        self.clear()

    def clear(self):
        """Drop the plots of the last sample.

        ngspice looks a vector up through every plot it holds, so an op slows
        down with every plot kept, by 25 times after a thousand.
        """
        self.spice.command("destroy all")
        self.spice.plot = ""

    def set(self, parameters):
        for name, value in parameters.items():
            self.spice.command(f"altermod {MODEL_NAME} {name}={value:.10e}")

    def offset(self, parameters, code, supply, temperature):
        """Offset in volts, checked against the model's own formula to show the parameters took effect."""
        vod, _ = self.bench.measure(code, supply, temperature)
        expected = predicted(parameters, code, supply, temperature)
        if not agrees(vod, expected):
            raise StatisticsError(f"code {code:+d} at {supply:g} V {temperature:g} C gives {vod * 1e3:+.6f} mV, "
                                  f"but the parameters set give {expected * 1e3:+.6f} mV")
        return vod

    def trim_sample(self, parameters):
        """Code, offsets searched at the trim condition and offsets at the nine points with the code."""
        self.set(parameters)
        code, seen = search(lambda trial: self.offset(parameters, trial, TRIM_SUPPLY, TRIM_TEMPERATURE))
        points = {(supply, temperature): self.offset(parameters, code, supply, temperature)
                  for temperature in PVT_TEMPERATURES for supply in PVT_SUPPLIES}
        return code, seen, points


def model_parameters(drawn, lsb_nominal, tc_lsb, sv_lsb):
    return {"vos": drawn["vos"], "lsb": lsb_nominal * (1 + drawn["lsb_error"]), "tc_vos": drawn["tc_vos"],
            "sv_vos": drawn["sv_vos"], "tc_lsb": tc_lsb, "sv_lsb": sv_lsb}


def draw(figures, count, seed):
    """Per sample vos and lsb_error, normal with the transistor mean and sigma, and tc_vos and
    sv_vos from their regression on vos plus a normal scatter of the transistors' residual sigma."""
    generator = random.Random(seed)
    samples = []
    for _ in range(count):
        drawn = {name: generator.gauss(*figures[name]) for name in ("vos", "lsb_error")}
        for name in FOLLOWERS:
            intercept, slope, scatter = figures[f"{name}_on_vos"]
            drawn[name] = intercept + slope * drawn["vos"] + generator.gauss(0.0, scatter)
        samples.append(drawn)
    return samples


def run_outcome(bench, number, parameters, drawn=None):
    outcome = Outcome(number, parameters, dict(drawn or {}))
    try:
        code, seen, points = bench.trim_sample(parameters)
        outcome.code = code
        outcome.untrimmed = seen[0]
        outcome.trimmed = seen[code]
        outcome.lsb = (seen[FULL_SCALE] - seen[-FULL_SCALE]) / (2 * FULL_SCALE)
        outcome.pvt_worst = trim.signed_largest(points.values())
        outcome.points = points
        bench.clear()
    except (TrimError, StatisticsError) as error:
        outcome.failure = str(error)
        if bench.spice.stopped is not None:
            raise StatisticsError(f"ngspice stopped at sample {number}: {error}") from None
        bench.reload()
    return outcome


def probe(bench):
    """Trim two parameter sets with large drifts, so that a parameter the model ignores fails the check."""
    for parameters in PROBES:
        bench.trim_sample(parameters)
        bench.clear()
    say("every model parameter takes effect through altermod")


def replay(bench, figures):
    """The model with each transistor sample's own parameters, against that sample."""
    rows = []
    for row in figures["rows"]:
        parameters = model_parameters(row, figures["lsb_nominal"], figures["tc_lsb"], figures["sv_lsb"])
        outcome = run_outcome(bench, row["sample"], parameters, row)
        if outcome.failed:
            raise StatisticsError(f"the model replay of transistor sample {row['sample']} failed: {outcome.failure}")
        rows.append((row, outcome))
    return rows


# Output

def millivolts(value, digits=4):
    return "" if value is None else f"{value * 1e3:.{digits}f}"


def write_samples(path, outcomes):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SAMPLES_HEADER)
        for outcome in outcomes:
            writer.writerow((outcome.sample, millivolts(outcome.untrimmed, 6),
                             "" if outcome.code is None else outcome.code,
                             millivolts(outcome.trimmed, 6), millivolts(outcome.pvt_worst, 6)))


def read_samples(path):
    """Outcomes from a samples file; a sample with empty figures is a failed one."""
    if not Path(path).is_file():
        raise StatisticsError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != SAMPLES_HEADER:
            raise StatisticsError(f"{path} does not start with the header {','.join(SAMPLES_HEADER)}")
        outcomes = []
        for line in reader:
            if len(line) != len(SAMPLES_HEADER):
                raise StatisticsError(f"{path}: row {line} has {len(line)} fields")
            row = dict(zip(SAMPLES_HEADER, line))
            outcome = Outcome(whole(row, "sample", path), {})
            if all(row[name] == "" for name in SAMPLES_HEADER[1:]):
                outcome.failure = "no figures recorded"
            else:
                outcome.untrimmed = real(row, "offset_untrimmed_mv", path) * 1e-3
                outcome.code = whole(row, "code", path)
                outcome.trimmed = real(row, "offset_trimmed_mv", path) * 1e-3
                outcome.pvt_worst = real(row, "offset_pvt_worst_mv", path) * 1e-3
            outcomes.append(outcome)
    if not outcomes:
        raise StatisticsError(f"{path} holds no samples")
    return outcomes


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def percent(share):
    return f"{share * 100:.2f}"


def signed_code(code):
    return f"{code:+d}" if code else "0"


def code_range_label(low, high):
    if low == high:
        return f"{low:+d} (end of the range)" if abs(low) == FULL_SCALE else signed_code(low)
    return f"{low:+d} to {high:+d}"


def page(context):
    figures = context["figures"]
    outcomes = context["outcomes"]
    replayed = context["replay"]
    count = len(outcomes)
    done = [o for o in outcomes if not o.failed]
    failed = [o for o in outcomes if o.failed]
    missed = [o for o in done if not (o.meets_trim and o.meets_pvt)]
    outside = [o for o in done if o.outside_range]
    results = yields(outcomes)
    micro = 1e6
    rows = figures["rows"]

    lines = ["Trim statistics", "===============", "",
             "This page is generated by ``scripts/trim_statistics.py`` through ``make trim-statistics``,",
             f"which ran ``{context['command']}``.",
             "Edit the script instead, and run it again. You can change the count and the seed",
             "with ``STATISTICS_SAMPLES=`` and ``STATISTICS_SEED=``.", "",
             "Every yield on this page comes from the Verilog-A model of kahto_ota with",
             "parameters drawn from distributions measured on transistors. These figures are",
             "not transistor simulations. Each model sample is trimmed as the production",
             "tester does it, by a bisection on operating points in unity-gain feedback at",
             "27 C and 1.8 V (the bench of ``scripts/trim.py`` with the model in place of the",
             "transistors), and its offset with the recorded code is then taken at 1.62, 1.8",
             "and 1.98 V and 0, 27 and 70 C.", "",
             "Model",
             "-----", "",
             "The model gives the input-referred offset at code c, temperature T and supply",
             "V as", "",
             ".. math::", "",
             "   vos + tc_{vos}\\,\\Delta T + sv_{vos}\\,\\Delta V"
             " + c \\cdot lsb \\,(1 + tc_{lsb}\\,\\Delta T + sv_{lsb}\\,\\Delta V)", "",
             "with the shifts taken from 27 C and 1.8 V. For each sample vos, lsb, tc_vos and",
             "sv_vos are drawn, while tc_lsb and sv_lsb are the same for every sample. Every",
             "other model parameter is left at its default, which is close to the tt figures.",
             "The model DAC is linear, so inside the trim range the trimmed offset is at most",
             "half an LSB.", "",
             "Transistor runs",
             "---------------", "",
             f"The distributions come from {figures['samples']} mismatch samples of the trim bench at corner",
             f"{CORNER}, 27 C and 1.8 V (``{context['transistors']}``), with the pair and",
             "the quad extracted from their layouts and the other cells as schematics. The",
             "nine supply and temperature points of a sample hold a single code, so they give",
             "only the drift of the offset and of the DAC shift together. The drift of the",
             "LSB is therefore fitted on runs without mismatch at each of the nine points",
             f"(``{context['nominal']}``), where the search measures codes -31 and +31,",
             "and its share is taken off each sample's drift before tc_vos and sv_vos are",
             "fitted.", ""]
    lines += table(("Figure", "Transistors"), [
        ("Untrimmed offset, mean", f"{figures['vos'][0] * 1e3:+.3f} mV"),
        ("Untrimmed offset, sigma", f"{figures['vos'][1] * 1e3:.3f} mV"),
        ("Nominal LSB at 27 C, 1.8 V", f"{figures['lsb_nominal'] * 1e3:.4f} mV"),
        ("LSB error from nominal, mean", f"{figures['lsb_error'][0] * 100:+.3f} %"),
        ("LSB error from nominal, sigma", f"{figures['lsb_error'][1] * 100:.3f} %"),
        ("tc_lsb", f"{figures['tc_lsb'] * 1e6:+.0f} ppm/K"),
        ("sv_lsb", f"{figures['sv_lsb'] * 100:+.3f} %/V"),
        ("tc_vos, mean", f"{figures['tc_vos'][0] * micro:+.3f} uV/K"),
        ("tc_vos, sigma", f"{figures['tc_vos'][1] * micro:.3f} uV/K"),
        ("sv_vos, mean", f"{figures['sv_vos'][0] * micro:+.2f} uV/V"),
        ("sv_vos, sigma", f"{figures['sv_vos'][1] * micro:.2f} uV/V"),
        ("Largest residual of the offset drift fit", f"{figures['offset_residual'] * micro:.2f} uV"),
        ("RMS residual of the offset drift fit", f"{figures['offset_residual_rms'] * micro:.2f} uV"),
        ("Largest residual of the LSB fit", f"{figures['lsb_residual'] * 100:.3f} % "
         f"({figures['lsb_residual_full_scale'] * micro:.1f} uV at code 31)"),
        ("Largest trimmed offset", f"{max(abs(row['trimmed']) for row in rows) * 1e3:.3f} mV"),
        ("Largest offset over supply and temperature", f"{max(abs(row['pvt_worst']) for row in rows) * 1e3:.3f} mV"),
    ])

    # how far the model form is from the transistors
    residual = max(figures["offset_residual"], figures["lsb_residual_full_scale"])
    same = [(row, outcome) for row, outcome in replayed if outcome.code == row["code"]]
    other = [(row, outcome) for row, outcome in replayed if outcome.code != row["code"]]
    trim_gap = max((abs(outcome.trimmed - row["trimmed"]) for row, outcome in same), default=0.0)
    point_gap = max((abs(outcome.points[point] - row["points"][point]) for row, outcome in same
                     for point in row["points"]), default=0.0)
    gap = max(residual, trim_gap, point_gap)
    lines += [f"The linear drift leaves a residual of at most {residual * 1e3:.3f} mV. As a check of the",
              "whole model form, the model was trimmed with each transistor sample's own",
              f"fitted parameters. It chose the transistor code in {len(same)} of {len(replayed)} samples, and on these",
              f"its trimmed offset differs by at most {trim_gap * 1e3:.3f} mV and its offset at any of the",
              f"nine points by at most {point_gap * 1e3:.3f} mV. The differences come from the steps of",
              "the transistor DAC, which the linear model lacks, and they are",
              ("small" if gap <= 0.25 * OFFSET_LIMIT else "not small")
              + f" against the specification's {OFFSET_LIMIT * 1e3:g} mV.", ""]
    if other:
        lines += ["The samples on which the codes differ:", ""]
        lines += table(("Sample", "Transistor code", "Transistor offset (mV)", "Model code", "Model offset (mV)"),
                       [(str(row["sample"]), signed_code(row["code"]), f"{row['trimmed'] * 1e3:+.4f}",
                         signed_code(outcome.code), f"{outcome.trimmed * 1e3:+.4f}") for row, outcome in other])

    # why tc_vos and sv_vos follow vos
    model_drift = mean_sigma(o.trimmed_drift for o in done)[1] if len(done) > 1 else math.nan
    transistor_drift = figures["trimmed_drift"][1]
    tc_fit, sv_fit = figures["tc_vos_on_vos"], figures["sv_vos_on_vos"]
    lines += ["On the transistor samples tc_vos and sv_vos follow vos (correlations",
              f"{figures['vos_tc_correlation']:+.2f} and {figures['vos_sv_correlation']:+.2f}),"
              " because much of the untrimmed offset scales with",
              "temperature and supply. They are therefore drawn from their straight-line fit",
              f"on vos, tc_vos = {tc_fit[0] * micro:+.3f} uV/K + vos x {tc_fit[1] * micro:+.0f} ppm/K"
              f" with a scatter of {tc_fit[2] * micro:.3f} uV/K,",
              f"and sv_vos = {sv_fit[0] * micro:+.2f} uV/V + vos x {sv_fit[1] * micro:+.0f} ppm/V"
              f" with a scatter of {sv_fit[2] * micro:.2f} uV/V.",
              "The temperature slope of the trimmed offset, tc_vos + tc_lsb c lsb, has a sigma",
              f"of {transistor_drift * micro:.2f} uV/K on the transistor samples and {model_drift * micro:.2f} uV/K on the",
              "model samples.", ""]

    lines += ["Drawn samples",
              "-------------", "",
              f"{count} samples were drawn with Python's ``random.Random({context['seed']})``, in the order",
              "vos, lsb_error, the scatter of tc_vos and that of sv_vos for each sample, with",
              "lsb = nominal LSB times",
              "(1 + lsb_error). All of them are trimmed in one ngspice session with",
              "``altermod``. Every operating point is checked against the formula above, so a",
              "parameter that did not take effect fails its sample.", ""]
    drawn_rows = []
    for name, unit, scale in (("vos", "mV", 1e3), ("lsb_error", "%", 100), ("tc_vos", "uV/K", micro),
                              ("sv_vos", "uV/V", micro)):
        realised = mean_sigma(o.drawn[name] for o in outcomes)
        drawn_rows.append((f"{name} ({unit})", f"{figures[name][0] * scale:+.3f}", f"{figures[name][1] * scale:.3f}",
                           f"{realised[0] * scale:+.3f}", f"{realised[1] * scale:.3f}"))
    lines += table(("Parameter", "Mean", "Sigma", "Drawn mean", "Drawn sigma"), drawn_rows)

    lines += ["Yield",
              "-----", "",
              "A sample meets the trim limit when its offset with the recorded code is at most",
              f"{OFFSET_LIMIT * 1e3:g} mV at 27 C and 1.8 V, and the drift limit when the largest offset over",
              f"the nine points is at most {PVT_LIMIT * 1e3:g} mV. A failed sample counts as a miss. The",
              "bounds are the exact (Clopper-Pearson) two-sided 95% bounds of the yield.",
              "Because the model DAC is linear, only samples outside the trim range can miss",
              "the trim limit here. The check against the transistor samples above shows how",
              "much the steps of the transistor DAC add.", ""]
    yield_rows = []
    for name, label in (("trim", f"Trimmed offset at most {OFFSET_LIMIT * 1e3:g} mV"),
                        ("pvt", f"Offset over supply and temperature at most {PVT_LIMIT * 1e3:g} mV"),
                        ("both", "Both limits")):
        met, trials, share, low, high = results[name]
        yield_rows.append((label, f"{met} of {trials}", percent(share), percent(low), percent(high)))
    lines += table(("Limit", "Samples", "Yield (%)", "Lower bound (%)", "Upper bound (%)"), yield_rows)
    if done:
        lines += [f"The largest trimmed offset is {max(abs(o.trimmed) for o in done) * 1e3:.3f} mV and the largest offset",
                  f"over supply and temperature is {max(abs(o.pvt_worst) for o in done) * 1e3:.3f} mV.", ""]

    lines += ["Codes",
              "-----", ""]
    code_rows = [(code_range_label(low, high), str(number), percent(number / count))
                 for (low, high), number in code_counts(outcomes)]
    lines += table(("Code", "Samples", "Share (%)"), code_rows)
    _, outside_high = clopper_pearson(len(outside), count)
    lines += [f"{len(outside)} of {count} samples ({percent(len(outside) / count)}%, 95% upper bound {percent(outside_high)}%) lie",
              "outside the trim range. Such a sample ends its search at code -31 or +31 with",
              "the offset still beyond half an LSB.", ""]

    header = ("Sample", "vos (mV)", "LSB (mV)", "tc_vos (uV/K)", "sv_vos (uV/V)", "Code", "Trimmed (mV)",
              "Worst over supply and temperature (mV)")

    def listed(outcome):
        parameters = outcome.parameters
        return (str(outcome.sample), f"{parameters['vos'] * 1e3:+.3f}", f"{parameters['lsb'] * 1e3:.4f}",
                f"{parameters['tc_vos'] * micro:+.3f}", f"{parameters['sv_vos'] * micro:+.2f}",
                signed_code(outcome.code), f"{outcome.trimmed * 1e3:+.4f}", f"{outcome.pvt_worst * 1e3:+.4f}")

    lines += ["Worst samples",
              "-------------", "",
              "Largest trimmed offset at 27 C and 1.8 V:", ""]
    lines += table(header, [listed(o) for o in worst(outcomes, lambda o: o.trimmed)])
    lines += ["Largest offset over supply and temperature:", ""]
    lines += table(header, [listed(o) for o in worst(outcomes, lambda o: o.pvt_worst)])

    lines += ["Failures",
              "--------", ""]
    if failed:
        lines += [f"{counted(len(failed), 'sample')} failed to simulate:", ""]
        lines += table(("Sample", "Failure"), [(str(o.sample), o.failure) for o in failed])
    else:
        lines += ["No sample failed to simulate.", ""]
    if missed:
        lines += [f"{counted(len(missed), 'sample')} missed a limit:", ""]
        lines += table(header, [listed(o) for o in missed])
    else:
        lines += ["No sample missed a limit.", ""]

    lines += ["Samples file",
              "------------", "",
              "Every sample is written to ``build/trim_statistics/samples.csv``, which is not",
              "kept in the repository. Its columns are:", ""]
    lines += table(("Column", "Content"), [
        ("sample", "number of the drawn sample, from 1"),
        ("offset_untrimmed_mv", "offset at code 0, 27 C and 1.8 V, in mV"),
        ("code", "recorded trim code, -31 to +31"),
        ("offset_trimmed_mv", "offset with the recorded code at 27 C and 1.8 V, in mV"),
        ("offset_pvt_worst_mv", "offset of largest magnitude over the nine points with the recorded code, "
                                "with its sign, in mV"),
    ])
    lines += ["A failed sample keeps its row with every figure empty."]
    return "\n".join(lines).rstrip() + "\n"


# Transistor runs

def sim_command(arguments):
    return ["signoff", "sim", CONFIG, "trim", "--corner", CORNER, *arguments]


def signoff_sim(folder, arguments, jobs, log):
    """One signoff sim of the trim bench; its output goes to the log."""
    command = sim_command(arguments) + ["--out", str(folder)]
    if jobs:
        command += ["-j", str(jobs)]
    say(f"running {' '.join(command)}")
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise StatisticsError(f"signoff sim exited with {done.returncode}; see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim yield of kahto_ota on model samples drawn from transistor runs.")
    parser.add_argument("--samples", type=int, default=2000, help="model samples (default %(default)s)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draw (default %(default)s)")
    parser.add_argument("--transistors", help="existing sampled trim run at tt, in place of a new one")
    parser.add_argument("--nominal", help="existing nominal trim run at the nine points, in place of a new one")
    parser.add_argument("--runs", default="build/trim_statistics", help="folder for runs and samples.csv")
    parser.add_argument("--jobs", type=int, default=0, help="cores for signoff sim (default: its own choice)")
    parser.add_argument("--osdi", default="build/kahto_ota.osdi", help="compiled model")
    parser.add_argument("--library", default=trim.LIBRARY, help="ngspice shared library")
    parser.add_argument("--page", default="doc/trim_statistics.rst", help="page to write")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        if arguments.samples < 2:
            raise StatisticsError("at least two samples are needed")
        runs = ROOT / arguments.runs
        runs.mkdir(parents=True, exist_ok=True)

        # transistor samples and nominal points
        sampled = ["--samples", str(TRANSISTOR_SAMPLES)]
        sweep = ["--samples", "0", "--at", "temp=" + ",".join(f"{t:g}" for t in PVT_TEMPERATURES),
                 "--at", "vdd=" + ",".join(f"{v:g}" for v in PVT_SUPPLIES)]
        sources = {"transistors": " ".join(sim_command(sampled)), "nominal": " ".join(sim_command(sweep))}
        for name in sources:
            if getattr(arguments, name):
                sources[name] = f"{sources[name]}, read from {getattr(arguments, name)}"
        transistors = Path(arguments.transistors) if arguments.transistors else runs / "transistors"
        if not arguments.transistors:
            signoff_sim(transistors, sampled, arguments.jobs, runs / "transistors.log")
        nominal = Path(arguments.nominal) if arguments.nominal else runs / "nominal"
        if not arguments.nominal:
            signoff_sim(nominal, sweep, arguments.jobs, runs / "nominal.log")
        figures = transistor_figures(sampled_runs(transistors, TRANSISTOR_SAMPLES), nominal_runs(nominal))
        say(f"untrimmed offset {figures['vos'][0] * 1e3:+.3f} mV mean, {figures['vos'][1] * 1e3:.3f} mV sigma")
        say(f"nominal LSB {figures['lsb_nominal'] * 1e3:.4f} mV, error {figures['lsb_error'][0] * 100:+.3f} % mean, "
            f"{figures['lsb_error'][1] * 100:.3f} % sigma")
        say(f"tc_lsb {figures['tc_lsb'] * 1e6:+.1f} ppm/K, sv_lsb {figures['sv_lsb'] * 100:+.3f} %/V, "
            f"largest LSB residual {figures['lsb_residual'] * 100:.3f} %")
        say(f"tc_vos {figures['tc_vos'][0] * 1e6:+.3f} uV/K mean, {figures['tc_vos'][1] * 1e6:.3f} uV/K sigma; "
            f"sv_vos {figures['sv_vos'][0] * 1e6:+.2f} uV/V mean, {figures['sv_vos'][1] * 1e6:.2f} uV/V sigma")
        say(f"drift fit residual {figures['offset_residual'] * 1e6:.2f} uV largest, "
            f"{figures['offset_residual_rms'] * 1e6:.2f} uV rms")

        # model session
        log_path = runs / "model_ngspice.log"
        with open(log_path, "w", buffering=1) as log:
            bench = ModelBench(ROOT / arguments.osdi, arguments.library, log)
            probe(bench)
            replayed = replay(bench, figures)
            say(f"model replay of the {len(replayed)} transistor samples done")

            say(f"drawing {arguments.samples} samples with seed {arguments.seed}")
            outcomes = []
            for number, drawn in enumerate(draw(figures, arguments.samples, arguments.seed), start=1):
                parameters = model_parameters(drawn, figures["lsb_nominal"], figures["tc_lsb"], figures["sv_lsb"])
                outcome = run_outcome(bench, number, parameters, drawn)
                if outcome.failed:
                    say(f"sample {number} failed: {outcome.failure}")
                outcomes.append(outcome)
                if number % 100 == 0 or number == arguments.samples:
                    say(f"{number} of {arguments.samples} samples trimmed")

        write_samples(runs / "samples.csv", outcomes)
        command = " ".join(["python3 scripts/trim_statistics.py", *(sys.argv[1:] if argv is None else argv)])
        context = {"figures": figures, "outcomes": outcomes, "seed": arguments.seed, "replay": replayed,
                   "command": command, **sources}
        (ROOT / arguments.page).write_text(page(context))
        results = yields(outcomes)
        for name in ("trim", "pvt", "both"):
            met, trials, share, low, high = results[name]
            say(f"yield {name}: {met} of {trials} ({percent(share)}%, 95% bounds {percent(low)} to {percent(high)}%)")
        say(f"wrote {arguments.page} and {Path(arguments.runs) / 'samples.csv'} "
            f"in {time.monotonic() - started:.0f} s")
        failed = [outcome.sample for outcome in outcomes if outcome.failed]
        if failed:
            raise StatisticsError(f"{len(failed)} samples failed to simulate: {failed}")
    except (StatisticsError, TrimError) as error:
        print(f"Error: trim_statistics: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
