"""Sizes the write driver and the write-bitline precharge."""

from sizing.common import (CORNERS, LMIN, NFET, PFET, PFET_HVT, WMIN, current_density, drain_cap, apply, hvt_ratio,
                           snap, supply)
from sizing import bitcell8t


CELLS = 16
WBL_WIRE = 9e-15
# pull-down: WBL from VDD to 10% of VDD in 0.3 ns at ss, two equal devices in series
DRIVE_TIME = 0.3e-9
# write: WBL stays under 0.16 V at fs while the cell's pull-up fights through the pass gate
HOLD_LOW = 0.16
# undriven side: the data pull-up holds it within 100 mV of VDD while the cell flips
PULL_UP_DROP = 0.1
# precharge: WBL back to VDD less 50 mV within 1 ns at ss
PRECHARGE_TIME = 1.0e-9


def wbl_load(corner):
    return CELLS * drain_cap(NFET, corner, WMIN, width="bitcell") + WBL_WIRE


def pull_down():
    vdd = supply("ss")
    load = wbl_load("ss") + drain_cap(PFET, "ss", 1.0)
    needed = load * 0.9 * vdd / DRIVE_TIME
    per_um = current_density(NFET, "ss", vdd, vdd / 2) / 2
    return snap(needed / per_um), needed


def hold_low():
    """Each of the two series devices drops half of HOLD_LOW under the pull-up's current."""
    _, fight = bitcell8t.pass_gate(bitcell8t.PULL_UP_WIDTH)
    per_um = current_density(NFET, "fs", supply("fs"), HOLD_LOW / 2)
    return snap(fight / per_um), fight


def precharge():
    vdd = supply("ss")
    load = wbl_load("ss") + 2 * drain_cap(NFET, "ss", 2.0)
    needed = load * vdd / PRECHARGE_TIME
    per_um = current_density(PFET, "ss", vdd, vdd / 2)
    return snap(needed / per_um), needed


def pull_up():
    """PMOS that carries the flipping cell's pass-gate and pull-down current at the allowed drop."""
    widths = []
    for corner in CORNERS:
        vdd = supply(corner)
        gate = bitcell8t.sizes()["bitcell_half/XPG"][0][0]
        # pass gate and pull-down in series, about half of one device's current
        sink = current_density(NFET, corner, vdd, vdd / 2, width="bitcell") * gate / 2
        per_um = current_density(PFET, corner, vdd, PULL_UP_DROP)
        widths.append((sink / per_um, sink, corner))
    width, sink, corner = max(widths)
    return snap(width), sink, corner


def sizes():
    timed, drive_current = pull_down()
    held, fight = hold_low()
    drive = max(timed, held)
    reason = (f"{drive_current * 1e6:.0f} uA pulls WBL down in 0.3 ns at ss" if timed >= held else
              f"holds WBL under {HOLD_LOW * 1e3:.0f} mV against the cell's {fight * 1e6:.0f} uA at fs")
    restore, restore_current = precharge()
    hold_high, sink, corner = pull_up()
    return {
        "write_driver/XPREL": ((restore, LMIN), f"{restore_current * 1e6:.0f} uA restores WBL in 1 ns at ss"),
        "write_driver/XPRER": ((restore, LMIN), "same as WBL"),
        "write_driver/XDINVN": ((WMIN, LMIN), "two pull-down gates"),
        "write_driver/XDINVP": ((snap(2 * WMIN * hvt_ratio()), LMIN),
                                f"twice the NMOS's pfet_01v8 drive, hvt because DIN holds one device off in sleep",
                                PFET_HVT),
        "write_driver/XDL": ((drive, LMIN), reason),
        "write_driver/XEL": ((drive, LMIN), "in series with XDL"),
        "write_driver/XDR": ((drive, LMIN), "same as XDL"),
        "write_driver/XER": ((drive, LMIN), "in series with XDR"),
        "write_driver/XUL": ((hold_high, LMIN), f"{sink * 1e6:.0f} uA of the flipping cell within "
                                                f"{PULL_UP_DROP * 1e3:.0f} mV at {corner}"),
        "write_driver/XUR": ((hold_high, LMIN), "same as XUL"),
    }


def main():
    apply("write_driver", sizes())


if __name__ == "__main__":
    main()
