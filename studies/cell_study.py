#!/usr/bin/env python3
"""Cell offset study."""

import argparse
import hashlib
import json
import math
import os
import sys
import time
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

import powerup  # noqa: E402
from kutsel import noise, spice  # noqa: E402

WORK = ROOT / "build" / "study" / "cell"
PLOT = ROOT / "doc" / "cell_study_offset.png"

# VDDA of the variance probe, just before the cell resolves, and of the end of a power-up
PROBE = {"tt": 0.50, "ss": 0.25, "ff": 0.70}
END = {"tt": 0.80, "ss": 0.60, "ff": 1.00}
NOISE_FROM = 0.10
NT_CANDIDATES = (4e-9, 2e-9, 1e-9, 0.5e-9, 0.25e-9)
NT_TOLERANCE = 0.10
NT_POWER_UPS = {"ff": 1600, "tt": 800}
CHUNK = 50
STEP_POWER_UPS = 200
LEVEL = 0.9
# grid of the offset sweep: multiples of the noise-equivalent offset, then fixed points out to 100 mV
INNER = (0.5, 1.0, 1.5, 2.0, 3.0)
OUTER = (0.005, 0.010, 0.030, 0.100)
PAPER_OFFSETS = (0.0, 0.005, 0.010, 0.020, 0.050, 0.100)
FAST_RAMP = 12.5e-9
FAST_STEP = 10e-12
FAST_HOLD = 20e-9
TIGHT = "abstol=1e-15 reltol=1e-4 chgtol=1e-18"


@dataclass(frozen=True)
class Task:
    group: str
    corner: str
    pair: str = "pmos"
    offset: float = 0.0
    count: int = CHUNK
    step: float = 1e-9
    kind: str = "trrandom"
    variant: str = "scaled"
    chunk: int = 0
    noise_from: float = NOISE_FROM
    ramp: float = powerup.RAMP
    stop: float = None
    options: str = ""

    def name(self):
        return (f"{self.group}_{self.corner}_{self.pair}_{self.offset * 1e3:+.3f}mV_{self.step * 1e12:.0f}ps_"
                f"{self.kind}_{self.variant}_{self.chunk}")

    def key(self):
        fields = asdict(self)
        # leave solver options out of the name while they are unset, so earlier results keep their keys
        if not fields["options"]:
            del fields["options"]
        digest = hashlib.sha1(json.dumps(fields, sort_keys=True).encode()).hexdigest()[:10]
        return f"{self.name()}_{digest}"

    def seed(self):
        return 1 + zlib.crc32(self.name().encode()) % 2_000_000_000


def power_ups(task, corners, tables):
    corner = corners[task.corner]
    runs = powerup.PowerUps(
        corner, pair=task.pair, offset=task.offset, count=task.count, step=task.step, kind=task.kind,
        seed=task.seed(), noise_from=task.noise_from, end_vdda=END[task.corner], ramp=task.ramp,
        probe_vdda=PROBE[task.corner], stop=task.stop, options=task.options,
    )
    if task.variant == "scaled":
        runs.table = tables[task.corner]
    elif task.variant == "constant":
        runs.constant = tables[task.corner].points[-1].density
    elif task.variant != "none":
        raise ValueError(f"unknown variant {task.variant!r}")
    return runs


def run_tasks(tasks, jobs, work=WORK, label=""):
    """Run every task not already in the work folder and return all results."""
    corners = spice.corners()
    tables = {name: powerup.table(name) for name in corners}
    results = {}
    todo = []
    for task in tasks:
        path = work / "results" / f"{task.key()}.json"
        if path.is_file():
            results[task] = json.loads(path.read_text())
        else:
            todo.append(task)
    print(f"cell_study: {label}: {len(tasks)} runs, {len(tasks) - len(todo)} done before, {len(todo)} to run "
          f"on {jobs} workers", flush=True)

    def one(task):
        usage = {}
        folder = work / "runs" / task.key()
        found = powerup.power_up(power_ups(task, corners, tables), folder, usage=usage)
        result = {
            "task": asdict(task),
            "bits": [item.bit for item in found],
            "probes": [item.probe for item in found],
            "points": [item.points for item in found],
            "cpu_s": usage["cpu_s"],
        }
        path = work / "results" / f"{task.key()}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result))
        return task, result

    start = time.time()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(one, task) for task in todo]
        for done, future in enumerate(as_completed(futures), start=1):
            task, result = future.result()
            results[task] = result
            print(f"cell_study: {label} {done}/{len(todo)} {task.name()}: P(1) = {sum(result['bits']) / task.count:.3f}, "
                  f"{result['cpu_s']:.0f} CPU-s, {time.time() - start:.0f} s so far", flush=True)
    return results


def merged(results, **match):
    """Pool the chunks of one setting."""
    bits, probes, points, cpu, count = [], [], [], 0.0, 0
    for task, result in results.items():
        if all(getattr(task, key) == value for key, value in match.items()):
            bits += result["bits"]
            probes += result["probes"]
            points += result["points"]
            cpu += result["cpu_s"]
            count += 1
    if not bits:
        raise KeyError(f"no results for {match}")
    return {"bits": bits, "probes": probes, "points": points, "cpu_s": cpu, "runs": count}


def variance(values):
    mean = sum(values) / len(values)
    return sum((value - mean) ** 2 for value in values) / (len(values) - 1)


# 0.9 crossing

class CurveError(ValueError):
    pass


def crossing(offsets, ones, counts, favoured, sign, level=LEVEL):
    """Find where the favoured value's probability first reaches `level` on one side of zero.

    Points are sorted by offset, so their order does not matter. The search
    walks out from zero along `sign` and interpolates linearly between the
    last point below the level and the first at or above it. Returns the
    offset magnitude and its one-sigma binomial error, or None when the curve
    stays below the level.
    """
    if favoured not in (0, 1) or sign not in (-1, 1):
        raise CurveError(f"favoured must be 0 or 1 and sign -1 or 1, not {favoured} and {sign}")
    if not len(offsets) == len(ones) == len(counts):
        raise CurveError("offsets, ones and counts differ in length")
    rows = []
    for offset, one, count in zip(offsets, ones, counts):
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (offset, one, count)):
            raise CurveError(f"not a finite number in ({offset!r}, {one!r}, {count!r})")
        if count <= 0 or not 0 <= one <= count:
            raise CurveError(f"{one} ones of {count} power-ups at {offset:g}")
        rows.append((offset, one, count))
    side = sorted((row for row in rows if row[0] * sign >= 0), key=lambda row: abs(row[0]))
    if len(side) < 2 or abs(side[0][0]) > 0:
        raise CurveError("a curve needs the zero offset and at least one point on the side searched")
    if len({row[0] for row in side}) != len(side):
        raise CurveError("an offset repeats")
    previous = None
    for offset, one, count in side:
        share = one / count if favoured == 1 else (count - one) / count
        if share >= level:
            if previous is None:
                raise CurveError(f"the favoured value already has {share:.3f} at zero offset")
            low_offset, low_share, low_count = previous
            fraction = (level - low_share) / (share - low_share)
            magnitude = abs(low_offset) + fraction * (abs(offset) - abs(low_offset))
            slope = (share - low_share) / (abs(offset) - abs(low_offset))
            sigma_low = math.sqrt(max(low_share * (1 - low_share), 0.25 / low_count) / low_count)
            sigma_high = math.sqrt(max(share * (1 - share), 0.25 / count) / count)
            error = math.hypot((1 - fraction) * sigma_low, fraction * sigma_high) / slope
            return magnitude, error
        previous = (offset, share, count)
    return None


def normal_quantile(p):
    """Invert the normal distribution by bisection."""
    low, high = -10.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        if 0.5 * (1 + math.erf(middle / math.sqrt(2))) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def probit_fit(offsets, ones, counts, iterations=100):
    """Fit P(1) = Phi(a + b x) by maximum likelihood, with Newton steps on a and b."""
    import numpy as np

    x = np.asarray(offsets, float)
    k = np.asarray(ones, float)
    n = np.asarray(counts, float)
    if x.size < 3 or np.any(n <= 0) or np.any(k < 0) or np.any(k > n):
        raise CurveError("a probit fit needs at least three points with 0 <= ones <= count")
    a, b = 0.0, 0.0
    span = np.ptp(x) or 1.0
    b = -1.0 / span if k[np.argmax(x)] < k[np.argmin(x)] else 1.0 / span
    for _ in range(iterations):
        z = a + b * x
        p = np.clip(0.5 * (1 + np.vectorize(math.erf)(z / math.sqrt(2))), 1e-12, 1 - 1e-12)
        density = np.exp(-z * z / 2) / math.sqrt(2 * math.pi)
        # scoring: weights of the probit link
        weight = n * density ** 2 / (p * (1 - p))
        score = n * density * (k / n - p) / (p * (1 - p))
        design = np.stack([np.ones_like(x), x], axis=1)
        information = design.T @ (weight[:, None] * design)
        step = np.linalg.solve(information, design.T @ score)
        a, b = a + step[0], b + step[1]
        if np.all(np.abs(step) < 1e-10 * (1 + np.abs([a, b]))):
            break
    else:
        raise CurveError("the probit fit did not converge")
    return float(a), float(b)


def probit_crossing(offsets, ones, counts, favoured, sign, level=LEVEL):
    """Return the offset magnitude where the fitted favoured probability reaches `level`."""
    a, b = probit_fit(offsets, ones, counts)
    target = normal_quantile(level) if favoured == 1 else -normal_quantile(level)
    offset = (target - a) / b
    if offset * sign <= 0:
        return None
    return abs(offset)


def favoured_values(pair):
    """Return the value favoured at positive and at negative offset."""
    # a weaker PU1 leaves Q low, a weaker PD1 leaves Q high
    return (0, 1) if pair == "pmos" else (1, 0)


# groups of runs

def nt_tasks(corner):
    return [Task("nt", corner, step=step, chunk=chunk) for step in NT_CANDIDATES
            for chunk in range(NT_POWER_UPS[corner] // CHUNK)]


def choose_nt(results, corner, candidates=NT_CANDIDATES):
    """Take the largest NT from which every further halving holds the probe variance within NT_TOLERANCE."""
    rows = []
    for step in candidates:
        pooled = merged(results, group="nt", corner=corner, step=step)
        rows.append((step, variance(pooled["probes"]), len(pooled["probes"]), pooled))
    lines = []
    for (step, var, count, pooled), (half, half_var, half_count, _) in zip(rows, rows[1:]):
        ratio = half_var / var
        error = ratio * math.sqrt(2 / (count - 1) + 2 / (half_count - 1))
        lines.append((step, half, ratio, error, abs(ratio - 1) <= NT_TOLERANCE))

    # walk up from the finest pair while the halvings hold
    chosen = None
    for step, _, _, _, ok in reversed(lines):
        if not ok:
            break
        chosen = step
    return chosen, rows, lines


def offset_grid(noise_offset):
    """Place steps at multiples of the noise-equivalent offset and at fixed points out to 100 mV."""
    inner = [round(noise_offset * factor, 5) for factor in INNER if noise_offset * factor < OUTER[-1]]
    values = sorted(set(inner) | set(OUTER))
    return [0.0] + values + [-value for value in values]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the cell offset study of puf6t.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--only", default="nt,sources,delay,tolerance,offset,paper", help="comma-separated parts")
    options = parser.parse_args(argv)
    work = Path(options.work)
    parts = set(options.only.split(","))
    summary = {}

    # NT at ff, then the same comparison at tt
    results = run_tasks(nt_tasks("ff") + nt_tasks("tt"), options.jobs, work, "NT")
    for corner in ("ff", "tt"):
        chosen, rows, lines = choose_nt(results, corner)
        summary[f"nt_{corner}"] = {
            "chosen_s": chosen,
            "variance": [(step, var, count) for step, var, count, _ in rows],
            "halving": lines,
            "cpu_per_power_up_s": [(step, pooled["cpu_s"] / count) for step, _, count, pooled in rows],
            "points_per_power_up": [(step, sum(pooled["points"]) / count) for step, _, count, pooled in rows],
        }
        for step, half, ratio, error, ok in lines:
            print(f"cell_study: NT at {corner}: var(NT {half * 1e9:g} ns) / var(NT {step * 1e9:g} ns) = "
                  f"{ratio:.3f} +- {error:.3f} {'within' if ok else 'outside'} {NT_TOLERANCE:.0%}")
    step = summary["nt_ff"]["chosen_s"]
    if step is None:
        print("cell_study: no NT candidate held within tolerance at ff", file=sys.stderr)
        (work / "summary.json").write_text(json.dumps(summary, indent=1))
        return 1
    print(f"cell_study: NT = {step * 1e9:g} ns", flush=True)

    # trnoise against trrandom at tt
    if "sources" in parts:
        tasks = [Task("sources", "tt", step=step, kind=kind, chunk=chunk)
                 for kind in noise.KINDS for chunk in range(400 // CHUNK)]
        results = run_tasks(tasks, options.jobs, work, "sources")
        for kind in noise.KINDS:
            pooled = merged(results, group="sources", kind=kind)
            count = len(pooled["bits"])
            summary[f"source_{kind}"] = {
                "p1": sum(pooled["bits"]) / count, "count": count, "probe_variance": variance(pooled["probes"]),
                "cpu_per_power_up_s": pooled["cpu_s"] / count, "points_per_power_up": sum(pooled["points"]) / count,
            }

    # noise from 0 V against noise from NOISE_FROM, at ss where the cell decides earliest
    if "delay" in parts:
        tasks = [Task("delay", "ss", step=step, noise_from=start, chunk=chunk)
                 for start in (0.0, NOISE_FROM) for chunk in range(400 // CHUNK)]
        results = run_tasks(tasks, options.jobs, work, "delay")
        for start in (0.0, NOISE_FROM):
            pooled = merged(results, group="delay", noise_from=start)
            summary[f"delay_{start:g}"] = {"probe_variance": variance(pooled["probes"]), "count": len(pooled["probes"]),
                                           "p1": sum(pooled["bits"]) / len(pooled["bits"])}

    # tighter solver tolerances, against the defaults of the sources comparison
    if "tolerance" in parts:
        tasks = [Task("tolerance", "tt", step=step, options=TIGHT, chunk=chunk) for chunk in range(400 // CHUNK)]
        results = run_tasks(tasks, options.jobs, work, "tolerance")
        pooled = merged(results, group="tolerance")
        summary["tolerance"] = {"options": TIGHT, "probe_variance": variance(pooled["probes"]),
                                "count": len(pooled["probes"]), "p1": sum(pooled["bits"]) / len(pooled["bits"])}

    # offset sweeps: zero offset and a noiseless pilot set the grid
    if "offset" in parts:
        pilot = []
        for corner in ("tt", "ss", "ff"):
            for pair in powerup.PAIRS:
                pilot += [Task("offset", corner, pair, 0.0, step=step, chunk=chunk)
                          for chunk in range(STEP_POWER_UPS // CHUNK)]
                pilot.append(Task("pilot", corner, pair, 1e-3, count=1, step=step, variant="none"))
        results = run_tasks(pilot, options.jobs, work, "offset pilot")
        sweep = []
        grids = {}
        for corner in ("tt", "ss", "ff"):
            for pair in powerup.PAIRS:
                spread = math.sqrt(variance(merged(results, group="offset", corner=corner, pair=pair)["probes"]))
                gain = abs(merged(results, group="pilot", corner=corner, pair=pair)["probes"][0]) / 1e-3
                grids[(corner, pair)] = offset_grid(spread / gain)
                summary[f"noise_offset_{corner}_{pair}"] = spread / gain
                sweep += [Task("offset", corner, pair, offset, step=step, chunk=chunk)
                          for offset in grids[(corner, pair)] for chunk in range(STEP_POWER_UPS // CHUNK)]
        results = run_tasks(sweep, options.jobs, work, "offset sweep")
        curves = {}
        for (corner, pair), grid in grids.items():
            points = []
            for offset in grid:
                pooled = merged(results, group="offset", corner=corner, pair=pair, offset=offset)
                points.append((offset, sum(pooled["bits"]), len(pooled["bits"])))
            curves[(corner, pair)] = points
            positive, negative = favoured_values(pair)
            offsets, ones, counts = zip(*points)
            up = crossing(offsets, ones, counts, positive, 1)
            down = crossing(offsets, ones, counts, negative, -1)
            a, b = probit_fit(offsets, ones, counts)
            summary[f"crossing_{corner}_{pair}"] = {
                "positive": up, "negative": down, "points": points,
                "probit_positive": probit_crossing(offsets, ones, counts, positive, 1),
                "probit_negative": probit_crossing(offsets, ones, counts, negative, -1),
                "probit_width": 1 / abs(b), "probit_centre": -a / b,
            }
            print(f"cell_study: {corner} {pair}: P({positive}) reaches {LEVEL} at +{fmt(up)}, "
                  f"P({negative}) at -{fmt(down)}; probit width {1e3 / abs(b):.3f} mV", flush=True)
        plot(curves, PLOT)

    # the paper's setting: a constant source and a fast ramp, PMOS pair at tt
    if "paper" in parts:
        tasks = []
        for offset in PAPER_OFFSETS:
            tasks += [Task("paper", "tt", "pmos", offset, step=step, variant="constant", noise_from=0.0, chunk=chunk)
                      for chunk in range(STEP_POWER_UPS // CHUNK)]
            tasks += [Task("paper", "tt", "pmos", offset, step=FAST_STEP, ramp=FAST_RAMP, stop=FAST_RAMP + FAST_HOLD,
                           noise_from=0.0, chunk=chunk) for chunk in range(STEP_POWER_UPS // CHUNK)]
        results = run_tasks(tasks, options.jobs, work, "paper")
        for variant, ramp in (("constant", powerup.RAMP), ("scaled", FAST_RAMP)):
            points = []
            for offset in PAPER_OFFSETS:
                pooled = merged(results, group="paper", variant=variant, ramp=ramp, offset=offset)
                points.append((offset, sum(pooled["bits"]), len(pooled["bits"])))
            offsets, ones, counts = zip(*points)
            summary[f"paper_{variant}_{ramp:g}"] = {"points": points, "positive": crossing(offsets, ones, counts, 0, 1)}

    (work / "summary.json").write_text(json.dumps(summary, indent=1))
    print(f"cell_study: wrote {work / 'summary.json'}")
    return 0


def fmt(found):
    return "never within 100 mV" if found is None else f"{found[0] * 1e3:.2f} +- {found[1] * 1e3:.2f} mV"


def plot(curves, path):
    """Plot P(0) and P(1) against offset for both pairs at each corner."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = sorted({corner for corner, _ in curves}, key=["tt", "ss", "ff"].index)
    figure, axes = plt.subplots(2, len(corners), figsize=(4 * len(corners), 6), sharey=True, squeeze=False)
    for column, corner in enumerate(corners):
        for row, pair in enumerate(powerup.PAIRS):
            axis = axes[row][column]
            points = sorted(curves[(corner, pair)])
            offsets = [offset * 1e3 for offset, _, _ in points]
            ones = [one / count for _, one, count in points]
            errors = [math.sqrt(max(p * (1 - p), 0.25 / count) / count) for p, (_, _, count) in zip(ones, points)]
            axis.errorbar(offsets, ones, yerr=errors, marker="o", markersize=3, label="P(1)")
            axis.errorbar(offsets, [1 - p for p in ones], yerr=errors, marker="s", markersize=3, label="P(0)")
            axis.axhline(LEVEL, color="grey", linewidth=0.6, linestyle="--")
            axis.set_xscale("symlog", linthresh=1.0)
            axis.set_title(f"{corner}, {'PU1' if pair == 'pmos' else 'PD1'} threshold offset")
            axis.set_xlabel("offset (mV)")
            axis.grid(True, linewidth=0.3)
        axes[0][column].legend(loc="center right", fontsize=8)
    axes[0][0].set_ylabel("probability")
    axes[1][0].set_ylabel("probability")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"cell_study: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
