"""Shared numbers and helpers of the sizing scripts."""

import functools
import math

from gmid.lookup import load
from sizing.netlist import set_sizes

CORNERS = {
    "tt": (1.80, 27),
    "ss": (1.62, -40),
    "ff": (1.98, 100),
    "sf": (1.62, 100),
    "fs": (1.62, 100),
}

LMIN = 0.15
WMIN = 0.42
GRID = 0.01

NFET = "nfet_01v8"
PFET = "pfet_01v8"


def supply(corner):
    return CORNERS[corner][0]


def snap(width, minimum=WMIN):
    """Round a width up to the grid, never below the minimum."""
    return max(minimum, math.ceil(round(width / GRID, 6)) * GRID)


@functools.cache
def table(device, corner, width="periphery"):
    return load(device, corner, width=width)


def current_density(device, corner, VGS, VDS, L=LMIN, VSB=0.0, width="periphery"):
    """ID/W in A/um."""
    return float(table(device, corner, width).lookup("ID_W", L, VGS, VDS, VSB))


def gate_cap(device, corner, width_um, L=LMIN, width="periphery"):
    """Gate capacitance of a device with its gate at the supply, in F."""
    vdd = supply(corner)
    return float(table(device, corner, width).lookup("CGG_W", L, vdd, vdd / 2)) * width_um


def drain_cap(device, corner, width_um, L=LMIN, width="periphery"):
    vdd = supply(corner)
    return float(table(device, corner, width).lookup("CDD_W", L, 0.0, vdd / 2)) * width_um


def report(block, rows):
    print(f"{block}:")
    for name, size, reason in rows:
        print(f"  {name:28s} W={size[0]:<7g} L={size[1]:<5g} {reason}")


def apply(block, chosen):
    """Writes the chosen sizes into blocks/BLOCK.spice and prints them with their reasons."""
    set_sizes(f"blocks/{block}.spice", {name: size for name, (size, _) in chosen.items()})
    report(block, [(name, size, reason) for name, (size, reason) in chosen.items()])
