#!/usr/bin/env python3
"""Simulates the timer and predecode delays that flow/constraint.sdc gives the flow, at ss and ff."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gmid import kit, spice  # noqa: E402

OUT = ROOT / "build" / "flow_delays"
CELLS = ["buf_2", "buf_8", "clkbuf_16", "clkdlybuf4s50_1", "dfrtp_1", "dlclkp_1", "dlrtn_1", "dlrtp_1",
         "nand2b_2", "nor2b_2"]
CORNERS = {"slow": "ss", "fast": "ff"}
# registers and latches on the clock root, as in rtl/smidge8t_ctrl.sv
ROOT_FLOPS = 20
ROOT_LOW_LATCHES = 3
ROOT_WIRE = 20.0
CLKD_WIRE = 5.0
ADDRESS_WIRE = "10f"

TIMER_FIGURES = ["timer_rise", "timer_fall", "clk_edge", "clkd_edge", "wake_rise", "wake_fall"]
PREDECODE_FIGURES = ["line_fall_up", "line_rise_up", "line_fall_down", "line_rise_down"]
REGISTER_FIGURE = "clock_to_address"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DelayError(RuntimeError):
    pass


def extracted():
    """The drawn timer and decoder and the kit cells, as signoff extracts them for its benches."""
    cells = [f"sky130_fd_sc_hd__{cell}" for cell in CELLS]
    for config, names in (("signoff/timer.toml", ["timer"] + cells), ("signoff/row_decoder.toml", ["row_decoder"])):
        done = subprocess.run(["signoff", "extract", config, *names], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise DelayError(f"signoff extract {config} failed: {done.stderr.strip() or done.stdout.strip()}")
    parts = []
    for name in ["timer", "row_decoder"] + cells:
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise DelayError(f"{path} was not written")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def header(corner):
    return [f".lib {kit.model_library()} {corner.section}", f".temp {corner.temperature:g}",
            f"VDD VDD 0 {corner.vdd:g}", ".include cells.spice"]


def clock(vdd):
    return (f"VSRC SRC 0 PWL(0 0 5n 0 5.1n {vdd:g} 10n {vdd:g} 10.1n 0 15n 0 15.1n {vdd:g} 20n {vdd:g} 20.1n 0)\n"
            "XDRV SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_8")


def timer_circuit(vdd, clock_wire, clkd_wire):
    """The timer behind the logic's clock root, with the root's loads, SLEEP's gates and CLKD's clock
    gates; the wires in fF. The timer's own row in signoff/timer.toml simulates the same circuit."""
    lines = ["* CLK through the bench's buffer into the logic's clock root and its loads", clock(vdd),
             "XROOT CLK 0 0 VDD VDD CLKT sky130_fd_sc_hd__clkbuf_16"]
    lines += [f"XFLOP{index} CLKT 0 VDD 0 0 VDD VDD Q{index} sky130_fd_sc_hd__dfrtp_1" for index in range(ROOT_FLOPS)]
    lines += [f"XLATCH{index} 0 CLKT VDD 0 0 VDD VDD L{index} sky130_fd_sc_hd__dlrtn_1" for index in range(ROOT_LOW_LATCHES)]
    lines += ["XAWAKE 0 CLKT VDD 0 0 VDD VDD AWAKE sky130_fd_sc_hd__dlrtp_1"]
    lines += [f"CWIRE CLKT 0 {clock_wire:.2f}f", "",
              "* SLEEP through a kit buffer, high until 30 ns and again from 40 ns",
              f"VSLEEP SLEEP_SRC 0 PWL(0 {vdd:g} 30n {vdd:g} 30.1n 0 40n 0 40.1n {vdd:g})",
              "XSLEEP SLEEP_SRC 0 0 VDD VDD SLEEP sky130_fd_sc_hd__buf_2",
              "* SLEEP's and WAKE_DONE's gates in the logic",
              "XHOLD SLEEP 0 0 VDD VDD SLEEP_LATE sky130_fd_sc_hd__clkdlybuf4s50_1",
              "XFOOTER AWAKE SLEEP 0 0 VDD VDD FOOTER_GATE sky130_fd_sc_hd__nand2b_2",
              "XWAKE SLEEP_LATE WAKE_DONE 0 0 VDD VDD WAKE_NEXT sky130_fd_sc_hd__nor2b_2", "",
              "XT CLKT SLEEP 0 0 CLKD SE WAKE_DONE RWL_ACTIVE WWL_ACTIVE VDD 0 timer",
              "* two clock gates and the CLKD wire",
              "XG1 CLKD 0 0 0 VDD VDD G1 sky130_fd_sc_hd__dlclkp_1",
              "XG2 CLKD 0 0 0 VDD VDD G2 sky130_fd_sc_hd__dlclkp_1",
              f"CCLKD CLKD 0 {clkd_wire:.2f}f", ""]
    return lines


def timer_deck(corner):
    vdd = corner.vdd
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = [f"* timer delays at {corner.name}", *header(corner), "", *timer_circuit(vdd, ROOT_WIRE, CLKD_WIRE),
              ".control", "set num_threads=1", "tran 2p 45n 0 5p",
              f"meas tran timer_rise trig v(clk) val={half} rise=2 targ v(clkd) val={half} rise=2",
              f"meas tran timer_fall trig v(clk) val={half} fall=2 targ v(clkd) val={half} fall=2",
              f"meas tran clk_edge trig v(clk) val={low} rise=2 targ v(clk) val={high} rise=2",
              f"meas tran clkd_edge trig v(clkd) val={low} rise=2 targ v(clkd) val={high} rise=2",
              f"meas tran wake_rise trig v(sleep) val={half} fall=1 targ v(wake_done) val={half} rise=1",
              f"meas tran wake_fall trig v(sleep) val={half} rise=1 targ v(wake_done) val={half} fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def predecode_deck(corner):
    vdd = corner.vdd
    half = vdd / 2
    words = " ".join(f"RWL_{word}" for word in range(16)) + " " + " ".join(f"WWL_{word}" for word in range(16))
    lines = [f"* predecode delay at {corner.name}", *header(corner),
             "", "* four address flops step the address from 0 to 15 at the first edge and back at the third",
             clock(vdd), f"VDATA DATA 0 PWL(0 0 2n 0 2.1n {vdd:g} 12n {vdd:g} 12.1n 0)",
             "* reset first, as the operating point may leave a flop set",
             f"VRESET RESET_N 0 PWL(0 0 1n 0 1.1n {vdd:g})"]
    for bit in range(4):
        lines += [f"XADDR{bit} CLK DATA RESET_N 0 0 VDD VDD ADDR_{bit} sky130_fd_sc_hd__dfrtp_1",
                  f"CADDR{bit} ADDR_{bit} 0 {ADDRESS_WIRE}"]
    lines += [f"XDEC ADDR_0 ADDR_1 ADDR_2 ADDR_3 0 0 {words} DRWL DWWL VDD 0 row_decoder", "",
              ".control", "set num_threads=1", "tran 2p 22n 0 5p",
              f"meas tran {REGISTER_FIGURE} trig v(clk) val={half} rise=1 targ v(addr_0) val={half} rise=1",
              f"meas tran line_fall_up trig v(addr_0) val={half} rise=1 targ v(xdec.pa0) val={half} fall=1",
              f"meas tran line_rise_up trig v(addr_0) val={half} rise=1 targ v(xdec.pa3) val={half} rise=1",
              f"meas tran line_fall_down trig v(addr_0) val={half} fall=1 targ v(xdec.pa3) val={half} fall=1",
              f"meas tran line_rise_down trig v(addr_0) val={half} fall=1 targ v(xdec.pa0) val={half} rise=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(text, names):
    """The named measures (s) of one ngspice log, each printed once and finite."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*({NUMBER})", text, re.M)
        if not values:
            raise DelayError(f"no '{name} = ' line")
        if len(values) > 1:
            raise DelayError(f"'{name}' printed {len(values)} times")
        value = float(values[0])
        if not 0 < value < 1e-6:
            raise DelayError(f"'{name}' is {values[0]} s, not a delay")
        found[name] = value
    return found


def sdc_lines(figures):
    """Constraint lines in ns, per flow corner, from the figures of each corner."""
    def entry(name, value):
        return " ".join(f"{corner} {value(figures[corner]) * 1e9:.3f}" for corner in CORNERS)
    lines = [f"set {name} [dict create {entry(name, lambda figure: figure[name])}]" for name in TIMER_FIGURES]
    lines.append("set predecode [dict create "
                 + entry("predecode", lambda figure: max(figure[name] for name in PREDECODE_FIGURES)) + "]")
    lines.append(f"# dfrtp_1 clock to ADDR, for comparison with Liberty: {entry(REGISTER_FIGURE, lambda figure: figure[REGISTER_FIGURE])}")
    return lines


def simulate(flow_corner, netlists):
    corner = kit.corner(CORNERS[flow_corner])
    figures = {}
    for name, deck, names in (("timer", timer_deck, TIMER_FIGURES),
                              ("predecode", predecode_deck, PREDECODE_FIGURES + [REGISTER_FIGURE])):
        folder = OUT / f"{name}_{corner.name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(netlists)
        output, _ = spice.run(deck(corner), folder)
        try:
            figures.update(measures(output, names))
        except DelayError as error:
            raise DelayError(f"{folder / 'deck.log'}: {error}") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        netlists = extracted()
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = dict(zip(CORNERS, pool.map(lambda corner: simulate(corner, netlists), CORNERS)))
    except (DelayError, spice.SpiceError, kit.KitError) as error:
        print(f"delays.py: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(sdc_lines(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
