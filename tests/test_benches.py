# Bench structure tests

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subckt_body(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    ports = match.group(1).split()
    lines = [line.split() for line in match.group(2).splitlines()
             if line.strip() and not line.startswith("*")]
    return ports, lines


def test_cmloop_copy_matches_top():
    print("comparing the probed copy in benches/cmloop.sp with src/kahto_ota.spice")
    top_ports, top = subckt_body((ROOT / "src/kahto_ota.spice").read_text(), "kahto_ota")
    copy_ports, copy = subckt_body((ROOT / "benches/cmloop.sp").read_text(), "kahto_ota_cmprobe")
    assert copy_ports == top_ports + ["cmfb_drive", "cmfb_load"]

    # the only change is the cmfb net: drive side on kahto_cmfb, load side on kahto_fold
    renamed = []
    for fields in copy:
        cell = fields[-1]
        if cell == "kahto_cmfb":
            fields = [("cmfb" if net == "cmfb_drive" else net) for net in fields]
        if cell == "kahto_fold":
            fields = [("cmfb" if net == "cmfb_load" else net) for net in fields]
        renamed.append(fields)
    assert renamed == top


def test_cmloop_copy_split_is_real():
    print("checking that the probe really separates the cmfb driver from the sinks")
    _, copy = subckt_body((ROOT / "benches/cmloop.sp").read_text(), "kahto_ota_cmprobe")
    cells = {fields[-1]: fields for fields in copy}
    assert "cmfb_drive" in cells["kahto_cmfb"] and "cmfb_load" not in cells["kahto_cmfb"]
    assert "cmfb_load" in cells["kahto_fold"] and "cmfb_drive" not in cells["kahto_fold"]


# Common-mode loop deck on a synthetic amplifier

CASES = Path(__file__).resolve().parent / "cases"
SYNTHETIC = {"dm_gain": 1000, "dm_pole1": 1e3, "dm_pole2": 5e6, "cm_gain": 100, "cm_swing": 2, "cm_pole2": 4e6,
             "cm_cap": 10e-12}
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = ([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")
MEASURES = {
    "ugf_dm": "meas ac ugf_dm when vdb(adiff)=0 fall=1",
    "phase_dm": "meas ac phase_dm find vp(adiff) when vdb(adiff)=0 fall=1",
    "ugf_cm": "meas ac ugf_cm when vdb(tcm)=0 fall=1",
    "phase_cm": "meas ac phase_cm find vp(tcm) when vdb(tcm)=0 fall=1",
}


def unity_crossing(gain, poles):
    """(frequency, phase in degrees) where gain / prod(1 + j f / p) falls through 1."""
    def magnitude(frequency):
        return abs(gain / math.prod(1 + 1j * frequency / pole for pole in poles))

    low, high = 10.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return low, -sum(math.degrees(math.atan(low / pole)) for pole in poles)


def expected_figures(parameters):
    """Figures of benches/cmloop.sp on the synthetic amplifier, worked from its poles."""
    dm_ugf, dm_phase = unity_crossing(parameters["dm_gain"], (parameters["dm_pole1"], parameters["dm_pole2"]))
    drive_pole = 1 / (2 * math.pi * 1e6 * parameters["cm_cap"])
    ratios, margins = [], []
    for vod in (0, 0.1, -0.1):
        # the DC feedback sets Vod to minus the offset source, less the gain error
        diff = -vod * parameters["dm_gain"] / (1 + parameters["dm_gain"])
        cm_ugf, cm_phase = unity_crossing(parameters["cm_gain"] * (1 + parameters["cm_swing"] * diff),
                                          (drive_pole, parameters["cm_pole2"]))
        ratios.append(cm_ugf / dm_ugf)
        margins.append(180 + cm_phase)
    return {"ugf_ratio": ratios[0], "pm_deg": margins[0], "ugf_ratio_swing": min(ratios[1:]),
            "pm_deg_swing": min(margins[1:]), "pm_dm_deg": 180 + dm_phase, "ugf_dm_mhz": dm_ugf / 1e6}


def run_cmloop(tmp_path, edit=None, **overrides):
    """Run benches/cmloop.sp with its probed copy of kahto_ota replaced by the synthetic one."""
    deck = (ROOT / "benches/cmloop.sp").read_text()
    deck = re.sub(r"(?ms)^\.subckt kahto_ota_cmprobe .*?^\.ends kahto_ota_cmprobe\n", "", deck)
    if edit:
        assert deck.count(edit[0]) == 1, edit[0]
        deck = deck.replace(edit[0], edit[1])
    body = [line for line in deck.splitlines()[1:] if not line.startswith(".include")]
    parameters = SYNTHETIC | overrides
    head = ["* cmloop on the synthetic amplifier", ".param vdd=1.8",
            ".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items()),
            f".include {CASES / 'cmloop_ota.spice'}"]
    (tmp_path / "cmloop.sp").write_text("\n".join(head + body) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    print(f"running cmloop.sp on the synthetic amplifier with {overrides or 'default parameters'}")
    done = subprocess.run(["ngspice", "-b", "cmloop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {match[1]: float(match[2]) for match in map(FIGURE_LINE.fullmatch, done.stdout.splitlines()) if match}
    return done, figures, parameters


@pytest.mark.parametrize("swing", [2, -2])
def test_cmloop_figures_on_synthetic_amplifier(tmp_path, swing):
    done, figures, parameters = run_cmloop(tmp_path, cm_swing=swing)
    assert done.returncode == 0, done.stdout[-2000:]
    expected = expected_figures(parameters)
    print(f"expected {expected}")
    for name in ("ugf_ratio", "ugf_ratio_swing", "ugf_dm_mhz"):
        assert figures[name] == pytest.approx(expected[name], rel=0.01), name
    for name in ("pm_deg", "pm_deg_swing", "pm_dm_deg"):
        assert figures[name] == pytest.approx(expected[name], abs=0.5), name
    assert figures["m9_margin_v"] == pytest.approx(0.99, abs=1e-9)

    # the swing figures are the worse end, not the Vod = 0 values
    assert figures["ugf_ratio_swing"] < 0.9 * figures["ugf_ratio"]
    assert figures["pm_deg_swing"] < figures["pm_deg"] - 2


@pytest.mark.parametrize("swing, vod", [(9.96, "0.1"), (-9.96, "-0.1")])
def test_cmloop_stops_when_a_later_pass_finds_no_crossing(tmp_path, swing, vod):
    # The loop gain falls to 0.5 at one end of the range only, after Vod = 0 has measured.
    done, figures, _ = run_cmloop(tmp_path, cm_swing=swing)
    assert done.returncode != 0
    assert f"Error: cmloop: ugf_cm found no 0 dB crossing of the common-mode loop gain at Vod = {vod} V" in done.stdout
    assert "ugf_cm_mhz" in figures
    assert not {"ugf_ratio", "pm_deg", "ugf_ratio_swing", "pm_deg_swing"} & set(figures)


@pytest.mark.parametrize("name", list(MEASURES))
def test_cmloop_stops_on_each_failed_measure(tmp_path, name):
    done, figures, _ = run_cmloop(tmp_path, edit=(MEASURES[name], MEASURES[name].replace("fall=1", "fall=9")))
    assert done.returncode != 0
    assert f"Error: cmloop: {name} found no 0 dB crossing" in done.stdout
    assert "at Vod = 0 V" in done.stdout
    assert not {"ugf_ratio", "pm_deg", "ugf_ratio_swing", "pm_deg_swing"} & set(figures)


# vbp diode loop deck

SPLIT_PORTS = ["vbp_drive", "boost_en", "boost_gate"]

# schematic driver of the vbp node behind each gate net
DRIVERS = {"vbp_casc": "XMp_casc", "vbn": "XMp_sink_casc", "boost_en": "XMboost_switch"}


def joined(text):
    """Netlist text with continuation lines joined."""
    return re.sub(r"\n\+\s*", " ", text)


def built(name):
    path = ROOT / "build" / name
    assert path.is_file(), f"{path} is missing; make cells writes it"
    return path.read_text()


def sizes(fields):
    """Instance parameters of one card, names in lower case."""
    return {key.lower(): value for key, _, value in (word.partition("=") for word in fields if "=" in word)}


def test_vbp_loop_copy_matches_top():
    print("comparing the probed copy in benches/vbp_loop.sp with src/kahto_ota.spice")
    top_ports, top = subckt_body((ROOT / "src/kahto_ota.spice").read_text(), "kahto_ota")
    copy_ports, copy = subckt_body((ROOT / "benches/vbp_loop.sp").read_text(), "kahto_ota_vbpprobe")
    assert copy_ports == top_ports + ["vbp_drive", "vbp_load", "boost_en", "boost_gate"]

    # the only changes are the split bias cell and its gate line, vbp_load, in place of vbp
    renamed = []
    for fields in copy:
        if fields[-1] == "kahto_bias_vbp_split":
            assert fields[-4:-1] == SPLIT_PORTS
            fields = fields[:-4] + ["kahto_bias"]
        renamed.append([("vbp" if net == "vbp_load" else net) for net in fields])
    assert renamed == top
    assert not any("vbp" in fields for fields in copy)


def test_vbp_loop_split_bias_matches_extraction():
    print("comparing build/kahto_bias_vbp_split.spice with build/extracted/kahto_bias.spice")
    schematic_ports, _ = subckt_body(joined(built("kahto_bias.spice")), "kahto_bias")
    ports, cell = subckt_body(joined(built("extracted/kahto_bias.spice")), "kahto_bias")
    split_ports, split = subckt_body(joined(built("kahto_bias_vbp_split.spice")), "kahto_bias_vbp_split")
    assert ports == schematic_ports
    assert split_ports == ports + SPLIT_PORTS

    # only channel ends of transistors move to vbp_drive, and only the switch gate to boost_gate
    assert sum("boost_gate" in fields for fields in split) == 1
    restored = []
    for fields in split:
        if "boost_gate" in fields:
            assert fields.index("boost_gate") == 2 and "vbp_drive" in fields
            fields = [*fields[:2], "boost_en", *fields[3:]]
        if "vbp_drive" in fields:
            assert fields[0].startswith("X") and fields[2] in DRIVERS and "vbp" not in fields[1:5]
            assert [index for index, net in enumerate(fields) if net == "vbp_drive"] in ([1], [3])
            fields = [("vbp" if net == "vbp_drive" else net) for net in fields]
        restored.append(fields)
    assert restored == cell


def test_vbp_loop_split_moves_the_schematic_drivers():
    print("comparing the fingers moved to vbp_drive with the schematic drivers of kahto_bias")
    _, schematic = subckt_body(joined(built("kahto_bias.spice")), "kahto_bias")
    _, split = subckt_body(joined(built("kahto_bias_vbp_split.spice")), "kahto_bias_vbp_split")
    devices = {fields[0]: fields for fields in schematic}

    for gate, name in DRIVERS.items():
        device = devices[name]
        want = (device[5], float(sizes(device)["l"]), float(sizes(device)["w"]) * float(sizes(device).get("m", 1)))
        fingers = [fields for fields in split if "vbp_drive" in fields
                   and fields[2] == ("boost_gate" if gate == "boost_en" else gate)]
        lengths = {float(sizes(fields)["l"]) for fields in fingers}
        got = ({fields[5] for fields in fingers}, lengths, sum(float(sizes(fields)["w"]) for fields in fingers))
        print(f"{name}: {len(fingers)} fingers of {got[0]}, L {got[1]}, W {got[2]:g}, schematic {want}")
        assert got == ({want[0]}, {want[1]}, pytest.approx(want[2]))


def test_vbp_loop_deck_includes_the_split_bias():
    print("checking the include and the probe of benches/vbp_loop.sp")
    lines = (ROOT / "benches/vbp_loop.sp").read_text().splitlines()
    assert [line for line in lines if line.startswith(".include")] == [".include $ROOT/build/kahto_bias_vbp_split.spice"]
    assert "vprobe vbp_load vbp_drive dc 0 ac 0" in lines
    assert "iprobe 0 vbp_drive dc 0 ac 0" in lines


def test_vbp_loop_deck_reads_no_device_inside_the_macro():
    print("checking that benches/vbp_loop.sp reads no device of the bias by name")
    assert "@m.xdut." not in (ROOT / "benches/vbp_loop.sp").read_text().lower()


def deck_to_bias(net, deck):
    """Net of kahto_bias_vbp_split that a top-level net of benches/vbp_loop.sp names, or None."""
    ota_ports, ota = subckt_body(deck, "kahto_ota_vbpprobe")
    bias_ports, _ = subckt_body(joined(built("kahto_bias_vbp_split.spice")), "kahto_bias_vbp_split")
    top = [fields for fields in map(str.split, joined(deck).splitlines()) if fields and fields[0] == "xdut"]
    assert len(top) == 1
    bias = [fields for fields in ota if fields[0] == "xbias"]
    assert len(bias) == 1
    if net.startswith("xdut.xbias."):
        return net.removeprefix("xdut.xbias.")
    if net.startswith("xdut."):
        inner = net.removeprefix("xdut.")
    else:
        outer = dict(zip(top[0][1:-1], ota_ports))
        inner = outer.get(net)
    return dict(zip(bias[0][1:-1], bias_ports)).get(inner)


def test_vbp_loop_replicas_copy_extracted_fingers():
    print("matching each replica of benches/vbp_loop.sp with a finger of the extracted bias")
    deck = (ROOT / "benches/vbp_loop.sp").read_text()
    lines = [fields for fields in map(str.split, joined(deck).splitlines()) if fields]
    sources = {fields[0]: fields[1:] for fields in lines if fields[0].startswith("e")}
    replicas = {fields[0].removeprefix("xreplica_"): fields[1:] for fields in lines if fields[0].startswith("xreplica_")}
    _, split = subckt_body(joined(built("kahto_bias_vbp_split.spice")), "kahto_bias_vbp_split")
    assert set(replicas) == {"diode", "casc", "sink", "sink_casc", "boost", "switch"}

    for name, instance in replicas.items():
        assert instance[:4] == [f"replica_{name}_d", f"replica_{name}_g", "0", f"replica_{name}_b"]
        copied = {}
        for terminal in ("gate", "drain", "bulk"):
            node, ground, plus, minus, gain = sources[f"e{terminal}_{name}"]
            assert (node, ground, gain) == (f"replica_{name}_{terminal[0]}", "0", "1")
            copied[terminal], copied["source"] = plus, minus
        nets = {terminal: deck_to_bias(net, deck) for terminal, net in copied.items()}
        assert None not in nets.values(), (name, copied)

        # a finger of the same device, size and nets, in either orientation
        matches = [fields for fields in split if fields[0].startswith("X") and fields[5] == instance[4]
                   and sizes(fields) == sizes(instance) and fields[2] == nets["gate"] and fields[4] == nets["bulk"]
                   and {fields[1], fields[3]} == {nets["drain"], nets["source"]}]
        print(f"replica {name}: {instance[4]} on {nets}, {len(matches)} fingers")
        assert matches, name


def test_vbp_loop_probed_bias_nets_are_labelled(tmp_path):
    print("extracting the bias layout with Magic and checking the labels of the probed nets")
    import probes
    deck = (ROOT / "benches/vbp_loop.sp").read_text().lower()
    probed = set(re.findall(r"xdut\.xbias\.(\w+)", deck))
    assert {"pd_mid", "vbp_sink", "boost"} <= probed
    cell = probes.extracted(probes.extract(ROOT / "build/layout/kahto_bias.gds", "kahto_bias", tmp_path))
    assert probed <= cell.nets, sorted(probed - cell.nets)


# vbp loop deck on a synthetic loop: two poles, with the boost raising the first and lowering the gain,
# and the loop devices as level 1 stand-ins on fixed nets

VBP_SYNTHETIC = {"loop_gain": 3000, "boost_gain": 100, "boost_load": 9, "loop_cap": 1e-9, "loop_pole2": 2e6,
                 "vbp_v": 1.0, "pd_mid_v": 1.25, "vbp_casc_v": 1.0, "vbn_v": 0.7, "vbp_sink_v": 0.35, "boost_v": 0.6}
VBP_MEASURES = {
    "gain_low": "meas ac gain_low find vdb(tloop) at=0.1",
    "ugf_loop": "meas ac ugf_loop when vdb(tloop)=0 fall=1",
    "phase_loop": "meas ac phase_loop find vp(tloop) when vdb(tloop)=0 fall=1",
}
VBP_FIGURES = {"gain_db", "ugf_khz", "pm_deg", "sat_margin_v", "gain_boost_db", "ugf_boost_khz", "pm_boost_deg",
               "sat_margin_boost_v"}

# threshold, transconductance parameter and channel-length modulation of the stand-ins
STAND_IN_VTO = {"": 0.5, "lvt": 0.2}
STAND_IN_KP = 1e-4
STAND_IN_LAMBDA = 0.01


def stand_in_margins(parameters):
    """V_DS less V_DSsat of each stand-in, and the current of three diode units in nA."""
    vdd, vbp, pd_mid, vbn, vbp_sink = 1.8, *(parameters[name] for name in ("vbp_v", "pd_mid_v", "vbn_v", "vbp_sink_v"))
    devices = {
        "diode": (vdd - vbp, vdd - pd_mid, ""),
        "casc": (pd_mid - parameters["vbp_casc_v"], pd_mid - vbp, "lvt"),
        "sink": (vbn, vbp_sink, ""),
        "sink_casc": (vbn - vbp_sink, vbp - vbp_sink, "lvt"),
        "boost": (vbn, parameters["boost_v"], ""),
    }
    margins = {name: vds - max(vgs - STAND_IN_VTO[kind], 0) for name, (vgs, vds, kind) in devices.items()}
    vgs, vds, _ = devices["diode"]
    diode_na = 3e9 * STAND_IN_KP / 2 * (vgs - STAND_IN_VTO[""]) ** 2 * (1 + STAND_IN_LAMBDA * vds)
    return margins, diode_na


def expected_vbp_figures(parameters):
    """Figures of benches/vbp_loop.sp on the synthetic loop, worked from its poles and stand-ins."""
    pole1 = 1 / (2 * math.pi * 1e6 * parameters["loop_cap"])
    figures = {}
    for suffix, gain, pole in (("", parameters["loop_gain"], pole1),
                               ("_boost", parameters["boost_gain"], pole1 * (1 + parameters["boost_load"]))):
        poles = (pole, parameters["loop_pole2"])
        ugf, phase = unity_crossing(gain, poles)
        low = abs(gain / math.prod(1 + 0.1j / one for one in poles))
        figures |= {f"gain{suffix}_db": 20 * math.log10(low), f"ugf{suffix}_khz": ugf / 1e3,
                    f"pm{suffix}_deg": 180 + phase}
    margins, figures["diode_na"] = stand_in_margins(parameters)
    figures["sat_margin_v"] = min(margins[name] for name in ("diode", "casc", "sink", "sink_casc"))
    figures["sat_margin_boost_v"] = min(margins.values())
    figures["vbp_v"] = figures["vbp_boost_v"] = parameters["vbp_v"]
    return figures


def run_vbp_loop(tmp_path, edit=None, **overrides):
    """Run benches/vbp_loop.sp with its probed copy of kahto_ota replaced by the synthetic loop."""
    deck = (ROOT / "benches/vbp_loop.sp").read_text()
    deck = re.sub(r"(?ms)^\.subckt kahto_ota_vbpprobe .*?^\.ends kahto_ota_vbpprobe\n", "", deck)
    if edit:
        assert deck.count(edit[0]) == 1, edit[0]
        deck = deck.replace(edit[0], edit[1])
    body = [line for line in deck.splitlines()[1:] if not line.startswith(".include")]
    parameters = VBP_SYNTHETIC | overrides
    head = ["* vbp_loop on the synthetic loop", ".param vdd=1.8",
            ".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items()),
            f".include {CASES / 'vbp_loop_ota.spice'}"]
    (tmp_path / "vbp_loop.sp").write_text("\n".join(head + body) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    print(f"running vbp_loop.sp on the synthetic loop with {overrides or 'default parameters'}")
    done = subprocess.run(["ngspice", "-b", "vbp_loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {match[1]: float(match[2]) for match in map(FIGURE_LINE.fullmatch, done.stdout.splitlines()) if match}
    return done, figures, parameters


# The worst device is a different one in each case, and in the second the boost unit is worse
# still, so the boost-off figure must leave it out.
VBP_WORST = [
    ({}, "sink", "sink"),
    ({"pd_mid_v": 1.4, "boost_v": 0.25}, "diode", "boost"),
    ({"vbn_v": 1.1, "vbp_sink_v": 0.8, "boost_v": 0.9}, "sink_casc", "sink_casc"),
    ({"vbp_casc_v": 0.9}, "casc", "casc"),
]


@pytest.mark.parametrize("overrides, worst, worst_boost", VBP_WORST)
def test_vbp_loop_figures_on_synthetic_loop(tmp_path, overrides, worst, worst_boost):
    margins, _ = stand_in_margins(VBP_SYNTHETIC | overrides)
    assert min(margins, key=lambda name: margins[name] if name != "boost" else math.inf) == worst
    assert min(margins, key=margins.get) == worst_boost

    done, figures, parameters = run_vbp_loop(tmp_path, **overrides)
    assert done.returncode == 0, done.stdout[-2000:]
    expected = expected_vbp_figures(parameters)
    print(f"expected {expected}, worst device {worst}, with the boost {worst_boost}")
    for name in ("gain_db", "gain_boost_db"):
        assert figures[name] == pytest.approx(expected[name], abs=0.05), name
    for name in ("ugf_khz", "ugf_boost_khz"):
        assert figures[name] == pytest.approx(expected[name], rel=0.01), name
    for name in ("pm_deg", "pm_boost_deg"):
        assert figures[name] == pytest.approx(expected[name], abs=0.5), name
    for name in ("sat_margin_v", "sat_margin_boost_v", "vbp_v", "vbp_boost_v"):
        assert figures[name] == pytest.approx(expected[name], abs=1e-3), name
    assert figures["diode_na"] == pytest.approx(expected["diode_na"], rel=1e-3)

    # the boost lowers the gain and raises the dominant pole, so the two cases differ
    assert figures["gain_boost_db"] < figures["gain_db"] - 20
    assert figures["pm_boost_deg"] > figures["pm_deg"] + 5


def test_vbp_loop_stops_when_the_boost_case_finds_no_crossing(tmp_path):
    # The boosted loop gain of 0.5 never reaches 0 dB, after the boost-off case has measured.
    done, figures, _ = run_vbp_loop(tmp_path, boost_gain=0.5)
    assert done.returncode != 0
    assert "Error: vbp_loop: ugf_loop found no 0 dB crossing of the loop gain, boost on" in done.stdout
    assert len(re.findall(r"(?m)^ugf_loop +=", done.stdout)) == 1
    assert not VBP_FIGURES & set(figures)


@pytest.mark.parametrize("name", list(VBP_MEASURES))
def test_vbp_loop_stops_on_each_failed_measure(tmp_path, name):
    broken = VBP_MEASURES[name].replace("fall=1", "fall=9").replace("at=0.1", "at=1e12")
    done, figures, _ = run_vbp_loop(tmp_path, edit=(VBP_MEASURES[name], broken))
    assert done.returncode != 0
    assert f"Error: vbp_loop: {name} found no" in done.stdout
    assert "boost off" in done.stdout.split("Error: vbp_loop")[1].splitlines()[0]
    assert not VBP_FIGURES & set(figures)
