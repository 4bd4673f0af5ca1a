# Crossings report tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
AC_FIGURES = ["gain_db", "ugf_mhz", "pm_deg", "m9_margin_v", "out_cm_v"]

specification = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(specification)
specification.loader.exec_module(crossings)


def ac_limits():
    _, rows = crossings.load_configuration(crossings.CONFIG)
    return crossings.limits_for(rows, "ac")


def write_run(folder, bench, text):
    run = folder / "spec" / bench / "crossing"
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    (run / "post.log").write_text((CASES / "crossings_ac_post.log").read_text())
    return folder


def test_reads_known_log():
    print("reading the figures of a recorded ac run")
    values, problems = crossings.read_figures((CASES / "crossings_ac.log").read_text(), AC_FIGURES)
    assert problems == {}
    assert values["gain_db"] == [pytest.approx(84.36214), pytest.approx(84.36214)]
    assert values["ugf_mhz"] == [pytest.approx(1.092382)]
    assert values["pm_deg"] == [pytest.approx(81.22655)]
    assert values["m9_margin_v"] == [pytest.approx(0.998502, rel=1e-5)]


def test_missing_figure_fails(tmp_path):
    print("dropping pm_deg from a recorded ac run")
    text = "\n".join(line for line in (CASES / "crossings_ac.log").read_text().splitlines()
                     if not line.startswith("pm_deg"))
    _, problems = crossings.read_figures(text, AC_FIGURES)
    assert list(problems) == ["pm_deg"]
    cells, found = crossings.collect("ac", write_run(tmp_path, "ac", text), 0, "", ac_limits())
    assert cells["pm_deg"] == (None, "failed")
    assert cells["gain_db"] == (pytest.approx(84.36214), "met")
    assert found == ["no value printed for pm_deg"]


@pytest.mark.parametrize("token", ["8.12x+01", "nan", "inf", "", "--", "1.2.3"])
def test_garbled_value_fails(tmp_path, token):
    print(f"garbling pm_deg as {token!r}")
    text = (CASES / "crossings_ac.log").read_text().replace("pm_deg = 8.1226550000e+01", f"pm_deg = {token}")
    _, problems = crossings.read_figures(text, AC_FIGURES)
    assert "pm_deg" in problems and "garbled" in problems["pm_deg"]
    cells, _ = crossings.collect("ac", write_run(tmp_path, "ac", text), 0, "", ac_limits())
    assert cells["pm_deg"][1] == "failed"


def test_missing_log_fails_every_figure(tmp_path):
    print("collecting a run that left no run.log")
    cells, problems = crossings.collect("ac", tmp_path, 0, "", ac_limits())
    assert {cell[1] for cell in cells.values()} == {"failed"}
    assert problems == ["expected one run.log or command.log, found 0"]


def test_command_bench_log_is_read(tmp_path):
    print("collecting the trim_dac command's figures from its command.log")
    _, rows = crossings.load_configuration(crossings.CONFIG)
    limits = crossings.limits_for(rows, "trim_dac")
    run = tmp_path / "spec" / "trim_dac" / "crossing"
    run.mkdir(parents=True)
    (run / "command.log").write_text("trim: transfer at corner tt\nrange_mv = 10.6\nstep_mv = 0.36\n"
                                     "step_min_mv = 0.33\noffset_zero_mv = 0\ncm_span_mv = 0.002\n"
                                     "cm_zero_mv = -0.02\n")
    cells, problems = crossings.collect("trim_dac", tmp_path, 0, "", limits)
    assert problems == []
    assert cells["range_mv"] == (10.6, "met")
    assert cells["step_mv"] == (0.36, "missed")
    (run.parent / "other").mkdir()
    (run.parent / "other" / "run.log").write_text("range_mv = 10.6\n")
    _, problems = crossings.collect("trim_dac", tmp_path, 0, "", limits)
    assert problems == ["expected one run.log or command.log, found 2"]


@pytest.mark.parametrize("values", [[85.0, 79.0], [79.0, 85.0]])
def test_worst_below_a_minimum(values):
    print(f"judging {values} against at least 80")
    assert crossings.judge(values, [{"min": 80}]) == (79.0, "missed")
    assert crossings.judge([value + 2 for value in values], [{"min": 80}]) == (81.0, "met")


@pytest.mark.parametrize("values", [[3.0, 25.0], [25.0, 3.0]])
def test_worst_above_a_maximum(values):
    print(f"judging {values} against at most 20")
    assert crossings.judge(values, [{"max": 20}]) == (25.0, "missed")
    assert crossings.judge([value - 6 for value in values], [{"max": 20}]) == (19.0, "met")


def test_stretch_and_reported_figures():
    print("judging a stretch row and a figure with no row")
    assert crossings.judge([157.0], [{"max": 150, "stretch": True}]) == (157.0, "missed (stretch)")
    assert crossings.judge([-0.2], []) == (-0.2, "reported")
    with pytest.raises(crossings.CrossingError):
        crossings.judge([], [{"max": 1}])


def test_signoff_exit_status():
    print("telling a missed row from a failed run in signoff's output")
    missed = "row trim_range, missed on the schematic: 9.6 mV (at least 10) at x\n"
    assert crossings.signoff_failure(1, missed) is None
    assert crossings.signoff_failure(1, "") == "signoff sim exited with 1"
    assert crossings.signoff_failure(1, "row bad, not measured: 1 of 1 runs gave no value\n").startswith("row bad")
    voided = "ac x: ngspice: vector gain_db is not available; see /tmp/x/run.log\n"
    assert crossings.signoff_failure(0, voided) == voided.strip()


def test_failed_signoff_run_fails_its_figures(tmp_path):
    print("collecting a run that signoff voided")
    folder = write_run(tmp_path, "ac", (CASES / "crossings_ac.log").read_text())
    cells, problems = crossings.collect("ac", folder, 1, "", ac_limits())
    assert {cell[1] for cell in cells.values()} == {"failed"}
    assert problems == ["signoff sim exited with 1"]


def test_limits_come_from_the_configuration():
    print("reading limits and crossings from the report configuration")
    corners, rows = crossings.load_configuration(crossings.CONFIG)
    assert crossings.limits_for(rows, "ac")["gain_db"][0]["min"] == 80
    assert crossings.limits_for(rows, "cmloop")["pm_deg_swing"][0]["min"] == 50
    assert crossings.limits_for(rows, "startup")["settle_int_high_us"][0]["max"] == 20
    ramp = crossings.limits_for(rows, "integrator")["ramp_error_pct"]
    assert [row["name"] for row in ramp] == ["integrator"]
    assert crossings.limits_for(rows, "noise")["vn_nv"][0]["stretch"] is True
    assert crossings.expected_figures("integrator", crossings.limits_for(rows, "integrator")) == [
        "ramp_error_pct", "cm_excursion_mv"]
    own = crossings.crossing_corners(crossings.CONFIG)
    assert [(corner["process"], corner["vdd"], corner["temp"], corner.get("res")) for corner in own] == [
        ("ss", 1.98, 0, "high"), ("ff", 1.62, 70, "low"), ("tt", 1.62, 70, None),
        ("ss", 1.62, 0, "low"), ("ff", 1.98, 70, "high")]
    assert {"tt", "ss_cold", "ff_hot", "fs_low_hot", "sf_low_cold"} <= {corner["name"] for corner in corners}


def test_bad_configurations_fail(tmp_path):
    print("reading configurations that are missing, garbled or have no crossings")
    missing = tmp_path / "missing.toml"
    missing.write_text('include = "signoff/nokit.toml"\n')
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("include = [\n")
    plain = tmp_path / "plain.toml"
    plain.write_text('include = "signoff/kahto.toml"\n')
    for path in (missing, garbled):
        with pytest.raises(crossings.CrossingError):
            crossings.load_configuration(str(path))
    with pytest.raises(crossings.CrossingError, match="no crossing corners"):
        crossings.crossing_corners(str(plain))


def test_failed_run_writes_page_and_exits_non_zero(tmp_path, monkeypatch):
    print("running the report with one voided run")
    text = (CASES / "crossings_ac.log").read_text()

    def fake_run(config, bench, corner, runs):
        folder = runs / f"{bench}__{corner['name']}"
        if bench == "ac" and corner["name"] == "tt_hot_low_vdd":
            return folder, 1, ""
        if bench == "ac":
            write_run(folder, bench, text.replace("gain_db = 8.4362140000e+01", "gain_db = 7.9e+01"))
        return folder, 0, ""

    monkeypatch.setattr(crossings, "run_one", fake_run)
    page = tmp_path / "crossings.rst"
    status = crossings.main(["--runs", str(tmp_path / "runs"), "--page", str(page), "--jobs", "1"])
    assert status == 1
    written = page.read_text()
    assert "generated by ``scripts/crossings.py``" in written
    assert "**failed**" in written
    assert "- ac at tt_hot_low_vdd: signoff sim exited with 1" in written
    assert "- ac.gain_db at ss_cold_high_vdd: 79 (missed)" in written
    assert "- noise at ff_hot_high_rc: expected one run.log or command.log, found 0" in written


def test_signoff_that_never_starts_fails(tmp_path, monkeypatch):
    print("running with no signoff command on the path")
    monkeypatch.setenv("PATH", str(tmp_path))
    corner = {"name": "tt_hot_low_vdd", "vdd": 1.62, "temp": 70}
    folder, returncode, output = crossings.run_one(crossings.CONFIG, "ac", corner, tmp_path)
    assert returncode != 0 and "did not start" in output
    cells, problems = crossings.collect("ac", folder, returncode, output, ac_limits())
    assert {cell[1] for cell in cells.values()} == {"failed"}
    assert "did not start" in problems[0]
