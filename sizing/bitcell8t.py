"""Sizes the 8T bitcell: write core for hold and writability, read stack for the bitline swing."""

from sizing.common import LMIN, NFET, PFET, WMIN, current_density, drain_cap, apply, snap, supply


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


def pass_gate(pull_up):
    vdd = supply("fs")
    fight = current_density(PFET, "fs", vdd, vdd - WRITE_LEVEL, width="bitcell") * pull_up
    strength = current_density(NFET, "fs", vdd, WRITE_LEVEL, width="bitcell")
    return snap(WRITE_RATIO * fight / strength), fight


def sizes():
    pull_up = WMIN
    gate, fight = pass_gate(pull_up)
    stack, read_current, load = read_stack()
    return {
        "bitcell_half/XPU": ((pull_up, LMIN), "weakest legal pull-up"),
        "bitcell_half/XPD": ((gate, LMIN), "hold only, no read current flows here"),
        "bitcell_half/XPG": ((gate, LMIN), f"{WRITE_RATIO:g}x the pull-up's {fight * 1e6:.0f} uA at fs"),
        "bitcell8t/XRA": ((stack, LMIN), f"{read_current * 1e6:.1f} uA into {load * 1e15:.1f} fF of RBL at ss"),
        "bitcell8t/XRD": ((stack, LMIN), "same as RA, one stack"),
    }


def main():
    apply("bitcell8t", sizes())


if __name__ == "__main__":
    main()
