# Saturation margin tests

import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "ac_margins.py"
CASE = Path(__file__).resolve().parent / "cases" / "ac_margins_run.log"
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")

# margins of the case log, V_DS - V_DSsat of each device
EXPECTED = {
    "m1a_margin_v": 0.95, "m1b_margin_v": 0.93, "m2a_margin_v": 0.18, "m2b_margin_v": 0.19,
    "m3a_margin_v": 0.48, "m3b_margin_v": 0.46, "m4a_margin_v": 0.38, "m4b_margin_v": 0.39,
    "m5a_margin_v": 0.16, "m5b_margin_v": 0.17, "m9a_margin_v": 0.953, "m9b_margin_v": 0.973,
    "m9c_margin_v": 0.983, "m9d_margin_v": 0.963, "ib_margin_v": 0.14, "m11_margin_v": 0.525,
    "sense_less_ref_v": -0.02, "margin_worst_v": 0.14,
}

specification = importlib.util.spec_from_file_location("ac_margins", SCRIPT)
ac_margins = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ac_margins)


def device_vector(name, quantity):
    instance, model = {device: (path, kind) for device, path, kind in ac_margins.DEVICES}[name]
    return ac_margins.vector(instance, model, quantity)


def edited(replace=None, drop=None, add=None):
    """The case log with printed vectors given new value texts, one dropped, or one line added."""
    replace = replace or {}
    lines = []
    for line in CASE.read_text().splitlines():
        name = line.partition(" = ")[0]
        if name == drop:
            continue
        if name in replace:
            line = f"{name} = {replace[name]}"
        lines.append(line)
    if add:
        lines.append(add)
    return "\n".join(lines) + "\n"


def run_script(*arguments, environment=None):
    if environment is None:
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    print(done.stderr)
    return done


# Known answer

def test_case_log_gives_known_margins():
    print("computing the margins of the case log")
    result = ac_margins.figures(CASE.read_text())
    assert list(result) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, abs=1e-9), name


def test_script_prints_only_figures():
    print("running the margin script on the case log")
    done = run_script(CASE)
    assert done.returncode == 0
    printed = {}
    for line in done.stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"stdout holds a line that is not a figure: {line!r}"
        printed[match[1]] = float(match[2])
    assert printed == pytest.approx(EXPECTED, abs=1e-6)
    assert "worst margin 0.1400 V at ib (xreplica_ib)" in done.stderr


def test_script_reads_run_log_from_signoff_dir(tmp_path):
    print("running the margin script in a run folder")
    (tmp_path / "run.log").write_text(CASE.read_text())
    done = run_script(environment=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    assert "margin_worst_v = 0.14" in done.stdout


# Worst and sign

@pytest.mark.parametrize("low, high", [("m2a", "m5b"), ("m5b", "m2a"), ("m1a", "m11"), ("m11", "m1a")])
def test_worst_takes_smallest_in_either_order(low, high):
    print(f"worst of {low} at 0.05 V and {high} at 0.08 V")
    margins = {name: 0.5 for name, _, _ in ac_margins.DEVICES}
    margins[low] = 0.05
    margins[high] = 0.08
    assert ac_margins.worst(margins) == (low, 0.05)


def test_worst_is_negative_for_linear_region():
    print("worst of a set with a device out of saturation")
    margins = {"m1a": 0.3, "m3b": -0.02, "m4a": 0.01}
    assert ac_margins.worst(margins) == ("m3b", -0.02)


@pytest.mark.parametrize("values", [{}, {"m1a": float("nan")}, {"m1a": 0.2, "m2a": None}])
def test_worst_rejects_bad_sets(values):
    print(f"worst of bad set {values}")
    with pytest.raises(ac_margins.MarginError):
        ac_margins.worst(values)


@pytest.mark.parametrize("sense, ref, expected", [(1.34, 1.36, -0.02), (1.36, 1.34, 0.02)])
def test_sense_less_ref_keeps_its_sign(sense, ref, expected):
    print(f"sense at {sense} V, ref at {ref} V, with the M9, Ib and M11 replicas moved along")
    replace = {"v(xdut.sense)": sense, "v(xdut.ref)": ref}
    for device, drain, source in (("m9a", sense, 0.34), ("m9b", ref, 0.34), ("m9c", ref, 0.33), ("m9d", sense, 0.33)):
        replace[device_vector(device, "vds")] = f"{drain - source:.6f}"
    replace[device_vector("ib", "vds")] = f"{1.8 - ref:.6f}"
    replace[device_vector("m11", "vgs")] = f"{ref - 0.87:.6f}"
    replace[device_vector("m11", "vds")] = f"{ref - 0.74:.6f}"
    replace[device_vector("m11", "vbs")] = f"{ref - 1.8:.6f}"
    result = ac_margins.figures(edited(replace=replace))
    assert result["sense_less_ref_v"] == pytest.approx(expected, abs=1e-9)
    assert result["m9a_margin_v"] == pytest.approx(sense - 0.34 - 0.047, abs=1e-9)
    assert result["m9c_margin_v"] == pytest.approx(ref - 0.33 - 0.047, abs=1e-9)
    assert result["ib_margin_v"] == pytest.approx(1.8 - ref - 0.3, abs=1e-9)


def test_reversed_device_gives_negative_margin():
    print("sink_p 0.1 V above outp, so M3b is reversed, with its replica and that of M5b moved along")
    replace = {"v(xdut.xfold.sink_p)": "1.005", device_vector("m3b", "vds"): "-0.1", device_vector("m3b", "vgs"): "-0.025",
               device_vector("m3b", "vbs"): "-1.005", device_vector("m5b", "vds"): "1.005"}
    result = ac_margins.figures(edited(replace=replace))
    assert result["m3b_margin_v"] == pytest.approx(-0.175, abs=1e-9)
    assert result["m5b_margin_v"] == pytest.approx(0.805, abs=1e-9)
    assert result["margin_worst_v"] == pytest.approx(-0.175, abs=1e-9)


# Missing and garbled values

@pytest.mark.parametrize("device, quantity", [("m1a", "vds"), ("m9d", "vdsat"), ("m11", "vds")])
def test_missing_device_fails(device, quantity):
    print(f"log without {device} {quantity}")
    with pytest.raises(ac_margins.MarginError, match="no value"):
        ac_margins.figures(edited(drop=device_vector(device, quantity)))


@pytest.mark.parametrize("node", ["v(xdut.sense)", "v(xdut.ref)", "v(inp)", "v(xdut.tail2)", "v(vcm)", "v(vdd)",
                                  "v(xdut.vbp_casc)", "v(xdut.xfold.sink_n)", "v(replica_m5b_s)"])
def test_missing_node_fails(node):
    print(f"log without {node}")
    with pytest.raises(ac_margins.MarginError, match="no value"):
        ac_margins.figures(edited(drop=node))


@pytest.mark.parametrize("text", ["abc", "", "nan", "inf", "-inf", "1e32", "0.4V"])
def test_garbled_value_fails(text):
    print(f"M2a vds printed as {text!r}")
    with pytest.raises(ac_margins.MarginError):
        ac_margins.figures(edited(replace={device_vector("m2a", "vds"): text}))


@pytest.mark.parametrize("text", ["0", "-2.6e-01"])
def test_non_positive_vdsat_fails(text):
    print(f"M4a vdsat printed as {text}")
    with pytest.raises(ac_margins.MarginError, match="V_DSsat"):
        ac_margins.figures(edited(replace={device_vector("m4a", "vdsat"): text}))


def test_value_printed_twice_fails():
    print("log with M5a vds twice")
    with pytest.raises(ac_margins.MarginError, match="twice"):
        ac_margins.figures(edited(add=f"{device_vector('m5a', 'vds')} = 3.0e-01"))


def test_garbled_log_fails_the_script(tmp_path):
    print("running the margin script on a log without M1b")
    log = tmp_path / "run.log"
    log.write_text(edited(drop=device_vector("m1b", "vdsat")))
    done = run_script(log)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "Error: ac_margins:" in done.stderr and "xreplica_m1b" in done.stderr


# Replicas

@pytest.mark.parametrize("device, quantity, text", [
    ("m1a", "vds", "1.0020"), ("m1a", "vds", "0.9980"), ("m1b", "vgs", "0.5590"),
    ("m9c", "vbs", "-0.3400"), ("m9d", "vgs", "0.5750"), ("m9b", "vds", "-1.0200"),
    ("m2a", "vds", "-0.4600"), ("m2b", "vgs", "-1.2000"), ("m4a", "vbs", "0.4600"), ("m4b", "vds", "0.4250"),
    ("m3a", "vgs", "0.6300"), ("m5b", "vds", "0.3800"), ("ib", "vds", "0.4500"), ("m11", "vgs", "-0.4900"),
])
def test_replica_off_its_nodes_fails(device, quantity, text):
    print(f"replica of {device} with {quantity} printed as {text}")
    with pytest.raises(ac_margins.MarginError, match=f"replica of {device} has {quantity}"):
        ac_margins.figures(edited(replace={device_vector(device, quantity): text}))


@pytest.mark.parametrize("shift", [0.0005, -0.0005])
def test_replica_within_a_millivolt_passes(shift):
    print(f"replica of M1a with vds off by {shift * 1e3:+.1f} mV")
    result = ac_margins.figures(edited(replace={device_vector("m1a", "vds"): f"{1.0 + shift:.6f}"}))
    assert result["m1a_margin_v"] == pytest.approx(0.95 + shift, abs=1e-9)


@pytest.mark.parametrize("node, device, quantity", [
    ("v(inp)", "m1a", "vgs"), ("v(xdut.vbp)", "m2a", "vgs"), ("v(vdd)", "m2a", "vgs"), ("v(xdut.fold_p)", "m1b", "vds"),
    ("v(xdut.xfold.sink_n)", "m3a", "vgs"), ("v(replica_m5b_s)", "m5b", "vgs"), ("v(xdut.cmfb)", "m5a", "vgs"),
])
def test_net_moved_without_replica_fails(node, device, quantity):
    print(f"{node} moved by 10 mV while the replicas keep their voltages")
    value = ac_margins.voltage(ac_margins.printed_values(CASE.read_text()), node) + 0.01
    with pytest.raises(ac_margins.MarginError, match=f"replica of {device} has {quantity}"):
        ac_margins.figures(edited(replace={node: f"{value:.6f}"}))


@pytest.mark.parametrize("text", ["abc", "", "nan"])
def test_garbled_replica_voltage_fails(text):
    print(f"M9a replica vbs printed as {text!r}")
    with pytest.raises(ac_margins.MarginError):
        ac_margins.figures(edited(replace={device_vector("m9a", "vbs"): text}))


@pytest.mark.parametrize("arguments", [("/nonexistent/run.log",), ()])
def test_missing_log_fails_the_script(arguments):
    print(f"running the margin script with {arguments or 'no log'}")
    done = run_script(*arguments)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "Error: ac_margins:" in done.stderr


# Deck and configuration

def deck_lines():
    return [line.split() for line in (ROOT / "benches" / "ac.sp").read_text().lower().splitlines() if line.strip()]


def test_deck_prints_every_vector_the_script_reads():
    print("checking benches/ac.sp against the device list")
    printed = set()
    for fields in deck_lines():
        if fields[0] == "print":
            printed.update(fields[1:])
    wanted = {ac_margins.SENSE, ac_margins.REF}
    for name, (_, *nets) in ac_margins.REPLICAS.items():
        wanted |= {ac_margins.node_vector(net) for net in nets if net != "0"}
        wanted |= {device_vector(name, quantity) for quantity in ("vgs", "vds", "vbs", "vdsat")}
    assert wanted <= printed, sorted(wanted - printed)


def test_deck_reads_no_device_inside_the_macro():
    print("checking that benches/ac.sp reads no device of kahto_ota by its schematic name")
    text = (ROOT / "benches" / "ac.sp").read_text().lower()
    assert "@m.xdut." not in text


def test_deck_replicas_copy_the_nets_the_script_names():
    print("checking the sources that bias each replica in benches/ac.sp")
    sources = {fields[0]: fields[1:] for fields in deck_lines() if fields[0][0] == "e"}
    instances = {fields[0]: fields[1:] for fields in deck_lines() if fields[0].startswith("xreplica_")}
    assert len(instances) == len(ac_margins.REPLICAS)
    for name, (model, drain, gate, source, bulk) in ac_margins.REPLICAS.items():
        for terminal, plus in {"gate": gate, "drain": drain, "bulk": bulk}.items():
            assert sources[f"e{terminal}_{name}"] == [f"replica_{name}_{terminal[0]}", "0", plus, source, "1"]
        instance = instances[f"xreplica_{name}"]
        assert instance[:5] == [f"replica_{name}_d", f"replica_{name}_g", "0", f"replica_{name}_b",
                                f"sky130_fd_pr__{model}"]


# real unit behind each replica: cell, its instance in kahto_ota, device in the cell's table
UNITS = {
    "m1a": ("kahto_pair", "xpair", "M1a_1"), "m1b": ("kahto_pair", "xpair", "M1b_1"),
    "m2a": ("kahto_fold", "xfold", "M2a_1"), "m2b": ("kahto_fold", "xfold", "M2b_1"),
    "m3a": ("kahto_fold", "xfold", "M3a"), "m3b": ("kahto_fold", "xfold", "M3b"),
    "m4a": ("kahto_fold", "xfold", "M4a"), "m4b": ("kahto_fold", "xfold", "M4b"),
    "m5a": ("kahto_fold", "xfold", "M5a_1"), "m5b": ("kahto_fold", "xfold", "M5b_1"),
    "m9a": ("kahto_cmfb_quad", "xquad", "M9a_1"), "m9b": ("kahto_cmfb_quad", "xquad", "M9b_1"),
    "m9c": ("kahto_cmfb_quad", "xquad", "M9c_1"), "m9d": ("kahto_cmfb_quad", "xquad", "M9d_1"),
    "ib": ("kahto_cmfb", "xcmfb", "MIb_1"), "m11": ("kahto_cmfb", "xcmfb", "M11"),
}


def deck_net(cell, instance, net):
    """The name under which the ac deck reaches a net of one cell of kahto_ota."""
    table = (ROOT / "cells" / "tables" / f"{cell}.tbl").read_text().lower().splitlines()
    cell_ports = next(line.split()[1:] for line in table if line.startswith("ports "))
    if net not in cell_ports:
        return f"xdut.{instance}.{net}"

    # follow the port up to kahto_ota, and from its ports to the deck
    top = [line.split() for line in (ROOT / "src" / "kahto_ota.spice").read_text().lower().splitlines()]
    ports = next(fields[2:] for fields in top if fields[:2] == [".subckt", "kahto_ota"])
    placed = next(fields for fields in top if fields[:1] == [instance] and fields[-1] == cell)
    net = placed[1 + cell_ports.index(net)]
    if net not in ports:
        return f"xdut.{net}"
    xdut = next(fields for fields in deck_lines() if fields[0] == "xdut")
    return xdut[1 + ports.index(net)]


@pytest.mark.parametrize("name", list(UNITS))
def test_replica_matches_its_unit(name):
    cell, instance, device = UNITS[name]
    print(f"checking the replica of {name} against {device} of {cell}")
    model, *nets = ac_margins.REPLICAS[name]
    rows = [line.split() for line in (ROOT / "cells" / "tables" / f"{cell}.tbl").read_text().splitlines()]
    row = next((fields for fields in rows if fields[:2] == ["MOS", device]), None)
    assert row, f"{cell} has no device {device}"
    assert row[2] == model
    replica = next(fields for fields in deck_lines() if fields[0] == f"xreplica_{name}")
    assert f"w={row[3]}" in replica and f"l={row[4]}" in replica
    wanted = [deck_net(cell, instance, net.lower()) for net in row[5:9]]

    # the M5 replicas take their source from a copy of it
    if name in ("m5a", "m5b"):
        copy = next(fields for fields in deck_lines() if fields[0] == f"esource_{name}")
        assert nets[2] == f"replica_{name}_s" and copy[1:3] == [nets[2], "0"]
        assert copy[3:] == [wanted[2], "0", "1"]
        wanted[2] = nets[2]
    assert nets == wanted


def test_ac_bench_runs_the_script():
    print("checking the post script of the ac bench")
    configuration = tomllib.loads((ROOT / "signoff" / "kahto.toml").read_text())
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    assert benches["ac"]["post"] == "python3 benches/ac_margins.py"
