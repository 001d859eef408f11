"""gm/ID tables against direct ngspice operating points."""

import subprocess
import sys
from dataclasses import dataclass

import numpy as np
import pytest

from gmid import kit, lookup, sweep
from gmid.lookup import PROJECT, TableError

# Relative error bounds against ngspice, 1.3 to 1.5 times the worst seen at these points
ERROR_BOUNDS = {
    "ID_W": 0.04,    # worst 2.6 %, log-linear over 30 mV of VGS in weak inversion
    "GM_ID": 0.025,  # worst 1.9 %, next to the 0.18 um bin edge at VSB = 0.7 V
    "GM_CGG": 0.045,  # worst 3.3 %, the current's error carried through gm
    "CGG_W": 0.01,   # worst 0.7 %, smooth in every axis
}

# Points halfway between grid nodes. The lengths 0.19, 0.245 and 0.52 um sit
# next to the model-bin edges at 0.18, 0.25 and 0.5 um, where the models kink.
LENGTHS = (0.165, 0.19, 0.245, 0.52, 0.8, 1.37)
BIASES = ((0.175, 0.1), (0.65, 0.3), (1.25, 0.5), (1.45, 0.7))

# Each region is placed where gm/ID has fallen to a fraction of its weak-inversion
# peak. The fractions 0.9, 0.5 and 0.2 are inversion coefficients near 0.1, 2 and 20.
REGIONS = {"weak": 0.9, "moderate": 0.5, "strong": 0.2}

# gm/ID targets for lookup_ratio, and their (L, VDS, VSB)
RATIO_TARGETS = (19.0, 11.0, 6.0)
RATIO_BIASES = ((0.245, 0.65, 0.3), (0.52, 1.25, 0.1), (1.37, 0.175, 0.5))
ROUND_TRIP = 1e-6

SKEWED = "sf"
CASES = [(device, corner) for device in kit.DEVICES for corner in ("tt", SKEWED)]


@dataclass
class Case:
    table: lookup.Table
    points: np.ndarray
    simulated: dict
    ratio_points: np.ndarray
    ratio_targets: np.ndarray
    ratio_simulated: dict


def region_vgs(table, fraction, length, vds, vsb):
    nodes = table.grid["VGS"]
    curve = table.lookup("GM_ID", length, nodes, vds, vsb)
    peak = int(np.argmax(curve))
    below = peak + int(np.argmax(curve[peak:] < fraction * curve[peak]))
    return nodes[below] - sweep.VGS_STEP / 2


def grid_points(table):
    """(L, VGS, VDS, VSB) rows, one for each region at every length and bias."""
    rows = [(length, region_vgs(table, fraction, length, vds, vsb), vds, vsb)
            for length in LENGTHS for vds, vsb in BIASES for fraction in REGIONS.values()]
    return np.array(rows)


def ratio_points(table):
    targets, rows = [], []
    for length, vds, vsb in RATIO_BIASES:
        for target in RATIO_TARGETS:
            targets.append(target)
            rows.append((length, vds, vsb))
    rows = np.array(rows)
    targets = np.array(targets)
    vgs = table.vgs_at("GM_ID", targets, rows[:, 0], rows[:, 1], rows[:, 2])
    return np.column_stack([rows[:, 0], vgs, rows[:, 1], rows[:, 2]]), targets


def table_values(table, quantity, points):
    length, vgs, vds, vsb = points.T
    return table.lookup(quantity, length, vgs, vds, vsb)


def relative_error(table_value, simulated):
    return np.abs(table_value / simulated - 1.0)


def assert_close(table_value, simulated, bound, label, points):
    error = relative_error(table_value, simulated)
    worst = int(np.argmax(error))
    where = ", ".join(f"{value:.4g}" for value in points[worst])
    assert error[worst] <= bound, (f"{label}: {error[worst]:.2%} off at (L, VGS, VDS, VSB) = ({where}), "
                                   f"table {table_value[worst]:.5g}, ngspice {simulated[worst]:.5g}, "
                                   f"bound {bound:.1%}")


def split(result, count):
    return ({name: values[:count] for name, values in result.items()},
            {name: values[count:] for name, values in result.items()})


# one ngspice run per device and corner
@pytest.fixture(scope="module", params=CASES, ids=["-".join(case) for case in CASES])
def case(request, tmp_path_factory):
    device, corner = request.param
    table = lookup.load(device, corner)
    points = grid_points(table)
    ratio, targets = ratio_points(table)
    workdir = tmp_path_factory.mktemp(f"op-{device}-{corner}")
    result = sweep.operating_points(device, corner, np.vstack([points, ratio]).tolist(), workdir=workdir)
    simulated, ratio_simulated = split(result, len(points))
    return Case(table, points, simulated, ratio, targets, ratio_simulated)


def test_points_are_off_grid(case):
    grid = case.table.grid
    for column, axis in enumerate(("L", "VGS", "VDS", "VSB")):
        distance = np.min(np.abs(case.points[:, column, None] - grid[axis][None, :]), axis=1)
        assert np.all(distance > 4e-3), f"a {axis} value sits on a grid node"


def test_points_span_the_inversion_regions(case):
    table = case.table
    peaks = np.array([np.max(table.lookup("GM_ID", length, table.grid["VGS"], vds, vsb))
                      for length, _, vds, vsb in case.points])
    fraction = (case.simulated["GM_ID"] / peaks).reshape(-1, len(REGIONS))
    weak, moderate, strong = fraction.T
    assert np.min(weak) > 0.8
    assert 0.35 < np.min(moderate) and np.max(moderate) < 0.65
    assert np.max(strong) < 0.3


@pytest.mark.parametrize("quantity", ERROR_BOUNDS)
def test_lookup_matches_ngspice(case, quantity):
    assert_close(table_values(case.table, quantity, case.points), case.simulated[quantity],
                 ERROR_BOUNDS[quantity], f"{case.table.device} {case.table.corner} {quantity}", case.points)


@pytest.mark.parametrize("quantity", ERROR_BOUNDS)
def test_bounds_catch_scaling_and_swapped_axes(case, quantity):
    bound = ERROR_BOUNDS[quantity]
    exact = table_values(case.table, quantity, case.points)
    swapped = case.points[:, [0, 2, 1, 3]]
    assert np.max(relative_error(table_values(case.table, quantity, swapped), case.simulated[quantity])) > bound
    assert np.max(relative_error(2.0 * exact, case.simulated[quantity])) > bound
    assert np.max(relative_error(0.5 * exact, case.simulated[quantity])) > bound


def test_ratio_lookup_matches_ngspice(case):
    table = case.table
    length, _, vds, vsb = case.ratio_points.T
    gm_cgg = table.lookup_ratio("GM_CGG", "GM_ID", case.ratio_targets, length, vds, vsb)
    label = f"{table.device} {table.corner}"
    assert_close(gm_cgg, case.ratio_simulated["GM_CGG"], ERROR_BOUNDS["GM_CGG"], f"{label} GM_CGG at gm/ID",
                 case.ratio_points)
    assert_close(case.ratio_targets, case.ratio_simulated["GM_ID"], ERROR_BOUNDS["GM_ID"],
                 f"{label} GM_ID at the VGS from vgs_at", case.ratio_points)


def test_vgs_at_round_trips(case):
    table = case.table
    length, vgs, vds, vsb = case.ratio_points.T
    assert table.lookup("GM_ID", length, vgs, vds, vsb) == pytest.approx(case.ratio_targets, rel=ROUND_TRIP)

    # and back from the current density at the grid points
    length, vgs, vds, vsb = case.points.T
    density = table.lookup("ID_W", length, vgs, vds, vsb)
    assert table.vgs_at("ID_W", density, length, vds, vsb) == pytest.approx(vgs, abs=ROUND_TRIP)


def test_vgs_at_refuses_an_ambiguous_gm_id():
    # the pfet_01v8 gm/ID rises again in moderate inversion, here between 0.9 and 0.96 V
    table = lookup.load("pfet_01v8", "tt")
    with pytest.raises(ValueError, match="reached at 3 VGS values"):
        table.vgs_at("GM_ID", 17.43, 0.5, 0.9, 0.3)
    assert table.lookup("GM_ID", 0.5, table.vgs_at("GM_ID", 10.0, 0.5, 0.9, 0.3), 0.9, 0.3) == pytest.approx(10.0)


# bitcell width, on the device the bitcell uses
def test_bitcell_width_matches_ngspice(tmp_path):
    table = lookup.load("nfet_01v8", "tt", "bitcell")
    assert table.width_um == kit.WIDTHS["bitcell"]
    points = grid_points(table)
    simulated = sweep.operating_points("nfet_01v8", "tt", points.tolist(), width=table.width_um, workdir=tmp_path)
    for quantity, bound in ERROR_BOUNDS.items():
        assert_close(table_values(table, quantity, points), simulated[quantity], bound,
                     f"nfet_01v8 bitcell tt {quantity}", points)


# missing and garbled tables
def copy_table(root, device="nfet_01v8", corner="tt"):
    source = lookup.table_path(device, corner)
    target = lookup.table_path(device, corner, root=root)
    target.parent.mkdir(parents=True)
    target.write_bytes(source.read_bytes())
    return target


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match=r"not found.*make tables"):
        lookup.load("nfet_01v8", "tt", root=tmp_path)


def test_truncated_table(tmp_path):
    path = copy_table(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError, match=r"garbled.*make tables"):
        lookup.load("nfet_01v8", "tt", root=tmp_path)


def test_altered_table(tmp_path):
    path = copy_table(tmp_path)
    lookup.load("nfet_01v8", "tt", root=tmp_path)
    with np.load(path) as stored:
        arrays = {name: stored[name] for name in stored.files}
    arrays["GM_ID"] = arrays["GM_ID"].copy()
    arrays["GM_ID"][3, 1, 10, 20] *= 1.01
    with open(path, "wb") as stream:
        np.savez_compressed(stream, **arrays)
    with pytest.raises(TableError, match=r"digest does not match.*make tables"):
        lookup.load("nfet_01v8", "tt", root=tmp_path)


# unknown kit, corner and device names
def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_library("nokit")


def test_unknown_kit_on_the_command_line():
    done = subprocess.run([sys.executable, "-m", "gmid.sweep", "--kit", "nokit", "--corner", "tt",
                           "--device", "nfet_01v8"], cwd=PROJECT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "nokit" in done.stderr


def test_unknown_corner_and_device():
    with pytest.raises(ValueError, match="unknown corner"):
        kit.corner("typical")
    with pytest.raises(ValueError, match="unknown device"):
        kit.device("nfet_g5v0d10v5")
    with pytest.raises(ValueError, match="unknown corner"):
        lookup.load("nfet_01v8", "typical")
    with pytest.raises(ValueError, match="unknown device"):
        lookup.load("nfet_g5v0d10v5", "tt")
    with pytest.raises(ValueError, match="unknown corner"):
        sweep.operating_points("nfet_01v8", "typical", [(0.5, 0.9, 0.9, 0.0)])
    with pytest.raises(ValueError, match="unknown device"):
        sweep.operating_points("nfet_g5v0d10v5", "tt", [(0.5, 0.9, 0.9, 0.0)])


def test_table_records_its_kit_and_bins():
    table = lookup.load("nfet_01v8", "tt")
    assert table.kit == kit.default_kit()
    assert {0.18, 0.25, 0.5} <= set(table.meta["length_bins"])


# every device at every corner, and the high-threshold PMOS against the kit notes' figures
def test_every_device_has_tables_at_every_corner():
    for device in kit.DEVICES:
        for corner in kit.CORNERS:
            for width in kit.WIDTHS:
                table = lookup.load(device, corner, width)
                assert (table.device, table.corner, table.width) == (device, corner, width)


def test_hvt_pfet_leaks_far_less_and_drives_a_third_less():
    # Off channel current at |VDS| = 1.98 V, ff and 100 C: 50 to 130 nA/um for pfet_01v8 and
    # under 1 nA/um for the hvt device, whose table holds the channel alone, without the junction.
    standard = lookup.load("pfet_01v8", "ff").lookup("ID_W", 0.15, 0.0, 1.98)
    high = lookup.load("pfet_01v8_hvt", "ff").lookup("ID_W", 0.15, 0.0, 1.98)
    assert 50e-9 < standard < 250e-9
    assert high < 1e-9
    assert standard / high > 100
    # on current at |VGS| = |VDS| = 1.62 V, ss and -40 C: about 88 and 58 uA/um
    standard = lookup.load("pfet_01v8", "ss").lookup("ID_W", 0.15, 1.62, 1.62)
    high = lookup.load("pfet_01v8_hvt", "ss").lookup("ID_W", 0.15, 1.62, 1.62)
    assert 1.2 < standard / high < 2.0
