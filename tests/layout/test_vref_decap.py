"""VREF decoupling layout: ports and plates."""

import subprocess
import sys

import gdstk
import pytest

from layout import tech, vref_decap


@pytest.fixture(scope="module")
def drawn():
    return vref_decap.vref_decap()


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def inside(inner, outer):
    (ix0, iy0), (ix1, iy1) = inner
    x0, y0, x1, y1 = outer
    return x0 <= ix0 and ix1 <= x1 and y0 <= iy0 and iy1 <= y1


def test_script_writes_the_cell():
    run = subprocess.run([sys.executable, "layout/vref_decap.py"], cwd=tech.ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    library = gdstk.read_gds(str(tech.ROOT / "build" / "gds" / "vref_decap.gds"))
    assert [cell.name for cell in library.top_level()] == ["vref_decap"]


def test_ports_are_labelled_pins(drawn):
    cell, pins = drawn
    assert set(pins) == {"VREF", "VSS"}
    for label in cell.labels:
        layer, (x0, y0, x1, y1) = pins[label.text]
        assert (label.layer, label.texttype) == tech.PIN[layer][1]
        assert x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1
    assert sorted(label.text for label in cell.labels) == ["VREF", "VSS"]


def test_vref_is_the_top_plate(drawn):
    cell, pins = drawn
    assert pins["VREF"][0] == tech.MET4 and pins["VSS"][0] == tech.MET3
    squares = shapes(cell, tech.CAPM)
    sizes = vref_decap.squares()
    assert len(squares) == len(sizes)
    for ((x0, y0), (x1, y1)), size in zip(squares, sizes):
        assert (round(x1 - x0, 3), round(y1 - y0, 3)) == size
        assert inside(((x0, y0), (x1, y1)), pins["VREF"][1])
    assert all(any(inside(via, (x0, y0, x1, y1)) for (x0, y0), (x1, y1) in squares) for via in shapes(cell, tech.VIA3))
