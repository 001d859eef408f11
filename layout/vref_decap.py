"""Layout of the VREF decoupling in the kit's MIM capacitor (blocks/vref_decap.spice)."""

import math
import re
import sys
from pathlib import Path

import gdstk

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import tech
from layout.common import box, nm, pin, square, write

# kit rules and spacings, nm
VIA3 = 200
VIA3_PITCH = 800
CAPM_VIA3 = 140
CAPM_GAP = 2000
# the bottom plate's ring outside the top plate, where the assembly lands VSS
RING = 1500


def squares():
    """(W, L) in um of every MIM capacitor in the block's netlist."""
    text = (tech.ROOT / "blocks" / "vref_decap.spice").read_text()
    found = re.findall(r"^X\S+\s+VREF\s+VSS\s+sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)", text, re.M | re.I)
    if not found:
        raise ValueError("blocks/vref_decap.spice holds no sky130_fd_pr__cap_mim_m3_1 from VREF to VSS")
    return [(float(width), float(length)) for width, length in found]


def vias(cell, x0, y0, x1, y1):
    """A via3 grid inside one capm square, centred, at least CAPM_VIA3 from its edges."""
    inner = CAPM_VIA3 + VIA3 // 2
    columns = (x1 - x0 - 2 * inner) // VIA3_PITCH + 1
    rows = (y1 - y0 - 2 * inner) // VIA3_PITCH + 1
    left = (x0 + x1) // 2 - (columns - 1) * VIA3_PITCH // 2
    bottom = (y0 + y1) // 2 - (rows - 1) * VIA3_PITCH // 2
    for column in range(columns):
        for row in range(rows):
            square(cell, tech.VIA3, left + column * VIA3_PITCH, bottom + row * VIA3_PITCH, VIA3)


def vref_decap():
    """The cell and its pins. The top plate (capm, via3, met4) is VREF and the met3 bottom plate VSS."""
    sizes = squares()
    width, length = (nm(value) for value in sizes[0])
    if any((nm(w), nm(l)) != (width, length) for w, l in sizes):
        raise ValueError("vref_decap: the squares differ in size")
    across = math.ceil(math.sqrt(len(sizes)))
    down = math.ceil(len(sizes) / across)

    cell = gdstk.Cell("vref_decap")
    pins = {}
    for index in range(len(sizes)):
        x0 = RING + (index % across) * (width + CAPM_GAP)
        y0 = RING + (index // across) * (length + CAPM_GAP)
        box(cell, tech.CAPM, x0, y0, x0 + width, y0 + length)
        vias(cell, x0, y0, x0 + width, y0 + length)

    # plates: met4 over every square and the gaps between them, met3 under all with the ring around
    top_x = RING + across * width + (across - 1) * CAPM_GAP
    top_y = RING + down * length + (down - 1) * CAPM_GAP
    box(cell, tech.MET4, RING, RING, top_x, top_y)
    cell_width, cell_height = top_x + RING, top_y + RING
    box(cell, tech.MET3, 0, 0, cell_width, cell_height)

    pin(cell, pins, "VREF", tech.MET4, RING, RING, top_x, top_y)
    pin(cell, pins, "VSS", tech.MET3, 0, 0, cell_width, RING)
    box(cell, tech.BOUNDARY, 0, 0, cell_width, cell_height)
    return cell, pins


if __name__ == "__main__":
    cell, pins = vref_decap()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{write(cell, 'vref_decap')}: {x1 - x0:.3f} x {y1 - y0:.3f} um")
