"""Tests of the standard-cell netlist writer (tools/json2spice.py)."""

import json
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tools"))
import json2spice  # noqa: E402

LIBRARY = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
"""


def tiny():
    return json.loads((HERE / "cases" / "seq_tiny.json").read_text())


def test_ports_follow_the_spice_library():
    text = json2spice.to_spice(tiny(), json2spice.cell_ports(LIBRARY), "tiny")
    lines = text.splitlines()
    assert lines[0] == ".subckt tiny vddd vss a y"
    assert "mid a vddd vss sg13g2_inv_1" in text      # Y A VDD VSS, not Liberty's order
    assert "y mid vddd vss sg13g2_buf_1" in text
    assert lines[-1] == ".ends tiny"


def test_unknown_cell_constant_and_open_pin_fail():
    library = json2spice.cell_ports(LIBRARY)
    netlist = tiny()
    netlist["modules"]["tiny"]["cells"]["u_buf"]["type"] = "sg13g2_nokit_9"
    with pytest.raises(json2spice.NetlistError):
        json2spice.to_spice(netlist, library, "tiny")
    netlist = tiny()
    netlist["modules"]["tiny"]["cells"]["u_inv"]["connections"]["A"] = ["0"]
    with pytest.raises(json2spice.NetlistError):
        json2spice.to_spice(netlist, library, "tiny")
    netlist = tiny()
    del netlist["modules"]["tiny"]["cells"]["u_inv"]["connections"]["A"]
    with pytest.raises(json2spice.NetlistError):
        json2spice.to_spice(netlist, library, "tiny")
    with pytest.raises(json2spice.NetlistError):
        json2spice.to_spice(tiny(), library, "other")
