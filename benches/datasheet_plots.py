"""Writes the datasheet's curves (doc/*.png) from the run folders of a macro sign-off."""

import argparse
import csv
import re
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def read_traces(path, names):
    """Vectors written by ngspice's wrdata, a (time, value) pair of columns each."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no trace file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def figure(log, name):
    """The last 'name = number' line of a run log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", Path(log).read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log}: no line '{name} = ...'")
    return float(found[-1])


def worst_sample(values_csv, row):
    """The place ('fs sample 2') of a row's least value in signoff's values.csv."""
    with open(values_csv, newline="") as handle:
        rows = [entry for entry in csv.DictReader(handle) if entry["row"] == row]
    if not rows:
        raise ValueError(f"{values_csv}: no values of row {row}")
    worst = min(rows, key=lambda entry: float(entry["value"]))
    return worst["where"], float(worst["value"])


def block_table(markdown, section):
    """Sleep current by block (nA) at each corner from a sleep-by-block record's section."""
    text = Path(markdown).read_text()
    start = text.find(f"## {section}")
    if start < 0:
        raise ValueError(f"{markdown}: no section '{section}'")
    end = text.find("\n## ", start + 1)
    body = text[start:] if end < 0 else text[start:end]
    lines = [line for line in body.split("\n")[1:] if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{markdown}: section '{section}' has no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    corners = [match[1] for cell in header if (match := re.fullmatch(r"sleep at (\w+) \(nA\)", cell))]
    columns = [header.index(f"sleep at {corner} (nA)") for corner in corners]
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] in ("whole macro", "sleep over idle") or cells[0].startswith("VVSS"):
            continue
        table[cells[0]] = {corner: float(cells[column]) for corner, column in zip(corners, columns)}
    if not table:
        raise ValueError(f"{markdown}: section '{section}' lists no block")
    return table


def rising_edges(time, trace):
    """Times at which a trace crosses half of its swing upward, interpolated."""
    half = (trace.min() + trace.max()) / 2
    index = np.nonzero((trace[:-1] < half) & (trace[1:] >= half))[0]
    return time[index] + (half - trace[index]) * (time[index + 1] - time[index]) / (trace[index + 1] - trace[index])


def read_window(time, clock):
    """From 2 ns before the first read's edge to 8 ns after it. The first edge sets AWAKE."""
    edges = rising_edges(time, clock)
    if len(edges) < 2:
        raise ValueError(f"the read trace has {len(edges)} rising clock edges, the read of a 0 needs two")
    return (time > edges[1] - 2e-9) & (time < edges[1] + 8e-9)


def plot_read(spec, out, plt):
    time, traces = read_traces(spec / "read/ss_temp_-40/read_trace.txt", ["CLK", "SE", "RBL0", "VREF", "Q0"])
    keep = read_window(time, traces["CLK"])
    fig, axis = plt.subplots(figsize=(6, 3.2))
    for name, trace in traces.items():
        axis.plot(time[keep] * 1e9, trace[keep], label=name)
    axis.set(xlabel="time (ns)", ylabel="V", title="Read of a 0 at ss, 1.62 V, -40 C, extracted column")
    axis.legend(fontsize=7, ncol=5, loc="lower center")
    fig.tight_layout()
    fig.savefig(out / "read_ss.png", dpi=110)


def plot_wake(run, out, plt, corner):
    names = ["SLEEP", "CLK", "FOOTER_ON", "VVSS", "WAKE_DONE", "READY", "Q0"]
    time, traces = read_traces(run / "wake_trace.txt", names)
    keep = (time > 15e-9) & (time < 40e-9)
    fig, axis = plt.subplots(figsize=(6, 3.2))
    for name, trace in traces.items():
        axis.plot(time[keep] * 1e9, trace[keep], label=name)
    axis.set(xlabel="time (ns)", ylabel="V",
             title=f"Wake from the sleeping DC state at {corner}, SLEEP falls t_WS before the edge")
    axis.title.set_fontsize(9)
    axis.legend(fontsize=7, ncol=4, loc="center right")
    fig.tight_layout()
    fig.savefig(out / "wake.png", dpi=110)


def plot_butterfly(spec, out, plt):
    where, snm = worst_sample(spec / "values.csv", "hold_margin")
    folder = spec / "hold" / where.replace(" ", "_")
    data = np.loadtxt(folder / "butterfly.txt", ndmin=2)
    fig, axis = plt.subplots(figsize=(3.6, 3.6))
    axis.plot(data[:, 0], data[:, 1], label="left half")
    axis.plot(data[:, 3], data[:, 2], label="right half, mirrored")
    axis.set(xlabel="V", ylabel="V", title=f"Hold butterfly, {where}, SNM {snm:.0f} mV")
    axis.title.set_fontsize(9)
    axis.set_aspect("equal")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "butterfly.png", dpi=110)


def plot_sleep(spec, out, plt, record, section):
    currents = [figure(spec / f"sleep/{corner}/run.log", "current_ua") * 1e3 for corner in CORNERS]
    blocks = block_table(record, section)
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
    left.bar(CORNERS, currents)
    left.set(ylabel="nA", title="Sleep current by corner")
    corners = list(next(iter(blocks.values())))
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        right.bar(np.arange(len(blocks)) + index * width, [row[corner] for row in blocks.values()], width,
                  label=corner)
    right.set_xticks(np.arange(len(blocks)) + 0.4 - width / 2, list(blocks), rotation=40, ha="right", fontsize=7)
    right.set(ylabel="nA", title="Sleep current by block")
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.title.set_fontsize(9)
    fig.tight_layout()
    fig.savefig(out / "sleep_current.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/smidge8t/spec"),
                        help="the spec folder of a macro sign-off")
    parser.add_argument("--record", type=Path, default=Path("runs/2026-12-26-sleep-by-block.md"),
                        help="a sleep-by-block record")
    parser.add_argument("--section", default="Present design", help="the record's section to plot")
    parser.add_argument("--wake-run", type=Path, default=Path("build/wake-trace/spec/wake/ss"),
                        help="the run folder of the wake bench, which integrates by Gear")
    parser.add_argument("--wake-corner", default="ss")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot_read(args.spec, args.out, plt)
    plot_wake(args.wake_run, args.out, plt, args.wake_corner)
    plot_butterfly(args.spec, args.out, plt)
    plot_sleep(args.spec, args.out, plt, args.record, args.section)


if __name__ == "__main__":
    main()
