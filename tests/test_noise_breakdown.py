# Noise breakdown tests

import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

import probes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("noise_breakdown", ROOT / "scripts" / "noise_breakdown.py")
noise_breakdown = importlib.util.module_from_spec(specification)
specification.loader.exec_module(noise_breakdown)


def case_values(case="noise_contributions.txt", **changes):
    text = (CASES / case).read_text()
    for old, new in changes.items():
        text = text.replace(old, new)
    return noise_breakdown.read_values(text, "case")


def scaled(values, cell, factor):
    """The summary with every source of one cell scaled, and the totals made to match."""
    values = dict(values)
    for name in values:
        if name.startswith(f"onoise.m.xdut.{cell}."):
            values[name] *= factor
    power = sum(value ** 2 for name, value in values.items()
                if name.startswith("onoise") and name.endswith("nfet_01v8"))
    values["onoise_spectrum"] = math.sqrt(power)
    values["inoise_spectrum"] = values["onoise_spectrum"] / 10
    return values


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


def test_known_breakdown_of_extracted_cells():
    print("breaking down a summary of the extracted pair and quad, with their dummies and the replicas")
    result = noise_breakdown.breakdown(case_values("noise_contributions_extracted.txt"))
    rows = {row["group"]: row for row in result["rows"]}
    assert result["gain"] == pytest.approx(10)
    assert result["sum_nv"] == pytest.approx(10)
    assert rows["M1 input pair"]["devices"] == 6
    assert rows["M1 input pair"]["nv"] == pytest.approx(8)
    assert rows["M1 input pair"]["share"] == pytest.approx(64)
    assert rows["M1 input pair"]["flicker"] == pytest.approx(36)
    assert rows["M9 quad"]["devices"] == 10
    assert rows["M9 quad"]["nv"] == pytest.approx(8 ** 0.5)
    assert rows["M9 quad"]["share"] == pytest.approx(8)
    assert rows["M9 quad"]["flicker"] == pytest.approx(36)
    assert rows["M2 sources"]["share"] == pytest.approx(18)
    assert rows["trim DAC"]["nv"] == pytest.approx(3)
    assert rows[noise_breakdown.REPLICAS]["devices"] == 3 and rows[noise_breakdown.REPLICAS]["nv"] == 0
    assert "dummies" not in rows and not any(group.startswith("other") for group in rows)
    assert [row["group"] for row in result["rows"]][:5] == [
        "M1 input pair", "M2 sources", "trim DAC", "M9 quad", "bias"]


def test_extracted_quad_above_the_pair():
    print("scaling the pair down and the quad up so that the quad leads")
    values = scaled(case_values("noise_contributions_extracted.txt"), "xpair", 0.25)
    values = scaled(values, "xquad", 3)
    result = noise_breakdown.breakdown(values)
    rows = {row["group"]: row for row in result["rows"]}
    assert result["sum_nv"] == pytest.approx(104 ** 0.5)
    assert rows["M9 quad"]["share"] == pytest.approx(100 * 72 / 104)
    assert rows["M1 input pair"]["share"] == pytest.approx(100 * 4 / 104)
    assert [row["group"] for row in result["rows"]][:5] == [
        "M9 quad", "M2 sources", "trim DAC", "M1 input pair", "bias"]


def test_noisy_replica_fails():
    print("giving a replica 1 nV at the output")
    values = case_values("noise_contributions_extracted.txt")
    replica = "onoise.m.xreplica_m9a.msky130_fd_pr__nfet_01v8"
    values[replica] = values[replica + ".id"] = 1e-9
    with pytest.raises(noise_breakdown.BreakdownError, match="replicas"):
        noise_breakdown.breakdown(values)


def test_garbled_extracted_summary_fails():
    print("reading an extracted summary with a letter O in one value")
    with pytest.raises(noise_breakdown.BreakdownError, match="garbled"):
        case_values("noise_contributions_extracted.txt", **{
            "xpair.x3.msky130_fd_pr__nfet_01v8 = 4.000000e-08": "xpair.x3.msky130_fd_pr__nfet_01v8 = 4.0000O0e-08"})


def test_only_extracted_cells_pass():
    print("checking that the pair and the quad of a run are their extractions")
    rows = noise_breakdown.breakdown(case_values("noise_contributions_extracted.txt"))["rows"]
    noise_breakdown.check_extracted(rows, "tt")
    values = case_values("noise_contributions_extracted.txt", **{"xquad.x7.": "xquad.xm9d_1."})
    with pytest.raises(noise_breakdown.BreakdownError, match="xquad is not the extracted layout"):
        noise_breakdown.check_extracted(noise_breakdown.breakdown(values)["rows"], "tt")
    with pytest.raises(noise_breakdown.BreakdownError, match="xpair is not the extracted layout"):
        noise_breakdown.check_extracted(noise_breakdown.breakdown(case_values())["rows"], "tt")


def test_overlapping_groups_fail(monkeypatch):
    print("adding a dummies group that overlaps the input pair")
    monkeypatch.setattr(noise_breakdown, "GROUPS", noise_breakdown.GROUPS + (("dummies", "xpair", r"x", None),))
    with pytest.raises(noise_breakdown.BreakdownError, match="more than one group"):
        noise_breakdown.group_of(["xdut", "xpair", "x1"])
    with pytest.raises(noise_breakdown.BreakdownError, match="more than one group"):
        noise_breakdown.breakdown(case_values("noise_contributions_extracted.txt"))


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
    (["xdut", "xpair", "xmd1"], "M1 input pair"),
    (["xdut", "xpair", "x0"], "M1 input pair"),
    (["xdut", "xpair", "x2"], "M1 input pair"),
    (["xdut", "xquad", "x9"], "M9 quad"),
    (["xreplica_m9b"], noise_breakdown.REPLICAS),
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
    assert noise_breakdown.instance_path("onoise.m.xdut.xquad.x7.msky130_fd_pr__nfet_01v8") == ["xdut", "xquad", "x7"]
    assert noise_breakdown.instance_path("onoise.m.xreplica_m1a.msky130_fd_pr__nfet_01v8") == ["xreplica_m1a"]
    assert noise_breakdown.instance_path("onoise_rvcm") == ["rvcm"]
    assert noise_breakdown.instance_path("onoise_r.xdut.xfold.xr5a_1.x0.rbody") == ["xdut", "xfold", "xr5a_1"]
    assert noise_breakdown.instance_path("onoise_r.xsource.x0.rbody") == ["xsource", "x0", "rbody"]
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.instance_path("inoise_spectrum")


def unit_names():
    """Noise vectors of every unit, the pair and the quad as Magic numbers them."""
    devices = [(cell, device) for cell, device in noise_breakdown.UNITS.values()
               if cell not in noise_breakdown.REPLICATED]
    devices += [("xpair", f"x{index}") for index in range(6)]
    devices += [("xquad", f"x{index}") for index in range(10)]
    devices += [("xfold", f"xm2a_{index}") for index in range(2, 8)]
    devices += [("xfold", f"xm2b_{index}") for index in range(1, 8)]
    devices += [("xfold", name) for name in ("xm5a_2", "xm5a_3", "xm5b_1", "xm5b_2", "xm5b_3")]
    names = [f"onoise.m.xdut.{cell}.{device}.msky130_fd_pr__nfet_01v8" for cell, device in devices]
    names += [f"onoise_r.xdut.xfold.xr5a_1.x0.{part}" for part in ("rbody", "rhead")]
    return names


def unit_figures():
    figures = {}
    for key in noise_breakdown.UNITS:
        figures.update({f"{key}_gm_ua": 2.0, f"{key}_id_na": 100.0, f"{key}_margin_mv": 150.0})
    figures["m1_gm_ua"] = 4.0
    return figures


def test_unit_gm_counts_one_side():
    print("scaling unit gm by the parallel units of one side")
    names, figures = unit_names(), unit_figures()
    units = {unit["key"]: unit for unit in noise_breakdown.unit_table(figures, [{"group": "all", "names": names}])}
    assert units["m1"]["parallel"] == 2 and units["m1"]["gm"] == pytest.approx(8)
    assert units["m1"]["unit"] == "xpair.xm1a_1 (replica)"
    assert units["m9a"]["parallel"] == 2 and units["m9b"]["parallel"] == 2
    assert units["m9b"]["gm_ratio"] == pytest.approx(0.5)
    assert units["m2"]["parallel"] == 7 and units["m2"]["gm"] == pytest.approx(14)
    assert units["m2"]["gm_ratio"] == pytest.approx(1.75)
    assert units["m5"]["parallel"] == 3 and units["m5"]["gm_ratio"] == pytest.approx(0.75)
    assert units["m3"]["parallel"] == 1
    assert units["m2"]["gm_id"] == pytest.approx(20)
    del figures["m5_margin_mv"]
    with pytest.raises(noise_breakdown.BreakdownError, match="m5_margin_mv"):
        noise_breakdown.unit_table(figures, [{"group": "all", "names": names}])


def test_unit_tables_that_fail(tmp_path):
    print("counting the replicated units in a missing, a garbled and an unrelated device table")
    names, figures = unit_names(), unit_figures()
    rows = [{"group": "all", "names": names}]
    with pytest.raises(noise_breakdown.BreakdownError, match="missing"):
        noise_breakdown.unit_table(figures, rows, tmp_path)
    pair = (ROOT / "cells" / "tables" / "kahto_pair.tbl").read_text()
    (tmp_path / "kahto_cmfb_quad.tbl").write_text((ROOT / "cells" / "tables" / "kahto_cmfb_quad.tbl").read_text())
    (tmp_path / "kahto_pair.tbl").write_text(pair.replace("MOS M1a_1 nfet_01v8 10 3.2", "MOS M1a_1 nfet_01v8 10"))
    with pytest.raises(noise_breakdown.BreakdownError, match="kahto_pair.tbl:5"):
        noise_breakdown.unit_table(figures, rows, tmp_path)
    (tmp_path / "kahto_pair.tbl").write_text(pair.replace("M1a_", "M1c_"))
    with pytest.raises(noise_breakdown.BreakdownError, match="table of kahto_pair holds no unit xm1a_1"):
        noise_breakdown.unit_table(figures, rows, tmp_path)
    with pytest.raises(noise_breakdown.BreakdownError, match="no noise contribution from xquad"):
        noise_breakdown.unit_table(figures, [{"group": "all", "names": [name for name in names if "xquad" not in name]}])


def test_page_names_the_extraction():
    print("writing a page from the extracted summary")
    result = noise_breakdown.breakdown(case_values("noise_contributions_extracted.txt"))
    result["units"] = noise_breakdown.unit_table(unit_figures(), [{"group": "all", "names": unit_names()}])
    text = noise_breakdown.page({"tt": result}, "make noise-breakdown")
    assert "generated by ``scripts/noise_breakdown.py``" in text
    assert "extracted from their layout" in text and "schematic simulation" not in text
    assert "signoff sim reports/kahto.toml noise_breakdown --corner CORNER" in text and "--schematic" not in text
    assert "xquad.xm9b_1 (replica)" in text


def test_command_runs_the_extracted_cells(tmp_path, monkeypatch):
    print("checking the signoff command of one corner")
    commands = []

    def run(command, **options):
        commands.append(command)
        raise noise_breakdown.BreakdownError("stop")

    monkeypatch.setattr(noise_breakdown.subprocess, "run", run)
    with pytest.raises(noise_breakdown.BreakdownError, match="stop"):
        noise_breakdown.simulate("tt", tmp_path)
    assert commands[0][:6] == ["signoff", "sim", "reports/kahto.toml", "noise_breakdown", "--corner", "tt"]
    assert "--schematic" not in commands[0]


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


def circuit(path):
    text = (ROOT / "benches" / path).read_text()
    lines = text[:text.index(".control")].splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*")]


def test_deck_matches_noise_bench():
    print("comparing the circuit of the breakdown deck, less its replicas, with the noise bench")
    lines = circuit("noise_breakdown.sp")
    start = next(index for index, line in enumerate(lines) if line.startswith("egate_"))
    assert lines[:start] == circuit("noise.sp")
    assert "xpair.x" not in "".join(lines) and "xquad.x" not in "".join(lines)
    control = (ROOT / "benches" / "noise_breakdown.sp").read_text().split(".control")[1]
    assert "option sparse" in control
    assert "noise v(outp, outn) vinp lin 1 100k 100k 1" in control


def test_replicas_copy_the_ac_bench():
    print("comparing the replicas of the breakdown deck with those of the ac bench")
    lines = circuit("noise_breakdown.sp")
    replicas = lines[next(index for index, line in enumerate(lines) if line.startswith("egate_")):]
    assert all(line.split()[0].startswith(("egate_", "edrain_", "ebulk_", "xreplica_", "+")) for line in replicas)
    assert set(replicas) <= set(circuit("ac.sp"))
    names = {line.split()[0] for line in replicas if line.startswith("xreplica_")}
    assert names == {"xreplica_m1a", "xreplica_m9a", "xreplica_m9b"}


def test_replica_sizes_follow_the_tables():
    print("comparing the replica sizes with kahto_pair.tbl and kahto_cmfb_quad.tbl")
    rows = {}
    for table in ("kahto_pair", "kahto_cmfb_quad"):
        for line in (ROOT / "cells" / "tables" / f"{table}.tbl").read_text().splitlines():
            fields = line.split()
            if fields[:1] == ["MOS"]:
                rows[fields[1].lower()] = fields[2:5]
    for line in circuit("noise_breakdown.sp"):
        if line.startswith("xreplica_"):
            fields = line.split()
            unit = fields[0].removeprefix("xreplica_") + "_1"
            sizes = dict(field.split("=") for field in fields if "=" in field)
            model, width, length = rows[unit]
            assert fields[5] == f"sky130_fd_pr__{model}"
            assert float(sizes["W"]) == float(width) and float(sizes["L"]) == float(length)


def test_deck_probes_resolve_in_the_extraction(tmp_path):
    print("resolving the probes of the breakdown deck against the extracted pair and quad")
    configuration = tomllib.loads((ROOT / "signoff" / "kahto.toml").read_text())
    try:
        cells = probes.library(configuration, tmp_path)
    except probes.ProbeError as error:
        pytest.fail(f"the cells of signoff/kahto.toml cannot be read: {error}")
    failed = probes.unresolved("noise_breakdown", ROOT / "benches" / "noise_breakdown.sp", "deck", cells)
    assert not failed, "\n".join(f"{probe}: {reason}" for probe, reason in failed)
