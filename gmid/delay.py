"""Fan-out delay tables of our unit inverter, NAND2 and NAND3."""

import argparse
import json
import re
import shutil
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cli, kit, spice
from .lookup import DEFAULT_ROOT, PROJECT, TableError
from .sweep import mosfet_line

FORMAT = "smidge8t-gate-delay/1"
FANOUTS = (1, 2, 4, 8)
UNIT_NFET = 0.84
UNIT_PFET = 1.68
LENGTH = 0.15
STAGES = 4
MEASURED = 3
EDGES = ("rise", "fall", "mean", "max")

# input edge of the first stage, pulse timing and step limit
SOURCE_EDGE = 20e-12
PULSE_START = 0.1e-9
PULSE_WIDTH = 2.5e-9
STOP = 5.0e-9
MAX_STEP = 2e-12


@dataclass(frozen=True)
class Gate:
    name: str
    inputs: int
    pfet: str = "pfet_01v8"

    @property
    def nfet_width(self):
        return UNIT_NFET * self.inputs


# The _hvt gates have the same widths on the high-threshold PMOS, which leaks far less when off.
GATES = {"inv": Gate("inv", 1), "nand2": Gate("nand2", 2), "nand3": Gate("nand3", 3),
         "inv_hvt": Gate("inv_hvt", 1, "pfet_01v8_hvt"), "nand2_hvt": Gate("nand2_hvt", 2, "pfet_01v8_hvt"),
         "nand3_hvt": Gate("nand3_hvt", 3, "pfet_01v8_hvt")}


def gate(name):
    try:
        return GATES[name]
    except KeyError:
        raise ValueError(f"unknown gate {name!r}, expected one of {', '.join(GATES)}") from None


def subcircuit(cell):
    """NAND of cell.inputs inputs (an inverter for one) with input a next to ground."""
    nfet = kit.device("nfet_01v8")
    pfet = kit.device(cell.pfet)
    pins = [chr(ord("a") + k) for k in range(cell.inputs)]
    lines = [f".subckt {cell.name} y {' '.join(pins)} vdd vss"]
    for k, pin in enumerate(pins):
        lines.append(mosfet_line(f"xp{pin}", "y", pin, "vdd", "vdd", pfet, UNIT_PFET, LENGTH))
        drain = "y" if k == cell.inputs - 1 else f"n{k + 1}"
        source = "vss" if k == 0 else f"n{k}"
        lines.append(mosfet_line(f"xn{pin}", drain, pin, source, "vss", nfet, cell.nfet_width, LENGTH))
    lines.append(f".ends {cell.name}")
    return lines


def instance(cell, name, output, driven):
    # the switched input is a, the one next to ground; the others sit at VDD
    held = " ".join("vdd" for _ in range(cell.inputs - 1))
    return f"{name} {output} {driven} {held} vdd 0 {cell.name}".replace("  ", " ")


def chain(cell, fanout):
    """A chain of like gates, each output loaded by fanout copies of the gate's input."""
    prefix = f"{cell.name}_{fanout}"
    lines = [f"* {cell.name} at fan-out {fanout}"]
    previous = "src"
    for stage in range(1, STAGES + 1):
        node = f"{prefix}_s{stage}"
        lines.append(instance(cell, f"x{prefix}_g{stage}", node, previous))
        dummies = fanout if stage == STAGES else fanout - 1
        for copy in range(dummies):
            lines.append(instance(cell, f"x{prefix}_l{stage}_{copy}", f"{prefix}_o{stage}_{copy}", node))
        previous = node
    return lines


def measure_names(cell, fanout):
    return f"rise_{cell.name}_{fanout}", f"fall_{cell.name}_{fanout}"


def build_deck(corner, library):
    half = corner.vdd / 2
    lines = [f"* gate delays at {corner.name}", f".lib {library} {corner.section}",
             f".temp {corner.temperature:g}", f"VDD vdd 0 {corner.vdd:g}"]
    rise = PULSE_START
    fall = PULSE_START + PULSE_WIDTH
    lines.append(f"VSRC src 0 PWL(0 0 {rise:.4g} 0 {rise + SOURCE_EDGE:.4g} {corner.vdd:g} "
                 f"{fall:.4g} {corner.vdd:g} {fall + SOURCE_EDGE:.4g} 0)")
    for cell in GATES.values():
        lines += subcircuit(cell)
    for cell in GATES.values():
        for fanout in FANOUTS:
            lines += chain(cell, fanout)
            before = f"{cell.name}_{fanout}_s{MEASURED - 1}"
            after = f"{cell.name}_{fanout}_s{MEASURED}"
            rise_name, fall_name = measure_names(cell, fanout)
            # the source rises first, so the measured third stage falls first
            lines.append(f".meas tran {fall_name} TRIG v({before}) VAL={half:g} RISE=1 "
                         f"TARG v({after}) VAL={half:g} FALL=1")
            lines.append(f".meas tran {rise_name} TRIG v({before}) VAL={half:g} FALL=1 "
                         f"TARG v({after}) VAL={half:g} RISE=1")
    probes = [f"v({cell.name}_{fanout}_s{stage})" for cell in GATES.values() for fanout in FANOUTS
              for stage in (MEASURED - 1, MEASURED)]
    lines += [".control", "set num_threads=1", "save " + " ".join(probes),
              f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_measures(output, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s", output, re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise spice.SpiceError(f"measurement {name} failed or is missing")
        values[name] = float(match.group(1))
        if not 0 < values[name] < PULSE_WIDTH:
            raise spice.SpiceError(f"measurement {name} = {values[name]:g} s is not a gate delay")
    return values


def table_path(corner, root=DEFAULT_ROOT):
    root = Path(root)
    if not root.is_absolute():
        root = PROJECT / root
    return root / kit.corner(corner).name / "gate_delay.json"


def characterize(corner_name, kit_name=None, out=DEFAULT_ROOT, keep=False):
    kit_name = kit_name or kit.default_kit()
    library = kit.model_library(kit_name)
    corner = kit.corner(corner_name)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    workdir = Path(tempfile.mkdtemp(prefix=f"delay-{corner.name}-", dir=out))
    started = time.monotonic()
    output, _ = spice.run(build_deck(corner, library), workdir)
    names = [name for cell in GATES.values() for fanout in FANOUTS for name in measure_names(cell, fanout)]
    values = parse_measures(output, names)
    gates = {}
    for cell in GATES.values():
        rise = [values[measure_names(cell, fanout)[0]] for fanout in FANOUTS]
        fall = [values[measure_names(cell, fanout)[1]] for fanout in FANOUTS]
        gates[cell.name] = {"inputs": cell.inputs, "nfet_width": cell.nfet_width, "pfet_width": UNIT_PFET,
                            "pfet": cell.pfet, "length": LENGTH, "rise": rise, "fall": fall}
    record = {"format": FORMAT, "kit": kit_name, "corner": corner.name, "section": corner.section,
              "temperature": corner.temperature, "vdd": corner.vdd, "fanout": list(FANOUTS),
              "stages": STAGES, "measured_stage": MEASURED, "gates": gates}
    path = table_path(corner.name, out)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    partial.replace(path)
    if not keep:
        shutil.rmtree(workdir)
    return path, time.monotonic() - started


def load(corner, root=DEFAULT_ROOT):
    path = table_path(corner, root)
    remedy = "run `make tables` to build the gate-delay tables"
    if not path.is_file():
        raise TableError(f"{path}: gate-delay table not found; {remedy}")
    try:
        record = json.loads(path.read_text())
        if record.get("format") != FORMAT:
            raise ValueError(f"format {record.get('format')!r}, expected {FORMAT!r}")
        if record.get("corner") != corner:
            raise ValueError(f"holds corner {record.get('corner')!r}, expected {corner!r}")
        for name in GATES:
            entry = record["gates"][name]
            for edge in ("rise", "fall"):
                delays = np.asarray(entry[edge], dtype=float)
                if delays.shape != (len(record["fanout"]),) or not np.all(delays > 0):
                    raise ValueError(f"{name} {edge} delays are malformed")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: garbled gate-delay table ({error}); {remedy}") from None
    return record


def gate_delay(corner, gate_name, fanout, edge="mean", root=DEFAULT_ROOT):
    """50 % to 50 % delay in seconds of a gate driving fanout copies of itself."""
    cell = gate(gate_name)
    if edge not in EDGES:
        raise ValueError(f"unknown edge {edge!r}, expected one of {', '.join(EDGES)}")
    record = load(corner, root)
    fanouts = np.asarray(record["fanout"], dtype=float)
    fanout = np.asarray(fanout, dtype=float)
    if np.any(fanout < fanouts[0]) or np.any(fanout > fanouts[-1]):
        raise ValueError(f"fan-out {fanout} is outside the table's range {fanouts[0]:g} to {fanouts[-1]:g}")
    entry = record["gates"][cell.name]
    rise = np.interp(fanout, fanouts, entry["rise"])
    fall = np.interp(fanout, fanouts, entry["fall"])
    result = {"rise": rise, "fall": fall, "mean": 0.5 * (rise + fall), "max": np.maximum(rise, fall)}[edge]
    return float(result) if np.ndim(result) == 0 else result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid.delay", description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(kit.CORNERS))
    parser.add_argument("--all", action="store_true", help="every corner")
    cli.add_common(parser)
    options = parser.parse_args(argv)
    name = cli.kit_name(parser, "gmid.delay", options)
    if options.all:
        corners = list(kit.CORNERS)
    elif options.corner:
        corners = options.corner
    else:
        parser.error("give --corner, or --all")
    jobs = [(corner, name, options.out, options.keep) for corner in corners]
    failures = cli.run_jobs(characterize, jobs, options.jobs, "gmid.delay", lambda job: job[0],
                            lambda job, result: f"gate delays at {job[0]}: {result[1]:.1f} s, wrote {result[0]}")
    if failures:
        parser.exit(1, f"gmid.delay: {failures} of {len(corners)} corners failed\n")


if __name__ == "__main__":
    main()
