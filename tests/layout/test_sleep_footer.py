"""Sleep footer layout: ports and the VVSS strap."""

import re
import subprocess
import sys

import gdstk
import pytest

from layout import bitcell, column, common, sleep_footer, tech


@pytest.fixture(scope="module")
def drawn():
    return sleep_footer.sleep_footer()


def test_script_writes_the_cell():
    run = subprocess.run([sys.executable, "layout/sleep_footer.py"], cwd=tech.ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    library = gdstk.read_gds(str(tech.ROOT / "build" / "gds" / "sleep_footer.gds"))
    assert [cell.name for cell in library.top_level()] == ["sleep_footer"]


def test_ports_are_labelled_pins(drawn):
    cell, pins = drawn
    text = (tech.ROOT / "blocks" / "sleep_footer.spice").read_text()
    ports = re.search(r"^\.subckt sleep_footer (.*)$", text, re.M).group(1).split()
    assert set(pins) == set(ports) == {"FOOTER_ON", "VVSS", "VDD", "VSS"}
    for label in cell.labels:
        layer, _ = pins[label.text]
        assert (label.layer, label.texttype) == tech.PIN[layer][1]
    assert {label.text for label in cell.labels} == set(ports)


def test_vvss_strap_lines_up_with_the_column(drawn):
    cell, pins = drawn
    layer, (x0, y0, x1, y1) = pins["VVSS"]
    assert layer == tech.MET3
    assert (x0 + x1) / 2 == pytest.approx(column.STRAP_X["VVSS"]) and x1 - x0 == pytest.approx(column.STRAP)
    (_, _), (width, _) = cell.bounding_box()
    assert width == pytest.approx(bitcell.pitch()[0])


def test_every_drain_bar_has_a_stack_to_the_strap(drawn):
    cell, pins = drawn
    _, (x0, y0, x1, y1) = pins["VVSS"]
    met3 = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.MET3]
    via2 = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.VIA2]
    for (vx0, vy0), (vx1, vy1) in via2:
        assert any(mx0 <= vx0 and vx1 <= mx1 and my0 <= vy0 and vy1 <= my1 and mx0 <= x1 and x0 <= mx1
                   for (mx0, my0), (mx1, my1) in met3)
    footer = tech.devices("sleep_footer")["sleep_footer"]["XFOOT"]
    fingers = common.split(footer, common.nm(sleep_footer.MAX_FINGER))
    assert len(via2) == len(fingers) // 2
