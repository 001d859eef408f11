"""Bit column layout."""

import subprocess
import sys

import gdstk
import pytest

from layout import bitcell, column, common, tech
from layout.tech import MET1, MET2, MET3, VIA1


def schematic_ports():
    words, inside = [], False
    for line in (tech.ROOT / "blocks" / "column.spice").read_text().splitlines():
        if line.lower().startswith(".subckt column"):
            words, inside = line.split()[2:], True
        elif inside and line.startswith("+"):
            words += line[1:].split()
        elif inside:
            break
    return words


@pytest.fixture(scope="module")
def drawn():
    return column.column()


def test_script_writes_the_column():
    run = subprocess.run([sys.executable, "-m", "layout.column"], cwd=tech.ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    library = gdstk.read_gds(str(tech.ROOT / "build" / "gds" / "column.gds"))
    assert [cell.name for cell in library.top_level()] == ["column"]


def test_ports_match_the_schematic(drawn):
    top, pins, _ = drawn
    ports = schematic_ports()
    assert len(ports) == 45
    assert set(pins) == set(ports)
    labels = [label.text for label in top.labels]
    assert sorted(labels) == sorted(ports)
    for label in top.labels:
        layer, (x0, y0, x1, y1) = pins[label.text]
        assert (label.layer, label.texttype) == tech.PIN[layer][1]
        assert x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1


def test_supplies_on_met3_and_bitlines_on_met2(drawn):
    _, pins, _ = drawn
    for net in ("VDD", "VSS", "VVSS"):
        assert pins[net][0] == MET3
    for net in ("RBL", "WBL", "WBLB", "Q"):
        assert pins[net][0] == MET2
    for net in ("SE", "PRE_N", "VREF", "WEN", "DIN", "WPRE_N", "WWL_0", "RWL_15"):
        assert pins[net][0] == MET1


def test_every_vvss_rail_reaches_the_strap(drawn):
    top, pins, _ = drawn
    _, (x0, strap_low, x1, strap_high) = pins["VVSS"]
    array = next(ref for ref in top.references if ref.cell.name == "bitcell_array")
    rails = column.rails(array.cell, ("VVSS",))
    assert len(rails) == bitcell.ROWS // 2 + 1
    vias = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == VIA1]
    for _, (_, low, _, high) in rails:
        low, high = low + array.origin[1], high + array.origin[1]
        assert strap_low <= low and high <= strap_high
        assert any(x0 <= vx0 and vx1 <= x1 and low <= vy0 and vy1 <= high for (vx0, vy0), (vx1, vy1) in vias)


def test_bitlines_run_unbroken(drawn):
    top, pins, _ = drawn
    flat = top.copy("column_flat").flatten()
    met2 = gdstk.boolean([p for p in flat.polygons if (p.layer, p.datatype) == MET2], [], "or")
    for net in ("RBL", "WBL", "WBLB"):
        x0, _, x1, _ = pins[net][1]
        x = (x0 + x1) / 2
        piece = [polygon for polygon in met2 if polygon.contain((x, pins[net][1][1]))]
        assert len(piece) == 1
        (_, low), (_, high) = piece[0].bounding_box()
        # RBL runs down into the sense amplifier, WBL and WBLB up into the write driver
        if net == "RBL":
            assert low < pins[net][1][1] - column.GAP
        else:
            assert high > pins[net][1][3] + column.GAP


def test_straps_cover_both_latch_sides(monkeypatch):
    built = []
    build = common.Strip.build
    monkeypatch.setattr(common.Strip, "build", lambda strip: built.append(strip) or build(strip))
    column.column()
    strip = next(strip for strip in built if strip.name == "sense_amp")
    straps = {"left": column.STRAP_X["VDD"], "right": column.STRAP_X["VSS"]}
    for side, strap in straps.items():
        for net in ("out_rbl", "out_ref"):
            x = strip.track_x[(side, net)] / common.NM
            assert abs(x - strap) + common.TRACK / common.NM / 2 <= column.STRAP / 2 + 1e-6
