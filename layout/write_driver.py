"""Layout of the column's write driver (blocks/write_driver.spice)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import tech
from layout.common import Band, Rail, Strip, chain, nm, series, write

MAX_FINGER = 1.2


def write_driver(width=None, wbl_x=None, wblb_x=None):
    """The cell and its pins; width and the bitline x (um) align it to the bitcell's column."""
    found = tech.devices("write_driver")["write_driver"]

    def row(*names):
        return chain(series([found[name] for name in names], nm(MAX_FINGER)))

    items = [
        Rail("VSS"),

        # pull-down stacks, mirrored about the shared VSS
        row("XDL", "XEL", "XER", "XDR"),
        Band("WEN", shared=True),
        row("XDINVN"),
        Band("DIN"),
        Band("DINB", pin=False),

        # PMOS
        row("XDINVP"),
        row("XUL"),
        row("XUR"),
        Band("WPRE_N", shared=True),
        row("XPREL", "XPRER"),
        Rail("VDD"),
    ]
    targets = {net: x for net, x in (("WBL", wbl_x), ("WBLB", wblb_x)) if x is not None}
    strip = Strip("write_driver", items, edges={"WBL": "bottom", "WBLB": "bottom"}, width=width, targets=targets)
    return strip.build()


if __name__ == "__main__":
    cell, pins = write_driver()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{write(cell, 'write_driver')}: {x1 - x0:.3f} x {y1 - y0:.3f} um")
