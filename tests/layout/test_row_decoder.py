"""Row decoder layout: ports, and wordline pins on the column's."""

import re
import subprocess
import sys

import gdstk
import pytest

from layout import column, row_decoder, tech
from layout.tech import MET1

WORDLINES = [f"{net}_{row}" for net in ("RWL", "WWL") for row in range(row_decoder.ROWS)]


def schematic_ports():
    text = (tech.ROOT / "blocks" / "row_decoder.spice").read_text()
    header = re.search(r"^\.subckt row_decoder ((?:.*\n\+.*)*.*)$", text, re.M).group(1)
    return header.replace("\n+", " ").split()


@pytest.fixture(scope="module")
def drawn():
    top, pins, _ = row_decoder.row_decoder()
    _, column_pins, _ = column.column()
    return top, pins, column_pins


def test_script_writes_the_leaf():
    run = subprocess.run([sys.executable, "-m", "layout.row_decoder"], cwd=tech.ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    library = gdstk.read_gds(str(tech.ROOT / "build" / "gds" / "row_decoder.gds"))
    assert [cell.name for cell in library.top_level()] == ["row_decoder"]


def test_every_port_is_a_labelled_pin(drawn):
    top, pins, _ = drawn
    assert set(pins) == set(schematic_ports())
    labels = {label.text: label for label in top.labels}
    assert set(labels) == set(pins)
    for net, (layer, (x0, y0, x1, y1)) in pins.items():
        label = labels[net]
        assert (label.layer, label.texttype) == tech.PIN[layer][1]
        assert x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1


@pytest.mark.parametrize("net", WORDLINES)
def test_wordline_pin_meets_the_column(drawn, net):
    top, pins, column_pins = drawn
    (_, _), (right, _) = top.bounding_box()
    layer, (_, y0, x1, y1) = pins[net]
    column_layer, (column_x0, column_y0, _, column_y1) = column_pins[net]
    assert layer == MET1 == column_layer and column_x0 == 0
    assert x1 == pytest.approx(right)
    assert (y0, y1) == pytest.approx((column_y0, column_y1))


def test_only_wordlines_reach_the_right_edge_on_met1(drawn):
    top, pins, _ = drawn
    (_, _), (right, _) = top.bounding_box()
    flat = top.copy("row_decoder_flat").flatten()
    met1 = gdstk.boolean([p for p in flat.polygons if (p.layer, p.datatype) == MET1], [], "or")
    sliver = gdstk.rectangle((right - 0.001, -1), (right + 0.001, 1000))
    spans = sorted(tuple(round(v, 3) for v in (piece.bounding_box()[0][1], piece.bounding_box()[1][1]))
                   for piece in gdstk.boolean(met1, sliver, "and"))
    edge_nets = WORDLINES + list(row_decoder.DUMMY_PINS)
    assert spans == sorted((round(pins[net][1][1], 3), round(pins[net][1][3], 3)) for net in edge_nets)


def test_address_and_enables_enter_at_the_bottom(drawn):
    top, pins, _ = drawn
    (_, bottom), _ = top.bounding_box()
    for net in [f"ADDR_{bit}" for bit in range(4)] + ["RDEN", "WREN"]:
        assert pins[net][1][1] == pytest.approx(bottom)
