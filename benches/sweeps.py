"""Crossings, the release sweep and the footer fault: runs outside CI, recorded in runs/ with the date."""

import argparse
import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

MACRO = "benches/sweeps.toml"
COLUMN = "benches/sweeps_column.toml"
CROSSINGS = ["fs_cold", "sf_cold", "ff_low", "ss_rc_low", "ff_rc_high"]
RELEASE_CORNERS = ["ss", "fs", "sf"]
RELEASE_LEADS_NS = [step / 2 for step in range(1, 21)]
FOOTER_PATCH = Path("tests/faults/footer_without_async.patch")
FOOTER_CORNER = "ss"

# the figures each bench prints, in the order recorded
FIGURES = {
    "column_read": ["margin_mv", "margin_zero_mv", "margin_one_mv", "write_ok"],
    "sense": ["kick_mv", "read1_threshold_mv"],
    "hold": ["vvss_mv", "unheld_cells", "snm_mv"],
    "read": ["access_ns", "margin_mv"],
    "sleep": ["current_ua", "idle_ua", "ratio_pct", "vvss_mv"],
    "wake": ["lead_ns", "served_edge", "wake_read_ns", "errors"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RecordError(RuntimeError):
    pass


def figures(text, names):
    """The last value printed as 'name = number' for each name; a name never printed is missing."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{match.group(1)} is not a number: {line.strip()!r}") from None
    return found


def run_figures(folder, bench):
    """Figures of one run folder: the deck's log and the post script's, if any."""
    names = FIGURES[bench]
    text = ""
    for log in ("run.log", "post.log"):
        path = Path(folder) / log
        if path.is_file():
            text += path.read_text(errors="replace") + "\n"
    if not text:
        raise RecordError(f"{folder}: no run.log")
    found = figures(text, names)
    missing = [name for name in names if name not in found]
    return found, missing


def simulate(config, benches, corners, out, jobs, at=None, cwd=None):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    return command, result


def table(out, benches):
    rows = []
    for bench in benches:
        folder = Path(out) / "spec" / bench
        runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not runs:
            rows.append(f"| {bench} | | no run folder | failed |")
        for run in runs:
            try:
                found, missing = run_figures(run, bench)
            except RecordError as error:
                rows.append(f"| {bench} | {run.name} | {error} | failed |")
                continue
            values = ", ".join(f"{name} = {found[name]:g}" for name in FIGURES[bench] if name in found)
            status = f"failed, no {', '.join(missing)}" if missing else "ran"
            rows.append(f"| {bench} | {run.name} | {values} | {status} |")
    return ["| Bench | Run | Figures | Status |", "|---|---|---|---|", *rows]


def record(name, title, sections):
    today = datetime.date.today().isoformat()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "blocks", "benches", "layout", "rtl"],
                           capture_output=True, text=True).stdout.strip()
    path = Path("runs") / f"{today}-{name}.md"
    lines = [f"# {title}, {today}", "", f"Written by `python3 -m benches.sweeps {name}` at commit {commit}"
             + (" with uncommitted changes to the design" if dirty else "") + "."]
    for command, result, rows in sections:
        lines += ["", "    " + " ".join(command), "", f"signoff exited {result.returncode}. Its last line: "
                  f"{(result.stdout.strip().splitlines() or ['(none)'])[-1]}", "", *rows]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")
    return path


def crossings(jobs):
    macro_benches = ["sense", "hold", "read", "sleep", "wake"]
    out = Path("build/crossings")
    sections = []
    for config, benches, folder in ((COLUMN, ["column_read"], out / "column"), (MACRO, macro_benches, out / "macro")):
        command, result = simulate(config, benches, CROSSINGS, folder, jobs)
        sections.append((command, result, table(folder, benches)))
    return record("crossings", "Crossings of the supply, temperature and process ranges", sections)


def release_sweep(jobs):
    out = Path("build/release_sweep")
    leads = ",".join(f"{lead:g}n" for lead in RELEASE_LEADS_NS)
    command, result = simulate(MACRO, ["wake"], RELEASE_CORNERS, out, jobs, at=f"lead={leads}")
    return record("release-sweep", "SLEEP release swept over one clock period", [(command, result, table(out, ["wake"]))])


def patched_copy(patch, folder):
    """A copy of the project with a planted bug, its logic rebuilt and its drawn column copied."""
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(".", folder, ignore=shutil.ignore_patterns(".git", "build", "runs"))
    shutil.copytree("build/gds", Path(folder) / "build" / "gds")
    for step in (["patch", "-p1", "-i", str(Path(patch).resolve())], ["make", "logic"]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"{' '.join(step)} failed in {folder}: {(result.stdout + result.stderr).strip()[-400:]}")


def footer_fault(jobs):
    out = Path("build/footer_fault")
    base = out / "base"
    copy = out / "patched"
    sections = []
    command, result = simulate(MACRO, ["wake"], [FOOTER_CORNER], base.resolve(), jobs)
    sections.append((command, result, table(base, ["wake"])))
    patched_copy(FOOTER_PATCH, copy)
    command, result = simulate(MACRO, ["wake"], [FOOTER_CORNER], (out / "patched_runs").resolve(), jobs, cwd=copy)
    note = f"In a copy of the project in {copy} with {FOOTER_PATCH} applied and its logic rebuilt:"
    sections.append((command, result, [note, "", *table(out / "patched_runs", ["wake"])]))
    return record("footer-fault", "SLEEP released t_WS before the edge at ss, with and without FOOTER_ON's "
                  "asynchronous term", sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["crossings", "release-sweep", "footer-fault"])
    parser.add_argument("--jobs", type=int, default=6)
    arguments = parser.parse_args(argv)
    {"crossings": crossings, "release-sweep": release_sweep, "footer-fault": footer_fault}[arguments.what](arguments.jobs)


if __name__ == "__main__":
    sys.exit(main())
