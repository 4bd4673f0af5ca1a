# vbp split tests

from pathlib import Path

import pytest

import split_vbp

ROOT = Path(__file__).resolve().parent.parent

# schematic netlist, drivers named as in the device table
SMALL = """** sch_path: kahto_bias.sch
.subckt kahto_bias vdd vss vbp vbn
*.PININFO vdd:B vss:B vbp:B vbn:B
XMp_diode_1 pd_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 L=14 W=2
+ mult=1 m=1
XMp_casc vbp vbp_casc pd_mid vdd sky130_fd_pr__pfet_01v8_lvt L=6
+ W=27 m=1
XMp_sink_casc vbp vbn vbp_sink vss sky130_fd_pr__nfet_01v8_lvt L=1 W=40
XMboost_switch vbp boost_en boost vss sky130_fd_pr__nfet_01v8 L=0.5 W=2
XMvbp_park vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
XMboost_en_na boost_en pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
Cw_vbp vbp vss 10f m=1
.ends
"""

SMALL_SPLIT = """* kahto_bias_vbp_split
.subckt kahto_bias_vbp_split vdd vss vbp vbn vbp_drive boost_en boost_gate
XMp_diode_1 pd_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 L=14 W=2 mult=1 m=1
XMp_casc vbp_drive vbp_casc pd_mid vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=27 m=1
XMp_sink_casc vbp_drive vbn vbp_sink vss sky130_fd_pr__nfet_01v8_lvt L=1 W=40
XMboost_switch vbp_drive boost_gate boost vss sky130_fd_pr__nfet_01v8 L=0.5 W=2
XMvbp_park vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10
XMboost_en_na boost_en pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
Cw_vbp vbp vss 10f m=1
.ends kahto_bias_vbp_split
"""

# extraction: numbered fingers with vbp on either channel end, sinks and a feed switch on the
# driver gates but off vbp, and wiring capacitors on vbp and boost_en
EXTRACTED = """* kahto_bias, extracted by Magic
.subckt kahto_bias vdd vss vbp vbn vbp_casc
X0 vbp vbp_casc pd_mid vdd sky130_fd_pr__pfet_01v8_lvt ad=2.61 pd=18.58 as=2.61 ps=18.58 w=9 l=6
X1 pd_mid vbp_casc vbp vdd sky130_fd_pr__pfet_01v8_lvt ad=2.61 pd=18.58 as=2.61 ps=18.58 w=9 l=6
X2 vbp_sink vbn vbp vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 vbp vbn vbp_sink vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 vbp_sink vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=5
X5 vbp boost_en boost vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 vbn_casc boost_en nc_feed vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X7 vdd pd_b vbp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X8 pd_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=14
X9 net_10_20 vss vss sky130_fd_pr__res_high_po_0p35 l=24.38
Cw0 boost vbp 6.55531e-15
Cw1 vbp vss 2.1e-14
Cw2 boost_en vbp 1.2e-16
.ends kahto_bias
"""

EXTRACTED_SPLIT = """* kahto_bias_vbp_split
.subckt kahto_bias_vbp_split vdd vss vbp vbn vbp_casc vbp_drive boost_en boost_gate
X0 vbp_drive vbp_casc pd_mid vdd sky130_fd_pr__pfet_01v8_lvt ad=2.61 pd=18.58 as=2.61 ps=18.58 w=9 l=6
X1 pd_mid vbp_casc vbp_drive vdd sky130_fd_pr__pfet_01v8_lvt ad=2.61 pd=18.58 as=2.61 ps=18.58 w=9 l=6
X2 vbp_sink vbn vbp_drive vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 vbp_drive vbn vbp_sink vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 vbp_sink vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=5
X5 vbp_drive boost_gate boost vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 vbn_casc boost_en nc_feed vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X7 vdd pd_b vbp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X8 pd_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=14
X9 net_10_20 vss vss sky130_fd_pr__res_high_po_0p35 l=24.38
Cw0 boost vbp 6.55531e-15
Cw1 vbp vss 2.1e-14
Cw2 boost_en vbp 1.2e-16
.ends kahto_bias_vbp_split
"""

GARBLED = {
    "no cell": (".subckt kahto_bias vdd", ".subckt kahto_other vdd", "defines kahto_bias 0 times"),
    "cell twice": (".ends\n", ".ends\n.subckt kahto_bias a\n.ends\n", "defines kahto_bias 2 times"),
    "no sink cascode": ("XMp_sink_casc vbp vbn", "XMp_sink_casc vbp_sink vbn",
                        "no sky130_fd_pr__nfet_01v8_lvt on vbp with its gate on vbn"),
    "no cascode": ("XMp_casc vbp vbp_casc", "XMp_casc vbp pd_b",
                   "no sky130_fd_pr__pfet_01v8_lvt on vbp with its gate on vbp_casc"),
    "switch gate elsewhere": ("XMboost_switch vbp boost_en", "XMboost_switch vbp ready",
                              "no sky130_fd_pr__nfet_01v8 on vbp with its gate on boost_en"),
    "cascode not lvt": ("pd_mid vdd sky130_fd_pr__pfet_01v8_lvt", "pd_mid vdd sky130_fd_pr__pfet_01v8",
                        "XMp_casc on vbp has its gate on vbp_casc but is a sky130_fd_pr__pfet_01v8,"),
    "sink cascode not lvt": ("vbp_sink vss sky130_fd_pr__nfet_01v8_lvt", "vbp_sink vss sky130_fd_pr__nfet_01v8",
                             "XMp_sink_casc on vbp has its gate on vbn but is a sky130_fd_pr__nfet_01v8,"),
    "switch a PMOS": ("boost vss sky130_fd_pr__nfet_01v8", "boost vss sky130_fd_pr__pfet_01v8",
                      "XMboost_switch on vbp has its gate on boost_en but is a sky130_fd_pr__pfet_01v8,"),
    "shorted finger": ("XMp_casc vbp vbp_casc pd_mid", "XMp_casc vbp vbp_casc vbp",
                       "XMp_casc has both channel ends on vbp"),
    "no vbp port": ("kahto_bias vdd vss vbp vbn", "kahto_bias vdd vss vbn", "no port vbp"),
    "boost_en a port": ("kahto_bias vdd vss vbp vbn", "kahto_bias vdd vss vbp vbn boost_en",
                        "boost_en as a port"),
    "name taken": ("Cw_vbp vbp vss", "Cw_vbp vbp_drive vss", "already uses vbp_drive"),
    "stray continuation": ("** sch_path: kahto_bias.sch\n", "** sch_path: kahto_bias.sch\n+ m=1\n",
                           "continuation line with no card"),
}


def test_known_split_of_a_schematic():
    print("splitting a small schematic netlist of kahto_bias")
    assert split_vbp.split(SMALL) == SMALL_SPLIT


def test_known_split_of_an_extraction():
    print("splitting a small extraction of kahto_bias, fingers in both orientations")
    assert split_vbp.split(EXTRACTED) == EXTRACTED_SPLIT


def test_finger_order_does_not_matter():
    print("splitting the small extraction with its cards reversed")
    lines = EXTRACTED.splitlines()
    reversed_text = "\n".join(lines[:2] + lines[2:-1][::-1] + lines[-1:]) + "\n"
    split_lines = EXTRACTED_SPLIT.splitlines()
    assert split_vbp.split(reversed_text).splitlines() == split_lines[:2] + split_lines[2:-1][::-1] + split_lines[-1:]


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_netlist_fails(case):
    old, new, message = GARBLED[case]
    print(f"splitting a netlist with {case}")
    assert SMALL.count(old) == 1
    with pytest.raises(split_vbp.SplitError, match=message):
        split_vbp.split(SMALL.replace(old, new))


def test_command_writes_nothing_on_a_garbled_netlist(tmp_path):
    print("running split_vbp.py on an extraction without the boost switch")
    source = tmp_path / "kahto_bias.spice"
    source.write_text(EXTRACTED.replace("X5 vbp boost_en boost", "X5 vss boost_en boost"))
    assert split_vbp.main(["split_vbp.py", str(source), str(tmp_path / "split.spice")]) == 1
    assert not (tmp_path / "split.spice").exists()


def test_built_split_is_current():
    print("comparing build/kahto_bias_vbp_split.spice with a fresh split of build/extracted/kahto_bias.spice")
    netlist = ROOT / "build" / "extracted" / "kahto_bias.spice"
    split = ROOT / "build" / "kahto_bias_vbp_split.spice"
    assert netlist.is_file() and split.is_file(), "make cells writes both"
    assert split.read_text() == split_vbp.split(netlist.read_text())
