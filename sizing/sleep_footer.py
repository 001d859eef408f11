"""Sizes the sleep footer for its drop when awake and the clamp for the retention level."""

import numpy as np
from scipy.optimize import brentq

from sizing.common import CORNERS, LMIN, NFET, PFET, WMIN, current_density, gate_cap, apply, snap, supply, table


CELLS = 256
COLUMNS = 16
# awake: every read bitline discharging at once drops under 50 mV across the footer at ss
FOOTER_DROP = 0.05
READ_CURRENT_SS = 60e-6
# sleep: the cells keep at least 1.0 V, with 50 mV of guard, at every corner
RETENTION = 1.05
CLAMP_L = 0.5
# highest body bias in the tables
VVSS_MAX = 0.8
FINGER = 2.0
TAPER = 4.0


def array_leakage(corner, vvss):
    """Current into VVSS of the sleeping array, per cell: the off pull-down and the off read stack."""
    vdd = supply(corner)
    nfet = table(NFET, corner, "bitcell")
    pfet = table(PFET, corner, "bitcell")
    # the off pull-up feeds the 0 node, whose pull-down passes it to VVSS
    pull_up = float(pfet.lookup("ID_W", LMIN, 0.0, vdd - vvss)) * WMIN
    # the read stack of a cell holding 1 leaks from RBL (at VDD) with RWL at VSS below its source
    stack = float(nfet.lookup("ID_W", LMIN, 0.0, vdd - vvss, vvss)) * WMIN
    return CELLS * pull_up + CELLS / 2 * stack


def clamp_current(corner, vvss, width):
    density = float(table(NFET, corner).lookup("ID_W", CLAMP_L, vvss, vvss))
    return density * width


def retention_level(corner, width):
    """VVSS where the clamp carries the array's leakage; inf above the tables' body-bias range."""
    balance = lambda v: array_leakage(corner, v) - clamp_current(corner, v, width)
    if balance(VVSS_MAX) > 0:
        return np.inf
    return brentq(balance, 0.05, VVSS_MAX)


def clamp_width():
    """Narrowest clamp that keeps the retention supply at every corner."""
    keeps = lambda width: all(supply(corner) - retention_level(corner, width) >= RETENTION for corner in CORNERS)
    narrow, wide = WMIN, 40.0
    if keeps(narrow):
        return narrow
    if not keeps(wide):
        raise RuntimeError("no clamp width keeps the retention supply at every corner")

    # a wider clamp only lowers VVSS
    while wide - narrow > 0.005:
        middle = 0.5 * (narrow + wide)
        narrow, wide = (narrow, middle) if keeps(middle) else (middle, wide)
    return snap(wide)


def footer_width():
    vdd = supply("ss")
    needed = COLUMNS * READ_CURRENT_SS
    per_um = current_density(NFET, "ss", vdd, FOOTER_DROP)
    width = snap(needed / per_um)
    fingers = max(1, int(np.ceil(width / FINGER)))
    return round(fingers * FINGER, 2), fingers


def sizes():
    footer, fingers = footer_width()
    clamp = clamp_width()
    levels = ", ".join(f"{corner} {retention_level(corner, clamp):.2f} V" for corner in CORNERS)
    # two stages in a taper of about four into the footer gate
    gate = gate_cap(NFET, "ss", footer)
    unit = gate_cap(NFET, "ss", 1.0) + gate_cap(PFET, "ss", 2.0)
    last = snap(gate / unit / TAPER)
    first = snap(last / TAPER)
    last_fingers = max(1, int(np.ceil(last / FINGER)))
    return {
        "sleep_footer/XD1N": ((first, LMIN), "first stage, light load on the logic"),
        "sleep_footer/XD1P": ((2 * first, LMIN), "twice the NMOS"),
        "sleep_footer/XD2N": ((round(last_fingers * FINGER, 2), LMIN, last_fingers), f"taper of {TAPER:g} into the footer gate"),
        "sleep_footer/XD2P": ((round(2 * last_fingers * FINGER, 2), LMIN, 2 * last_fingers), "twice the NMOS"),
        "sleep_footer/XFOOT": ((footer, LMIN, fingers), f"{FOOTER_DROP * 1e3:.0f} mV with every bitline reading at ss"),
        "sleep_footer/XCLAMP": ((clamp, CLAMP_L), f"VVSS in sleep: {levels}"),
    }


def main():
    apply("sleep_footer", sizes())


if __name__ == "__main__":
    main()
