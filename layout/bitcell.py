"""8T bitcell and the array of one bit column, under SKY130 logic rules."""

import math
import sys
from pathlib import Path

import gdstk

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import tech
from layout.tech import (BOUNDARY, DIFF, HVTP, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL,
                         PIN, POLY, PSDM, TAP, VIA1)

ROWS = 16

# kit rules, um
CONTACT = 0.17          # licon and mcon
VIA = 0.15
CONTACT_TO_GATE = 0.055
DIFF_END = 0.06         # diffusion past the last licon of a strip
DIFF_SPACE = 0.27
POLY_SPACE = 0.21
STEP = 0.075            # a gate's own width past it, where its neighbour is wider
SOURCE_DRAIN = 0.25
ENDCAP = 0.13
GATE_TO_TAP = 0.3
POLY_CONTACT_TO_DIFF = 0.19
POLY_CONTACT_TO_PDIFF = 0.235   # Magic's licon.9 with psdm.5a
POLY_PAD_LONG = 0.08    # poly past a licon on two opposite sides, 0.05 on the other two
POLY_PAD_SHORT = 0.05
NPC_OVER_CONTACT = 0.1
LI_SPACE = 0.17
LI_OVER_CONTACT = 0.08
LI_PAD = 0.09           # a lone pad a little past the 0.08 rule keeps it above the 0.0561 um2 minimum
TAP_LONG = 0.12
TAP_SHORT = 0.04
IMPLANT_OVER = 0.125
IMPLANT_WIDTH = 0.38
NWELL_OVER_PDIFF = 0.18
NWELL_TO_NDIFF = 0.34
NWELL_WIDTH = 0.84
HVTP_OVER_GATE = 0.18
MET1_SPACE = 0.14
MET1_OVER_MCON = (0.06, 0.03)
MET1_OVER_VIA = (0.055, 0.085)
MET2_OVER_VIA = (0.055, 0.085)
MET2_SPACE = 0.14
MET2_WIDTH = 0.14

# cell floorplan
RAIL = 0.295            # half of a shared rail; the mirrored neighbour draws the other half
RAIL_CONTACT = 0.095    # mcon off the cell edge, half the mcon spacing
TRACK = 0.23            # wordline track: an mcon with 0.03 above and below
PIN_LENGTH = 0.3        # pins on horizontal met1 start at the left edge

POLY_PAD = CONTACT + 2 * POLY_PAD_SHORT
MET1_PAD = (CONTACT / 2 + MET1_OVER_MCON[0], max(CONTACT / 2 + MET1_OVER_MCON[1], VIA / 2 + MET1_OVER_VIA[1]))
MET2_PAD = (VIA / 2 + MET2_OVER_VIA[0], VIA / 2 + MET2_OVER_VIA[1])


def snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 4)


def up(value, grid=tech.GRID):
    """Round up to the grid, for distances that must not shrink."""
    steps = round(value / grid, 6)
    return round(-(-steps // 1) * grid, 4)


class Sheet:
    """Draws rectangles, on the grid, into one gdstk cell."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def square(self, layer, x0, y0, size=CONTACT):
        return self.box(layer, x0, y0, x0 + size, y0 + size)

    def polygons(self, layer, polygons):
        for polygon in polygons:
            polygon.layer, polygon.datatype = layer
            self.cell.add(polygon)

    def pin(self, net, layer, rect):
        shape, text = PIN[layer]
        self.box(shape, *rect)
        x = snap((rect[0] + rect[2]) / 2)
        y = snap((rect[1] + rect[3]) / 2)
        self.cell.add(gdstk.Label(net, (x, y), layer=text[0], texttype=text[1]))


def sizes():
    """The bitcell's devices by role, as {role: (W, L, model)}."""
    found = tech.devices("bitcell8t")
    half, top = found["bitcell_half"], found["bitcell8t"]
    parts = {"PU": half["XPU"], "PD": half["XPD"], "PG": half["XPG"], "RA": top["XRA"], "RD": top["XRD"]}
    for role, device in parts.items():
        allowed = ("pfet_01v8", "pfet_01v8_hvt") if role == "PU" else ("nfet_01v8",)
        if device.model not in allowed:
            raise ValueError(f"bitcell {device.name}: model {device.model} is not drawn here")
        if device.nf != 1:
            raise ValueError(f"bitcell {device.name}: nf={device.nf}, the cell draws one finger")
        if device.W < 0.42 or device.L < 0.15:
            raise ValueError(f"bitcell {device.name}: W={device.W} L={device.L} is under the kit minimum")
    return {role: (snap(device.W), snap(device.L), device.model) for role, device in parts.items()}


def _draw(cell, with_pins):
    """Draws the cell with VVSS along its bottom edge and VDD along its top edge."""
    size = sizes()
    w = {role: value[0] for role, value in size.items()}
    length = {role: value[1] for role, value in size.items()}
    sheet = Sheet(cell)

    # x along the strips
    margin = DIFF_SPACE / 2
    inverter_length = max(length["PD"], length["PU"])
    # The Q and QB contacts stand off the inverter gates, so the li that crosses to the
    # other gate's contact clears them.
    storage_gap = max(CONTACT_TO_GATE, up(CONTACT / 2 + LI_SPACE - inverter_length / 2))
    # A step in the diffusion leaves the wider gate its full source or drain length.
    if w["PG"] != w["PD"]:
        storage_gap = max(storage_gap, up(STEP + SOURCE_DRAIN - CONTACT_TO_GATE - CONTACT))
    # The VSS tap's li climbs between RD and RA, and its met1 and met2 pads must clear RBL's.
    tap_to_rbl = max(2 * MET1_PAD[0] + MET1_SPACE, 2 * MET2_PAD[0] + MET2_SPACE)
    stack_gap = max(POLY_SPACE, 2 * (tap_to_rbl - length["RA"] - CONTACT_TO_GATE - CONTACT / 2))
    if w["RA"] != w["RD"]:
        stack_gap = max(stack_gap, STEP + SOURCE_DRAIN)
    stack_gap = up(stack_gap, 2 * tech.GRID)

    x = {}
    x["diff"] = margin
    x["WBL"] = x["diff"] + DIFF_END
    x["PG_L"] = x["WBL"] + CONTACT + CONTACT_TO_GATE
    x["Q"] = x["PG_L"] + length["PG"] + CONTACT_TO_GATE
    x["X1"] = x["Q"] + CONTACT + storage_gap
    x["VSRC"] = x["X1"] + inverter_length + CONTACT_TO_GATE
    x["X2"] = x["VSRC"] + CONTACT + CONTACT_TO_GATE
    x["QB"] = x["X2"] + inverter_length + storage_gap
    x["PG_R"] = x["QB"] + CONTACT + CONTACT_TO_GATE
    x["WBLB"] = x["PG_R"] + length["PG"] + CONTACT_TO_GATE
    x["diff_end"] = x["WBLB"] + CONTACT + DIFF_END
    x["read"] = x["diff_end"] + DIFF_SPACE
    x["RVSRC"] = x["read"] + DIFF_END
    x["RD"] = x["RVSRC"] + CONTACT + CONTACT_TO_GATE
    x["RA"] = x["RD"] + length["RD"] + stack_gap
    x["RBL"] = x["RA"] + length["RA"] + CONTACT_TO_GATE
    x["read_end"] = x["RBL"] + CONTACT + DIFF_END
    x = {key: snap(value) for key, value in x.items()}
    x["VSS"] = snap(x["RD"] + length["RD"] + stack_gap / 2)
    width = snap(x["read_end"] + margin)
    x1_center = x["X1"] + inverter_length / 2
    x2_center = x["X2"] + inverter_length / 2

    # y, bottom (VVSS) to top (VDD)
    main_width = max(w["PG"], w["PD"])
    read_width = max(w["RA"], w["RD"])
    y = {}
    y["WWL"] = RAIL + MET1_SPACE
    y["WWL_contact"] = y["WWL"] + (TRACK - CONTACT) / 2
    strip_low = y["WWL_contact"] + CONTACT + POLY_CONTACT_TO_DIFF
    y["n"] = snap(max(strip_low + max(main_width, read_width) / 2,
                      y["WWL"] + TRACK + MET1_SPACE + MET1_PAD[1],
                      y["WWL_contact"] + CONTACT + 2 * LI_PAD + LI_SPACE + CONTACT / 2))
    n_top = y["n"] + max(main_width, read_width) / 2
    strip_li_top = y["n"] + CONTACT / 2 + LI_PAD
    # Q's gate contact (y_a) and QB's (y_b) sit one above the other between the strips
    y["a"] = up(max(n_top + POLY_CONTACT_TO_DIFF,
                    strip_li_top + LI_SPACE + LI_OVER_CONTACT,
                    y["n"] + MET1_PAD[1] + MET1_SPACE + MET1_OVER_MCON[1]))
    pad_gap = x2_center - x1_center - POLY_PAD
    y["b"] = up(max(y["a"] + CONTACT + LI_OVER_CONTACT + LI_SPACE,
                    y["a"] + CONTACT + 2 * POLY_PAD_LONG + math.sqrt(max(0, POLY_SPACE ** 2 - pad_gap ** 2))))
    p_low = max(y["b"] + CONTACT + POLY_CONTACT_TO_PDIFF,
                y["b"] + CONTACT + LI_OVER_CONTACT + LI_SPACE + LI_PAD - (w["PU"] - CONTACT) / 2)
    y["p"] = snap(p_low + w["PU"] / 2)
    p_low = y["p"] - w["PU"] / 2
    p_top = y["p"] + w["PU"] / 2
    height = up(max(p_top + ENDCAP + POLY_SPACE / 2, p_top + DIFF_SPACE / 2))

    tap_long = CONTACT + 2 * TAP_LONG
    tap_short = CONTACT + 2 * TAP_SHORT
    ntap = (x["read"], height - NWELL_OVER_PDIFF - tap_short, x["read"] + tap_long, height - NWELL_OVER_PDIFF)
    nwell_low = min(p_low - NWELL_OVER_PDIFF, height - NWELL_WIDTH, ntap[1] - NWELL_OVER_PDIFF)
    if nwell_low < n_top + NWELL_TO_NDIFF - 1e-6:
        raise ValueError("bitcell: the n-well comes too close to the NMOS strips")
    # the VSS tap sits under the read stack
    ptap_top = y["n"] - read_width / 2 - GATE_TO_TAP
    ptap = (x["VSS"] - tap_long / 2, ptap_top - tap_short, x["VSS"] + tap_long / 2, ptap_top)

    def gate_x(name, role):
        return x[name] + (inverter_length - length[role]) / 2 if name in ("X1", "X2") else x[name]

    # diffusion, stepping between two widths next to the narrower gate
    def strip(center, start, end, gates):
        def piece(left, right, diff_width):
            sheet.box(DIFF, left, center - diff_width / 2, right, center + diff_width / 2)

        piece(start, gates[0][0], gates[0][2])
        for (left, gate_length, diff_width), following in zip(gates, gates[1:] + [(end, 0, gates[-1][2])]):
            piece(left, left + gate_length, diff_width)
            low, high = left + gate_length, following[0]
            if following[2] == diff_width:
                piece(low, high, diff_width)
            elif following[2] > diff_width:
                piece(low, low + STEP, diff_width)
                piece(low + STEP, high, following[2])
            else:
                piece(low, high - STEP, diff_width)
                piece(high - STEP, high, following[2])

    yn, yp = y["n"], y["p"]
    strip(yn, x["diff"], x["diff_end"], [
        (x["PG_L"], length["PG"], w["PG"]), (gate_x("X1", "PD"), length["PD"], w["PD"]),
        (gate_x("X2", "PD"), length["PD"], w["PD"]), (x["PG_R"], length["PG"], w["PG"])])
    strip(yn, x["read"], x["read_end"], [(x["RD"], length["RD"], w["RD"]), (x["RA"], length["RA"], w["RA"])])
    p_left = x["Q"] - DIFF_END
    p_right = x["QB"] + CONTACT + DIFF_END
    strip(yp, p_left, p_right, [(gate_x("X1", "PU"), length["PU"], w["PU"]),
                                (gate_x("X2", "PU"), length["PU"], w["PU"])])
    sheet.box(TAP, *ptap)
    sheet.box(TAP, *ntap)

    # poly
    def gate(left, gate_length, center, diff_width, low=None, high=None):
        low = center - diff_width / 2 - ENDCAP if low is None else low
        high = center + diff_width / 2 + ENDCAP if high is None else high
        sheet.box(POLY, left, low, left + gate_length, high)

    def poly_contact(left, contact_y):
        sheet.box(POLY, left, contact_y - POLY_PAD_LONG, left + POLY_PAD, contact_y + CONTACT + POLY_PAD_LONG)
        return sheet.square(LICON, left + POLY_PAD_SHORT, contact_y)

    gate_contacts = {}
    for name, contact_y in (("X1", y["b"]), ("X2", y["a"])):
        # between the endcaps the poly takes the longer gate's length, so no notch opens
        gate(gate_x(name, "PD"), length["PD"], yn, w["PD"], high=n_top + ENDCAP)
        gate(gate_x(name, "PU"), length["PU"], yp, w["PU"])
        sheet.box(POLY, x[name], n_top + ENDCAP, x[name] + inverter_length, p_low - ENDCAP)
        gate_contacts[name] = poly_contact(x[name] + inverter_length / 2 - POLY_PAD / 2, contact_y)
    for name in ("PG_L", "PG_R"):
        gate(x[name], length["PG"], yn, w["PG"])
        sheet.box(POLY, x[name], y["WWL_contact"], x[name] + length["PG"], yn)
        gate_contacts[name] = poly_contact(x[name] + length["PG"] / 2 - POLY_PAD / 2, y["WWL_contact"])
    # RD's pad grows to the left and RA's to the right, so the two keep the poly space
    gate(x["RD"], length["RD"], yn, w["RD"])
    sheet.box(POLY, x["RD"], yn, x["RD"] + length["RD"], y["b"])
    gate_contacts["RD"] = poly_contact(x["RD"] + length["RD"] - POLY_PAD, y["b"])
    gate(x["RA"], length["RA"], yn, w["RA"])
    sheet.box(POLY, x["RA"], yn, x["RA"] + length["RA"], y["a"])
    gate_contacts["RA"] = poly_contact(x["RA"], y["a"])

    # NPC in bands from the left edge: the upper one runs to the right edge and merges with
    # the next column's, the lower one stops short of the VSS tap
    sheet.box(NPC, 0, y["WWL_contact"] - NPC_OVER_CONTACT, gate_contacts["PG_R"][2] + NPC_OVER_CONTACT,
              y["WWL_contact"] + CONTACT + NPC_OVER_CONTACT)
    sheet.box(NPC, 0, y["a"] - NPC_OVER_CONTACT, width, y["b"] + CONTACT + NPC_OVER_CONTACT)

    # diffusion and tap contacts
    contacts = {name: sheet.square(LICON, x[name], yn - CONTACT / 2)
                for name in ("WBL", "Q", "VSRC", "QB", "WBLB", "RVSRC", "RBL")}
    top_contacts = {name: sheet.square(LICON, x[name], yp - CONTACT / 2) for name in ("Q", "VSRC", "QB")}
    contacts["VSS"] = sheet.square(LICON, x["VSS"] - CONTACT / 2, ptap[3] - TAP_SHORT - CONTACT)
    ntap_contact = sheet.square(LICON, ntap[0] + TAP_LONG, ntap[1] + TAP_SHORT)

    # li
    def li_column(contact, low, high):
        return sheet.box(LI, contact[0], low, contact[2], high)

    def li_pad(contact, extension=LI_PAD):
        return li_column(contact, contact[1] - extension, contact[3] + extension)

    for contact in (contacts["WBL"], contacts["WBLB"], contacts["RBL"], gate_contacts["PG_L"], gate_contacts["PG_R"]):
        li_pad(contact)
    li_column(contacts["VSRC"], 0, contacts["VSRC"][3] + LI_PAD)
    li_column(contacts["RVSRC"], 0, contacts["RVSRC"][3] + LI_PAD)
    li_column(top_contacts["VSRC"], top_contacts["VSRC"][1] - LI_PAD, height)
    li_column(ntap_contact, ntap_contact[1] - LI_PAD, height)
    li_column(contacts["VSS"], contacts["VSS"][1] - LI_PAD, yn + CONTACT / 2 + LI_PAD)

    # Q and QB: a column from drain to drain, then a run to the other inverter's gate,
    # Q's at y_a and QB's at y_b, which goes on to RD
    storage_low = contacts["Q"][1] - LI_PAD
    storage_high = top_contacts["Q"][3] + LI_PAD
    li_column(contacts["Q"], storage_low, storage_high)
    li_column(contacts["QB"], storage_low, storage_high)
    x2_contact, x1_contact = gate_contacts["X2"], gate_contacts["X1"]
    sheet.box(LI, contacts["Q"][0], y["a"], x2_contact[2], y["a"] + CONTACT)
    li_pad(x2_contact, LI_OVER_CONTACT)
    sheet.box(LI, x1_contact[0], y["b"], gate_contacts["RD"][2] + LI_OVER_CONTACT, y["b"] + CONTACT)
    li_pad(x1_contact, LI_OVER_CONTACT)
    ra_contact = gate_contacts["RA"]
    sheet.box(LI, ra_contact[0] - LI_PAD, ra_contact[1], ra_contact[2] + LI_PAD, ra_contact[3])

    # met1: rails, wordlines, contacts to them
    vvss = sheet.box(MET1, 0, 0, width, RAIL)
    vdd = sheet.box(MET1, 0, height - RAIL, width, height)
    for contact in (contacts["VSRC"], contacts["RVSRC"]):
        sheet.square(MCON, contact[0], RAIL_CONTACT)
    for contact in (top_contacts["VSRC"], ntap_contact):
        sheet.square(MCON, contact[0], height - RAIL_CONTACT - CONTACT)
    wwl = sheet.box(MET1, 0, y["WWL"], width, y["WWL"] + TRACK)
    for name in ("PG_L", "PG_R"):
        sheet.square(MCON, *gate_contacts[name][:2])
    rwl = sheet.box(MET1, 0, y["a"] - MET1_OVER_MCON[1], width, y["a"] + CONTACT + MET1_OVER_MCON[1])
    sheet.square(MCON, *ra_contact[:2])

    # bitlines and VSS: a stacked mcon and via1 at the strip, to a vertical met2 line
    lines = {}
    for net in ("WBL", "WBLB", "VSS", "RBL"):
        center = snap((contacts[net][0] + contacts[net][2]) / 2)
        sheet.square(MCON, center - CONTACT / 2, yn - CONTACT / 2)
        sheet.box(MET1, center - MET1_PAD[0], yn - MET1_PAD[1], center + MET1_PAD[0], yn + MET1_PAD[1])
        sheet.square(VIA1, center - VIA / 2, yn - VIA / 2, VIA)
        sheet.box(MET2, center - MET2_PAD[0], yn - MET2_PAD[1], center + MET2_PAD[0], yn + MET2_PAD[1])
        lines[net] = sheet.box(MET2, center - MET2_WIDTH / 2, 0, center + MET2_WIDTH / 2, height)

    # implants and wells
    low_band_top = n_top + IMPLANT_OVER
    high_band_low = p_low - IMPLANT_OVER
    if high_band_low - low_band_top < IMPLANT_WIDTH - 1e-6:
        raise ValueError("bitcell: the implant bands come too close")
    ptap_implant = [ptap[0] - IMPLANT_OVER, 0, ptap[2] + IMPLANT_OVER, ptap[3] + IMPLANT_OVER]
    if width - ptap_implant[2] < IMPLANT_WIDTH:
        ptap_implant[2] = width
    sheet.box(PSDM, *ptap_implant)
    band = gdstk.rectangle((0, 0), (width, snap(low_band_top)))
    hole = gdstk.rectangle((snap(ptap_implant[0]), 0), (snap(ptap_implant[2]), snap(ptap_implant[3])))
    sheet.polygons(NSDM, gdstk.boolean(band, hole, "not"))
    split = ntap[0] - IMPLANT_OVER
    if split < p_right + IMPLANT_OVER - 1e-6:
        raise ValueError("bitcell: the n-well tap comes too close to the pull-ups")
    sheet.box(PSDM, 0, high_band_low, split, height)
    sheet.box(NSDM, split, high_band_low, width, height)
    sheet.box(NWELL, 0, nwell_low, width, height)
    if size["PU"][2].endswith("hvt"):
        sheet.box(HVTP, x["X1"] - HVTP_OVER_GATE, p_low - HVTP_OVER_GATE,
                  x["X2"] + inverter_length + HVTP_OVER_GATE, height)
    sheet.box(BOUNDARY, 0, 0, width, height)

    pins = {net: (MET1, (0, rect[1], PIN_LENGTH, rect[3]))
            for net, rect in (("WWL", wwl), ("RWL", rwl), ("VDD", vdd), ("VVSS", vvss))}
    for net, line in lines.items():
        pins[net] = (MET2, line)
    if with_pins:
        for net, (layer, rect) in pins.items():
            sheet.pin(net, layer, rect)
    lines_x = {net: snap((line[0] + line[2]) / 2) for net, line in lines.items()}
    return pins, (width, height, lines_x)


def bitcell(name="bitcell8t", with_pins=True):
    """The 8T cell, VVSS rail at the bottom and VDD at the top.

    Returns (cell, pins), pins as {net: (layer, (x0, y0, x1, y1))} in um.
    """
    cell = gdstk.Cell(name)
    pins, _ = _draw(cell, with_pins)
    return cell, pins


def pitch():
    """(width, height, {net: x}) of one cell, x being the centre of each vertical met2 line."""
    _, geometry = _draw(gdstk.Cell("pitch"), False)
    return geometry


def array(rows=ROWS, name="bitcell_array"):
    """Cells stacked on shared bitlines, row k at y = k * height, odd rows mirrored.

    Returns (cell, pins, cells to write). WWL_k and RWL_k are pinned at the left edge and
    the met2 lines over the full height. VDD and VVSS are pinned on every rail at the left
    edge; pins gives the lowest: VVSS rails lie at y = 2j * height, half a rail at either
    end of the array, and VDD rails at y = (2j + 1) * height.
    """
    body, cell_pins = bitcell(f"{name}_cell", with_pins=False)
    width, height, _ = pitch()
    top = gdstk.Cell(name)
    for row in range(rows):
        if row % 2:
            top.add(gdstk.Reference(body, origin=(0, (row + 1) * height), x_reflection=True))
        else:
            top.add(gdstk.Reference(body, origin=(0, row * height)))
    sheet = Sheet(top)

    def placed(row, rect):
        x0, y0, x1, y1 = rect
        if row % 2:
            y0, y1 = (row + 1) * height - y1, (row + 1) * height - y0
        else:
            y0, y1 = y0 + row * height, y1 + row * height
        return (x0, snap(y0), x1, snap(y1))

    pins = {}
    for row in range(rows):
        for net in ("RWL", "WWL"):
            layer, rect = cell_pins[net]
            pins[f"{net}_{row}"] = (layer, placed(row, rect))
    for net in ("WBL", "WBLB", "RBL", "VSS"):
        layer, rect = cell_pins[net]
        pins[net] = (layer, (rect[0], 0, rect[2], snap(rows * height)))
    for net, (layer, rect) in pins.items():
        sheet.pin(net, layer, rect)

    # one VDD rail per pair of rows and one VVSS rail between pairs: the macro joins them
    for net in ("VDD", "VVSS"):
        halves = sorted(placed(row, cell_pins[net][1]) for row in range(rows))
        rails = [list(halves[0])]
        for rect in halves[1:]:
            if rect[1] <= rails[-1][3]:
                rails[-1][3] = max(rails[-1][3], rect[3])
            else:
                rails.append(list(rect))
        for rect in rails:
            sheet.pin(net, MET1, tuple(rect))
        pins[net] = (MET1, tuple(rails[0]))
    sheet.box(BOUNDARY, 0, 0, width, rows * height)
    return top, pins, [top, body]


def write(cells, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def main():
    out = tech.ROOT / "build" / "gds"
    cell, _ = bitcell()
    write([cell], out / "bitcell8t.gds")
    _, _, cells = array()
    write(cells, out / "bitcell_array.gds")
    width, height, lines = pitch()
    print(f"bitcell8t {width:.3f} x {height:.3f} um, met2 lines at x = "
          + ", ".join(f"{net} {value:.3f}" for net, value in lines.items()))


if __name__ == "__main__":
    main()
