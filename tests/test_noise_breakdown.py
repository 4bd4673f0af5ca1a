# Noise breakdown tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("noise_breakdown", ROOT / "scripts" / "noise_breakdown.py")
noise_breakdown = importlib.util.module_from_spec(specification)
specification.loader.exec_module(noise_breakdown)


def case_values(**changes):
    text = (CASES / "noise_contributions.txt").read_text()
    for old, new in changes.items():
        text = text.replace(old, new)
    return noise_breakdown.read_values(text, "case")


def test_known_breakdown():
    print("breaking down a summary with 6 and 8 nV/rtHz at a gain of 10")
    result = noise_breakdown.breakdown(case_values())
    rows = {row["group"]: row for row in result["rows"]}
    assert result["gain"] == pytest.approx(10)
    assert result["total_nv"] == pytest.approx(10)
    assert result["sum_nv"] == pytest.approx(10)
    assert rows["M5 sinks"]["nv"] == pytest.approx(8)
    assert rows["M5 sinks"]["share"] == pytest.approx(64)
    assert rows["M5 sinks"]["flicker"] == pytest.approx(64)
    assert rows["M1 input pair"]["nv"] == pytest.approx(6)
    assert rows["M1 input pair"]["share"] == pytest.approx(36)
    assert rows["M1 input pair"]["flicker"] == pytest.approx(0)
    assert rows["bench"]["devices"] == 1 and rows["bias"]["nv"] == 0
    assert [row["group"] for row in result["rows"]][:2] == ["M5 sinks", "M1 input pair"]


def test_resistors_in_cells_join_their_group():
    print("breaking down a summary with kit resistors in the fold, the CMFB, the bias and the bench")
    text = (CASES / "noise_contributions_resistors.txt").read_text()
    result = noise_breakdown.breakdown(noise_breakdown.read_values(text, "case"))
    rows = {row["group"]: row for row in result["rows"]}
    assert result["gain"] == pytest.approx(10)
    assert result["sum_nv"] == pytest.approx(12)
    assert rows["M5 sinks"]["devices"] == 2
    assert rows["M5 sinks"]["nv"] == pytest.approx(88 ** 0.5)
    assert rows["M5 sinks"]["share"] == pytest.approx(100 * 88 / 144)
    assert rows["M5 sinks"]["flicker"] == pytest.approx(100 * 12.96 / 88)
    assert rows["M10 and M11"]["devices"] == 1 and rows["M10 and M11"]["nv"] == pytest.approx(2)
    assert rows["bias"]["nv"] == pytest.approx(4)
    assert rows["bench"]["devices"] == 2 and rows["bench"]["nv"] == 0
    assert rows["M1 input pair"]["share"] == pytest.approx(25)


def test_groups_that_miss_the_total_fail():
    print("raising the total so that the groups no longer add up")
    values = case_values(**{"onoise_spectrum = 1.000000e-07": "onoise_spectrum = 2.000000e-07"})
    with pytest.raises(noise_breakdown.BreakdownError, match="add up"):
        noise_breakdown.breakdown(values)


def test_sources_that_miss_their_device_fail():
    print("doubling one flicker source so that M5 no longer matches its sources")
    values = case_values(**{".1overf = 6.400000e-08": ".1overf = 1.280000e-07"})
    with pytest.raises(noise_breakdown.BreakdownError, match="sources of"):
        noise_breakdown.breakdown(values)


@pytest.mark.parametrize("text", ["inoise_spectrum = nan\n", "inoise_spectrum = 1.0e-0x8\n", "onoise_rvcm = \n"])
def test_garbled_values_fail(text):
    print(f"reading {text.strip()!r}")
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.read_values(text, "case")


def test_missing_values_fail():
    print("reading an empty summary and one without the input-referred total")
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.read_values("No. of Data Rows : 1\n", "case")
    values = case_values(**{"inoise_spectrum": "frequency_copy"})
    with pytest.raises(noise_breakdown.BreakdownError, match="inoise_spectrum"):
        noise_breakdown.breakdown(values)


@pytest.mark.parametrize("path, group", [
    (["xdut", "xpair", "xm1a_1"], "M1 input pair"),
    (["xdut", "xpair", "xmd1"], "dummies"),
    (["xdut", "xtrim", "xmdn0_p"], "trim DAC"),
    (["xdut", "xfold", "xm5b_3"], "M5 sinks"),
    (["xdut", "xfold", "xm0_7"], "M0 tail"),
    (["xdut", "xcmfb", "xm10_2"], "M10 and M11"),
    (["xdut", "xcmfb", "xm11"], "M10 and M11"),
    (["xdut", "xcmfb", "xm12"], "Is and M12 balance"),
    (["xdut", "xcmfb", "xmib_7"], "Ib fold source"),
    (["xdut", "xcmfb", "xm6a"], "other in xcmfb"),
    (["rvcm"], "bench"),
    (["xdut", "xfold", "xr5b_2"], "M5 sinks"),
    (["xdut", "xcmfb", "xr10_1"], "M10 and M11"),
    (["xdut", "xbias", "xrnc"], "bias"),
    (["xsource", "x0", "rbody"], "bench"),
])
def test_groups(path, group):
    print(f"grouping {'.'.join(path)}")
    assert noise_breakdown.group_of(path) == group


def test_instance_paths():
    print("reading instance paths from noise vector names")
    assert noise_breakdown.instance_path("onoise.m.xdut.xfold.xm2a_1.msky130_fd_pr__pfet_01v8") == [
        "xdut", "xfold", "xm2a_1"]
    assert noise_breakdown.instance_path("onoise_rvcm") == ["rvcm"]
    assert noise_breakdown.instance_path("onoise_r.xdut.xfold.xr5a_1.x0.rbody") == ["xdut", "xfold", "xr5a_1"]
    assert noise_breakdown.instance_path("onoise_r.xsource.x0.rbody") == ["xsource", "x0", "rbody"]
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.instance_path("inoise_spectrum")


def test_unit_gm_counts_one_side():
    print("scaling unit gm by the parallel units of one side")
    devices = [(cell, device) for cell, device in noise_breakdown.UNITS.values()]
    devices += [("xpair", name) for name in ("xm1a_2", "xm1b_1", "xm1b_2")]
    devices += [("xfold", f"xm2a_{index}") for index in range(2, 8)]
    devices += [("xfold", f"xm2b_{index}") for index in range(1, 8)]
    devices += [("xfold", name) for name in ("xm5a_2", "xm5a_3", "xm5b_1", "xm5b_2", "xm5b_3")]
    names = [f"onoise.m.xdut.{cell}.{device}.msky130_fd_pr__nfet_01v8" for cell, device in devices]
    names += [f"onoise_r.xdut.xfold.xr5a_1.x0.{part}" for part in ("rbody", "rhead")]
    figures = {}
    for key in noise_breakdown.UNITS:
        figures.update({f"{key}_gm_ua": 2.0, f"{key}_id_na": 100.0, f"{key}_margin_mv": 150.0})
    figures["m1_gm_ua"] = 4.0
    units = {unit["key"]: unit for unit in noise_breakdown.unit_table(figures, [{"group": "all", "names": names}])}
    assert units["m1"]["parallel"] == 2 and units["m1"]["gm"] == pytest.approx(8)
    assert units["m2"]["parallel"] == 7 and units["m2"]["gm"] == pytest.approx(14)
    assert units["m2"]["gm_ratio"] == pytest.approx(1.75)
    assert units["m5"]["parallel"] == 3 and units["m5"]["gm_ratio"] == pytest.approx(0.75)
    assert units["m3"]["parallel"] == 1
    assert units["m2"]["gm_id"] == pytest.approx(20)
    del figures["m5_margin_mv"]
    with pytest.raises(noise_breakdown.BreakdownError, match="m5_margin_mv"):
        noise_breakdown.unit_table(figures, [{"group": "all", "names": names}])


def test_run_without_contributions_fails(tmp_path):
    print("collecting a run whose deck wrote no summary")
    run = tmp_path / "spec" / noise_breakdown.BENCH / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vn_nv = 1.0000000000e+01\n")
    with pytest.raises(noise_breakdown.BreakdownError, match=noise_breakdown.CONTRIBUTIONS):
        noise_breakdown.collect(tmp_path, "tt")
    (run / noise_breakdown.CONTRIBUTIONS).write_text((CASES / "noise_contributions.txt").read_text())
    (run / "run.log").write_text("vn_nv = 2.0000000000e+01\n")
    with pytest.raises(noise_breakdown.BreakdownError, match="differs"):
        noise_breakdown.collect(tmp_path, "tt")


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch):
    print("running the breakdown with a simulation that fails")

    def failing(corner, runs):
        raise noise_breakdown.BreakdownError(f"{corner}: signoff sim exited with 1")

    monkeypatch.setattr(noise_breakdown, "simulate", failing)
    page = tmp_path / "noise_breakdown.rst"
    assert noise_breakdown.main(["--runs", str(tmp_path / "runs"), "--page", str(page)]) == 1
    assert not page.exists()


def test_deck_matches_noise_bench():
    print("comparing the circuit of the breakdown deck with the noise bench")

    def circuit(path):
        text = (ROOT / "benches" / path).read_text()
        lines = text[:text.index(".control")].splitlines()[1:]
        return [line for line in lines if line.strip() and not line.startswith("*")]

    assert circuit("noise_breakdown.sp") == circuit("noise.sp")
    control = (ROOT / "benches" / "noise_breakdown.sp").read_text().split(".control")[1]
    assert "option sparse" in control
    assert "noise v(outp, outn) vinp lin 1 100k 100k 1" in control
