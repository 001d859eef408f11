"""DC sweeps of the kit's MOSFETs into gm/ID tables."""

import argparse
import shutil
import tempfile
import time
from pathlib import Path

import numpy as np

from . import cli, kit, spice
from .lookup import DEFAULT_ROOT, table_path, write_table

LENGTHS = (0.15, 0.16, 0.17, 0.18, 0.2, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.55, 0.6, 0.65, 0.75, 0.85, 1.0,
           1.25, 1.5, 1.75, 2.0)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
VDS = ((0.0, 0.01, 0.025, 0.05, 0.075, 0.1, 0.125, 0.15)
       + tuple(round(0.05 * k, 2) for k in range(4, 11))
       + tuple(round(0.1 * k, 2) for k in range(6, 20)) + (1.98,))
VGS_STEP = 0.03
VGS_MAX = 1.98

PARAMETERS = ("id", "gm", "gds", "vth", "cgg", "cgs", "cgd", "cdd",
              "cgso", "cgdo", "cgbo", "capbd")


def vgs_grid():
    return np.round(np.arange(0.0, VGS_MAX + VGS_STEP / 2, VGS_STEP), 6)


def junction(width):
    return width * 0.29, 2.0 * (width + 0.29)


def mosfet_line(name, drain, gate, source, bulk, device, width, length):
    area, perimeter = junction(width)
    return (f"{name} {drain} {gate} {source} {bulk} {device.model} W={width:g} L={length:g} nf=1 "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def instance_name(width_index, length_index, vsb_index):
    return f"xw{width_index}l{length_index}b{vsb_index}"


def save_lines(vectors, chunk=100):
    # one save command takes a limited number of arguments
    return ["save " + " ".join(vectors[start:start + chunk]) for start in range(0, len(vectors), chunk)]


def derive(values, width):
    """Table quantities from the BSIM4 instance parameters of one device.

    The instance reports intrinsic charge derivatives. We add the overlap
    capacitances and the drain junction so that the totals match an AC
    measurement at the terminals.
    """
    current = np.abs(values["id"])
    gm = values["gm"]
    gds = values["gds"]
    cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    cgs = -values["cgs"] + values["cgso"]
    cgd = -values["cgd"] + values["cgdo"]
    cdd = values["cdd"] + values["cgdo"] + values["capbd"]
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, np.nan)
        gm_cgg = gm / cgg
        gm_gds = gm / gds
    return {
        "ID_W": current / width, "GM_ID": gm_id, "GM_CGG": gm_cgg, "GM_GDS": gm_gds,
        "GDS_W": gds / width, "CGG_W": cgg / width, "CGS_W": cgs / width,
        "CGD_W": cgd / width, "CDD_W": cdd / width, "VTH": np.abs(values["vth"]),
    }


def build_deck(device, corner, library):
    sign = device.sign
    lines = [f"* gm/ID sweep of {device.name} at {corner.name}",
             f".lib {library} {corner.section}",
             f".temp {corner.temperature:g}",
             "VG g 0 0",
             "VD d 0 0"]
    for index, vsb in enumerate(VSB):
        lines.append(f"VB{index} b{index} 0 {-sign * vsb:g}")
    saves = []
    for width_index, width in enumerate(kit.WIDTHS.values()):
        for length_index, length in enumerate(LENGTHS):
            for vsb_index in range(len(VSB)):
                name = instance_name(width_index, length_index, vsb_index)
                lines.append(mosfet_line(name, "d", "g", "0", f"b{vsb_index}", device, width, length))
                path = spice.instance(device.model, name)
                saves.extend(f"@{path}[{parameter}]" for parameter in PARAMETERS)
    lines += [".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]
    lines += save_lines(saves)
    for vds in VDS:
        lines.append(f"alter VD dc = {sign * vds:g}")
        lines.append(f"dc VG 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}")
        lines.append("write sweep.raw")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def collect(plots, device, width_index, width):
    """Quantity arrays of one reference width, shaped (L, VSB, VDS, VGS)."""
    vgs = vgs_grid()
    if len(plots) != len(VDS):
        raise spice.SpiceError(f"expected {len(VDS)} DC sweeps, found {len(plots)}")
    shape = (len(LENGTHS), len(VSB), len(VDS), len(vgs))
    raw = {parameter: np.empty(shape) for parameter in PARAMETERS}
    for vds_index, plot in enumerate(plots):
        swept = np.abs(plot.get("v(v-sweep)", plot.get("v-sweep", np.array([]))))
        if swept.shape != vgs.shape or np.max(np.abs(swept - vgs)) > 1e-6:
            raise spice.SpiceError(f"sweep {vds_index} does not cover the VGS grid")
        for length_index in range(len(LENGTHS)):
            for vsb_index in range(len(VSB)):
                path = spice.instance(device.model, instance_name(width_index, length_index, vsb_index))
                for parameter in PARAMETERS:
                    vector = plot.get(f"@{path}[{parameter}]")
                    if vector is None:
                        raise spice.SpiceError(f"ngspice saved no @{path}[{parameter}]")
                    raw[parameter][length_index, vsb_index, vds_index] = vector
    quantities = derive(raw, width)
    _fill_zero_drain(quantities, raw, vgs)
    for name, values in quantities.items():
        if not np.all(np.isfinite(values)):
            raise spice.SpiceError(f"{name} of {device.name} W={width:g} has non-finite points")
    for name in ("ID_W", "GM_CGG", "GM_GDS"):
        if not np.all(quantities[name][:, :, 1:] > 0):
            raise spice.SpiceError(f"{name} of {device.name} W={width:g} is not positive at VDS > 0")
    for name in ("GDS_W", "CGG_W"):
        if not np.all(quantities[name] > 0):
            raise spice.SpiceError(f"{name} of {device.name} W={width:g} is not positive")
    return quantities


def _fill_zero_drain(quantities, raw, vgs):
    # At VDS = 0 the drain current and gm are zero, so gm/ID is taken as its
    # limit, the slope of log(gds) against VGS.
    gds = raw["gds"][:, :, 0, :]
    quantities["GM_ID"][:, :, 0, :] = np.gradient(np.log(gds), vgs, axis=-1)
    quantities["GM_CGG"][:, :, 0, :] = 0.0
    quantities["GM_GDS"][:, :, 0, :] = 0.0


def sweep(device_name, corner_name, kit_name=None, out=DEFAULT_ROOT, keep=False):
    """Sweep one device at one corner and write one table per reference width."""
    kit_name = kit_name or kit.default_kit()
    library = kit.model_library(kit_name)
    device = kit.device(device_name)
    corner = kit.corner(corner_name)
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    workdir = Path(tempfile.mkdtemp(prefix=f"sweep-{device.name}-{corner.name}-", dir=out))
    started = time.monotonic()
    spice.run(build_deck(device, corner, library), workdir)
    plots = spice.read_raw(workdir / "sweep.raw")
    written = []
    for width_index, (width_name, width) in enumerate(kit.WIDTHS.items()):
        arrays = collect(plots, device, width_index, width)
        arrays.update(L=np.array(LENGTHS), VSB=np.array(VSB), VDS=np.array(VDS), VGS=vgs_grid())
        meta = {"kit": kit_name, "device": device.name, "polarity": device.polarity,
                "width": width_name, "width_um": width, "corner": corner.name,
                "section": corner.section, "temperature": corner.temperature,
                "vdd": corner.vdd, "library": str(library),
                "length_bins": kit.length_bins(library, device)}
        written.append(write_table(table_path(device.name, corner.name, width_name, out), meta, arrays))
    if not keep:
        shutil.rmtree(workdir)
    return written, time.monotonic() - started


def operating_points(device_name, corner_name, points, width=None, kit_name=None, workdir=None):
    """Direct ngspice operating points, one instance per (L, VGS, VDS, VSB) point.

    Returns a dict of quantity arrays in the order of the points. The width is
    in um and defaults to the periphery reference width.
    """
    device = kit.device(device_name)
    corner = kit.corner(corner_name)
    library = kit.model_library(kit_name or kit.default_kit())
    width = kit.WIDTHS["periphery"] if width is None else width
    sign = device.sign
    lines = [f"* operating points of {device.name} at {corner.name}",
             f".lib {library} {corner.section}",
             f".temp {corner.temperature:g}"]
    saves = []
    for index, (length, vgs, vds, vsb) in enumerate(points):
        lines += [f"VG{index} g{index} 0 {sign * vgs:.9g}",
                  f"VD{index} d{index} 0 {sign * vds:.9g}",
                  f"VB{index} b{index} 0 {-sign * vsb:.9g}",
                  mosfet_line(f"xp{index}", f"d{index}", f"g{index}", "0", f"b{index}", device, width, length)]
        path = spice.instance(device.model, f"xp{index}")
        saves.extend(f"@{path}[{parameter}]" for parameter in PARAMETERS)
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    lines += save_lines(saves) + ["op", "write op.raw", ".endc", ".end"]
    folder = Path(workdir) if workdir else Path(tempfile.mkdtemp(prefix="gmid-op-"))
    spice.run("\n".join(lines) + "\n", folder)
    plot = spice.read_raw(folder / "op.raw")[0]
    raw = {parameter: np.array([plot[f"@{spice.instance(device.model, f'xp{index}')}[{parameter}]"][0]
                                for index in range(len(points))])
           for parameter in PARAMETERS}
    if not workdir:
        shutil.rmtree(folder)
    return derive(raw, width)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid.sweep", description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(kit.CORNERS))
    parser.add_argument("--device", action="append", choices=list(kit.DEVICES))
    parser.add_argument("--all", action="store_true", help="every device at every corner")
    cli.add_common(parser)
    options = parser.parse_args(argv)
    name = cli.kit_name(parser, "gmid.sweep", options)
    if options.all:
        corners, devices = list(kit.CORNERS), list(kit.DEVICES)
    elif options.corner and options.device:
        corners, devices = options.corner, options.device
    else:
        parser.error("give --corner and --device, or --all")
    jobs = [(device, corner, name, options.out, options.keep) for corner in corners for device in devices]
    failures = cli.run_jobs(sweep, jobs, options.jobs, "gmid.sweep", lambda job: f"{job[0]} at {job[1]}",
                            lambda job, result: f"{job[0]} at {job[1]}: {result[1]:.1f} s, wrote "
                                                + ", ".join(str(path) for path in result[0]))
    if failures:
        parser.exit(1, f"gmid.sweep: {failures} of {len(jobs)} sweeps failed\n")


if __name__ == "__main__":
    main()
