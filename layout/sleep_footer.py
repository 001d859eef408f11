"""Layout of the sleep footer, its driver and the VVSS clamp (blocks/sleep_footer.spice)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import bitcell, column, tech
from layout.common import (CONTACT, LI_LICON, M1_MCON_WIDE, MCON_PITCH, METAL_SPACE, STUB, TRACK_PAD, UNIT, VIA,
                           Band, Rail, Strip, box, chain, nm, pin, series, square, write)

MAX_FINGER = 2.0

# via stacks from the footer's drain bars up to the VVSS strap, nm
VIA2 = 200
STACK_PAD = 370
MET3_VIA2 = 65
MET3_SPACE = 300


def stacked(cell, x, y):
    square(cell, tech.VIA1, x, y, VIA)
    square(cell, tech.MET2, x, y, STACK_PAD)
    square(cell, tech.VIA2, x, y, VIA2)


def sleep_footer():
    """The cell and its pins."""
    found = tech.devices("sleep_footer")["sleep_footer"]

    def row(*names):
        return chain(series([found[name] for name in names], nm(MAX_FINGER)))

    footer = row("XFOOT")
    items = [
        Rail("VSS"),

        # footer fingers, VSS at both ends of the island
        footer,
        Band("VVSS", pin=False),
        row("XCLAMP"),
        Rail("VSS"),

        # driver, second stage next to the footer gate
        Band("GATE", pin=False),
        row("XD2N", "XD1N"),
        Band("GATEB", pin=False),
        Band("FOOTER_ON"),
        row("XD1P"),
        row("XD2P"),
        Rail("VDD"),
    ]
    # a column's pitch, so the footer sits beside the array like one more column
    width, _, _ = bitcell.pitch()
    strip = Strip("sleep_footer", items, width=width)
    cell, pins = strip.build()
    island, = footer

    # The strip reaches each contact bar with one mcon, which leaves the
    # footer's current in 2 um of li. Every bar gets met1 and a row of mcons.
    drains = []
    for net, y in island.contacts:
        left, right = island.bar
        box(cell, tech.MET1, left, y - STUB // 2, right, y + STUB // 2)
        track = strip.track_x[("right", net)]
        first = min(max(track, left + CONTACT // 2), right - CONTACT // 2)
        inside = CONTACT // 2 + M1_MCON_WIDE
        for x in range(first + MCON_PITCH, right - inside + 1, MCON_PITCH):
            square(cell, tech.MCON, x, y)
        for x in range(first - MCON_PITCH, left + inside - 1, -MCON_PITCH):
            square(cell, tech.MCON, x, y)
        if net == "VVSS":
            drains.append(y)

    # A via stack on every drain bar beyond the last right track, with a met3
    # branch to the VVSS strap, which lies where the column has its own.
    outer = max(x for (side, _), x in strip.track_x.items() if side == "right")
    x = outer + TRACK_PAD // 2 + METAL_SPACE + STACK_PAD // 2
    x = -(-x // UNIT) * UNIT
    if x + STACK_PAD // 2 > island.bar[1] - LI_LICON:
        raise ValueError("sleep_footer: no room for the VVSS stacks right of the tracks")
    strap_x, half = nm(column.STRAP_X["VVSS"]), nm(column.STRAP) // 2
    reach = VIA2 // 2 + MET3_VIA2
    for y in drains:
        stacked(cell, x, y)
        box(cell, tech.MET3, min(x - reach, strap_x - half), y - half, max(x + reach, strap_x + half), y + half)
    low, high = MET3_SPACE // 2, strip.height - MET3_SPACE // 2
    box(cell, tech.MET3, strap_x - half, low, strap_x + half, high)
    pin(cell, pins, "VVSS", tech.MET3, strap_x - half, low, strap_x + half, high)
    return cell, pins


if __name__ == "__main__":
    cell, pins = sleep_footer()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{write(cell, 'sleep_footer')}: {x1 - x0:.3f} x {y1 - y0:.3f} um")
