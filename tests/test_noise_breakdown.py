# Noise breakdown tests

import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

import probes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = "noise_contributions_extracted.txt"
EXTRACTED_CELLS = "noise_cells_extracted.spice"
SCHEMATIC_CELLS = "noise_cells_schematic.spice"
SIX_CELLS = {"kahto_pair", "kahto_fold", "kahto_cmfb_quad", "kahto_cmfb", "kahto_bias", "kahto_trim"}

specification = importlib.util.spec_from_file_location("noise_breakdown", ROOT / "scripts" / "noise_breakdown.py")
noise_breakdown = importlib.util.module_from_spec(specification)
specification.loader.exec_module(noise_breakdown)


def case_values(case="noise_contributions.txt", **changes):
    text = (CASES / case).read_text()
    for old, new in changes.items():
        text = text.replace(old, new)
    return noise_breakdown.read_values(text, "case")


def case_cells(case=EXTRACTED_CELLS, **changes):
    text = (CASES / case).read_text()
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    return noise_breakdown.read_netlist(text, "case")


def scaled(values, prefix, factor):
    """The summary with every source under one prefix scaled, and the totals made to match."""
    values = dict(values)
    for name in values:
        if name.startswith(prefix):
            values[name] *= factor
    power = sum(device["total"] ** 2 for device in noise_breakdown.split_sources(values).values())
    values["onoise_spectrum"] = math.sqrt(power)
    values["inoise_spectrum"] = values["onoise_spectrum"] / 10
    return values


def extracted_rows(values=None, cells=None):
    values = case_values(EXTRACTED) if values is None else values
    result = noise_breakdown.breakdown(values, case_cells() if cells is None else cells)
    return result, {row["group"]: row for row in result["rows"]}


def test_known_breakdown():
    print("breaking down a schematic summary with 6 and 8 nV/rtHz at a gain of 10")
    result = noise_breakdown.breakdown(case_values(), case_cells(SCHEMATIC_CELLS))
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
    print("breaking down a summary of six extracted cells, with their dummies and the replicas")
    result, rows = extracted_rows()
    assert result["gain"] == pytest.approx(10)
    assert result["sum_nv"] == pytest.approx(10)
    assert rows["M1 input pair"]["devices"] == 4
    assert rows["M1 input pair"]["nv"] == pytest.approx(6)
    assert rows["M1 input pair"]["flicker"] == pytest.approx(36)
    assert rows["M2 sources"]["devices"] == 2 and rows["M2 sources"]["share"] == pytest.approx(32)
    assert rows["M5 sinks"]["devices"] == 3 and rows["M5 sinks"]["nv"] == pytest.approx(4)
    assert rows["M5 sinks"]["flicker"] == pytest.approx(25)
    assert rows["M9 quad"]["devices"] == 8 and rows["M9 quad"]["share"] == pytest.approx(8)
    assert rows["Ib fold source"]["devices"] == 1 and rows["Ib fold source"]["nv"] == pytest.approx(2)
    assert rows["Is and M12 balance"]["devices"] == 2 and rows["Is and M12 balance"]["nv"] == pytest.approx(1)
    assert rows["M10 and M11"]["devices"] == 3 and rows["M10 and M11"]["share"] == pytest.approx(1)
    assert rows["cmfb park switch"]["devices"] == 1 and rows["cmfb park switch"]["nv"] == 0
    assert rows["bias"]["devices"] == 3 and rows["trim DAC"]["devices"] == 1
    assert rows[noise_breakdown.DUMMIES]["devices"] == 9 and rows[noise_breakdown.DUMMIES]["nv"] == 0
    assert rows[noise_breakdown.REPLICAS]["devices"] == 7 and rows[noise_breakdown.REPLICAS]["nv"] == 0
    assert sum(row["devices"] for row in result["rows"]) == 49
    assert [row["group"] for row in result["rows"]][:5] == [
        "M1 input pair", "M2 sources", "M5 sinks", "M9 quad", "Ib fold source"]


@pytest.mark.parametrize("factor, leader", [(1, "Ib fold source"), (3, "Is and M12 balance")])
def test_fold_and_balance_sources_in_both_orders(factor, leader):
    print(f"scaling the Is unit by {factor}, so that {leader} leads the two sources of one size")
    values = scaled(case_values(EXTRACTED), "onoise.m.xdut.xcmfb.x2.", factor)
    result, rows = extracted_rows(values)
    order = [row["group"] for row in result["rows"]]
    assert rows["Ib fold source"]["nv"] == pytest.approx(2)
    assert rows["Is and M12 balance"]["nv"] == pytest.approx(factor)
    assert result["sum_nv"] == pytest.approx(math.sqrt(99 + factor ** 2))
    assert order.index(leader) < order.index(({"Ib fold source", "Is and M12 balance"} - {leader}).pop())


@pytest.mark.parametrize("ib, is_", [
    ("X1 vdd vbp ref vdd", "X2 sense vbp vdd vdd"),
    ("X1 ref vbp vdd vdd", "X2 vdd vbp sense vdd"),
])
def test_sources_of_one_size_split_by_drain_in_either_terminal(ib, is_):
    print(f"grouping the Ib and Is units written as {ib!r} and {is_!r}")
    cells = case_cells(**{"X1 vdd vbp ref vdd": ib, "X2 sense vbp vdd vdd": is_})
    assert noise_breakdown.group_of(["xdut", "xcmfb", "x1"], cells) == "Ib fold source"
    assert noise_breakdown.group_of(["xdut", "xcmfb", "x2"], cells) == "Is and M12 balance"


def test_extracted_quad_above_the_pair():
    print("scaling the pair down and the quad up so that the quad leads")
    values = scaled(case_values(EXTRACTED), "onoise.m.xdut.xpair.", 0.25)
    values = scaled(values, "onoise.m.xdut.xquad.", 3)
    result, rows = extracted_rows(values)
    assert result["sum_nv"] == pytest.approx(130.25 ** 0.5)
    assert rows["M9 quad"]["share"] == pytest.approx(100 * 72 / 130.25)
    assert rows["M1 input pair"]["share"] == pytest.approx(100 * 2.25 / 130.25)
    assert [row["group"] for row in result["rows"]][:5] == [
        "M9 quad", "M2 sources", "M5 sinks", "Ib fold source", "M1 input pair"]


@pytest.mark.parametrize("path, group", [
    (["xdut", "xpair", "x0"], "M1 input pair"),
    (["xdut", "xpair", "x1"], noise_breakdown.DUMMIES),
    (["xdut", "xquad", "x7"], "M9 quad"),
    (["xdut", "xfold", "x0"], "M0 tail"),
    (["xdut", "xfold", "x1"], "M2 sources"),
    (["xdut", "xfold", "x3"], noise_breakdown.DUMMIES),
    (["xdut", "xfold", "x4"], "M4 PMOS cascodes"),
    (["xdut", "xfold", "x5"], "M3 NMOS cascodes"),
    (["xdut", "xfold", "x6"], "M5 sinks"),
    (["xdut", "xfold", "x8"], "M5 sinks"),
    (["xdut", "xfold", "x9"], noise_breakdown.DUMMIES),
    (["xdut", "xcmfb", "x0"], "M7 DDA tails"),
    (["xdut", "xcmfb", "x3"], noise_breakdown.DUMMIES),
    (["xdut", "xcmfb", "x4"], "M10 and M11"),
    (["xdut", "xcmfb", "x5"], "Is and M12 balance"),
    (["xdut", "xcmfb", "x6"], "M10 and M11"),
    (["xdut", "xcmfb", "x7"], "M10 and M11"),
    (["xdut", "xcmfb", "x8"], "cmfb park switch"),
    (["xdut", "xbias", "x1"], "bias"),
    (["xdut", "xbias", "x3"], "bias"),
    (["xdut", "xtrim", "x0"], "trim DAC"),
    (["xreplica_m10"], noise_breakdown.REPLICAS),
    (["xreplica_r10"], noise_breakdown.REPLICAS),
    (["rvcm"], "bench"),
    (["xsource", "x0", "rbody"], "bench"),
])
def test_extracted_groups(path, group):
    print(f"grouping {'.'.join(path)} of the extracted cells")
    assert noise_breakdown.group_of(path, case_cells()) == group


@pytest.mark.parametrize("path, group", [
    (["xdut", "xpair", "xm1a_1"], "M1 input pair"),
    (["xdut", "xpair", "xmd1"], noise_breakdown.DUMMIES),
    (["xdut", "xfold", "xm5a_1"], "M5 sinks"),
    (["xdut", "xfold", "xr5a_1"], "M5 sinks"),
    (["xdut", "xcmfb", "xm10_1"], "M10 and M11"),
    (["xdut", "xcmfb", "xr10_1"], "M10 and M11"),
    (["xdut", "xcmfb", "xmib_1"], "Ib fold source"),
    (["xdut", "xcmfb", "xmis_1"], "Is and M12 balance"),
    (["xdut", "xcmfb", "xmcmfb_park"], "cmfb park switch"),
    (["xdut", "xbias", "xrnc"], "bias"),
    (["xdut", "xtrim", "xmdn0_p"], "trim DAC"),
])
def test_schematic_groups(path, group):
    print(f"grouping {'.'.join(path)} of the schematics")
    assert noise_breakdown.group_of(path, case_cells(SCHEMATIC_CELLS)) == group


def test_devices_outside_the_groups_fail():
    print("grouping a resized sink, a device missing from the netlist and a path outside the cells")
    cells = case_cells(**{"w=0.5 l=3.6": "w=0.5 l=3.7"})
    with pytest.raises(noise_breakdown.BreakdownError, match=r"xdut.xfold.x6 \(nfet_01v8 W 0.5 L 3.7 .*no group"):
        noise_breakdown.group_of(["xdut", "xfold", "x6"], cells)
    with pytest.raises(noise_breakdown.BreakdownError, match="not in the netlist of kahto_fold"):
        noise_breakdown.group_of(["xdut", "xfold", "x99"], case_cells())
    with pytest.raises(noise_breakdown.BreakdownError, match="no device of a leaf cell"):
        noise_breakdown.group_of(["xdut", "xspare", "x0"], case_cells())
    values = case_values(EXTRACTED, **{"xdut.xtrim.x0.": "xdut.xtrim.x2."})
    with pytest.raises(noise_breakdown.BreakdownError, match="xdut.xtrim.x2 is not in the netlist of kahto_trim"):
        noise_breakdown.breakdown(values, case_cells())


def test_overlapping_groups_fail(monkeypatch):
    print("adding a second group for the fold's M2 size and a whole-cell group over kahto_cmfb")
    extra = ("M2 copy", "xfold", "pfet_01v8", 2, 14, None)
    monkeypatch.setattr(noise_breakdown, "GROUPS", noise_breakdown.GROUPS + (extra,))
    with pytest.raises(noise_breakdown.BreakdownError, match="more than one group: M2 sources, M2 copy"):
        noise_breakdown.group_of(["xdut", "xfold", "x1"], case_cells())
    monkeypatch.setattr(noise_breakdown, "GROUPS", noise_breakdown.GROUPS + (("cmfb", "xcmfb", None, None, None, None),))
    with pytest.raises(noise_breakdown.BreakdownError, match="more than one group"):
        noise_breakdown.breakdown(case_values(EXTRACTED), case_cells())


def test_noisy_replica_fails():
    print("giving a replica 1 nV at the output")
    values = case_values(EXTRACTED)
    replica = "onoise.m.xreplica_m10.msky130_fd_pr__nfet_01v8"
    values[replica] = values[replica + ".id"] = 1e-9
    with pytest.raises(noise_breakdown.BreakdownError, match="replicas"):
        noise_breakdown.breakdown(values, case_cells())


def test_silent_poly_resistor_fails():
    print("silencing the resistor segment of M10, while the fold's dummy segment stays silent too")
    values = scaled(case_values(EXTRACTED), "onoise_r.xdut.xcmfb.x7.", 0)
    with pytest.raises(noise_breakdown.BreakdownError, match="xdut.xcmfb.x7 make no noise"):
        noise_breakdown.breakdown(values, case_cells())


def test_garbled_extracted_summary_fails():
    print("reading an extracted summary with a letter O in one value")
    with pytest.raises(noise_breakdown.BreakdownError, match="garbled"):
        case_values(EXTRACTED, **{"xpair.x3.msky130_fd_pr__nfet_01v8 = 3.000000e-08":
                                  "xpair.x3.msky130_fd_pr__nfet_01v8 = 3.0000O0e-08"})


@pytest.mark.parametrize("old, new, message", [
    ("w=48 l=6", "w=4B l=6", "garbled value '4b'"),
    ("w=48 l=6", "w=48", "without four nets, W and L"),
    ("X5 outn vbn_casc sink_n vss", "X5 outn vbn_casc sink_n", "without four nets"),
    ("sky130_fd_pr__pfet_01v8_lvt ad=1.334", "pfet_01v8_lvt ad=1.334", "no kit device"),
    (".ends kahto_cmfb\n", "", "has no .ends"),
])
def test_garbled_netlists_fail(old, new, message):
    print(f"reading a netlist with {old!r} written as {new!r}")
    with pytest.raises(noise_breakdown.BreakdownError, match=message):
        case_cells(**{old: new})


def test_empty_netlist_fails():
    print("reading a netlist without devices")
    with pytest.raises(noise_breakdown.BreakdownError, match="no kit devices"):
        noise_breakdown.read_netlist("* The cells\n.subckt kahto_pair a b\n.ends\n", "case")


def test_resistors_in_cells_join_their_group():
    print("breaking down a summary with kit resistors in the fold, the CMFB, the bias and the bench")
    result = noise_breakdown.breakdown(case_values("noise_contributions_resistors.txt"), case_cells(SCHEMATIC_CELLS))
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
        noise_breakdown.breakdown(values, case_cells(SCHEMATIC_CELLS))


def test_sources_that_miss_their_device_fail():
    print("doubling one flicker source so that M5 no longer matches its sources")
    values = case_values(**{".1overf = 6.400000e-08": ".1overf = 1.280000e-07"})
    with pytest.raises(noise_breakdown.BreakdownError, match="sources of"):
        noise_breakdown.breakdown(values, case_cells(SCHEMATIC_CELLS))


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
        noise_breakdown.breakdown(values, case_cells(SCHEMATIC_CELLS))


def test_instance_paths():
    print("reading instance paths from noise vector names")
    assert noise_breakdown.instance_path("onoise.m.xdut.xfold.xm2a_1.msky130_fd_pr__pfet_01v8") == [
        "xdut", "xfold", "xm2a_1"]
    assert noise_breakdown.instance_path("onoise.m.xdut.xquad.x7.msky130_fd_pr__nfet_01v8") == ["xdut", "xquad", "x7"]
    assert noise_breakdown.instance_path("onoise.m.xreplica_m1a.msky130_fd_pr__nfet_01v8") == ["xreplica_m1a"]
    assert noise_breakdown.instance_path("onoise_r.xreplica_r10.x0.rhead") == ["xreplica_r10"]
    assert noise_breakdown.instance_path("onoise_rvcm") == ["rvcm"]
    assert noise_breakdown.instance_path("onoise_r.xdut.xfold.x7.x0.rbody") == ["xdut", "xfold", "x7"]
    assert noise_breakdown.instance_path("onoise_r.xsource.x0.rbody") == ["xsource", "x0", "rbody"]
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.instance_path("inoise_spectrum")


def test_macro_cells_follow_the_top():
    print("reading the leaf cell instances of src/kahto_ota.spice")
    assert noise_breakdown.INSTANCES == {
        "xbias": "kahto_bias", "xpair": "kahto_pair", "xfold": "kahto_fold", "xquad": "kahto_cmfb_quad",
        "xcmfb": "kahto_cmfb", "xtrim": "kahto_trim"}
    assert {instance for _, instance, *_ in noise_breakdown.GROUPS} == set(noise_breakdown.INSTANCES)


def test_views_of_a_run():
    print("telling the extracted cells from the schematics and failing a drawn cell run as its schematic")
    assert noise_breakdown.check_views(case_cells(), "tt", SIX_CELLS) == {cell: "extracted" for cell in
                                                                         noise_breakdown.INSTANCES.values()}
    found = noise_breakdown.views(case_cells(SCHEMATIC_CELLS))
    assert set(found.values()) == {"schematic"}
    with pytest.raises(noise_breakdown.BreakdownError, match="tt: kahto_cmfb, kahto_fold drawn but simulated"):
        noise_breakdown.check_views(case_cells(SCHEMATIC_CELLS), "tt", {"kahto_fold", "kahto_cmfb"})
    cells = case_cells()
    del cells["kahto_trim"]
    with pytest.raises(noise_breakdown.BreakdownError, match="no devices of kahto_trim"):
        noise_breakdown.views(cells)


def test_drawn_cells_follow_the_includes(tmp_path):
    print("reading the drawn cells of a configuration and of the one it includes")
    (tmp_path / "inner.toml").write_text('[[cell]]\nname = "kahto_fold"\nlayout = "fold.gds"\n'
                                         '[[cell]]\nname = "kahto_cmfb"\nschematic = "cmfb.spice"\n')
    (tmp_path / "outer.toml").write_text(f'include = "{tmp_path / "inner.toml"}"\n'
                                         '[[cell]]\nname = "kahto_pair"\nlayout = "pair.gds"\n')
    assert noise_breakdown.drawn_cells(tmp_path / "outer.toml") == {"kahto_fold", "kahto_pair"}
    configured = tomllib.loads((ROOT / "signoff" / "kahto.toml").read_text())
    assert noise_breakdown.drawn_cells() == {cell["name"] for cell in configured["cell"] if "layout" in cell}
    with pytest.raises(noise_breakdown.BreakdownError, match="cannot be read"):
        noise_breakdown.drawn_cells(tmp_path / "missing.toml")


def unit_names():
    """Noise vectors of a device in every leaf cell."""
    return [f"onoise.m.xdut.{instance}.x0.msky130_fd_pr__nfet_01v8" for instance in noise_breakdown.INSTANCES]


def unit_figures():
    figures = {}
    for key in noise_breakdown.UNITS:
        figures.update({f"{key}_gm_ua": 2.0, f"{key}_id_na": 100.0, f"{key}_margin_mv": 150.0})
    figures["m1_gm_ua"] = 4.0
    return figures


def test_unit_gm_counts_one_side():
    print("scaling unit gm by the parallel units of one side, counted in the device tables")
    names, figures = unit_names(), unit_figures()
    units = {unit["key"]: unit for unit in noise_breakdown.unit_table(figures, [{"group": "all", "names": names}])}
    parallel = {"m1": 2, "m0": 7, "m2": 7, "m4": 1, "m3": 1, "m5": 3, "m9a": 2, "m9b": 2, "m7": 7, "mib": 7,
                "m11": 1, "m10": 2, "mis": 5, "m12": 1}
    assert {key: unit["parallel"] for key, unit in units.items()} == parallel
    assert units["m1"]["gm"] == pytest.approx(8) and units["m1"]["unit"] == "xpair.xm1a_1"
    assert units["m9b"]["gm_ratio"] == pytest.approx(0.5)
    assert units["m2"]["gm"] == pytest.approx(14) and units["m2"]["gm_ratio"] == pytest.approx(1.75)
    assert units["mis"]["gm_ratio"] == pytest.approx(1.25) and units["m10"]["unit"] == "xcmfb.xm10_1"
    assert units["m2"]["gm_id"] == pytest.approx(20)
    del figures["m5_margin_mv"]
    with pytest.raises(noise_breakdown.BreakdownError, match="m5_margin_mv"):
        noise_breakdown.unit_table(figures, [{"group": "all", "names": names}])


def test_unit_tables_that_fail(tmp_path):
    print("counting the units in a missing, a garbled and an unrelated device table")
    names, figures = unit_names(), unit_figures()
    rows = [{"group": "all", "names": names}]
    with pytest.raises(noise_breakdown.BreakdownError, match="missing"):
        noise_breakdown.unit_table(figures, rows, tmp_path)
    for table in (ROOT / "cells" / "tables").glob("*.tbl"):
        (tmp_path / table.name).write_text(table.read_text())
    fold = (ROOT / "cells" / "tables" / "kahto_fold.tbl").read_text()
    (tmp_path / "kahto_fold.tbl").write_text(fold.replace("MOS M0_1 nfet_01v8 2 5", "MOS M0_1 nfet_01v8 2"))
    with pytest.raises(noise_breakdown.BreakdownError, match="kahto_fold.tbl:5"):
        noise_breakdown.unit_table(figures, rows, tmp_path)
    cmfb = (ROOT / "cells" / "tables" / "kahto_cmfb.tbl").read_text()
    (tmp_path / "kahto_fold.tbl").write_text(fold)
    (tmp_path / "kahto_cmfb.tbl").write_text(cmfb.replace("MIs_", "MIc_"))
    with pytest.raises(noise_breakdown.BreakdownError, match="table of kahto_cmfb holds no unit xmis_1"):
        noise_breakdown.unit_table(figures, rows, tmp_path)
    with pytest.raises(noise_breakdown.BreakdownError, match="no noise contribution from xquad"):
        noise_breakdown.unit_table(figures, [{"group": "all", "names": [name for name in names if "xquad" not in name]}])


def test_page_names_the_views():
    print("writing a page from the extracted summary")
    result, _ = extracted_rows()
    result["views"] = noise_breakdown.views(case_cells())
    result["units"] = noise_breakdown.unit_table(unit_figures(), [{"group": "all", "names": unit_names()}])
    schematic = dict(result, views=dict(result["views"], kahto_cmfb="schematic"))
    text = noise_breakdown.page({"tt": result, "ff_hot": schematic}, "make noise-breakdown")
    assert "generated by ``scripts/noise_breakdown.py``" in text
    assert "   * - kahto_cmfb\n     - extracted\n     - schematic\n" in text
    assert "signoff sim reports/kahto.toml noise_breakdown --corner CORNER" in text and "--schematic" not in text
    assert "xcmfb.xmis_1" in text and "(replica)" not in text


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


def run_folder(tmp_path, total=10.0):
    run = tmp_path / "spec" / noise_breakdown.BENCH / "tt"
    run.mkdir(parents=True)
    figures = "".join(f"{name} = {value:.10e}\n" for name, value in unit_figures().items())
    (run / "run.log").write_text(figures + f"vn_nv = {total:.10e}\n")
    (run / noise_breakdown.CONTRIBUTIONS).write_text((CASES / EXTRACTED).read_text())
    (run / noise_breakdown.NETLIST).write_text((CASES / EXTRACTED_CELLS).read_text())
    return run


def test_collect_a_run(tmp_path):
    print("collecting a run of six extracted cells")
    run_folder(tmp_path)
    result = noise_breakdown.collect(tmp_path, "tt", SIX_CELLS)
    assert result["sum_nv"] == pytest.approx(10)
    assert set(result["views"].values()) == {"extracted"}
    assert len(result["units"]) == len(noise_breakdown.UNITS)


@pytest.mark.parametrize("missing", [noise_breakdown.CONTRIBUTIONS, noise_breakdown.NETLIST])
def test_run_without_its_files_fails(tmp_path, missing):
    print(f"collecting a run that left no {missing}")
    (run_folder(tmp_path) / missing).unlink()
    with pytest.raises(noise_breakdown.BreakdownError, match=f"left no {missing}"):
        noise_breakdown.collect(tmp_path, "tt", SIX_CELLS)


def test_run_with_another_total_fails(tmp_path):
    print("collecting a run whose printed total differs from its summary")
    run_folder(tmp_path, total=20.0)
    with pytest.raises(noise_breakdown.BreakdownError, match="differs"):
        noise_breakdown.collect(tmp_path, "tt", SIX_CELLS)


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch):
    print("running the breakdown with a simulation that fails")

    def failing(corner, runs):
        raise noise_breakdown.BreakdownError(f"{corner}: signoff sim exited with 1")

    monkeypatch.setattr(noise_breakdown, "simulate", failing)
    page = tmp_path / "noise_breakdown.rst"
    assert noise_breakdown.main(["--runs", str(tmp_path / "runs"), "--page", str(page)]) == 1
    assert not page.exists()


# The deck

def circuit(path):
    text = (ROOT / "benches" / path).read_text()
    lines = text[:text.index(".control")].splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*")]


def replica_lines(deck="noise_breakdown.sp"):
    lines = circuit(deck)
    return lines[next(index for index, line in enumerate(lines) if line.startswith("egate_")):]


def replica_groups(lines):
    """{replica name: its lines}, a continuation line with the line above it."""
    groups, name = {}, None
    for line in lines:
        if not line.startswith("+"):
            name = line.split()[0].split("_", 1)[1]
        groups.setdefault(name, []).append(line)
    return groups


def test_deck_matches_noise_bench():
    print("comparing the circuit of the breakdown deck, less its replicas, with the noise bench")
    lines = circuit("noise_breakdown.sp")
    assert lines[:len(lines) - len(replica_lines())] == circuit("noise.sp")
    control = (ROOT / "benches" / "noise_breakdown.sp").read_text().split(".control")[1]
    assert "@m.xdut." not in control
    assert "option sparse" in control
    assert "noise v(outp, outn) vinp lin 1 100k 100k 1" in control


def test_replicas_copy_the_ac_bench():
    print("comparing the replicas that the breakdown deck shares with the ac bench")
    lines = replica_lines()
    assert all(line.split()[0].startswith(("egate_", "edrain_", "ebulk_", "esource_", "xreplica_", "+"))
               for line in lines)
    ours, theirs = replica_groups(lines), replica_groups(replica_lines("ac.sp"))
    shared = {"m1a", "m9a", "m9b", "m2a", "m4a", "m3a", "m5a", "ib", "m11"}
    assert shared <= set(theirs)
    for name in shared:
        assert ours[name] == theirs[name], name
    assert set(ours) == shared | {"m0", "m7a", "m10", "r10", "is", "m12"}


def test_replica_sizes_follow_the_tables():
    print("comparing the replica sizes with the device tables")
    units = {"m1a": ("kahto_pair", "m1a_1"), "m9a": ("kahto_cmfb_quad", "m9a_1"), "m9b": ("kahto_cmfb_quad", "m9b_1"),
             "m0": ("kahto_fold", "m0_1"), "m2a": ("kahto_fold", "m2a_1"), "m4a": ("kahto_fold", "m4a"),
             "m3a": ("kahto_fold", "m3a"), "m5a": ("kahto_fold", "m5a_1"), "m7a": ("kahto_cmfb", "m7a_1"),
             "ib": ("kahto_cmfb", "mib_1"), "m11": ("kahto_cmfb", "m11"), "m10": ("kahto_cmfb", "m10_1"),
             "r10": ("kahto_cmfb", "r10_1"), "is": ("kahto_cmfb", "mis_1"), "m12": ("kahto_cmfb", "m12")}
    rows = {}
    for table in {table for table, _ in units.values()}:
        for line in (ROOT / "cells" / "tables" / f"{table}.tbl").read_text().splitlines():
            fields = line.split()
            if fields[:1] in (["MOS"], ["RES"]):
                rows[table, fields[1].lower()] = fields[2:5]
    found = set()
    for line in replica_lines():
        if line.startswith("xreplica_"):
            fields = line.split()
            name = fields[0].removeprefix("xreplica_")
            sizes = {key.lower(): value for key, value in (field.split("=") for field in fields if "=" in field)}
            model, *dimensions = rows[units[name]]
            if name == "r10":
                assert fields[4] == f"sky130_fd_pr__{model}" and float(sizes["l"]) == float(dimensions[0])
            else:
                assert fields[5] == f"sky130_fd_pr__{model}"
                assert (float(sizes["w"]), float(sizes["l"])) == (float(dimensions[0]), float(dimensions[1])), name
            found.add(name)
    assert found == set(units)


def test_replicas_sit_on_copies():
    print("checking that every replica is driven by voltage copies with its source at ground")
    lines = [line.split() for line in replica_lines() if not line.startswith("+")]
    sources = {fields[0]: fields[1:] for fields in lines if fields[0].startswith("e")}
    for fields in lines:
        if not fields[0].startswith("xreplica_m") and fields[0] not in ("xreplica_ib", "xreplica_is"):
            continue
        name = fields[0].removeprefix("xreplica_")
        drain, gate, source, bulk = fields[1:5]
        assert sources[f"egate_{name}"][0] == gate and drain in (f"replica_{name}_d", gate), name
        assert bulk == "0" or sources[f"ebulk_{name}"][0] == bulk, name
        # the M10 half finds its own source over a copy of R10
        assert source == ("replica_m10_s" if name == "m10" else "0"), name
    resistor = next(fields for fields in lines if fields[0] == "xreplica_r10")
    assert resistor[1:4] == ["0", "replica_m10_s", "0"]


def test_deck_prints_every_unit_from_a_replica():
    print("checking that the deck prints the figures of every unit the script reads, from replicas")
    control = (ROOT / "benches" / "noise_breakdown.sp").read_text().split(".control")[1]
    lets = {line.split()[1]: line for line in control.splitlines() if line.startswith("let ")}
    for key in noise_breakdown.UNITS:
        for figure in noise_breakdown.UNIT_FIGURES:
            assert "@m.xreplica_" in lets[f"{key}_{figure}"], f"{key}_{figure}"


def test_deck_probes_resolve_in_the_extraction(tmp_path):
    print("resolving the probes of the breakdown deck against the drawn cells' extractions")
    configuration = tomllib.loads((ROOT / "signoff" / "kahto.toml").read_text())
    try:
        cells = probes.library(configuration, tmp_path)
    except probes.ProbeError as error:
        pytest.fail(f"the cells of signoff/kahto.toml cannot be read: {error}")
    failed = probes.unresolved("noise_breakdown", ROOT / "benches" / "noise_breakdown.sp", "deck", cells)
    assert not failed, "\n".join(f"{probe}: {reason}" for probe, reason in failed)
