"""Loads of a column's nets, built from its netlist."""

import pytest

from model import netlist
from model.netlist import NetlistError

HIERARCHICAL = """* a cell of two halves and an amplifier
.subckt half OUT IN SE VDD VVSS VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up
XN OUT IN VVSS VSS sky130_fd_pr__nfet_01v8 W=0.51 L=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6
XT TAIL SE VSS VSS sky130_fd_pr__nfet_01v8 W=0.79
+ L=0.15 nf=1 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
.ends half
.subckt cell SE VDD VVSS VSS
XLEFT Q QB SE VDD VVSS VSS half
XRIGHT QB Q SE VDD VVSS VSS half
CSE SE VDD 2f
.ends cell
"""

FLAT = """.subckt cell SE VDD VVSS VSS
X0 xleft_tail SE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.79 l=0.15
X1 VDD SE xamp_out VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw1 SE xamp_out 1.5e-15
.ends cell
"""


def test_a_hierarchy_is_flattened_with_joined_names():
    elements = netlist.flatten(HIERARCHICAL, "cell")
    assert len(elements) == 7
    kinds = [element[0] for element in elements]
    assert kinds.count("m") == 6 and kinds.count("c") == 1
    nodes = [element[1] for element in elements if element[0] == "m"]
    assert ["Q", "QB", "VDD", "VDD"] in nodes
    assert ["xleft_TAIL", "SE", "VSS", "VSS"] in nodes
    assert not netlist.is_flat(HIERARCHICAL, "cell")
    assert netlist.is_flat(FLAT, "cell")


def test_a_load_copies_the_gates_and_caps_on_its_net():
    text = netlist.load(netlist.flatten(HIERARCHICAL, "cell"), "SE", "load_se")
    lines = text.splitlines()
    assert lines[0] == ".subckt load_se SE VDD VSS"
    assert lines[-1] == ".ends load_se"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 2
    assert all(line.split()[1:5] == ["VSS", "SE", "VSS", "VSS"] for line in devices)
    assert "W=0.79 L=0.15" in devices[0]
    assert "C3 SE VDD 2f" in lines


def test_inner_nets_go_to_the_device_rail():
    text = netlist.load(netlist.flatten(FLAT, "cell"), "SE", "load_se")
    assert "X1 VSS SE VSS VSS sky130_fd_pr__nfet_01v8" in text
    assert "X2 VDD SE VDD VDD sky130_fd_pr__pfet_01v8" in text
    assert "C3 SE VSS 1.5e-15" in text


def test_a_missing_cell_or_net_fails():
    elements = netlist.flatten(FLAT, "cell")
    with pytest.raises(NetlistError, match="nothing in the cell is on RWL_3"):
        netlist.load(elements, "RWL_3", "load_rwl_3")
    with pytest.raises(NetlistError, match="no subcircuit column"):
        netlist.flatten(FLAT, "column")
    with pytest.raises(NetlistError, match="neither a subcircuit nor a MOSFET"):
        netlist.flatten(FLAT.replace("sky130_fd_pr__nfet_01v8 ad", "mystery ad"), "cell")
    with pytest.raises(NetlistError, match="XLEFT gives 7 nodes to half of 6 ports"):
        netlist.flatten(HIERARCHICAL.replace("XLEFT Q QB SE", "XLEFT Q QB QB SE"), "cell")
