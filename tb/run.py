#!/usr/bin/env python3
"""Build and run the logic's Icarus benches and print their figures."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tb"
LOGIC = ["rtl/smidge8t_ctrl.sv", "rtl/smidge8t_cell_models.sv"]

# bench: (model files, testbench, figure, line that a finished run prints)
BENCHES = {
    "logic": (True, "tb/smidge8t_tb.sv", "failures", "logic bench finished after"),
    "reset": (False, "tb/reset_tb.sv", "unknown_outputs", "reset test finished after"),
}


class BenchError(Exception):
    pass


def figure(text, name, finished):
    """The one value printed as 'name = N' by a run that reached its end."""
    if not any(line.startswith(finished) for line in text.splitlines()):
        raise BenchError(f"no '{finished}' line, the run did not reach its end")
    values = re.findall(rf"^{name}\s*=\s*(\S*)\s*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is '{values[0]}', not a count")
    return int(values[0])


def sources(bench, model):
    uses_model, testbench, _, _ = BENCHES[bench]
    files = []
    if uses_model:
        files += [f"{model}/smidge8t.sv", f"{model}/smidge8t_analog.sv"]
    return files + LOGIC + [testbench]


def run(bench, model="model"):
    """Build and run one bench; return its figure, or raise BenchError."""
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{bench}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-I", model, "-o", str(image), *sources(bench, model)]
    built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        sys.stdout.write(built.stdout + built.stderr)
        raise BenchError(f"iverilog failed on the {bench} bench")

    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    _, _, name, finished = BENCHES[bench]
    for line in simulated.stdout.splitlines():
        if not line.startswith(f"{name} ="):
            print(line)
    sys.stdout.write(simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp ended with code {simulated.returncode} on the {bench} bench")
    value = figure(simulated.stdout, name, finished)
    print(f"{name} = {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", metavar="bench", help=f"one of {', '.join(BENCHES)}; all by default")
    parser.add_argument("--model", default="model", help="folder of the macro's model, from the project's root")
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in BENCHES]
    if unknown:
        parser.error(f"no bench {', '.join(unknown)}")
    try:
        for bench in args.benches or list(BENCHES):
            run(bench, args.model)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
