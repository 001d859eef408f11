"""Layout of the column's sense amplifier (blocks/sense_amp.spice)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout import tech
from layout.common import Band, Rail, Strip, chain, dummy, interleave, nm, series, write

MAX_FINGER = 1.2


def matched(first, second, rail):
    """A matched pair in A B B A order with a shorted dummy at each end."""
    fingers = interleave(first, second, nm(MAX_FINGER))
    islands = chain([dummy(fingers[0], rail)]) + chain(fingers) + chain([dummy(fingers[-1], rail)])
    for island in islands:
        island.group = first.name
    return islands


def sense_amp(width=None, rbl_x=None):
    """The cell and its pins; width and the bitline x (um) align it to the bitcell's column."""
    found = tech.devices("sense_amp")["sense_amp"]

    def row(*names):
        return chain(series([found[name] for name in names], nm(MAX_FINGER)))

    items = [
        Rail("VDD"),

        # output buffer and NAND SR latch, set and reset halves mirrored about the middle contact
        row("XMBP"),
        row("XMSP_OUT", "XMSP_FB", "XMRP_FB", "XMRP_OUT"),
        Band("data", pin=False),
        Band("data_n", pin=False),
        row("XMBN"),
        row("XMSN_FB", "XMSN_OUT", "XMRN_OUT", "XMRN_FB"),
        Rail("VSS"),

        # StrongARM latch, input pair up to the cross-coupled PMOS
        Band("VREF", shared=True),
        matched(found["XMIN_RBL"], found["XMIN_REF"], "VSS"),
        Band("SE", shared=True),
        row("XMTAIL"),
        matched(found["XMCN_RBL"], found["XMCN_REF"], "VSS"),
        Band("out_rbl", pin=False),
        Band("out_ref", pin=False),
        row("XMRD_RBL", "XMRD_REF"),
        matched(found["XMCP_RBL"], found["XMCP_REF"], "VDD"),
        row("XMRO_RBL", "XMRO_REF"),

        # bitline precharge
        Band("PRE_N", shared=True),
        Band("RBL", pin=False),
        row("XMPRE"),
        Rail("VDD"),
    ]
    targets = {"RBL": rbl_x} if rbl_x is not None else {}

    # The latch nodes sit on neighbouring tracks, mirrored about the middle, so
    # both sides get the same wire lengths and like neighbours. The outputs
    # take the middle pair, under the column's VSS strap.
    latch = [("drain_ref", "out_ref", "out_rbl", "drain_rbl")]
    strip = Strip("sense_amp", items, edges={"RBL": "top", "Q": "bottom"}, width=width, targets=targets, matched=latch,
                  strapped=("VDD", "VSS"))
    return strip.build()


if __name__ == "__main__":
    cell, pins = sense_amp()
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{write(cell, 'sense_amp')}: {x1 - x0:.3f} x {y1 - y0:.3f} um")
