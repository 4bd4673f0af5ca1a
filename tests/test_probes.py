# Bench probe tests

import tomllib
from pathlib import Path

import pytest

import probes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONFIGURATION = tomllib.loads((ROOT / "signoff" / "kahto.toml").read_text())
BENCHES = {name: (path, kind) for name, path, kind in probes.bench_sources(CONFIGURATION)}

# probes of the planted cases that resolve, and those that must not
PLANTED_GOOD = {"xdut.xfold.sink_n", "xdut.fold_n", "xdut.tail", "@m.xreplica.msky130_fd_pr__nfet_01v8"}
PLANTED_BAD = {"xdut.xpair.source", "xdut.xcmfb.nothing", "xdut.xpair.tail",
               "@m.xdut.xpair.xm1a_1.msky130_fd_pr__nfet_01v8", "xdut.xquad.sense", "xdut.xfold.sink_q",
               "@m.xdut.xfold.xm3a.msky130_fd_pr__pfet_01v8", "xnone.fold_n"}
SCRIPT_GOOD = {"xdut.ref"}
SCRIPT_BAD = {"xdut.xfold.nowhere", "xdut.xquad.outp"}


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    print("extracting the drawn cells with Magic and reading the schematic netlists")
    try:
        return probes.library(CONFIGURATION, tmp_path_factory.mktemp("extraction"))
    except probes.ProbeError as error:
        pytest.fail(f"the cells of signoff/kahto.toml cannot be read: {error}")


def resolved_and_failed(path, kind, cells):
    failed = probes.unresolved(path.name, path, kind, cells)
    text, source = path.read_text(), path.name
    found = probes.deck_probes(text, source)[0] if kind == "deck" else probes.script_probes(text, source)
    return {str(probe) for probe in found}, {str(probe) for probe, _ in failed}


# Benches of the configuration

@pytest.mark.parametrize("bench", list(BENCHES))
def test_every_probe_of_the_bench_resolves(bench, cells):
    path, kind = BENCHES[bench]
    print(f"resolving the probes of bench {bench} in {path.relative_to(ROOT)}")
    failed = probes.unresolved(bench, path, kind, cells)
    assert not failed, "\n".join(f"{probe}: {reason}" for probe, reason in failed)


def test_drawn_cells_come_from_their_extraction(cells):
    drawn = [entry for entry in CONFIGURATION["cell"] if "layout" in entry]
    assert drawn, "signoff/kahto.toml names no drawn cell"
    for entry in drawn:
        name = entry["name"]
        print(f"checking the extraction of {name} against {entry['schematic']}")
        schematic = probes.subcircuits((ROOT / entry["schematic"]).read_text())[name]
        assert cells[name].ports == schematic.ports
        assert cells[name].instances and all(instance[1:].isdigit() for instance in cells[name].instances)


def test_ac_bench_probes_inside_the_macro():
    print("checking that the ac bench probes nets inside kahto_ota and kahto_fold")
    found = {str(probe) for probe in probes.deck_probes(*_deck("ac"))[0]}
    assert {"xdut.fold_n", "xdut.xfold.sink_n", "@m.xreplica_m11.msky130_fd_pr__pfet_01v8_lvt"} <= found


def _deck(bench):
    path, _ = BENCHES[bench]
    return path.read_text(), bench


# Planted probes

def test_planted_deck_probes_are_judged(cells):
    print("resolving the planted probes of tests/cases/probes_planted.sp")
    found, failed = resolved_and_failed(CASES / "probes_planted.sp", "deck", cells)
    assert found == PLANTED_GOOD | PLANTED_BAD
    assert failed == PLANTED_BAD


def test_planted_script_probes_are_judged(cells):
    print("resolving the planted probes of tests/cases/probes_planted_script.py")
    found, failed = resolved_and_failed(CASES / "probes_planted_script.py", "script", cells)
    assert found == SCRIPT_GOOD | SCRIPT_BAD
    assert failed == SCRIPT_BAD


# Missing inputs

def test_missing_layout_fails(tmp_path):
    print("extracting a cell whose GDS is missing")
    configuration = {"cell": [{"name": "kahto_pair", "schematic": "build/kahto_pair.spice",
                               "layout": "build/layout/nonexistent.gds"}]}
    with pytest.raises(probes.ProbeError, match="missing"):
        probes.library(configuration, tmp_path)


def test_garbled_layout_fails(tmp_path):
    print("extracting a GDS file that holds text")
    gds = tmp_path / "kahto_pair.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(probes.ProbeError, match="no netlist"):
        probes.extract(gds, "kahto_pair", tmp_path)


def test_missing_schematic_netlist_fails(tmp_path):
    print("reading a cell whose netlist is missing")
    configuration = {"cell": [{"name": "kahto_fold", "schematic": "build/nonexistent.spice"}]}
    with pytest.raises(probes.ProbeError, match="missing"):
        probes.library(configuration, tmp_path)


def test_missing_bench_file_fails(cells):
    print("resolving a bench whose deck is missing")
    with pytest.raises(probes.ProbeError, match="missing"):
        probes.unresolved("gone", ROOT / "benches" / "nonexistent.sp", "deck", cells)


# Parsing

NETLIST = """* title
.subckt cell a b
+ c
x1 a mid cell_two l=1
m2 mid b c c sky130_fd_pr__nfet_01v8__model w=1
rload c 0 1k ; load
eamp out 0 mid c 2
ebehave out2 0 vol='v(a)*2'
.ends cell
"""


def test_netlist_known_answer():
    print("parsing a small netlist")
    cell = probes.subcircuits(NETLIST)["cell"]
    assert cell.ports == ["a", "b", "c"]
    assert cell.nets == {"a", "b", "c", "mid", "0", "out", "out2"}
    assert cell.instances == {"x1": "cell_two"}
    assert cell.elements == {"x1", "m2", "rload", "eamp", "ebehave"}


def test_extraction_keeps_ports_and_labels():
    print("parsing a Magic netlist with unlabelled nets")
    cell = probes.extracted(".subckt top p q\nX0 p a_10_20# q q sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                            "X1 p mid x2/inner q sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert cell.nets == {"p", "q", "mid"}
    assert cell.instances == {"x0": "sky130_fd_pr__nfet_01v8", "x1": "sky130_fd_pr__nfet_01v8"}


def test_probes_known_answer():
    print("gathering the probes of a small deck")
    deck = ("* title\nxdut a b top\nelook look 0 xdut.n1 0 1\n.control\nsave a xdut.n2\n"
            "print @m.xdut.x1.msky130_fd_pr__nfet_01v8[vds] v(xdut.x1.n3)\necho xdut.n4\n.endc\n.end\n")
    found, instances, _ = probes.deck_probes(deck, "deck")
    assert [(probe.kind, probe.path) for probe in found] == [
        ("net", "xdut.n1"), ("net", "xdut.n2"), ("device", "m.xdut.x1.msky130_fd_pr__nfet_01v8"), ("net", "xdut.x1.n3")]
    assert instances == {"xdut": "top"}


def test_resolution_known_answer():
    print("resolving probes against a two-level hierarchy")
    cells = probes.subcircuits(".subckt top a b\nx1 a n1 leaf\n.ends\n.subckt leaf p q\n"
                               "xm1 p inner q q sky130_fd_pr__nfet_01v8\n.ends\n")
    instances = {"xdut": "top"}
    answers = {
        ("net", "xdut.n1"): None,
        ("net", "xdut.x1.inner"): None,
        ("device", "m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8"): None,
        ("net", "xdut.a"): "port",
        ("net", "xdut.x1.q"): "port",
        ("net", "xdut.x2.inner"): "no instance x2",
        ("net", "xdut.x1.xm1.inner"): "holds no nets",
        ("device", "m.xdut.x1.xm1.msky130_fd_pr__pfet_01v8"): "no device",
        ("net", "xother.n1"): "no instance xother",
    }
    for (kind, path), answer in answers.items():
        reason = probes.resolve(probes.Probe(kind, path, "test"), instances, cells)
        assert (reason is None) if answer is None else (answer in reason), (path, reason)


def test_a_port_added_last_changes_nothing(cells):
    print("resolving the ac probes with a pd port added as the last port of kahto_ota")
    text = (ROOT / "src" / "kahto_ota.spice").read_text().replace("trim1 trim0\n", "trim1 trim0 pd\n", 1)
    top = probes.subcircuits(text)["kahto_ota"]
    assert top.ports[-1] == "pd"
    found, instances, own = probes.deck_probes(*_deck("ac"))
    known = own | {"kahto_ota": top} | cells
    assert all(probes.resolve(probe, instances, known) is None for probe in found)


@pytest.mark.parametrize("text, message", [
    ("+ a b\n", "continuation"),
    (".subckt cell a\nr1 a 0 1\n", "no .ends"),
    (".ends\n", "outside"),
    (".subckt cell a\n.subckt inner b\n.ends\n.ends\n", "inside"),
    (".subckt cell a\nx1 a\n.ends\n", "no nodes and cell"),
    (".subckt cell a\nz1 a 0\n.ends\n", "no SPICE element"),
    (".subckt cell a\nm1 a a 0\n.ends\n", "fewer than 4"),
    (".control\nop\n", "no .endc"),
])
def test_garbled_netlist_fails(text, message):
    print(f"parsing a garbled netlist that should fail with {message!r}")
    with pytest.raises(probes.ProbeError, match=message):
        probes.subcircuits(text)


@pytest.mark.parametrize("text", ["", ".subckt a p\n.ends\n.subckt b q\n.ends\n"])
def test_extraction_without_one_cell_fails(text):
    print("parsing an extraction that holds no single cell")
    with pytest.raises(probes.ProbeError, match="subcircuits"):
        probes.extracted(text)


def test_script_that_is_not_python_fails():
    print("reading probes from a script with a syntax error")
    with pytest.raises(probes.ProbeError, match="not Python"):
        probes.script_probes("def broken(:\n", "broken.py")
