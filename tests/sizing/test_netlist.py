"""Writing sizes into a block netlist."""

import pytest

from sizing.netlist import NetlistError, junction, set_sizes

BLOCK = """* test block
.subckt first A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keep this reason
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice
.ends first
.subckt second A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ other
.ends second
"""


def test_junction_of_one_and_several_fingers():
    assert junction(1.0) == pytest.approx((0.29, 2.58))
    assert junction(4.0, 2) == pytest.approx((1.16, 9.16))


def test_scoped_names_and_comments(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(BLOCK)
    text = set_sizes(path, {"first/XN": (0.84, 0.15), "second/XN": (3.0, 0.5, 2), "XP": (1.68, 0.15)})
    lines = text.splitlines()
    assert lines[2].startswith("XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436")
    assert lines[2].endswith("$ keep this reason")
    assert "W=3 L=0.5 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16" in lines[6]
    assert "W=1.68" in lines[3]
    assert set_sizes(path, {"first/XN": (0.84, 0.15)}) == text


def test_missing_ambiguous_and_bad_sizes_fail(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(BLOCK)
    with pytest.raises(NetlistError, match="exactly once"):
        set_sizes(path, {"first/XQ": (1, 0.15)})
    with pytest.raises(NetlistError, match="exactly once"):
        set_sizes(path, {"XN": (1, 0.15)})
    with pytest.raises(NetlistError, match="non-positive"):
        set_sizes(path, {"first/XN": (0, 0.15)})
    path.write_text(BLOCK.replace(" ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keep", " $ keep"))
    with pytest.raises(NetlistError, match="no ad="):
        set_sizes(path, {"first/XN": (1, 0.15)})


def test_model_and_reason_are_rewritten(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(BLOCK)
    text = set_sizes(path, {"first/XP": (2.4, 0.15), "second/XN": (1, 0.15)},
                     models={"first/XP": "pfet_01v8_hvt"}, reasons={"first/XP": "off in sleep"})
    lines = text.splitlines()
    assert lines[3].startswith("XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2.4 L=0.15 nf=1 ")
    assert lines[3].endswith(" $ off in sleep")
    assert lines[6].endswith("$ other")
    assert "sky130_fd_pr__nfet_01v8 " in lines[6]

    # and back, with the prefix given
    text = set_sizes(path, {"first/XP": (2, 0.15)}, models={"first/XP": "sky130_fd_pr__pfet_01v8"})
    assert "XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=2 " in text


def test_model_needs_a_sized_device_and_a_model_field(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(BLOCK)
    with pytest.raises(NetlistError, match="without a size"):
        set_sizes(path, {"first/XN": (1, 0.15)}, models={"first/XP": "pfet_01v8_hvt"})
    garbled = BLOCK.replace("XN Y A VSS VSS sky130_fd_pr__nfet_01v8", "XN Y A VSS VSS nch")
    path.write_text(garbled)
    with pytest.raises(NetlistError, match="no kit model"):
        set_sizes(path, {"first/XN": (1, 0.15)}, models={"first/XN": "nfet_01v8_lvt"})
    assert path.read_text() == garbled
