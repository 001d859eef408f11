"""Sizes the sleep footer for its drop when awake and the clamp for the retention level."""

import numpy as np
from scipy.optimize import brentq

from sizing import bitcell8t
from sizing.common import (CORNERS, LMIN, NFET, PFET_HVT, WMIN, current_density, gate_cap, apply, hvt_ratio, snap,
                           supply, table)


CELLS = 256
COLUMNS = 16
# awake: every read bitline discharging at once drops under 50 mV across the footer at ss
FOOTER_DROP = 0.05
READ_CURRENT_SS = 60e-6
# sleep: the cells keep at least 1.0 V, with 50 mV of guard, at every corner
RETENTION = 1.05
CLAMP_LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0)
CLAMP_WIDEST = 40.0
# highest body bias in the tables, and a floor for a clamp far stronger than the leakage
VVSS_MAX = 0.8
VVSS_MIN = 1e-3
FINGER = 2.0
TAPER = 4.0


def array_leakage(corner, vvss):
    """Current into VVSS of the sleeping array, per cell: the off pull-up and pull-down and the off read stack."""
    vdd = supply(corner)
    cell = bitcell8t.sizes()
    nfet = table(NFET, corner, "bitcell")
    pfet = table(bitcell8t.PULL_UP, corner, "bitcell")
    # the off pull-up feeds the 0 node, whose pull-down passes it to VVSS
    pull_up = float(pfet.lookup("ID_W", LMIN, 0.0, vdd - vvss)) * cell["bitcell_half/XPU"][0][0]
    # the off pull-down of the 1 node, its source and body apart by VVSS
    pull_down = float(nfet.lookup("ID_W", LMIN, 0.0, vdd - vvss, vvss)) * cell["bitcell_half/XPD"][0][0]
    # the read stack of a cell holding 1 leaks from RBL (at VDD) with RWL at VSS below its source
    stack = float(nfet.lookup("ID_W", LMIN, 0.0, vdd - vvss, vvss)) * cell["bitcell8t/XRD"][0][0]
    return CELLS * (pull_up + pull_down) + CELLS / 2 * stack


def clamp_current(corner, vvss, width, length):
    density = float(table(NFET, corner).lookup("ID_W", length, vvss, vvss))
    return density * width


def retention_level(corner, width, length):
    """VVSS where the clamp carries the array's leakage; inf above the tables' body-bias range."""
    balance = lambda v: array_leakage(corner, v) - clamp_current(corner, v, width, length)
    if balance(VVSS_MAX) > 0:
        return np.inf
    if balance(VVSS_MIN) < 0:
        return VVSS_MIN
    return brentq(balance, VVSS_MIN, VVSS_MAX)


def keeps(width, length):
    return all(supply(corner) - retention_level(corner, width, length) >= RETENTION for corner in CORNERS)


def clamp_size():
    """Narrowest clamp that keeps the retention supply at every corner, so VVSS rises as far as it may.

    When even the narrowest clamp of a length holds VVSS lower than it need be,
    we try the next longer length, because a clamp stronger than needed pulls
    VVSS down and the array leaks more.
    """
    for length in CLAMP_LENGTHS:
        narrow, wide = WMIN, CLAMP_WIDEST
        if not keeps(wide, length):
            continue
        if keeps(narrow, length):
            continue
        # a wider clamp only lowers VVSS
        while wide - narrow > 0.005:
            middle = 0.5 * (narrow + wide)
            narrow, wide = (narrow, middle) if keeps(middle, length) else (middle, wide)
        return snap(wide), length
    length = CLAMP_LENGTHS[-1]
    if not keeps(WMIN, length):
        raise RuntimeError("no clamp keeps the retention supply at every corner")
    return WMIN, length


def footer_width():
    vdd = supply("ss")
    needed = COLUMNS * READ_CURRENT_SS
    per_um = current_density(NFET, "ss", vdd, FOOTER_DROP)
    width = snap(needed / per_um)
    fingers = max(1, int(np.ceil(width / FINGER)))
    return round(fingers * FINGER, 2), fingers


def sizes():
    footer, fingers = footer_width()
    clamp, clamp_length = clamp_size()
    weakest = "weakest clamp in the tables, " if (clamp, clamp_length) == (WMIN, CLAMP_LENGTHS[-1]) else ""
    levels = ", ".join(f"{corner} {retention_level(corner, clamp, clamp_length):.2f}" for corner in CORNERS)
    # two stages in a taper of about four into the footer gate
    gate = gate_cap(NFET, "ss", footer)
    scale = hvt_ratio()
    unit = gate_cap(NFET, "ss", 1.0) + gate_cap(PFET_HVT, "ss", 2.0 * scale)
    last = snap(gate / unit / TAPER)
    first = snap(last / TAPER)
    last_fingers = max(1, int(np.ceil(last / FINGER)))
    return {
        "sleep_footer/XD1N": ((first, LMIN), "first stage, light load on the logic"),
        "sleep_footer/XD1P": ((2 * first, LMIN), "twice the NMOS, on in sleep"),
        "sleep_footer/XD2N": ((round(last_fingers * FINGER, 2), LMIN, last_fingers), f"taper of {TAPER:g} into the footer gate"),
        "sleep_footer/XD2P": ((round(2 * last_fingers * FINGER * scale, 2), LMIN, 2 * last_fingers),
                              f"twice the NMOS, {scale:.2f}x for the pfet_01v8 drive, off in sleep", PFET_HVT),
        "sleep_footer/XFOOT": ((footer, LMIN, fingers), f"{FOOTER_DROP * 1e3:.0f} mV with every bitline reading at ss"),
        "sleep_footer/XCLAMP": ((clamp, clamp_length), f"{weakest}VVSS in sleep (V): {levels}"),
    }


def main():
    apply("sleep_footer", sizes())


if __name__ == "__main__":
    main()
