"""Timer layout: ports, edges and the SE band shared with the columns."""

import subprocess
import sys

import gdstk
import pytest

from layout import column, tech, timer
from layout.tech import MET1, MET2


@pytest.fixture(scope="module")
def drawn():
    return timer.timer()


def bounds(top):
    (x0, y0), (x1, y1) = top.bounding_box()
    return x0, y0, x1, y1


def test_script_writes_the_timer():
    run = subprocess.run([sys.executable, "-m", "layout.timer"], cwd=tech.ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    library = gdstk.read_gds(str(tech.ROOT / "build" / "gds" / "timer.gds"))
    assert [cell.name for cell in library.top_level()] == ["timer"]


def test_every_port_is_labelled_on_metal(drawn):
    top, pins, _ = drawn
    assert set(pins) == set(timer.PORTS)
    assert sorted(label.text for label in top.labels) == sorted(timer.PORTS)
    for label in top.labels:
        layer, (x0, y0, x1, y1) = pins[label.text]
        assert (label.layer, label.texttype) == tech.PIN[layer][1]
        assert x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1


def test_se_leaves_on_the_columns_se_band(drawn):
    top, pins, _ = drawn
    _, column_pins, _ = column.column()
    column_layer, (_, column_low, _, column_high) = column_pins["SE"]
    layer, (_, low, x1, high) = pins["SE"]
    assert layer == column_layer == MET1
    assert (low, high) == pytest.approx((column_low, column_high), abs=1e-6)
    assert x1 == pytest.approx(bounds(top)[2])


def test_logic_and_dummy_row_pins_on_the_top_edge(drawn):
    top, pins, _ = drawn
    height = bounds(top)[3]
    assert height <= 34.1
    for net in ("CLK", "SLEEP", "CLKD", "WAKE_DONE", "RWL_ACTIVE", "WWL_ACTIVE", "DRWL", "DWWL"):
        layer, (_, _, _, y1) = pins[net]
        assert layer == MET2 and y1 == pytest.approx(height)
