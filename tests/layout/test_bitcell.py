"""Bitcell and column array layout."""

import subprocess
import sys

import gdstk

from layout import bitcell, tech
from layout.tech import DIFF, MET1, MET2, POLY

PORTS = {"WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VVSS", "VSS"}


def gates(cell):
    """Gate rectangles (poly over diffusion) of a flattened cell."""
    flat = cell.copy(cell.name + "_flat").flatten()
    poly = [p for p in flat.polygons if (p.layer, p.datatype) == POLY]
    diff = [p for p in flat.polygons if (p.layer, p.datatype) == DIFF]
    return gdstk.boolean(gdstk.boolean(poly, [], "or"), gdstk.boolean(diff, [], "or"), "and")


def test_script_writes_both_files():
    run = subprocess.run([sys.executable, "layout/bitcell.py"], cwd=tech.ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for name in ("bitcell8t", "bitcell_array"):
        library = gdstk.read_gds(str(tech.ROOT / "build" / "gds" / f"{name}.gds"))
        assert name in [cell.name for cell in library.top_level()]


def test_cell_pins_and_labels():
    cell, pins = bitcell.bitcell()
    assert set(pins) == PORTS
    _, height, lines = bitcell.pitch()
    for net in ("WBL", "WBLB", "RBL", "VSS"):
        layer, (x0, y0, x1, y1) = pins[net]
        assert layer == MET2 and (y0, y1) == (0, height) and x0 < lines[net] < x1
    for net in ("WWL", "RWL", "VDD", "VVSS"):
        layer, (x0, _, _, _) = pins[net]
        assert layer == MET1 and x0 == 0
    assert {label.text for label in cell.labels} == PORTS


def test_every_device_has_its_gate():
    cell, _ = bitcell.bitcell()
    size = bitcell.sizes()
    drawn = []
    for gate in gates(cell):
        (x0, y0), (x1, y1) = gate.bounding_box()
        drawn.append((round(y1 - y0, 3), round(x1 - x0, 3)))
    expected = sorted((size[role][0], size[role][1]) for role in ("PU", "PU", "PD", "PD", "PG", "PG", "RA", "RD"))
    assert sorted(drawn) == expected


def test_array_stacks_mirrored_rows():
    top, pins, _ = bitcell.array()
    _, height, _ = bitcell.pitch()
    assert len(gates(top)) == 8 * bitcell.ROWS
    assert {f"WWL_{row}" for row in range(bitcell.ROWS)} <= set(pins)
    assert {f"RWL_{row}" for row in range(bitcell.ROWS)} <= set(pins)
    for net in ("WBL", "WBLB", "RBL"):
        assert pins[net][1][1] == 0 and pins[net][1][3] == round(bitcell.ROWS * height, 4)
    mirrored = [ref.x_reflection for ref in top.references]
    assert mirrored == [bool(row % 2) for row in range(bitcell.ROWS)]
    # word k's wordlines lie inside row k
    for row in range(bitcell.ROWS):
        for net in ("WWL", "RWL"):
            _, (_, y0, _, y1) = pins[f"{net}_{row}"]
            assert row * height <= y0 < y1 <= (row + 1) * height
