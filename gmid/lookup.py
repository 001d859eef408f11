"""Reading gm/ID tables and interpolating in them."""

import hashlib
import json
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit

FORMAT = "smidge8t-gmid-table/1"
PROJECT = Path(__file__).resolve().parents[1]
DEFAULT_ROOT = "build/gmid"
AXES = ("L", "VSB", "VDS", "VGS")
QUANTITIES = ("ID_W", "GM_ID", "GM_CGG", "GM_GDS", "GDS_W",
              "CGG_W", "CGS_W", "CGD_W", "CDD_W", "VTH")

# Quantities spanning decades go through a log, the ones that vanish at VDS = 0
# are interpolated from the first positive VDS node down (see Table._vanishing).
LOGARITHMIC = {"ID_W", "GDS_W", "GM_GDS", "GM_CGG"}
VANISHING = {"ID_W", "GM_GDS", "GM_CGG"}


class TableError(RuntimeError):
    pass


def table_path(device, corner, width="periphery", root=DEFAULT_ROOT):
    root = Path(root)
    if not root.is_absolute():
        root = PROJECT / root
    return root / kit.corner(corner).name / f"{kit.device(device).name}_{width}.npz"


# single precision halves the files and stays far inside the interpolation error
STORED = {True: np.float64, False: np.float32}


def _digest(arrays):
    digest = hashlib.sha256()
    for name in AXES + QUANTITIES:
        array = np.ascontiguousarray(arrays[name], dtype=STORED[name in AXES])
        digest.update(f"{name}:{array.shape}".encode())
        digest.update(array.tobytes())
    return digest.hexdigest()


def write_table(path, meta, arrays):
    """Store one table; meta is a dict of plain values, arrays holds AXES and QUANTITIES."""
    shape = tuple(len(arrays[axis]) for axis in AXES)
    for name in QUANTITIES:
        if np.shape(arrays[name]) != shape:
            raise ValueError(f"{name} has shape {np.shape(arrays[name])}, grid is {shape}")
    meta = dict(meta, format=FORMAT, axes=list(AXES), quantities=list(QUANTITIES),
                digest=_digest(arrays))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez_compressed(stream, meta=np.array(json.dumps(meta, sort_keys=True)),
                            **{name: np.asarray(arrays[name], dtype=STORED[name in AXES])
                               for name in AXES + QUANTITIES})
    partial.replace(path)
    return path


def load(device, corner, width="periphery", root=DEFAULT_ROOT, kit_name=None):
    """Table of one device, reference width and corner; a relative root is taken from the project."""
    path = table_path(device, corner, width, root)
    remedy = "run `make tables` to build the gm/ID tables"
    if not path.is_file():
        raise TableError(f"{path}: gm/ID table not found; {remedy}")
    try:
        with np.load(path, allow_pickle=False) as stored:
            meta = json.loads(str(stored["meta"]))
            arrays = {name: np.array(stored[name], dtype=STORED[name in AXES])
                      for name in AXES + QUANTITIES}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
        raise TableError(f"{path}: garbled gm/ID table ({error}); {remedy}") from None
    if meta.get("format") != FORMAT:
        raise TableError(f"{path}: format {meta.get('format')!r}, expected {FORMAT!r}; {remedy}")
    if meta.get("digest") != _digest(arrays):
        raise TableError(f"{path}: garbled gm/ID table (digest does not match its data); {remedy}")
    expected = {"device": kit.device(device).name, "corner": corner, "width": width}
    if kit_name is not None:
        expected["kit"] = kit_name
    for key, value in expected.items():
        if meta.get(key) != value:
            raise TableError(f"{path}: holds {key} {meta.get(key)!r}, expected {value!r}; {remedy}")
    return Table(path, meta, arrays)


def _scalar_or_array(values, shape):
    return float(values[0]) if shape == () else values.reshape(shape)


class Table:
    def __init__(self, path, meta, arrays):
        self.path = Path(path)
        self.meta = meta
        self.device = meta["device"]
        self.corner = meta["corner"]
        self.width = meta["width"]
        self.width_um = meta["width_um"]
        self.kit = meta["kit"]
        self.temperature = meta["temperature"]
        self.grid = {axis: arrays[axis] for axis in AXES}
        self.data = {name: arrays[name] for name in QUANTITIES}
        self.vds_first = float(self.grid["VDS"][self.grid["VDS"] > 0][0])
        self._log_length = np.log(self.grid["L"])
        self._interpolators = {}

    def __repr__(self):
        return f"Table({self.device}, {self.width}, {self.corner}, {self.path})"

    def _interpolator(self, quantity):
        if quantity not in QUANTITIES:
            raise ValueError(f"unknown quantity {quantity!r}, expected one of {', '.join(QUANTITIES)}")
        if quantity not in self._interpolators:
            values = self.data[quantity].astype(np.float64)
            vds = self.grid["VDS"]
            if quantity in VANISHING:
                keep = vds > 0
                values = values[:, :, keep, :]
                vds = np.log(vds[keep])
            if quantity in LOGARITHMIC:
                values = np.log(values)
            axes = (self._log_length, self.grid["VSB"], vds, self.grid["VGS"])
            self._interpolators[quantity] = RegularGridInterpolator(axes, values, method="linear")
        return self._interpolators[quantity]

    def _check(self, **values):
        for axis, value in values.items():
            low, high = self.grid[axis][0], self.grid[axis][-1]
            tolerance = 1e-9 * max(1.0, abs(high))
            if np.any(~np.isfinite(value)) or np.any(value < low - tolerance) or np.any(value > high + tolerance):
                raise ValueError(f"{axis} = {value} is outside the table's grid "
                                 f"[{low:g}, {high:g}] ({self.path.name})")

    def _stencil(self, position):
        """Nodes and Lagrange weights in log(L) for each query.

        We take the two nodes around the query and, where the same model bin
        holds one, the nearer outer neighbour for a quadratic. The kit's models
        are continuous across bins but kink there, so a stencil never spans a
        bin edge.
        """
        nodes = self._log_length
        count = len(nodes)
        lower = np.clip(np.searchsorted(nodes, position, side="right") - 1, 0, count - 2)
        bins = np.log(np.asarray(self.meta.get("length_bins") or [self.grid["L"][0], self.grid["L"][-1]]))
        home = np.searchsorted(bins, nodes[lower] + 1e-9, side="right") - 1
        start = bins[np.clip(home, 0, len(bins) - 1)] - 1e-9
        stop = bins[np.clip(home + 1, 0, len(bins) - 1)] + 1e-9
        before = np.clip(lower - 1, 0, count - 1)
        after = np.clip(lower + 2, 0, count - 1)
        has_before = (lower >= 1) & (nodes[before] >= start)
        has_after = (lower + 2 <= count - 1) & (nodes[after] <= stop)
        prefer_before = has_before & (~has_after | (position - nodes[before] < nodes[after] - position))
        third = np.where(prefer_before, before, after)
        quadratic = has_before | has_after
        index = np.stack([lower, lower + 1, np.where(quadratic, third, lower)], axis=-1)
        x = nodes[index]
        weights = np.empty(x.shape)
        for k in range(3):
            others = [j for j in range(3) if j != k]
            weights[:, k] = ((position - x[:, others[0]]) * (position - x[:, others[1]])
                             / ((x[:, k] - x[:, others[0]]) * (x[:, k] - x[:, others[1]]) + ~quadratic[:] * 1.0))
        linear = (position - x[:, 0]) / (x[:, 1] - x[:, 0])
        weights[~quadratic] = np.stack([1.0 - linear, linear, np.zeros_like(linear)], axis=-1)[~quadratic]
        return index, weights

    def _interpolate(self, quantity, L, VGS, VDS, VSB):
        """Interpolated value, in the quantity's log or linear space."""
        interpolator = self._interpolator(quantity)
        index, weights = self._stencil(np.clip(np.log(L), self._log_length[0], self._log_length[-1]))
        vds = np.log(VDS) if quantity in VANISHING else VDS
        total = np.zeros(len(L))
        for k in range(index.shape[1]):
            points = np.stack([self._log_length[index[:, k]], VSB, vds, VGS], axis=-1)
            for axis, nodes in enumerate(interpolator.grid):
                points[:, axis] = np.clip(points[:, axis], nodes[0], nodes[-1])
            total += weights[:, k] * interpolator(points)
        return total

    def _evaluate(self, quantity, L, VGS, VDS, VSB):
        v1 = self.vds_first
        vds = np.clip(VDS, 0.0, self.grid["VDS"][-1])
        low = vds < v1 if quantity in VANISHING else np.zeros(vds.shape, bool)
        result = self._interpolate(quantity, L, VGS, np.where(low, v1, vds), VSB)
        if quantity in LOGARITHMIC:
            result = np.exp(result)
        if np.any(low):
            result[low] = self._vanishing(quantity, result[low], L[low], VGS[low], vds[low], VSB[low])
        return result

    def _vanishing(self, quantity, at_first, L, VGS, VDS, VSB):
        """Below the first positive VDS node the quantity is pulled to zero at VDS = 0."""
        ratio = VDS / self.vds_first
        if quantity != "ID_W":
            return at_first * ratio
        # the current leaves VDS = 0 with the slope gds, so a parabola joins it to the node
        slope = np.exp(self._interpolate("GDS_W", L, VGS, np.zeros_like(VDS), VSB))
        return slope * VDS + (at_first - slope * self.vds_first) * ratio ** 2

    def lookup(self, quantity, L, VGS, VDS, VSB=0.0):
        """Quantity at the given bias, VGS, VDS and VSB in volts (magnitudes for PMOS), L in um."""
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (L, VGS, VDS, VSB)))
        shape = arrays[0].shape
        L, VGS, VDS, VSB = (array.ravel() for array in arrays)
        self._interpolator(quantity)
        self._check(L=L, VGS=VGS, VDS=VDS, VSB=VSB)
        return _scalar_or_array(self._evaluate(quantity, L, VGS, VDS, VSB), shape)

    def vgs_at(self, quantity, value, L, VDS, VSB=0.0):
        """VGS at which the quantity equals value.

        GM_ID is inverted on its falling branch, from its peak in weak inversion
        upward. Any other quantity is inverted on the branch that starts at
        VGS = 0 and ends at its first turning point. The pfet_01v8 gm/ID has a
        hump in moderate inversion, so a branch need not be monotonic, but the
        value must be crossed exactly once on it.
        """
        arrays = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (value, L, VDS, VSB)))
        shape = arrays[0].shape
        value, L, VDS, VSB = (array.ravel() for array in arrays)
        self._interpolator(quantity)
        self._check(L=L, VDS=VDS, VSB=VSB)
        nodes = self.grid["VGS"]
        count = len(value)
        curves = self._evaluate(quantity, np.repeat(L, len(nodes)), np.tile(nodes, count),
                                np.repeat(VDS, len(nodes)), np.repeat(VSB, len(nodes)))
        curves = curves.reshape(count, len(nodes))
        low = np.empty(count)
        high = np.empty(count)
        rising = np.empty(count, bool)
        for index in range(count):
            low[index], high[index], rising[index] = self._bracket(
                quantity, nodes, curves[index], value[index], L[index], VDS[index], VSB[index])

        # bisection on the interpolant itself, all points at once
        for _ in range(40):
            middle = 0.5 * (low + high)
            above = self._evaluate(quantity, L, middle, VDS, VSB) > value
            move_high = above == rising
            high = np.where(move_high, middle, high)
            low = np.where(move_high, low, middle)
        return _scalar_or_array(0.5 * (low + high), shape)

    def _bracket(self, quantity, nodes, curve, value, L, VDS, VSB):
        where = f"at L={L:g}, VDS={VDS:g}, VSB={VSB:g}"
        if quantity == "GM_ID":
            first, last = int(np.argmax(curve)), len(nodes) - 1
        else:
            steps = np.sign(np.diff(curve))
            if steps[0] == 0:
                raise ValueError(f"{quantity} does not vary with VGS {where}")
            turns = np.nonzero(steps != steps[0])[0]
            first, last = 0, int(turns[0]) if len(turns) else len(nodes) - 1
        x = nodes[first:last + 1]
        y = curve[first:last + 1]
        if len(y) < 2:
            raise ValueError(f"{quantity} is not monotonic in VGS {where}")
        above = y > value
        crossings = np.nonzero(above[1:] != above[:-1])[0]
        if len(crossings) == 0:
            raise ValueError(f"{quantity} = {value:g} is out of reach {where} "
                             f"(range {y.min():.4g} to {y.max():.4g})")
        if len(crossings) > 1:
            raise ValueError(f"{quantity} = {value:g} is reached at {len(crossings)} VGS values {where}")
        index = int(crossings[0]) + 1
        return x[index - 1], x[index], bool(y[index] > y[index - 1])

    def lookup_ratio(self, quantity, ratio, value, L, VDS, VSB=0.0):
        """Quantity at the VGS where the ratio (usually GM_ID) equals value."""
        vgs = self.vgs_at(ratio, value, L, VDS, VSB)
        return self.lookup(quantity, L, vgs, VDS, VSB)

    def width_for_current(self, current, L, VGS, VDS, VSB=0.0):
        """Width in um that carries the drain current (A, a magnitude for PMOS)."""
        current = np.asarray(current, dtype=float)
        if np.any(current <= 0):
            raise ValueError(f"drain current {current} must be positive (a magnitude for PMOS)")
        density = self.lookup("ID_W", L, VGS, VDS, VSB)
        if np.any(np.asarray(density) <= 0):
            raise ValueError(f"no drain current at VDS = {VDS}, so no width carries {current} A")
        width = current / density
        return float(width) if np.ndim(width) == 0 else width
