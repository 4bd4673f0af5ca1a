# vbp split tests

from pathlib import Path

import pytest

import split_vbp

ROOT = Path(__file__).resolve().parent.parent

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

GARBLED = {
    "no cell": (".subckt kahto_bias vdd", ".subckt kahto_other vdd", "defines kahto_bias 0 times"),
    "cell twice": (".ends\n", ".ends\n.subckt kahto_bias a\n.ends\n", "defines kahto_bias 2 times"),
    "driver missing": ("XMp_sink_casc vbp", "XMp_sink_cascode vbp", "XMp_sink_casc other than once"),
    "driver twice": ("Cw_vbp vbp", "XMp_casc vbp x y vdd m=1\nCw_vbp vbp", "XMp_casc other than once"),
    "drain elsewhere": ("XMp_casc vbp vbp_casc pd_mid", "XMp_casc pd_mid vbp_casc vbp",
                        "XMp_casc has its drain on pd_mid"),
    "switch gate elsewhere": ("XMboost_switch vbp boost_en", "XMboost_switch vbp ready",
                              "XMboost_switch has its gate on ready"),
    "no vbp port": ("kahto_bias vdd vss vbp vbn", "kahto_bias vdd vss vbn", "no port vbp"),
    "boost_en a port": ("kahto_bias vdd vss vbp vbn", "kahto_bias vdd vss vbp vbn boost_en",
                        "boost_en as a port"),
    "name taken": ("Cw_vbp vbp vss", "Cw_vbp vbp_drive vss", "already uses vbp_drive"),
    "stray continuation": ("** sch_path: kahto_bias.sch\n", "** sch_path: kahto_bias.sch\n+ m=1\n",
                           "continuation line with no card"),
}


def test_known_split():
    print("splitting a small kahto_bias netlist")
    assert split_vbp.split(SMALL) == SMALL_SPLIT


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_netlist_fails(case):
    old, new, message = GARBLED[case]
    print(f"splitting a netlist with {case}")
    assert SMALL.count(old) == 1
    with pytest.raises(split_vbp.SplitError, match=message):
        split_vbp.split(SMALL.replace(old, new))


def test_command_writes_nothing_on_a_garbled_netlist(tmp_path):
    print("running split_vbp.py on a netlist without the boost switch")
    source = tmp_path / "kahto_bias.spice"
    source.write_text(SMALL.replace("XMboost_switch", "XMboost_gate"))
    assert split_vbp.main(["split_vbp.py", str(source), str(tmp_path / "split.spice")]) == 1
    assert not (tmp_path / "split.spice").exists()


def test_built_split_is_current():
    print("comparing build/kahto_bias_vbp_split.spice with a fresh split of build/kahto_bias.spice")
    netlist, split = ROOT / "build" / "kahto_bias.spice", ROOT / "build" / "kahto_bias_vbp_split.spice"
    assert netlist.is_file() and split.is_file(), "make cells writes both"
    assert split.read_text() == split_vbp.split(netlist.read_text())
