# Trim statistics tests

import csv
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
OSDI = ROOT / "build" / "kahto_ota.osdi"
HEADER = "sample,offset_untrimmed_mv,code,offset_trimmed_mv,offset_pvt_worst_mv"
POINTS = [(supply, temperature) for temperature in (0, 27, 70) for supply in (1.62, 1.8, 1.98)]
LSB = 0.34e-3

specification = importlib.util.spec_from_file_location("trim_statistics", ROOT / "scripts" / "trim_statistics.py")
trim_statistics = importlib.util.module_from_spec(specification)
sys.modules["trim_statistics"] = trim_statistics
specification.loader.exec_module(trim_statistics)

# known samples: vos, lsb error, tc_vos, sv_vos
KNOWN = [(2.3e-3, 0.01, 1.5e-6, 120e-6), (-4.1e-3, -0.02, -2.5e-6, -80e-6),
         (0.9e-3, 0.005, 0.5e-6, 300e-6), (-1.7e-3, 0.0, 3.0e-6, -200e-6)]


# Synthetic runs

def offset(vos, lsb, tc_vos, sv_vos, tc_lsb, sv_lsb, code, supply=1.8, temperature=27):
    dt, dv = temperature - 27, supply - 1.8
    return vos + tc_vos * dt + sv_vos * dv + code * lsb * (1 + tc_lsb * dt + sv_lsb * dv)


def write_run(folder, vos, lsb, tc_vos, sv_vos, tc_lsb, sv_lsb, supply=1.8, temperature=27):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* header\n.option seed=1\n.temp {temperature:g}\n.param vdd={supply:g}\n")

    def at(code, point_supply=supply, point_temperature=temperature):
        return offset(vos, lsb, tc_vos, sv_vos, tc_lsb, sv_lsb, code, point_supply, point_temperature)

    code, seen = trim_statistics.search(lambda trial: at(trial))
    with open(folder / "trim_search.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("code", "vos_mv"))
        writer.writerows((trial, f"{value * 1e3:.6f}") for trial, value in seen.items())
    with open(folder / "trim_code.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("seed", "corner", "process", "code", "vos_pre_mv", "vos_trimmed_mv"))
        writer.writerow((1, "tt", "tt", code, f"{seen[0] * 1e3:.6f}", f"{seen[code] * 1e3:.6f}"))
    with open(folder / "trim_pvt.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("seed", "corner", "code", "vdd", "temp", "vos_mv", "cm_error_mv"))
        writer.writerows((1, "tt", code, f"{point_supply:g}", f"{point_temperature:g}",
                          f"{at(code, point_supply, point_temperature) * 1e3:.6f}", "0.0")
                         for point_supply, point_temperature in POINTS)
    return code


def write_transistors(folder, tc_lsb, sv_lsb, known=KNOWN):
    base = folder / "transistors" / "spec" / "trim"

    # the sign-off tool adds a run without mismatch beside the samples
    write_run(base / "tt", 0.1e-3, LSB, 0, 0, 0, 0)
    codes = []
    for number, (vos, error, tc_vos, sv_vos) in enumerate(known, start=1):
        codes.append(write_run(base / f"tt_temp_27_vdd_1.8_sample_{number}", vos, LSB * (1 + error), tc_vos, sv_vos,
                               tc_lsb, sv_lsb))
    for supply, temperature in POINTS:
        dt, dv = temperature - 27, supply - 1.8
        write_run(folder / "nominal" / "spec" / "trim" / f"tt_temp_{temperature:g}_vdd_{supply:g}", 0.1e-3,
                  LSB * (1 + tc_lsb * dt + sv_lsb * dv), 0, 0, 0, 0, supply, temperature)
    return codes


def figures_of(folder, count=len(KNOWN)):
    return trim_statistics.transistor_figures(trim_statistics.sampled_runs(folder / "transistors", count),
                                              trim_statistics.nominal_runs(folder / "nominal"))


# Fits

@pytest.mark.parametrize("tc_lsb, sv_lsb", [(3.3e-3, -0.02), (-1.5e-3, 0.05)])
def test_fit_recovers_known_drifts(tmp_path, tc_lsb, sv_lsb):
    print(f"fitting synthetic runs with tc_lsb {tc_lsb:g}/K and sv_lsb {sv_lsb:g}/V")
    codes = write_transistors(tmp_path, tc_lsb, sv_lsb)
    assert min(codes) < 0 < max(codes)
    figures = figures_of(tmp_path)

    assert figures["lsb_nominal"] == pytest.approx(LSB, rel=1e-4)
    assert figures["tc_lsb"] == pytest.approx(tc_lsb, rel=0.01)
    assert figures["sv_lsb"] == pytest.approx(sv_lsb, rel=0.01)
    for row, (vos, error, tc_vos, sv_vos) in zip(figures["rows"], KNOWN):
        assert row["vos"] == pytest.approx(vos, rel=1e-4)
        assert row["lsb_error"] == pytest.approx(error, abs=1e-4)
        assert row["tc_vos"] == pytest.approx(tc_vos, rel=0.01)
        assert row["sv_vos"] == pytest.approx(sv_vos, rel=0.01)

    tc_values = [sample[2] for sample in KNOWN]
    assert figures["tc_vos"][0] == pytest.approx(sum(tc_values) / len(tc_values), rel=0.01)
    assert figures["tc_vos"][1] == pytest.approx(trim_statistics.statistics.stdev(tc_values), rel=0.01)
    assert figures["offset_residual"] < 1e-8
    assert figures["lsb_residual"] < 1e-5


def test_fit_catches_swapped_supply_and_temperature(tmp_path):
    print("swapping the vdd and temp columns of one sample's points")
    write_transistors(tmp_path, 3.3e-3, -0.02)
    path = tmp_path / "transistors" / "spec" / "trim" / "tt_temp_27_vdd_1.8_sample_2" / "trim_pvt.csv"
    text = path.read_text().splitlines()
    text[0] = text[0].replace("vdd,temp", "temp,vdd")
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(trim_statistics.StatisticsError, match="points"):
        figures_of(tmp_path)


def test_fit_sign_follows_dac_direction(tmp_path):
    print("fitting a sample whose DAC share of the drift is opposite to its own drift")
    known = [(3e-3, 0, -1e-6, 50e-6), (-3e-3, 0, -1e-6, 50e-6), (1e-3, 0, -1e-6, 50e-6)]
    write_transistors(tmp_path, 3.3e-3, -0.02, known)
    figures = figures_of(tmp_path, 3)
    for row in figures["rows"]:
        assert row["tc_vos"] == pytest.approx(-1e-6, rel=0.01)
        assert row["sv_vos"] == pytest.approx(50e-6, rel=0.01)


def test_least_squares_on_known_line():
    print("fitting y = 2 + 3x - x2 on five points")
    design = [(1, x, x * x) for x in (-2, -1, 0, 1, 2)]
    coefficients, residuals = trim_statistics.least_squares(design, [2 + 3 * x - x * x for _, x, _ in design])
    assert coefficients == pytest.approx([2, 3, -1])
    assert max(abs(value) for value in residuals) < 1e-12


def test_singular_fit_fails():
    print("fitting two identical columns")
    with pytest.raises(trim_statistics.StatisticsError, match="singular"):
        trim_statistics.least_squares([(1, 1), (2, 2), (3, 3)], [1, 2, 3])


# Missing and garbled runs

def damage_search(folder):
    (folder / "trim_search.csv").write_text((CASES / "trim_statistics_garbled_search.csv").read_text())


def drop_pvt(folder):
    (folder / "trim_pvt.csv").unlink()


def drop_point(folder):
    lines = (folder / "trim_pvt.csv").read_text().splitlines()
    (folder / "trim_pvt.csv").write_text("\n".join(lines[:-1]) + "\n")


def empty_code(folder):
    (folder / "trim_code.csv").write_text("seed,corner,process,code,vos_pre_mv,vos_trimmed_mv\n")


def wrong_code(folder):
    lines = (folder / "trim_code.csv").read_text().splitlines()
    fields = lines[1].split(",")
    fields[3] = str(int(fields[3]) + 1)
    (folder / "trim_code.csv").write_text(lines[0] + "\n" + ",".join(fields) + "\n")


def nan_point(folder):
    lines = (folder / "trim_pvt.csv").read_text().splitlines()
    fields = lines[3].split(",")
    fields[5] = "nan"
    lines[3] = ",".join(fields)
    (folder / "trim_pvt.csv").write_text("\n".join(lines) + "\n")


def no_end_code(folder):
    lines = [line for line in (folder / "trim_search.csv").read_text().splitlines() if not line.startswith("31,")]
    (folder / "trim_search.csv").write_text("\n".join(lines) + "\n")


def drop_header(folder):
    (folder / "header.spice").unlink()


def doubled_temperature(folder):
    with open(folder / "header.spice", "a") as handle:
        handle.write(".temp 70\n")


@pytest.mark.parametrize("damage, message", [
    (damage_search, "not a number"),
    (drop_header, "header.spice is missing"),
    (doubled_temperature, "2 times"),
    (drop_pvt, "missing"),
    (drop_point, "points"),
    (empty_code, "no rows"),
    (wrong_code, "search"),
    (nan_point, "vos_mv"),
    (no_end_code, "code \\+31"),
])
def test_damaged_run_fails(tmp_path, damage, message):
    print(f"damaging sample 3 with {damage.__name__}")
    write_transistors(tmp_path, 3.3e-3, -0.02)
    damage(tmp_path / "transistors" / "spec" / "trim" / "tt_temp_27_vdd_1.8_sample_3")
    with pytest.raises(trim_statistics.StatisticsError, match=message):
        figures_of(tmp_path)


def test_missing_sample_fails(tmp_path):
    print("asking for five samples where four were run")
    write_transistors(tmp_path, 3.3e-3, -0.02)
    with pytest.raises(trim_statistics.StatisticsError, match="not 1 to 5"):
        figures_of(tmp_path, 5)


def test_missing_nominal_point_fails(tmp_path):
    print("removing the nominal run at 1.62 V and 70 C")
    write_transistors(tmp_path, 3.3e-3, -0.02)
    folder = tmp_path / "nominal" / "spec" / "trim" / "tt_temp_70_vdd_1.62"
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    with pytest.raises(trim_statistics.StatisticsError, match="nine points"):
        figures_of(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(trim_statistics.StatisticsError, match="no trim runs"):
        trim_statistics.read_runs(tmp_path / "nothing")


# Yield and bounds

def test_yield_of_known_set():
    print("reading ten recorded samples, one of them failed")
    outcomes = trim_statistics.read_samples(CASES / "trim_statistics_samples.csv")
    assert len(outcomes) == 10
    assert [outcome.sample for outcome in outcomes if outcome.failed] == [7]
    results = trim_statistics.yields(outcomes)

    # samples 3 and 9 miss the trim limit, 5 and 9 the drift limit, 7 failed
    assert results["trim"][:2] == (7, 10)
    assert results["pvt"][:2] == (7, 10)
    assert results["both"][:2] == (6, 10)
    assert results["trim"][3:] == pytest.approx((0.3475, 0.9333), abs=1e-4)
    assert results["both"][3:] == pytest.approx((0.2624, 0.8784), abs=1e-4)


@pytest.mark.parametrize("successes, trials, bounds", [
    (0, 10, (0.0, 1 - 0.025 ** 0.1)),
    (10, 10, (0.025 ** 0.1, 1.0)),
    (10, 20, (0.27196, 0.72804)),
    (1990, 2000, (0.990824, 0.997600)),
])
def test_clopper_pearson_bounds(successes, trials, bounds):
    print(f"bounds of {successes} of {trials}")
    assert trim_statistics.clopper_pearson(successes, trials) == pytest.approx(bounds, abs=2e-5)


@pytest.mark.parametrize("successes, trials", [(3, 0), (-1, 10), (11, 10)])
def test_clopper_pearson_rejects_bad_counts(successes, trials):
    with pytest.raises(trim_statistics.StatisticsError):
        trim_statistics.clopper_pearson(successes, trials)


def test_outside_range_needs_end_code_and_half_lsb():
    print("telling an end code with a large residue from one within half an LSB")
    inside = trim_statistics.Outcome(1, {}, code=31, untrimmed=-10.4e-3, trimmed=0.1e-3, pvt_worst=0.2e-3, lsb=LSB)
    outside = trim_statistics.Outcome(2, {}, code=-31, untrimmed=11e-3, trimmed=0.5e-3, pvt_worst=0.6e-3, lsb=LSB)
    inner = trim_statistics.Outcome(3, {}, code=30, untrimmed=-10.4e-3, trimmed=0.3e-3, pvt_worst=0.4e-3, lsb=LSB)
    assert [outcome.outside_range for outcome in (inside, outside, inner)] == [False, True, False]


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_worst_takes_magnitude_in_any_order(order):
    values = {1: 0.1e-3, 2: -0.35e-3, 3: 0.2e-3}
    outcomes = [trim_statistics.Outcome(number, {}, code=0, untrimmed=0, trimmed=values[number], pvt_worst=0, lsb=LSB)
                for number in order]
    assert [outcome.sample for outcome in trim_statistics.worst(outcomes, lambda o: o.trimmed, 2)] == [2, 3]


def test_code_counts_cover_every_code():
    outcomes = [trim_statistics.Outcome(code + 32, {}, code=code, untrimmed=0, trimmed=0, pvt_worst=0, lsb=LSB)
                for code in range(-31, 32)]
    counts = trim_statistics.code_counts(outcomes)
    assert sum(number for _, number in counts) == 63
    assert counts[0] == ((-31, -31), 1) and counts[4] == ((0, 0), 1) and counts[-1] == ((31, 31), 1)


# Samples file

def test_samples_file_header_and_failed_rows(tmp_path):
    print("writing two samples, the second failed")
    path = tmp_path / "samples.csv"
    outcomes = [trim_statistics.Outcome(1, {}, code=-7, untrimmed=2.31e-3, trimmed=-0.07e-3, pvt_worst=0.21e-3, lsb=LSB),
                trim_statistics.Outcome(2, {}, failure="op failed")]
    trim_statistics.write_samples(path, outcomes)
    lines = path.read_text().splitlines()
    assert lines[0] == HEADER
    assert lines[1] == "1,2.310000,-7,-0.070000,0.210000"
    assert lines[2] == "2,,,,"
    again = trim_statistics.read_samples(path)
    assert again[0].code == -7 and again[0].trimmed == pytest.approx(-0.07e-3)
    assert again[1].failed


@pytest.mark.parametrize("text, message", [
    ("sample,offset_untrimmed_mv,code,offset_trimmed_mv\n1,2.3,-7,0.1\n", "header"),
    (HEADER + "\n1,2.3,-7,abc,0.2\n", "not a number"),
    (HEADER + "\n1,2.3,-7,0.1\n", "fields"),
    (HEADER + "\n", "no samples"),
    ("", "header"),
])
def test_garbled_samples_file_fails(tmp_path, text, message):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    with pytest.raises(trim_statistics.StatisticsError, match=message):
        trim_statistics.read_samples(path)


def test_missing_samples_file_fails(tmp_path):
    with pytest.raises(trim_statistics.StatisticsError, match="missing"):
        trim_statistics.read_samples(tmp_path / "samples.csv")


# Model bench

def test_model_deck_keeps_trim_bench():
    deck = trim_statistics.model_deck()
    bench = trim_statistics.trim.bench_deck(trim_statistics.trim.Settings(Path("h"), Path("n"), Path("."), 1.8, 27, "tt",
                                                                "tt", ""), Path("d"))
    kept = [line for line in bench if not line.startswith((".include", "xdut "))]
    assert [line for line in deck if line in kept] == kept
    instance = [line for line in deck if line.startswith("ndut ")]
    assert len(instance) == 1 and len(instance[0].split()) == 17 and instance[0].endswith(" kahto_model")
    assert ".model kahto_model kahto_ota" in deck
    assert not any(line.startswith(".include") for line in deck)


@pytest.fixture(scope="module")
def model_bench(tmp_path_factory):
    assert OSDI.is_file(), "build/kahto_ota.osdi is missing; make model builds it"
    log = open(tmp_path_factory.mktemp("model") / "ngspice.log", "w")
    yield trim_statistics.ModelBench(OSDI, trim_statistics.trim.LIBRARY, log)
    log.close()


@pytest.mark.parametrize("vos, expected", [(2.31e-3, -7), (-4.1e-3, 12), (12e-3, -31)])
def test_model_trims_known_sample(model_bench, vos, expected):
    print(f"trimming the model with {vos * 1e3:+.2f} mV")
    parameters = {"vos": vos, "lsb": LSB, "tc_vos": 2e-6, "sv_vos": 100e-6, "tc_lsb": 3.3e-3, "sv_lsb": -0.02}
    outcome = trim_statistics.run_outcome(model_bench, 1, parameters)
    assert not outcome.failed, outcome.failure
    assert outcome.code == expected
    assert outcome.trimmed == pytest.approx(vos + expected * LSB, abs=1e-6)
    worst = max((offset(vos, LSB, 2e-6, 100e-6, 3.3e-3, -0.02, expected, supply, temperature)
                 for supply, temperature in POINTS), key=abs)
    assert outcome.pvt_worst == pytest.approx(worst, abs=1e-6)
    assert outcome.outside_range == (abs(expected) == 31)


def test_model_check_catches_parameter_not_set(model_bench):
    print("measuring with parameters other than those set")
    parameters = {"vos": 1e-3, "lsb": LSB, "tc_vos": 2e-6, "sv_vos": 0.0, "tc_lsb": 0.0, "sv_lsb": 0.0}
    model_bench.set(parameters)
    with pytest.raises(trim_statistics.StatisticsError, match="parameters set"):
        model_bench.offset(dict(parameters, tc_vos=-2e-6), 0, 1.8, 70)


# Page

def test_page_lists_every_failed_and_missed_sample(tmp_path):
    print("writing the page for five samples, one failed and two missed")
    write_transistors(tmp_path, 3.3e-3, -0.02)
    figures = figures_of(tmp_path)
    parameters = {"vos": 1e-3, "lsb": LSB, "tc_vos": 1e-6, "sv_vos": 1e-5, "tc_lsb": 3.3e-3, "sv_lsb": -0.02}
    drawn = {"vos": 1e-3, "lsb_error": 0.0, "tc_vos": 1e-6, "sv_vos": 1e-5}

    def sample(number, code, trimmed, pvt_worst, failure=None):
        if failure:
            return trim_statistics.Outcome(number, parameters, drawn, failure=failure)
        return trim_statistics.Outcome(number, parameters, drawn, code=code, untrimmed=1e-3, trimmed=trimmed,
                                  pvt_worst=pvt_worst, lsb=LSB)

    outcomes = [sample(1, -3, 0.02e-3, 0.3e-3), sample(2, -31, 0.9e-3, 1.2e-3), sample(3, 0, 0, 0, "op failed"),
                sample(4, 12, -0.1e-3, -1.7e-3), sample(5, 2, 0.1e-3, 0.2e-3)]
    replayed = []
    for row in figures["rows"]:
        twin = trim_statistics.Outcome(row["sample"], parameters, row, code=row["code"], untrimmed=row["vos"],
                                  trimmed=row["trimmed"], pvt_worst=row["pvt_worst"], lsb=row["lsb"],
                                  points=row["points"])
        replayed.append((row, twin))
    text = trim_statistics.page({"figures": figures, "outcomes": outcomes, "replay": replayed, "seed": 5,
                            "command": "python3 scripts/trim_statistics.py --samples 5 --seed 5",
                            "transistors": "sampled", "nominal": "nominal"})

    failures = text[text.index("Failures"):]
    assert "1 sample failed" in failures and "op failed" in failures
    assert "2 samples missed a limit" in failures
    for number in ("2", "4"):
        assert f"   * - {number}\n" in failures
    assert "   * - 5\n" not in failures
    assert "``random.Random(5)``" in text
    assert "1 of 5 samples (20.00%, 95% upper bound 71.64%) lie\noutside the trim range" in text
    assert "   * - Both limits\n     - 2 of 5\n     - 40.00" in text


# Drift drawn along the untrimmed offset

def test_regression_recovers_known_line_and_scatter():
    print("fitting tc_vos = 0.2 uV/K + 1000 ppm/K x vos with a scatter of +-0.1 uV/K")
    inputs = [-3e-3, -1e-3, 1e-3, 3e-3]
    scatter = [0.1e-6, -0.1e-6, -0.1e-6, 0.1e-6]
    outputs = [0.2e-6 + 1e-3 * x + e for x, e in zip(inputs, scatter)]
    intercept, slope, sigma = trim_statistics.regression(inputs, outputs)
    assert intercept == pytest.approx(0.2e-6, rel=1e-3)
    assert slope == pytest.approx(1e-3, rel=1e-3)
    assert sigma == pytest.approx(0.1e-6 * 2 ** 0.5, rel=1e-3)


def test_regression_follows_the_sign_of_the_slope():
    print("fitting a falling line")
    inputs = [-2e-3, 0.0, 2e-3, 4e-3]
    _, slope, sigma = trim_statistics.regression(inputs, [-5e-4 * x for x in inputs])
    assert slope == pytest.approx(-5e-4) and sigma == pytest.approx(0, abs=1e-15)


def test_regression_needs_three_pairs():
    print("fitting two points")
    with pytest.raises(trim_statistics.StatisticsError, match="three pairs"):
        trim_statistics.regression([1e-3, 2e-3], [1e-6, 2e-6])


def test_draw_keeps_drift_along_offset():
    print("drawing 4000 samples whose tc_vos and sv_vos follow vos exactly")
    figures = {"vos": (0.0, 3e-3), "lsb_error": (0.0, 0.02),
               "tc_vos_on_vos": (0.1e-6, 1e-3, 0.0), "sv_vos_on_vos": (0.0, -5e-3, 0.0)}
    samples = trim_statistics.draw(figures, 4000, seed=3)
    for drawn in samples:
        assert drawn["tc_vos"] == pytest.approx(0.1e-6 + 1e-3 * drawn["vos"], abs=1e-18)
        assert drawn["sv_vos"] == pytest.approx(-5e-3 * drawn["vos"], abs=1e-18)
    vos_sigma = trim_statistics.mean_sigma(drawn["vos"] for drawn in samples)[1]
    assert vos_sigma == pytest.approx(3e-3, rel=0.05)
    assert trim_statistics.draw(figures, 5, seed=3) == samples[:5]
