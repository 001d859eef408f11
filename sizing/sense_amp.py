"""Sizes the sense amplifier: RBL precharge, StrongARM latch, SR latch and output buffer."""

import math
import re
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq

from gmid import delay, kit
from sizing.common import GRID, LMIN, NFET, PFET, PFET_HVT, WMIN, apply, snap, table


# read bitline
CELLS = 16
RBL_WIRE = 9e-15
# precharge: RBL from 0 V to within 20 mV of VDD in 1 ns at ss
PRECHARGE_TIME = 1.0e-9
PRECHARGE_SETTLE = 0.02
# The PMOS stays off until PRE_N is a threshold below VDD, 0.9 V at ss cold, so
# we keep 0.1 ns of the time for PRE_N's own fall.
PRE_N_FALL = 0.1e-9
# VREF sits 250 mV under VDD
VREF_DROP = 0.25
# 1-sigma offset of the input pair, and the longest length we try for matching
OFFSET_SIGMA = 0.010
LENGTH_LIMIT = 1.0
# SE to Q at ss, cold and hot
SENSE_TIME = 0.6e-9
READ_CORNERS = ("ss", "ss_hot")
# the timer's SE buffer is sized for 3 fF a sense amplifier
SE_BUDGET = 3e-15
# D pin of sky130_fd_sc_hd__dfxtp_1 (largest of the kit's Liberty corners) and 10 fF of wire
Q_LOAD = 1.68e-15 + 10e-15
FANOUT = 4.0
# The SR latch and the buffer hold Q through sleep with one PMOS of each gate off, so they take
# the high-threshold PMOS and the gate-delay table's _hvt cells. The StrongARM's PMOS stay
# pfet_01v8, because in sleep SE is low and every one of them is either on or has its drain
# and source at VDD, and the precharge's RBL floats up to VDD once PRE_N turns it off.
LOGIC_P = PFET_HVT
NAND = "nand2_hvt"
INVERTER = "inv_hvt"


def supply(corner):
    return kit.corner(corner).vdd


@lru_cache(maxsize=None)
def device_table(device, corner, width="periphery"):
    return table(device, corner, width)


@lru_cache(maxsize=None)
def quantity(device, corner, name, L, VGS, VDS, VSB=0.0, width="periphery"):
    return float(device_table(device, corner, width).lookup(name, L, VGS, VDS, VSB))


def gate_cap(device, corner, width_um, L=LMIN):
    vdd = supply(corner)
    return quantity(device, corner, "CGG_W", L, vdd, vdd / 2) * width_um


def drain_cap(device, corner, width_um, L=LMIN):
    vdd = supply(corner)
    return quantity(device, corner, "CDD_W", L, 0.0, vdd / 2) * width_um


def on_current(device, corner, width_um, L=LMIN):
    vdd = supply(corner)
    return quantity(device, corner, "ID_W", L, vdd, vdd / 2) * width_um


def threshold(device, corner, L=LMIN):
    vdd = supply(corner)
    return quantity(device, corner, "VTH", L, vdd / 2, vdd / 2)


# Pelgrom

@lru_cache(maxsize=None)
def mismatch(device=NFET):
    """1-sigma threshold mismatch of one device against W and L in um, and the kit's coefficient.

    The kit writes delvto = swx_vth * f(W, L), where swx_vth holds
    sw_mm_vth0 / sqrt(W L) and f is a product of three narrow and short
    channel factors. We read both from the model files.
    """
    models = kit.model_library().parent / "continuous"
    name = kit.device(device).model
    found = re.search(rf"\bsw_mm_vth0_{name}\s*=\s*([-+0-9.eE]+)", (models / "models_global.spice").read_text())
    if found is None:
        raise kit.KitError(f"{models / 'models_global.spice'}: no sw_mm_vth0 for {name}")
    coefficient = float(found.group(1))

    fet = (models / "models_fet.spice").read_text()
    block = re.search(rf"^\.subckt\s+{name}\s(.*?)^\.ends", fet, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    delvto = re.search(r"delvto\s*=\s*\{swx_vth\*(.*?)\}", block.group(1)) if block else None
    if delvto is None:
        raise kit.KitError(f"{models / 'models_fet.spice'}: no delvto = {{swx_vth*...}} in {name}")
    factors = re.findall(r"\(([\d.]+)\*([\d.]+)/(l|w|\(w\*l\))\+([\d.]+)\)", delvto.group(1))
    if sorted(factor[2] for factor in factors) != ["(w*l)", "l", "w"]:
        raise kit.KitError(f"{name}: unexpected delvto geometry {delvto.group(1)!r}")

    def sigma(width, length):
        geometry = {"l": length, "w": width, "(w*l)": width * length}
        scale = math.prod(float(a) * float(b) / geometry[x] + float(c) for a, b, x, c in factors)
        return coefficient * scale / math.sqrt(width * length)

    return sigma, coefficient


def pair_offset(width, length):
    sigma, _ = mismatch(NFET)
    return math.sqrt(2) * sigma(width, length)


def matched_pair(target):
    """Smallest gate area of an NMOS pair whose 1-sigma offset is under target; shorter L wins a tie."""
    best = None
    lengths = device_table(NFET, "ss").grid["L"]
    for length in (float(value) for value in lengths[lengths <= LENGTH_LIMIT]):
        if pair_offset(40.0, length) > target:
            continue
        width = snap(brentq(lambda w: pair_offset(w, length) - target, WMIN / 4, 40.0))
        if best is None or width * length < best[0] * best[1] - 1e-9:
            best = (width, length)
    if best is None:
        raise RuntimeError(f"no NMOS pair up to L = {LENGTH_LIMIT} um reaches {target * 1e3:.1f} mV")
    return best


# RBL and its precharge

def rbl_load(corner, pair_width, pair_length):
    """Sixteen read stacks, the wire, and the input gate with its channel off before SE."""
    vdd = supply(corner)
    cells = CELLS * quantity(NFET, corner, "CDD_W", LMIN, 0.0, vdd / 2, width="bitcell") * WMIN
    gate = quantity(NFET, corner, "CGG_W", pair_length, 0.0, vdd / 2) * pair_width
    return cells + RBL_WIRE + gate


def precharge(pair_width, pair_length):
    """PMOS that restores RBL from 0 V to VDD less 20 mV in PRECHARGE_TIME at the worse of ss cold and hot.

    We integrate dt = C dV / I(V) over the table's current, so the PMOS
    leaving saturation near the end is counted.
    """
    available = PRECHARGE_TIME - PRE_N_FALL
    widths = {}
    for corner in READ_CORNERS:
        vdd = supply(corner)
        levels = np.linspace(0.0, vdd - PRECHARGE_SETTLE, 400)
        density = device_table(PFET, corner).lookup("ID_W", LMIN, vdd, vdd - levels)
        seconds_per_farad = np.trapezoid(1.0 / density, levels)
        fixed = rbl_load(corner, pair_width, pair_length)
        own = drain_cap(PFET, corner, 1.0)
        widths[corner] = fixed * seconds_per_farad / (available - own * seconds_per_farad)
    corner = max(widths, key=widths.get)
    width = snap(widths[corner])
    return width, corner, rbl_load(corner, pair_width, pair_length) + drain_cap(PFET, corner, width)


# StrongARM latch

def tail_width(reset_width):
    """Widest tail that keeps SE's load within SE_BUDGET beside the four reset gates."""
    resets = 4 * gate_cap(PFET, "ss", reset_width)
    width = math.floor((SE_BUDGET - resets) / gate_cap(NFET, "ss", 1.0) / GRID) * GRID
    if width < WMIN:
        raise RuntimeError(f"the reset gates alone take {resets * 1e15:.1f} fF of the SE budget")
    return round(width, 2)


def operating_point(corner, pair_width, pair_length, tail):
    """Tail voltage, current a side and gm/ID of the pair as SE rises, drains at VDD, gates at VREF."""
    vdd = supply(corner)
    vref = vdd - VREF_DROP
    nfet = device_table(NFET, corner)
    vsb_limit = float(nfet.grid["VSB"][-1])

    def bias(node):
        return pair_length, vref - node, vdd - node, min(node, vsb_limit)

    def balance(node):
        pair = float(nfet.lookup("ID_W", *bias(node))) * pair_width
        return 2 * pair - quantity(NFET, corner, "ID_W", LMIN, vdd, node) * tail

    node = brentq(balance, 1e-3, vref - 0.1)
    current = float(nfet.lookup("ID_W", *bias(node))) * pair_width
    gm_id = float(nfet.lookup("GM_ID", *bias(node)))
    ft = float(nfet.lookup_ratio("GM_CGG", "GM_ID", gm_id, pair_length, vdd - node, min(node, vsb_limit))) / (2 * math.pi)
    return {"tail": node, "current": current, "gm_id": gm_id, "ft": ft,
            "gain": gm_id * threshold(PFET, corner)}


def strongarm_delay(corner, pair, point, tail, cross, reset, nand_input):
    """SE to the winning StrongARM output near ground.

    The drain nodes fall an NMOS threshold and the outputs a PMOS threshold at
    the pair's current. The winning output then falls the whole supply through
    XMCN, the input device and its half of the tail. We count the full swing
    because the NAND's stacked NMOS keeps its output low until the input is
    well below half swing.
    """
    vdd = supply(corner)
    vref = vdd - VREF_DROP
    pair_width, pair_length = pair
    cross_n, cross_p = cross
    drain_node = (drain_cap(NFET, corner, pair_width, pair_length) + drain_cap(NFET, corner, *cross_n)
                  + drain_cap(PFET, corner, reset))
    output = (drain_cap(NFET, corner, *cross_n) + drain_cap(PFET, corner, cross_p) + drain_cap(PFET, corner, reset)
              + gate_cap(NFET, corner, *cross_n) + gate_cap(PFET, corner, cross_p) + nand_input)
    integrate = (drain_node * threshold(NFET, corner) + output * threshold(PFET, corner)) / point["current"]
    stack = 1 / (1 / on_current(NFET, corner, *cross_n)
                 + 1 / (quantity(NFET, corner, "ID_W", pair_length, vref, vdd / 2) * pair_width)
                 + 2 / on_current(NFET, corner, tail))
    return integrate + output * vdd / stack


# SR latch and output buffer

def unit_widths(gate):
    """NMOS and PMOS widths of the gate-delay table's own cell."""
    return delay.gate(gate).nfet_width, delay.UNIT_PFET


def input_cap(corner, widths):
    return gate_cap(NFET, corner, widths[0]) + gate_cap(LOGIC_P, corner, widths[1])


def scaled(gate, scale):
    nmos, pmos = unit_widths(gate)
    width = snap(scale * nmos)
    return width, snap(width * pmos / nmos)


def output_stages():
    """Buffer at FANOUT into Q, then both NANDs at FANOUT into the buffer and the other NAND's input.

    The NANDs and the buffer keep the proportions of the gate-delay table's
    cells, so the table gives their delays.
    """
    corner = "ss"
    buffer = scaled(INVERTER, Q_LOAD / FANOUT / input_cap(corner, unit_widths(INVERTER)))
    nand = scaled(NAND, input_cap(corner, buffer) / (FANOUT - 1) / input_cap(corner, unit_widths(NAND)))
    return nand, buffer


@lru_cache(maxsize=None)
def gate_delay(corner, gate, fanout, edge):
    return delay.gate_delay(corner, gate, fanout, edge)


def output_delay(corner, nand, buffer):
    """StrongARM output to Q, worse of read 1 (data up, data_n down, Q up) and read 0 (data_n up, Q down)."""
    nand_input = input_cap(corner, nand)
    data_n = 1 + input_cap(corner, buffer) / nand_input
    q = Q_LOAD / input_cap(corner, buffer)
    read1 = (gate_delay(corner, NAND, 1, "rise") + gate_delay(corner, NAND, data_n, "fall")
             + gate_delay(corner, INVERTER, q, "rise"))
    read0 = gate_delay(corner, NAND, data_n, "rise") + gate_delay(corner, INVERTER, q, "fall")
    return max(read1, read0)


def sizes():
    pair = matched_pair(OFFSET_SIGMA)
    reset = WMIN
    tail = tail_width(reset)
    points = {corner: operating_point(corner, *pair, tail) for corner in ("tt",) + READ_CORNERS}

    # XMCN mismatch reaches the input divided by the integration gain (gm/ID) |Vtp|, taken at tt
    gain = points["tt"]["gain"]
    cross_n = matched_pair(gain * OFFSET_SIGMA)
    cross_p = WMIN
    nand, buffer = output_stages()

    restore, restore_corner, rbl = precharge(*pair)
    output = (drain_cap(NFET, "ss", *cross_n) + gate_cap(NFET, "ss", *cross_n) + drain_cap(PFET, "ss", cross_p)
              + gate_cap(PFET, "ss", cross_p) + drain_cap(PFET, "ss", reset) + input_cap("ss", nand))
    reset_time = output * supply("ss") / on_current(PFET, "ss", reset)
    estimate = {corner: strongarm_delay(corner, pair, points[corner], tail, (cross_n, cross_p), reset,
                                        input_cap(corner, nand)) + output_delay(corner, nand, buffer)
                for corner in READ_CORNERS}
    slowest = max(estimate, key=estimate.get)
    if estimate[slowest] > SENSE_TIME:
        raise RuntimeError(f"SE to Q estimate {estimate[slowest] * 1e9:.2f} ns at {slowest} "
                           f"is over the {SENSE_TIME * 1e9:g} ns budget")

    ss = points["ss"]
    return {
        "sense_amp/XMPRE": ((restore, LMIN), f"RBL of {rbl * 1e15:.1f} fF to VDD less 20 mV in 1 ns at {restore_corner}"),
        "sense_amp/XMTAIL": ((tail, LMIN), f"widest in {SE_BUDGET * 1e15:g} fF of SE, "
                                           f"{ss['current'] * 1e6:.0f} uA a side at ss"),
        "sense_amp/XMIN_RBL": (pair, f"{pair_offset(*pair) * 1e3:.1f} mV pair offset, "
                                     f"gm/ID {ss['gm_id']:.1f} and fT {ss['ft'] / 1e9:.1f} GHz at ss"),
        "sense_amp/XMIN_REF": (pair, "matches XMIN_RBL"),
        "sense_amp/XMCN_RBL": (cross_n, f"{pair_offset(*cross_n) * 1e3:.1f} mV, under "
                                        f"{OFFSET_SIGMA * 1e3:g} mV at the input after a gain of {gain:.2f}"),
        "sense_amp/XMCN_REF": (cross_n, "matches XMCN_RBL"),
        "sense_amp/XMCP_RBL": ((cross_p, LMIN), "restores the losing output only"),
        "sense_amp/XMCP_REF": ((cross_p, LMIN), "matches XMCP_RBL"),
        "sense_amp/XMRO_RBL": ((reset, LMIN), f"resets the output in {reset_time * 1e9:.2f} ns at ss"),
        "sense_amp/XMRO_REF": ((reset, LMIN), "matches XMRO_RBL"),
        "sense_amp/XMRD_RBL": ((reset, LMIN), "as XMRO_RBL, on a smaller node"),
        "sense_amp/XMRD_REF": ((reset, LMIN), "matches XMRD_RBL"),
        "sense_amp/XMSP_OUT": ((nand[1], LMIN), f"NAND at a fan-out of {FANOUT:g}", LOGIC_P),
        "sense_amp/XMSP_FB": ((nand[1], LMIN), "same as XMSP_OUT", LOGIC_P),
        "sense_amp/XMSN_FB": ((nand[0], LMIN), "stack of two"),
        "sense_amp/XMSN_OUT": ((nand[0], LMIN), "same as XMSN_FB"),
        "sense_amp/XMRP_OUT": ((nand[1], LMIN), "same as the set NAND", LOGIC_P),
        "sense_amp/XMRP_FB": ((nand[1], LMIN), "same as the set NAND", LOGIC_P),
        "sense_amp/XMRN_FB": ((nand[0], LMIN), "same as the set NAND"),
        "sense_amp/XMRN_OUT": ((nand[0], LMIN), "same as the set NAND"),
        "sense_amp/XMBP": ((buffer[1], LMIN), "twice the NMOS", LOGIC_P),
        "sense_amp/XMBN": ((buffer[0], LMIN), f"flop D pin and 10 fF, SE to Q {estimate[slowest] * 1e9:.2f} ns "
                                              f"estimated at {slowest}"),
    }


def main():
    apply("sense_amp", sizes())


if __name__ == "__main__":
    main()
