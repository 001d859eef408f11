"""Sizes the 8T bitcell: write core for hold and writability, read stack for the bitline swing.

The pull-up is a minimum pfet_01v8_hvt (0.42/0.15), chosen over pfet_01v8 on leakage, hold
and write. The figures below compare the two on the same 2x write rule, which gives a pass gate
and pull-down of 0.69 um against pfet_01v8 and 0.51 um against the hvt device.

| | pfet_01v8 | pfet_01v8_hvt |
|---|---|---|
| off current of one pull-up, ff, 1.98 V, 100 C (tables, channel only) | 6.5 nA | 0.043 nA |
| pull-up current the pass gate fights at fs | 71 uA | 52 uA |
| write trip, WBL level that flips a cell at fs (one cell, DC) | 0.55 V | 0.54 V |
| hold SNM at VVSS = 0.5 V, fs and sf (one cell, DC, no mismatch) | 359 and 469 mV | 396 and 433 mV |
| array in sleep at ff, by-block run of the macro | 1103 nA | 11.6 nA |

The hvt pull-up loses about 35 mV of hold margin at sf and gains as much at fs, so the
worse of the two corners improves from 359 to 396 mV. The write trip stays near 0.54 V at fs,
well above the 0.16 V that the write driver holds. The sleeping array leaks about a hundred
times less, and the clamp is resized for it (sizing/sleep_footer.py). The array figures are
from the macro before and after the change, so they also include the new clamp. With the new
clamp the macro's hold bench gives a worst SNM of 314 mV at fs (VVSS near 0.47 V) and 459 mV
at sf over twenty mismatch samples each.
"""

from sizing.common import LMIN, NFET, PFET, PFET_HVT, WMIN, current_density, drain_cap, apply, snap, supply


# read budget: RBL swings 370 mV plus kickback in 0.5 ns at ss
READ_SWING = 0.42
READ_TIME = 0.5e-9
RBL_WIRE = 9e-15
RBL_PERIPHERY = 4e-15
CELLS = 16

# write: the pass gate pulls Q below the trip point against the pull-up at fs
WRITE_LEVEL = 0.5
WRITE_RATIO = 2.0


def read_stack():
    """Width of RA and RD, equal devices in series."""
    vdd = supply("ss")
    load = CELLS * drain_cap(NFET, "ss", WMIN, width="bitcell") + RBL_WIRE + RBL_PERIPHERY
    needed = load * READ_SWING / READ_TIME
    # two equal devices in series give about half the current of one at the full drop
    per_um = current_density(NFET, "ss", vdd, vdd / 2, width="bitcell") / 2
    return snap(needed / per_um), needed, load


# pull-up device and width
PULL_UP = PFET_HVT
PULL_UP_WIDTH = WMIN


def pass_gate(pull_up, device=PULL_UP):
    vdd = supply("fs")
    fight = current_density(device, "fs", vdd, vdd - WRITE_LEVEL, width="bitcell") * pull_up
    strength = current_density(NFET, "fs", vdd, WRITE_LEVEL, width="bitcell")
    return snap(WRITE_RATIO * fight / strength), fight


def off_current(device, corner):
    """Off current of a minimum pull-up with the full supply across it, in A."""
    return current_density(device, corner, 0.0, supply(corner), width="bitcell") * PULL_UP_WIDTH


def sizes():
    pull_up = PULL_UP_WIDTH
    gate, fight = pass_gate(pull_up)
    stack, read_current, load = read_stack()
    saving = off_current(PFET, "ff") / off_current(PULL_UP, "ff")
    return {
        "bitcell_half/XPU": ((pull_up, LMIN), f"weakest legal pull-up, hvt leaks {saving:.0f}x less at ff", PULL_UP),
        "bitcell_half/XPD": ((gate, LMIN), "hold only, no read current flows here"),
        "bitcell_half/XPG": ((gate, LMIN), f"{WRITE_RATIO:g}x the pull-up's {fight * 1e6:.0f} uA at fs"),
        "bitcell8t/XRA": ((stack, LMIN), f"{read_current * 1e6:.1f} uA into {load * 1e15:.1f} fF of RBL at ss"),
        "bitcell8t/XRD": ((stack, LMIN), "same as RA, one stack"),
    }


def main():
    apply("bitcell8t", sizes())


if __name__ == "__main__":
    main()
