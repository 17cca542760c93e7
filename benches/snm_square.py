#!/usr/bin/env python3
"""Read SNM by fitting squares into the butterfly directly (no axis rotation).

A second method beside the deck benches/snm.sp, which finds the figure by
Seevinck's rotation. This one reads the two plain curves that the deck writes:

    snm_q_forced.dat    Q forced from 0 to VDD, QB read   (curve A: y = fa(x))
    snm_qb_forced.dat   QB forced from 0 to VDD, Q read   (curve B: x = fb(y))

each with a header line naming its columns (wrdata: "v-sweep vq vqb"), x = V(Q),
y = V(QB). For falling curves, an axis-parallel square [a, a+s] x [b, b+s] lies
in the Q=0 lobe {y <= fa(x), x >= fb(y)} exactly when its lower-left corner is
on or right of curve B and its upper-right corner on or below curve A. So for
each lower-left corner on curve B (up and left of the metastable point: beyond
the other stable point, B runs under A again) the side is grown by bisection
while the square still fits under curve A; the lobe's figure is the largest
side, negative when no square fits (a lobe that has closed). The Q=1 lobe is the same with the axes
swapped. The metastable point is the crossing of the curves where the loop gain
exceeds one (x - fb(fa(x)) falls through zero).

    python3 benches/snm_square.py [DIR]            DIR defaults to $SIGNOFF_DIR, else .
    python3 benches/snm_square.py QFILE QBFILE

Prints snm_square_lobe1_mv (Q=0), snm_square_lobe2_mv (Q=1) and
read_snm_square_mv (the smaller). Exits non-zero on a missing, garbled or empty file.
"""

import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # no idle BLAS threads: one run, one CPU
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

Q_FILE = "snm_q_forced.dat"
QB_FILE = "snm_qb_forced.dat"
COLUMNS = ("vq", "vqb")
STEP = 1e-4  # V, spacing of candidate corners along a curve
BISECTIONS = 50


class CurveError(ValueError):
    pass


def read_curve(path):
    """Return (q, qb) from a wrdata file with a header line. Raises on any fault."""
    with open(path) as f:  # FileNotFoundError for a missing file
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
    """Sort a curve by its forced coordinate, which must be strictly increasing."""
    order = np.argsort(forced, kind="stable")
    xs, ys = forced[order], read[order]
    if np.any(np.diff(xs) <= 0):
        raise CurveError(f"{path}: forced values repeat")
    return xs, ys


def _densify(px, py, step=STEP):
    """Points along the polyline (px, py), at most `step` apart."""
    seg = np.hypot(np.diff(px), np.diff(py))
    n = np.maximum(1, np.ceil(seg / step).astype(int))
    t = np.concatenate([np.arange(k) / k + i for i, k in enumerate(n)] + [[len(seg)]])
    idx = np.arange(len(px))
    return np.interp(t, idx, px), np.interp(t, idx, py)


def _largest_square(fx, fy, px, py):
    """Largest s over corners (px, py) such that py + s <= f(px + s), f the curve (fx, fy).

    The corner (px, py) is the square's lower-left; its upper-right (px+s, py+s)
    must stay on or below the curve. Negative when no corner is below the curve.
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
    """Crossing (x, y) of curve A (y = fa(x)) and curve B (x = fb(y)) where the loop gain exceeds one."""
    x, _ = _densify(ax, np.zeros_like(ax), STEP)
    y = np.interp(x, ax, ay)
    phi = x - np.interp(y, by, bx)
    pos = phi > 0
    change = np.nonzero(pos[:-1] != pos[1:])[0]
    falling = change[pos[change]]
    pick = falling if len(falling) else change
    if len(pick) == 0:
        raise CurveError("the two curves do not cross")
    i = pick[(len(pick) - 1) // 2]
    t = phi[i] / (phi[i] - phi[i + 1])
    xm = x[i] + t * (x[i + 1] - x[i])
    return xm, float(np.interp(xm, ax, ay))


def snm_square(q_path, qb_path):
    """Return (lobe1, lobe2) in volts: largest squares of the Q=0 and the Q=1 lobe."""
    aq, aqb = read_curve(q_path)
    bq, bqb = read_curve(qb_path)
    ax, ay = _function(aq, aqb, q_path)    # curve A: y = fa(x), Q forced
    by, bx = _function(bqb, bq, qb_path)   # curve B: x = fb(y), QB forced
    xm, ym = _metastable(ax, ay, bx, by)
    # Q=0 lobe: lower-left corners on curve B above the metastable point, under curve A
    px, py = _densify(bx, by)
    keep = (py >= ym) | (px <= xm)  # either test alone is ill-conditioned on a vertical or flat stretch
    lobe1 = _largest_square(ax, ay, px[keep], py[keep])
    # Q=1 lobe: the same with the axes swapped (x' = QB, y' = Q)
    px, py = _densify(ay, ax)
    keep = (py >= xm) | (px <= ym)
    lobe2 = _largest_square(by, bx, px[keep], py[keep])
    return lobe1, lobe2


def main(argv):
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
    print(f"snm_square_lobe1_mv = {1000 * lobe1:.4f}")
    print(f"snm_square_lobe2_mv = {1000 * lobe2:.4f}")
    print(f"read_snm_square_mv = {1000 * min(lobe1, lobe2):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
