"""Running ngspice in batch mode and reading its binary raw files."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
TIMEOUT = 600.0

# ngspice prints these for a device without a model bin or a deck it could not parse,
# and may still exit with status 0.
FATAL = re.compile(r"could not find a valid modelname|unknown subckt|"
                   r"error on line|no such vector|simulation\(s\) aborted|"
                   r"timestep too small|too many args|fatal error", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def ngspice_binary():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def instance(device_model, name):
    """Path of the BSIM4 instance inside one of the kit's MOSFET subcircuits."""
    return f"m.{name.lower()}.m{device_model.lower()}"


def run(deck, workdir=None, timeout=TIMEOUT):
    """Run one deck; return (stdout, folder) where the folder holds the files it wrote."""
    folder = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="gmid-"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice_binary(), "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice timed out after {timeout:.0f} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    fatal = FATAL.search(output)
    if done.returncode != 0 or fatal:
        reason = fatal.group(0) if fatal else f"exit status {done.returncode}"
        raise SpiceError(f"ngspice failed ({reason}), see {folder / 'deck.log'}")
    return output, folder


def _vector_name(name):
    # ngspice wraps current and voltage parameters as i(@...) and v(@...)
    match = re.fullmatch(r"[iv]\((@.*)\)", name)
    return (match.group(1) if match else name).lower()


def read_raw(path):
    """All plots of a binary raw file, each a dict of real vectors."""
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise SpiceError(f"{path}: raw header without binary data")
        lines = data[position:marker].decode("ascii", "replace").splitlines()
        fields = {}
        names = []
        for index, line in enumerate(lines):
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
            if key == "Variables":
                count = int(fields["No. Variables"])
                names = [_vector_name(row.split()[1]) for row in lines[index + 1:index + 1 + count]]
                break
        if "complex" in fields.get("Flags", ""):
            raise SpiceError(f"{path}: complex plots are not read here")
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        position = marker + len(b"Binary:\n")
        size = 8 * variables * points
        if len(names) != variables or position + size > len(data):
            raise SpiceError(f"{path}: truncated raw file")
        table = np.frombuffer(data, "<f8", variables * points, position).reshape(points, variables)
        plots.append({name: table[:, column].copy() for column, name in enumerate(names)})
        position += size
    return plots
