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
DRIVERS = ["XMp_casc", "XMp_sink_casc", "XMboost_switch"]


def joined(text):
    """Netlist text with continuation lines joined."""
    return re.sub(r"\n\+\s*", " ", text)


def built(name):
    path = ROOT / "build" / name
    assert path.is_file(), f"{path} is missing; make cells writes it"
    return path.read_text()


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


def test_vbp_loop_split_bias_matches_netlist():
    print("comparing build/kahto_bias_vbp_split.spice with the netlisted kahto_bias")
    ports, cell = subckt_body(joined(built("kahto_bias.spice")), "kahto_bias")
    split_ports, split = subckt_body(joined(built("kahto_bias_vbp_split.spice")), "kahto_bias_vbp_split")
    assert split_ports == ports + SPLIT_PORTS

    # the driver drains and the boost switch gate are the only pins moved
    assert [fields[0] for fields in split if "vbp_drive" in fields] == DRIVERS
    assert [fields[0] for fields in split if "boost_gate" in fields] == ["XMboost_switch"]
    restored = []
    for fields in split:
        if fields[0] in DRIVERS:
            assert fields[1] == "vbp_drive" and "vbp" not in fields
            fields = [fields[0], "vbp", *fields[2:]]
        if fields[0] == "XMboost_switch":
            assert fields[2] == "boost_gate"
            fields[2] = "boost_en"
        restored.append(fields)
    assert restored == cell


def test_vbp_loop_deck_includes_the_split_bias():
    print("checking the include and the probe of benches/vbp_loop.sp")
    lines = (ROOT / "benches/vbp_loop.sp").read_text().splitlines()
    assert [line for line in lines if line.startswith(".include")] == [".include $ROOT/build/kahto_bias_vbp_split.spice"]
    assert "vprobe vbp_load vbp_drive dc 0 ac 0" in lines
    assert "iprobe 0 vbp_drive dc 0 ac 0" in lines


# vbp loop deck on a synthetic loop: two poles, with the boost raising the first and lowering the gain

VBP_SYNTHETIC = {"loop_gain": 3000, "boost_gain": 100, "boost_load": 9, "loop_cap": 1e-9, "loop_pole2": 2e6,
                 "diode_vds": 0.3, "casc_vds": 0.5, "sink_vds": 0.25, "sink_casc_vds": 0.4, "boost_vds": 0.35}
VBP_MEASURES = {
    "gain_low": "meas ac gain_low find vdb(tloop) at=0.1",
    "ugf_loop": "meas ac ugf_loop when vdb(tloop)=0 fall=1",
    "phase_loop": "meas ac phase_loop find vp(tloop) when vdb(tloop)=0 fall=1",
}
VBP_FIGURES = {"gain_db", "ugf_khz", "pm_deg", "sat_margin_v", "gain_boost_db", "ugf_boost_khz", "pm_boost_deg",
               "sat_margin_boost_v"}
STAND_IN_VDSAT = 0.1


def expected_vbp_figures(parameters):
    """Figures of benches/vbp_loop.sp on the synthetic loop, worked from its poles."""
    pole1 = 1 / (2 * math.pi * 1e6 * parameters["loop_cap"])
    figures = {}
    for suffix, gain, pole in (("", parameters["loop_gain"], pole1),
                               ("_boost", parameters["boost_gain"], pole1 * (1 + parameters["boost_load"]))):
        poles = (pole, parameters["loop_pole2"])
        ugf, phase = unity_crossing(gain, poles)
        low = abs(gain / math.prod(1 + 0.1j / one for one in poles))
        figures |= {f"gain{suffix}_db": 20 * math.log10(low), f"ugf{suffix}_khz": ugf / 1e3,
                    f"pm{suffix}_deg": 180 + phase}
    devices = [parameters[name] for name in ("diode_vds", "casc_vds", "sink_vds", "sink_casc_vds")]
    figures["sat_margin_v"] = min(devices) - STAND_IN_VDSAT
    figures["sat_margin_boost_v"] = min(devices + [parameters["boost_vds"]]) - STAND_IN_VDSAT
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


# The worst device is a different one in each case: a sink, then the diode with the boost units
# worse still, so the boost-off figure must leave them out.
@pytest.mark.parametrize("overrides", [{}, {"diode_vds": 0.2, "boost_vds": 0.15}, {"sink_casc_vds": 0.12}])
def test_vbp_loop_figures_on_synthetic_loop(tmp_path, overrides):
    done, figures, parameters = run_vbp_loop(tmp_path, **overrides)
    assert done.returncode == 0, done.stdout[-2000:]
    expected = expected_vbp_figures(parameters)
    print(f"expected {expected}")
    for name in ("gain_db", "gain_boost_db"):
        assert figures[name] == pytest.approx(expected[name], abs=0.05), name
    for name in ("ugf_khz", "ugf_boost_khz"):
        assert figures[name] == pytest.approx(expected[name], rel=0.01), name
    for name in ("pm_deg", "pm_boost_deg"):
        assert figures[name] == pytest.approx(expected[name], abs=0.5), name
    for name in ("sat_margin_v", "sat_margin_boost_v"):
        assert figures[name] == pytest.approx(expected[name], abs=1e-3), name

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
