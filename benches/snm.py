"""Hold static noise margin from the butterfly that benches/hold.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np


class ButterflyError(RuntimeError):
    pass


def read_butterfly(path):
    """Columns as wrdata writes them: sweep, left output, sweep, right output."""
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path}: no butterfly data, the hold sweep did not run")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ButterflyError(f"{path}: unreadable butterfly data ({error})") from error
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise ButterflyError(f"{path}: expected four columns and at least 10 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"{path}: non-finite values in the butterfly")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ButterflyError(f"{path}: the two halves were not swept on the same grid")
    return data[:, 0], data[:, 1], data[:, 3]


def lobe_squares(sweep, first, second):
    """Largest squares in the two lobes, in volts.

    first is V(Q) against V(QB) = sweep, second is V(QB) against V(Q) = sweep.
    Both curves are turned by 45 degrees, where a square's diagonal is the
    distance between them along the new vertical axis (Seevinck's method).
    """
    if np.any(np.diff(sweep) <= 0):
        raise ButterflyError("the sweep is not increasing")
    root = np.sqrt(2.0)
    # curve one as points (x, y) = (sweep, first), curve two as (second, sweep)
    u_one, v_one = (sweep - first) / root, (sweep + first) / root
    u_two, v_two = (second - sweep) / root, (second + sweep) / root
    order_one, order_two = np.argsort(u_one), np.argsort(u_two)
    low = max(u_one.min(), u_two.min())
    high = min(u_one.max(), u_two.max())
    if high <= low:
        raise ButterflyError("the two transfer curves do not overlap")
    grid = np.linspace(low, high, 4001)
    gap = (np.interp(grid, u_one[order_one], v_one[order_one])
           - np.interp(grid, u_two[order_two], v_two[order_two]))
    return closed_lobe(gap) / root, closed_lobe(-gap) / root


def closed_lobe(gap, closure=0.1):
    """Largest positive excursion of gap that the curves close at both ends.

    A lobe that is still open where the curves stop overlapping (a cell with
    too little gain to hold two states) does not count.
    """
    best = 0.0
    positive = gap > 0
    edges = np.flatnonzero(np.diff(positive.astype(int))) + 1
    starts = np.concatenate([[0], edges])
    stops = np.concatenate([edges, [len(gap)]])
    for start, stop in zip(starts, stops):
        if not positive[start]:
            continue
        height = gap[start:stop].max()
        open_low = start == 0 and gap[0] > closure * height
        open_high = stop == len(gap) and gap[-1] > closure * height
        if not (open_low or open_high):
            best = max(best, height)
    return best


def snm(sweep, first, second):
    return min(lobe_squares(sweep, first, second))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sweep, left, right = read_butterfly(folder / "butterfly.txt")
        margin = snm(sweep, left, right)
    except ButterflyError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {margin * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
