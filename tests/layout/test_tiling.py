"""Columns placed side by side at the column's width, unmirrored."""

import gdstk
import pytest

from layout import bitcell, column, tech
from layout.tech import MET1, NWELL

WORDLINES = {f"{net}_{row}" for net in ("WWL", "RWL") for row in range(bitcell.ROWS)}
SHARED = {"VDD", "VSS", "VVSS", "PRE_N", "SE", "VREF", "WEN", "WPRE_N"} | WORDLINES


@pytest.fixture(scope="module")
def drawn():
    top, _, _ = column.column()
    (x0, _), (x1, _) = top.bounding_box()
    return top.copy("column_flat").flatten(), x1 - x0


def merged(flat, layer):
    return gdstk.boolean([p for p in flat.polygons if (p.layer, p.datatype) == layer], [], "or")


def at_edge(shapes, x):
    """The y spans where the shapes meet the vertical line at x."""
    sliver = gdstk.rectangle((x - 0.001, -1), (x + 0.001, 1000))
    spans = [piece.bounding_box() for piece in gdstk.boolean(shapes, sliver, "and")]
    return sorted((round(y0, 3), round(y1, 3)) for (_, y0), (_, y1) in spans)


def test_column_is_one_cell_wide(drawn):
    _, width = drawn
    assert width == pytest.approx(bitcell.pitch()[0])


@pytest.mark.parametrize("layer", [MET1, NWELL])
def test_edges_line_up(drawn, layer):
    flat, width = drawn
    shapes = merged(flat, layer)
    left, right = at_edge(shapes, 0), at_edge(shapes, width)
    assert left == right
    if layer == MET1:
        assert len(left) >= len(WORDLINES)


def test_only_shared_nets_reach_the_edges(drawn):
    flat, width = drawn
    labels = [label for label in flat.labels if (label.layer, label.texttype) == tech.PIN[MET1][1]]
    for shape in merged(flat, MET1):
        (x0, _), (x1, _) = shape.bounding_box()
        if x0 > 0.001 and x1 < width - 0.001:
            continue
        nets = {label.text for label in labels if shape.contain(label.origin)}
        assert nets and nets <= SHARED, (nets, shape.bounding_box())
