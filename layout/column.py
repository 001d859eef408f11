"""One bit column: sense amplifier, sixteen bitcells and write driver, bottom to top."""

import sys
from pathlib import Path

import gdstk

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import bitcell, tech
from layout.bitcell import Sheet, snap
from layout.sense_amp import sense_amp
from layout.tech import BOUNDARY, MET1, MET2, MET3, VIA1, VIA2
from layout.write_driver import write_driver

# kit rules, um
VIA1_SIZE = 0.15
VIA2_SIZE = 0.2
MET2_SPACE = 0.14
MET3_SPACE = 0.3

# A via1 and a via2 stacked in one met2 pad, which encloses both by at least 0.085.
STACK_PAD = 0.37
STRAP = 0.48

# The gap keeps the array's VVSS edge (met1, li and nsdm) clear of the periphery's edge rails and wells.
GAP = 0.6

# supply straps on met3, x of their centres; VDD and VVSS fit between WBL and WBLB, VSS lies over the array's own VSS line
# The VDD strap covers both of the sense amplifier's left latch tracks (x = 0.88 and 1.22) and the VSS
# strap its two middle ones on the right (3.045 and 3.385), so both latch sides see the straps alike.
STRAP_X = {"VDD": 1.05, "VVSS": 1.83, "VSS": 3.215}

PERIPHERY_PORTS = {"sense": ("PRE_N", "SE", "VREF", "Q"), "write": ("WPRE_N", "WEN", "DIN")}


def moved(rect, dx, dy):
    x0, y0, x1, y1 = rect
    return (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))


def rails(cell, nets):
    """Every met1 rail of the given nets, as (net, rect), from the cell's pin shapes and labels."""
    shapes = [polygon.bounding_box() for polygon in cell.polygons
              if (polygon.layer, polygon.datatype) == tech.PIN[MET1][0]]
    found = []
    for label in cell.labels:
        if (label.layer, label.texttype) != tech.PIN[MET1][1] or label.text not in nets:
            continue
        x, y = label.origin
        for (x0, y0), (x1, y1) in shapes:
            if x0 <= x <= x1 and y0 <= y <= y1:
                found.append((label.text, (x0, y0, x1, y1)))
                break
    return found


def met2_boxes(cell, dx, dy):
    return [moved((x0, y0, x1, y1), dx, dy) for (x0, y0), (x1, y1) in
            (polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == MET2)]


def clear(rect, boxes, space):
    x0, y0, x1, y1 = rect
    return all(b[2] + space <= x0 or x1 + space <= b[0] or b[3] + space <= y0 or y1 + space <= b[1]
               for b in boxes)


def free_x(center_y, low, high, start, boxes):
    """The x in [low, high] nearest to start where a stack pad clears every met2 box."""
    half = STACK_PAD / 2
    steps = round((high - low) / tech.GRID)
    candidates = sorted((snap(low + step * tech.GRID) for step in range(steps + 1)), key=lambda x: abs(x - start))
    for x in candidates:
        if clear((x - half, center_y - half, x + half, center_y + half), boxes, MET2_SPACE):
            return x
    return None


def stack(sheet, x, y, to_met1=True):
    """Via1 (optional) and via2 on one met2 pad, centred on (x, y)."""
    half = STACK_PAD / 2
    if to_met1:
        sheet.box(VIA1, x - VIA1_SIZE / 2, y - VIA1_SIZE / 2, x + VIA1_SIZE / 2, y + VIA1_SIZE / 2)
    sheet.box(MET2, x - half, y - half, x + half, y + half)
    sheet.box(VIA2, x - VIA2_SIZE / 2, y - VIA2_SIZE / 2, x + VIA2_SIZE / 2, y + VIA2_SIZE / 2)


def column(name="column"):
    """The column cell; returns (cell, pins, every cell to write)."""
    width, height, lines = bitcell.pitch()
    sense, sense_pins = sense_amp(width=width, rbl_x=lines["RBL"])
    write, write_pins = write_driver(width=width, wbl_x=lines["WBL"], wblb_x=lines["WBLB"])
    array, array_pins, array_cells = bitcell.array()

    # placement, bottom to top
    (_, _), (sense_width, sense_height) = sense.bounding_box()
    (_, _), (write_width, write_height) = write.bounding_box()
    array_y = snap(sense_height + GAP)
    array_top = snap(array_y + bitcell.ROWS * height)
    write_y = snap(array_top + GAP)
    total_width = snap(max(width, sense_width, write_width))
    total_height = snap(write_y + write_height)

    top = gdstk.Cell(name)
    top.add(gdstk.Reference(sense, origin=(0, 0)))
    top.add(gdstk.Reference(array, origin=(0, array_y)))
    top.add(gdstk.Reference(write, origin=(0, write_y)))
    sheet = Sheet(top)
    pins = {}

    # bitlines across the gaps on met2, with a jog halfway where a periphery pin is off the array's line
    def bridge(net, pin, from_y, to_y):
        line = moved(array_pins[net][1], 0, array_y)
        middle = snap((from_y + to_y) / 2)
        half = bitcell.MET2_WIDTH / 2
        sheet.box(MET2, pin[0], from_y, pin[2], middle + half)
        sheet.box(MET2, min(pin[0], line[0]), middle - half, max(pin[2], line[2]), middle + half)
        sheet.box(MET2, line[0], middle - half, line[2], to_y)
        pins[net] = (MET2, line)

    bridge("RBL", sense_pins["RBL"][1], sense_pins["RBL"][1][1], array_y)
    for net in ("WBL", "WBLB"):
        pin = moved(write_pins[net][1], 0, write_y)
        bridge(net, pin, pin[3], array_top)

    # array rails: VDD pairs and VVSS edges, each with a stack up to its strap
    array_rails = rails(array, ("VDD", "VVSS"))
    vss_x = snap((array_pins["VSS"][1][0] + array_pins["VSS"][1][2]) / 2)
    for net, rect in array_rails:
        rect = moved(rect, 0, array_y)
        center = snap((rect[1] + rect[3]) / 2)
        stack(sheet, STRAP_X[net], center)

        # the array's VSS line joins the VSS strap at every rail
        stack(sheet, vss_x, center, to_met1=False)

    # periphery rails: a stack where the cell's met2 leaves room, and a met3 branch to the strap
    half = STRAP / 2
    reach = {"VDD": (0.2 + STACK_PAD / 2, STRAP_X["VSS"] - half - MET3_SPACE - half),
             "VSS": (STRAP_X["VDD"] + half + MET3_SPACE + half, total_width - 0.2 - STACK_PAD / 2)}
    for cell, dy in ((sense, 0), (write, write_y)):
        boxes = met2_boxes(cell, 0, dy)
        for net, rect in rails(cell, ("VDD", "VSS")):
            rect = moved(rect, 0, dy)
            center = snap((rect[1] + rect[3]) / 2)
            low, high = reach[net]
            x = free_x(center, low, min(high, rect[2] - 0.2 - STACK_PAD / 2), STRAP_X[net], boxes)
            if x is None:
                raise ValueError(f"column: no room for a {net} stack on the rail at y = {center}")
            stack(sheet, x, center)
            sheet.box(MET3, min(x, STRAP_X[net]) - half, center - half, max(x, STRAP_X[net]) + half, center + half)

    # straps: VDD and VSS over the whole column, VVSS over the array only
    for net in ("VDD", "VSS"):
        x = STRAP_X[net]
        pins[net] = (MET3, sheet.box(MET3, x - half, 0, x + half, total_height))
    x = STRAP_X["VVSS"]
    pins["VVSS"] = (MET3, sheet.box(MET3, x - half, array_y - STACK_PAD / 2, x + half, array_top + STACK_PAD / 2))

    # ports labelled in the top cell
    for net, (layer, rect) in array_pins.items():
        if net.startswith(("WWL_", "RWL_")):
            pins[net] = (layer, moved(rect, 0, array_y))
    for net in PERIPHERY_PORTS["sense"]:
        pins[net] = (sense_pins[net][0], moved(sense_pins[net][1], 0, 0))
    for net in PERIPHERY_PORTS["write"]:
        pins[net] = (write_pins[net][0], moved(write_pins[net][1], 0, write_y))
    for net, (layer, rect) in pins.items():
        sheet.pin(net, layer, rect)
    sheet.box(BOUNDARY, 0, 0, total_width, total_height)
    return top, pins, [top, sense, write] + array_cells


def main():
    top, pins, cells = column()
    path = bitcell.write(cells, tech.ROOT / "build" / "gds" / "column.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{path.relative_to(tech.ROOT)}: column {x1 - x0:.3f} x {y1 - y0:.3f} um, {len(pins)} ports")


if __name__ == "__main__":
    main()
