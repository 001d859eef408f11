"""Shared numbers and helpers of the sizing scripts."""

import functools
import math

from gmid import kit
from gmid.lookup import load
from sizing.netlist import set_sizes

# every corner of the tables, ss at 100 C included because read access is judged there too
CORNERS = tuple(kit.CORNERS)

LMIN = 0.15
WMIN = 0.42
GRID = 0.01

NFET = kit.device("nfet_01v8").name
NFET_LVT = kit.device("nfet_01v8_lvt").name
PFET = kit.device("pfet_01v8").name
PFET_HVT = kit.device("pfet_01v8_hvt").name


def supply(corner):
    return kit.corner(corner).vdd


def snap(width, minimum=WMIN):
    """Round a width up to the grid, never below the minimum."""
    return max(minimum, math.ceil(round(width / GRID, 6)) * GRID)


@functools.cache
def table(device, corner, width="periphery"):
    return load(device, corner, width=width)


def current_density(device, corner, VGS, VDS, L=LMIN, VSB=0.0, width="periphery"):
    """ID/W in A/um."""
    return float(table(device, corner, width).lookup("ID_W", L, VGS, VDS, VSB))


def hvt_ratio(corner="ss"):
    """Width of pfet_01v8_hvt that carries the current of a unit-width pfet_01v8 at the corner, at L = LMIN."""
    vdd = supply(corner)
    return current_density(PFET, corner, vdd, vdd / 2) / current_density(PFET_HVT, corner, vdd, vdd / 2)


def gate_cap(device, corner, width_um, L=LMIN, width="periphery"):
    """Gate capacitance of a device with its gate at the supply, in F."""
    vdd = supply(corner)
    return float(table(device, corner, width).lookup("CGG_W", L, vdd, vdd / 2)) * width_um


def drain_cap(device, corner, width_um, L=LMIN, width="periphery"):
    vdd = supply(corner)
    return float(table(device, corner, width).lookup("CDD_W", L, 0.0, vdd / 2)) * width_um


def report(block, rows):
    print(f"{block}:")
    for name, size, reason, device in rows:
        print(f"  {name:28s} {device:14s} W={size[0]:<7g} L={size[1]:<5g} {reason}")


def apply(block, chosen):
    """Writes the chosen devices and sizes into blocks/BLOCK.spice and prints them with their reasons.

    chosen maps a device to (size, reason) or (size, reason, model); the model
    is left as it is in the netlist when not given.
    """
    sizes = {name: entry[0] for name, entry in chosen.items()}
    reasons = {name: entry[1] for name, entry in chosen.items()}
    models = {name: entry[2] for name, entry in chosen.items() if len(entry) > 2}
    text = set_sizes(f"blocks/{block}.spice", sizes, models=models, reasons=reasons)
    written = {}
    subckt = ""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif len(words) > 5 and f"{subckt}/{words[0]}" in chosen:
            written[f"{subckt}/{words[0]}"] = words[5].removeprefix("sky130_fd_pr__")
    report(block, [(name, entry[0], entry[1], written.get(name, "")) for name, entry in chosen.items()])
