#!/usr/bin/env python3
"""Read SNM from fitted squares.

Usage:
    python3 benches/snm_square.py [DIR]
    python3 benches/snm_square.py QFILE QBFILE

DIR defaults to $SIGNOFF_DIR, or else the current folder.
"""

import os
import sys

# pin BLAS to one thread
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

Q_FILE = "snm_q_forced.dat"
QB_FILE = "snm_qb_forced.dat"
COLUMNS = ("vq", "vqb")
# corner spacing along a curve (V)
STEP = 1e-4
BISECTIONS = 50


class CurveError(ValueError):
    pass


def read_curve(path):
    """Read (q, qb) from a wrdata file and reject any faulty line."""
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise CurveError(f"{path}: empty file")
    names = lines[0].split()
    try:
        cols = [names.index(c) for c in COLUMNS]
    except ValueError:
        raise CurveError(f"{path}: header {lines[0].strip()!r} lacks columns {COLUMNS}") from None
    rows = []
    for no, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise CurveError(f"{path}:{no}: {len(fields)} fields, header has {len(names)}: {ln!r}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise CurveError(f"{path}:{no}: not a number: {ln!r}") from None
        if not all(np.isfinite(row)):
            raise CurveError(f"{path}:{no}: not finite: {ln!r}")
        rows.append([row[c] for c in cols])
    if len(rows) < 2:
        raise CurveError(f"{path}: {len(rows)} points, a curve needs at least 2")
    a = np.array(rows)
    return a[:, 0], a[:, 1]


def _function(forced, read, path):
    """Sort a curve by its forced value and reject repeated values."""
    order = np.argsort(forced, kind="stable")
    xs, ys = forced[order], read[order]
    if np.any(np.diff(xs) <= 0):
        raise CurveError(f"{path}: forced values repeat")
    return xs, ys


def _densify(px, py, step=STEP):
    """Resample the polyline (px, py) at most `step` apart."""
    seg = np.hypot(np.diff(px), np.diff(py))
    n = np.maximum(1, np.ceil(seg / step).astype(int))
    t = np.concatenate([np.arange(k) / k + i for i, k in enumerate(n)] + [[len(seg)]])
    idx = np.arange(len(px))
    return np.interp(t, idx, px), np.interp(t, idx, py)


def _largest_square(fx, fy, px, py):
    """Bisect the largest side s with py + s <= f(px + s) over the corners (px, py).

    Here f is the curve (fx, fy), and (px, py) is the lower-left corner of the
    square. The side is negative when no corner lies below the curve.
    """
    if len(px) == 0:
        raise CurveError("no corner candidates on the lobe's side of the metastable point")
    span = (max(fx.max(), fy.max(), px.max(), py.max()) - min(fx.min(), fy.min(), px.min(), py.min())) or 1.0
    lo = np.full(px.shape, -2 * span)
    hi = np.full(px.shape, 2 * span)
    for _ in range(BISECTIONS):
        s = 0.5 * (lo + hi)
        fits = py + s <= np.interp(px + s, fx, fy)
        lo = np.where(fits, s, lo)
        hi = np.where(fits, hi, s)
    return float(lo.max())


def _metastable(ax, ay, bx, by):
    """Find where curve A (y = fa(x)) crosses curve B (x = fb(y)) with a loop gain above one."""
    x, _ = _densify(ax, np.zeros_like(ax), STEP)
    y = np.interp(x, ax, ay)
    phi = x - np.interp(y, by, bx)
    pos = phi > 0
    change = np.nonzero(pos[:-1] != pos[1:])[0]
    falling = change[pos[change]]

    # take the middle falling crossing, else the middle crossing
    pick = falling if len(falling) else change
    if len(pick) == 0:
        raise CurveError("the two curves do not cross")
    i = pick[(len(pick) - 1) // 2]
    t = phi[i] / (phi[i] - phi[i + 1])
    xm = x[i] + t * (x[i + 1] - x[i])
    return xm, float(np.interp(xm, ax, ay))


def snm_square(q_path, qb_path):
    """Return the largest squares (V) of the Q=0 and the Q=1 lobe."""
    aq, aqb = read_curve(q_path)
    bq, bqb = read_curve(qb_path)

    # order curve A (QB read) by Q and curve B (Q read) by QB
    ax, ay = _function(aq, aqb, q_path)
    by, bx = _function(bqb, bq, qb_path)
    xm, ym = _metastable(ax, ay, bx, by)

    # size the Q=0 lobe
    # A square fits when its lower-left corner is on or right of curve B and its
    # upper-right corner is on or below curve A. Only corners above or left of the
    # metastable point are kept, because curve B passes under curve A again beyond
    # the other stable point. Either bound alone is ill-conditioned on a vertical
    # or flat stretch, so both are tested.
    px, py = _densify(bx, by)
    keep = (py >= ym) | (px <= xm)
    lobe1 = _largest_square(ax, ay, px[keep], py[keep])

    # size the Q=1 lobe with the axes swapped
    px, py = _densify(ay, ax)
    keep = (py >= xm) | (px <= ym)
    lobe2 = _largest_square(by, bx, px[keep], py[keep])
    return lobe1, lobe2


def main(argv):
    # locate the curve files
    if len(argv) == 0:
        d = os.environ.get("SIGNOFF_DIR", ".")
        paths = os.path.join(d, Q_FILE), os.path.join(d, QB_FILE)
    elif len(argv) == 1:
        paths = os.path.join(argv[0], Q_FILE), os.path.join(argv[0], QB_FILE)
    elif len(argv) == 2:
        paths = tuple(argv)
    else:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lobe1, lobe2 = snm_square(*paths)
    except (OSError, ValueError) as e:
        print(f"snm_square: {e}", file=sys.stderr)
        return 1

    # print the figures in mV
    print(f"snm_square_lobe1_mv = {1000 * lobe1:.4f}")
    print(f"snm_square_lobe2_mv = {1000 * lobe2:.4f}")
    print(f"read_snm_square_mv = {1000 * min(lobe1, lobe2):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
