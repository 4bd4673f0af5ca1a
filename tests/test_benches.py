# Bench structure tests

import re
from pathlib import Path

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
