"""Sense amplifier and write driver layouts: ports, sizes and alignment."""

import dataclasses
import re

import pytest

from layout import common, sense_amp, tech, write_driver

CELLS = {"sense_amp": sense_amp.sense_amp, "write_driver": write_driver.write_driver}
METALS = {tech.LI, tech.MET1, tech.MET2, tech.MET3}


def ports(block):
    text = (tech.ROOT / "blocks" / f"{block}.spice").read_text()
    return re.search(rf"^\.subckt {block} (.*)$", text, re.M).group(1).split()


def boundary(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


@pytest.mark.parametrize("block", CELLS)
def test_every_port_is_a_pin_on_metal(block):
    cell, pins = CELLS[block]()
    assert set(pins) == set(ports(block))
    x0, y0, x1, y1 = boundary(cell)
    labels = {label.text for label in cell.labels}
    for net, (layer, (left, bottom, right, top)) in pins.items():
        assert layer in METALS
        assert x0 <= left < right <= x1 and y0 <= bottom < top <= y1
        assert net in labels


@pytest.mark.parametrize("block, edges", [("sense_amp", {"RBL": "top", "Q": "bottom"}),
                                          ("write_driver", {"WBL": "bottom", "WBLB": "bottom"})])
def test_bitlines_leave_at_their_edge_on_met2(block, edges):
    cell, pins = CELLS[block]()
    _, y0, _, y1 = boundary(cell)
    for net, edge in edges.items():
        layer, (_, bottom, _, top) = pins[net]
        assert layer == tech.MET2
        assert (bottom == y0) if edge == "bottom" else (top == y1)


def test_cells_follow_the_column_pitch():
    cell, pins = sense_amp.sense_amp(width=6.0, rbl_x=4.5)
    assert boundary(cell)[2] == pytest.approx(6.0)
    left, _, right, _ = pins["RBL"][1]
    assert (left + right) / 2 == pytest.approx(4.5)
    cell, pins = write_driver.write_driver(width=6.0, wbl_x=0.5, wblb_x=5.0)
    assert [sum(pins[net][1][0::2]) / 2 for net in ("WBL", "WBLB")] == pytest.approx([0.5, 5.0])


def test_fingers_add_up_to_the_netlist_width():
    for block in CELLS:
        for device in tech.devices(block)[block].values():
            widths = common.split(device, common.nm(1.2))
            assert sum(widths) == common.nm(device.W)
            assert min(widths) >= common.MIN_WIDTH or len(widths) == 1


def test_matched_pair_is_common_centroid():
    found = tech.devices("sense_amp")["sense_amp"]
    order = [finger.device.name for finger in common.interleave(found["XMIN_RBL"], found["XMIN_REF"], common.nm(1.2))]
    assert order == order[::-1] or len(order) == 2
    assert sorted(set(order)) == ["XMIN_RBL", "XMIN_REF"]


def test_resized_hvt_devices_still_draw(monkeypatch):
    original = tech.devices

    def resized(block):
        found = original(block)
        for subckt in found.values():
            for name, device in subckt.items():
                model = device.model + "_hvt" if device.model == "pfet_01v8" else device.model
                subckt[name] = dataclasses.replace(device, model=model, W=round(device.W * 1.7, 2), L=0.18)
        return found

    monkeypatch.setattr(tech, "devices", resized)
    for block, function in CELLS.items():
        cell, pins = function()
        assert set(pins) == set(ports(block))
        assert any((polygon.layer, polygon.datatype) == tech.HVTP for polygon in cell.polygons)


def test_strapped_track_runs_to_the_nearest_rail():
    pieces = common.Strip.cut([0, 400, 900, 5000, 5600, 6000], rails=[0, 6000])
    assert pieces == [[0, 400, 900], [5000, 5600, 6000]]
    assert common.Strip.cut([0, 400, 900], rails=[0]) == [[0, 400, 900]]


def test_latch_tracks_are_mirrored(monkeypatch):
    built = []
    build = common.Strip.build
    monkeypatch.setattr(common.Strip, "build", lambda strip: built.append(strip) or build(strip))
    sense_amp.sense_amp(width=3.95, rbl_x=3.67)
    strip, = built
    order = ("drain_ref", "out_ref", "out_rbl", "drain_rbl")
    x = [strip.track_x[("right", net)] for net in order]
    assert x == [x[0] + index * common.TRACK_PITCH for index in range(4)]
    for first, second in zip(order, order[::-1]):
        assert strip.span[("right", first)] == strip.span[("right", second)]
    assert strip.track_x[("left", "out_rbl")] - strip.track_x[("left", "out_ref")] == common.TRACK_PITCH
