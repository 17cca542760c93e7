#!/usr/bin/env python3
"""Cell offset study."""

import argparse
import hashlib
import json
import math
import os
import sys
import time
from statistics import NormalDist
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

import powerup  # noqa: E402
from kutsel import spice  # noqa: E402
from kutsel.fingerprint import noise  # noqa: E402

WORK = ROOT / "build" / "study" / "cell"
PLOT = ROOT / "doc" / "cell_study_offset.png"

# VDDA just before the cell resolves, where the split still grows linearly with offset and noise; the offset
# grid is placed from the spread there
GRID_PROBE = {"tt": 0.50, "ss": 0.25, "ff": 0.70}
# Noise runs from 0 V, because at ss the cell has gain by 0.1 V and a later start loses most of the spread.
NOISE_FROM = 0.0
# a start at 0.1 V, for the comparison with noise from 0 V
LATE_START = 0.10
# the reference step against the finest, with the probe where the cells decide
NT_CANDIDATES = (powerup.STEP, 0.25e-9)
NT_TOLERANCE = 0.10
NT_POWER_UPS = 3200
NTSS_CANDIDATES = (4e-9, 2e-9, 1e-9)
CHUNK = 50
# power-ups at zero offset that find where the cells decide, run to full supply
WINDOW_POWER_UPS = 200
# every power-up must have resolved this far below the end voltage
END_MARGIN = 0.10
STEP_POWER_UPS = 200
LEVEL = 0.9
# grid of the offset sweep: multiples of the noise-equivalent offset, then fixed points out to 100 mV
INNER = (0.5, 1.0, 1.5, 2.0, 3.0)
OUTER = (0.002, 0.003, 0.005, 0.007, 0.010, 0.015, 0.020, 0.030, 0.050, 0.100)
# Offsets out to which the sweep runs. In the first run every step past these gave one value in all or
# nearly all of its 200 power-ups at every corner, so they fix no crossing.
REACH = {"pmos": 0.010, "nmos": 0.030}
PAPER_OFFSETS = (0.0, 0.001, 0.002, 0.003, 0.005, 0.010, 0.020, 0.050, 0.100)
# the kit's densities raised by these factors, to find the noise that the paper's curve implies
PAPER_FACTORS = (100, 1000, 4000)
FAST_RAMP = 12.5e-9
FAST_STEP = 10e-12
FAST_HOLD = 20e-9
TIGHT = "abstol=1e-15 reltol=1e-4 chgtol=1e-18"
# supplies at which the floor runs report how far shot noise raises the table
RAISE_AT = (0.2, 0.3, 0.45, 0.6, 0.7, 0.8, 1.0)


# Settings that leave the seed as the name alone. The first NT comparison started its noise at LATE_START.
SEED_DEFAULTS = {"noise_from": LATE_START, "ramp": powerup.RAMP, "stop": None, "options": ""}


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
    # VDDA of the probe, GRID_PROBE where None; it reads the runs and leaves the seed alone
    probe: float = None

    def name(self):
        return (f"{self.group}_{self.corner}_{self.pair}_{self.offset * 1e3:+.3f}mV_{self.step * 1e12:.0f}ps_"
                f"{self.kind}_{self.variant}_{self.chunk}")

    def key(self):
        fields = asdict(self)
        # leave unset fields out, so earlier results keep their keys
        for name in ("options", "probe"):
            if not fields[name]:
                del fields[name]
        digest = hashlib.sha1(json.dumps(fields, sort_keys=True).encode()).hexdigest()[:10]
        return f"{self.name()}_{digest}"

    def seed(self):
        # The name leaves out the noise start, ramp, stop and options, so they join the seed when set.
        text = self.name()
        extra = [(field, getattr(self, field)) for field, default in SEED_DEFAULTS.items()
                 if getattr(self, field) != default]
        if extra:
            text += repr(extra)
        return 1 + zlib.crc32(text.encode()) % 2_000_000_000


def kit_table(table):
    """Return a table with the kit's own densities, without the shot-noise floor."""
    return replace(table, points=[replace(point, density=point.kit, raised=False) for point in table.points])


def power_ups(task, corners, tables):
    corner = corners[task.corner]
    table = tables[task.corner]
    runs = powerup.PowerUps(
        corner, pair=task.pair, offset=task.offset, count=task.count, step=task.step, kind=task.kind,
        seed=task.seed(), noise_from=task.noise_from, end_vdda=table.end_vdda, ramp=task.ramp,
        probe_vdda=task.probe if task.probe is not None else GRID_PROBE[task.corner], stop=task.stop,
        options=task.options,
    )
    if task.variant == "scaled":
        runs.table = table
    elif task.variant == "kit":
        runs.table = kit_table(table)
    elif task.variant.startswith("times"):
        factor = float(task.variant[len("times"):])
        runs.table = replace(table, points=[replace(point, density=point.density * factor) for point in table.points])
    elif task.variant == "constant":
        runs.constant = table.points[-1].density
    elif task.variant != "none":
        raise ValueError(f"unknown variant {task.variant!r}")
    return runs


def setup_digest():
    """Hash what every run shares, the noise tables and the study cells with their extracted parts."""
    extracted = powerup.read_extracted()
    text = "".join(powerup.study_cell(pair, extracted) for pair in sorted(powerup.PAIRS))
    for name in sorted(spice.corners()):
        text += (powerup.TABLES / f"{name}.tsv").read_text()
    text += repr((powerup.RESOLVED, powerup.CURRENT_VDDA))
    return hashlib.sha1(text.encode()).hexdigest()[:16]


def netlist_part(deck):
    """Cut a deck at its control block, which only reads the results."""
    return deck.split("\n.control", 1)[0]


def task_setup(common, task, runs, work):
    """Hash the shared inputs with the netlist of one task's deck."""
    cell = work / "runs" / task.key() / f"{powerup.STUDY_CELL}_{task.pair}.spice"
    text = common + netlist_part(runs.deck(cell))
    return hashlib.sha1(text.encode()).hexdigest()[:16]


def run_tasks(tasks, jobs, work=WORK, label=""):
    """Run every task whose result is missing or was made from another netlist, and return all results."""
    corners = spice.corners()
    tables = {name: powerup.table(name) for name in corners}
    common = setup_digest()

    results = {}
    todo = []
    setups = {}
    for task in tasks:
        setups[task] = task_setup(common, task, power_ups(task, corners, tables), work)
        path = work / "results" / f"{task.key()}.json"
        found = json.loads(path.read_text()) if path.is_file() else None
        if found is not None and found.get("setup") == setups[task]:
            results[task] = found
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
            "setup": setups[task],
            "bits": [item.bit for item in found],
            "probes": [item.probe for item in found],
            "decided": [item.decided for item in found],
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
            try:
                task, result = future.result()
            except Exception:
                # drop the queued runs so the failure shows at once
                pool.shutdown(wait=False, cancel_futures=True)
                raise
            results[task] = result
            print(f"cell_study: {label} {done}/{len(todo)} {task.name()}: P(1) = {sum(result['bits']) / task.count:.3f}, "
                  f"{result['cpu_s']:.0f} CPU-s, {time.time() - start:.0f} s so far", flush=True)
    return results


def merged(results, **match):
    """Pool the chunks of one setting."""
    bits, probes, decided, points, cpu, count = [], [], [], [], 0.0, 0
    for task, result in results.items():
        if all(getattr(task, key) == value for key, value in match.items()):
            bits += result["bits"]
            probes += result["probes"]
            decided += result["decided"]
            points += result["points"]
            cpu += result["cpu_s"]
            count += 1
    if not bits:
        raise KeyError(f"no results for {match}")
    return {"bits": bits, "probes": probes, "decided": decided, "points": points, "cpu_s": cpu, "runs": count}


def mean_error(values):
    """Return the mean and its standard error."""
    if len(values) < 2:
        raise CurveError(f"a standard error needs at least two values, not {len(values)}")
    mean = sum(values) / len(values)
    return mean, math.sqrt(variance(values) / len(values))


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


def probit_fit(offsets, ones, counts, iterations=100):
    """Fit P(1) = Phi(a + b x) by maximum likelihood, with Newton steps on a and b."""
    a, b, _ = probit_fit_covariance(offsets, ones, counts, iterations)
    return a, b


def probit_fit_covariance(offsets, ones, counts, iterations=100):
    """Fit as probit_fit and also return the covariance of a and b, the inverse Fisher information."""
    import numpy as np

    x = np.asarray(offsets, float)
    k = np.asarray(ones, float)
    n = np.asarray(counts, float)
    if x.size < 3 or np.any(n <= 0) or np.any(k < 0) or np.any(k > n):
        raise CurveError("a probit fit needs at least three points with 0 <= ones <= count")
    a = 0.0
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
        try:
            step = np.linalg.solve(information, design.T @ score)
        except np.linalg.LinAlgError:
            raise CurveError("the probit fit has no finite slope, the curve jumps between two steps") from None
        a, b = a + step[0], b + step[1]
        if np.all(np.abs(step) < 1e-10 * (1 + np.abs([a, b]))):
            break
    else:
        raise CurveError("the probit fit did not converge")

    # the last step was below 1e-10, so its information stands for the solution's
    return float(a), float(b), np.linalg.inv(information).tolist()


def probit_crossing(offsets, ones, counts, favoured, sign, level=LEVEL):
    """Return the offset magnitude where the fitted favoured probability reaches `level`."""
    found = probit_crossing_error(offsets, ones, counts, favoured, sign, level)
    return None if found is None else found[0]


def probit_crossing_error(offsets, ones, counts, favoured, sign, level=LEVEL):
    """Return the probit crossing and its one-sigma error from the fit's covariance, or None."""
    a, b, covariance = probit_fit_covariance(offsets, ones, counts)
    target = NormalDist().inv_cdf(level) if favoured == 1 else -NormalDist().inv_cdf(level)
    offset = (target - a) / b
    if offset * sign <= 0:
        return None
    # first-order propagation through x = (target - a) / b
    gradient = (-1 / b, -offset / b)
    variance = sum(gradient[row] * covariance[row][column] * gradient[column]
                   for row in range(2) for column in range(2))
    return abs(offset), math.sqrt(variance)


def favoured_values(pair):
    """Return the value favoured at positive and at negative offset."""
    # a weaker PU1 leaves Q low, a weaker PD1 leaves Q high
    return (0, 1) if pair == "pmos" else (1, 0)


# groups of runs

def window_tasks(corner):
    """Power-ups of the nominal cell at zero offset, run to full supply, that find where it decides."""
    return [Task("window", corner, step=powerup.STEP, stop=powerup.RAMP, chunk=chunk)
            for chunk in range(WINDOW_POWER_UPS // CHUNK)]


def window(decided, end_vdda, margin=END_MARGIN):
    """Return the least and greatest decision VDDA, the end voltage's margin above the greatest, and whether it holds.

    A decision VDDA of 1e3 or more marks a power-up that never resolved.
    """
    if not decided:
        raise CurveError("no decision voltages")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in decided):
        raise CurveError(f"a decision voltage is not a positive finite number: {decided!r}")
    low, high = min(decided), max(decided)
    return low, high, end_vdda - high, end_vdda - high >= margin - 1e-9


def probe_vdda(low, high):
    """Place the probe in the middle of the decision window, on a 10 mV grid."""
    return round((low + high) / 2, 2)


def nt_tasks(corner, probe):
    return [Task("nt", corner, step=step, probe=probe, chunk=chunk) for step in NT_CANDIDATES
            for chunk in range(NT_POWER_UPS // CHUNK)]


def choose_nt(results, corner, candidates=NT_CANDIDATES):
    """Take the largest NT whose halving, and whose distance from the finest NT, hold the probe variance.

    Both ratios must lie within NT_TOLERANCE of 1. The second keeps a slow
    drift, under the tolerance at each halving, from adding up.
    """
    rows = []
    for step in candidates:
        pooled = merged(results, group="nt", corner=corner, step=step)
        rows.append((step, variance(pooled["probes"]), len(pooled["probes"]), pooled))
    finest_variance, finest_count = rows[-1][1], rows[-1][2]
    lines = []
    for (step, spread, count, _), (half, half_spread, half_count, _) in zip(rows, rows[1:]):
        ratio = half_spread / spread
        error = ratio * math.sqrt(2 / (count - 1) + 2 / (half_count - 1))
        finest = spread / finest_variance
        held = abs(ratio - 1) <= NT_TOLERANCE and abs(finest - 1) <= NT_TOLERANCE
        lines.append((step, half, ratio, error, held, finest))
    chosen = next((step for step, _, _, _, held, _ in lines if held), None)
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
    parser.add_argument("--only", default="nt,ntss,sources,delay,tolerance,floor,offset,paper",
                        help="comma-separated parts to run after the decision window, which always runs")
    options = parser.parse_args(argv)
    work = Path(options.work)
    parts = set(options.only.split(","))
    summary = {}
    step = powerup.STEP
    tables = {name: powerup.table(name) for name in spice.corners()}

    # where the nominal cell decides at each corner, against the end voltage of its table
    results = run_tasks([task for corner in ("tt", "ss", "ff") for task in window_tasks(corner)], options.jobs, work,
                        "window")
    probes = {}
    short = []
    for corner in ("tt", "ss", "ff"):
        pooled = merged(results, group="window", corner=corner)
        low, high, margin, held = window(pooled["decided"], tables[corner].end_vdda)
        probes[corner] = probe_vdda(low, high)
        summary[f"window_{corner}"] = {"count": len(pooled["decided"]), "low": low, "high": high,
                                       "end": tables[corner].end_vdda, "margin": margin, "held": held,
                                       "probe": probes[corner], "p1": sum(pooled["bits"]) / len(pooled["bits"])}
        print(f"cell_study: {corner}: {len(pooled['decided'])} power-ups decided from {low:.3f} to {high:.3f} V, "
              f"end {tables[corner].end_vdda:g} V with {margin:.3f} V above the last, "
              f"{'held' if held else 'NOT HELD'}; probe at {probes[corner]:g} V", flush=True)
        if not held:
            short.append(corner)
    if short:
        print(f"cell_study: the end voltage of {', '.join(short)} lies less than {END_MARGIN:g} V above a decision; "
              "raise it in studies/noise_sizing.py", file=sys.stderr)
        (work / "summary.json").write_text(json.dumps(summary, indent=1))
        return 1

    # the reference step against the finest, with the probe where the cells decide
    if "nt" in parts:
        results = run_tasks([task for corner in ("ff", "tt", "ss") for task in nt_tasks(corner, probes[corner])],
                            options.jobs, work, "NT")
        for corner in ("tt", "ss", "ff"):
            chosen, rows, lines = choose_nt(results, corner)
            summary[f"nt_{corner}"] = {
                "probe": probes[corner],
                "chosen_s": chosen,
                "variance": [(candidate, var, count) for candidate, var, count, _ in rows],
                "halving": lines,
                "cpu_per_power_up_s": [(candidate, pooled["cpu_s"] / count) for candidate, _, count, pooled in rows],
                "points_per_power_up": [(candidate, sum(pooled["points"]) / count)
                                        for candidate, _, count, pooled in rows],
                "resolved_at_probe": [(candidate, sum(1 for value in pooled["decided"] if value <= probes[corner])
                                       / count) for candidate, _, count, pooled in rows],
                "decided": [(candidate, *mean_error(pooled["decided"])) for candidate, _, _, pooled in rows],
            }
            for large, small, ratio, error, held, _ in lines:
                print(f"cell_study: NT at {corner}, probe {probes[corner]:g} V: var({small * 1e9:g} ns) / "
                      f"var({large * 1e9:g} ns) = {ratio:.3f} +- {error:.3f}, {'held' if held else 'NOT HELD'}",
                      flush=True)

    # NT at ss with noise from 0 V, where the spread builds before the cell decides
    if "ntss" in parts:
        tasks = [Task("ntss", "ss", step=candidate, chunk=chunk) for candidate in NTSS_CANDIDATES
                 for chunk in range(800 // CHUNK)]
        results = run_tasks(tasks, options.jobs, work, "NT at ss")
        rows = [(candidate, variance(merged(results, group="ntss", step=candidate)["probes"]))
                for candidate in NTSS_CANDIDATES]
        summary["ntss"] = rows
        for (large, large_variance), (small, small_variance) in zip(rows, rows[1:]):
            print(f"cell_study: NT at ss from 0 V: var({small * 1e9:g} ns) / var({large * 1e9:g} ns) = "
                  f"{small_variance / large_variance:.3f}", flush=True)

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

    # noise from 0 V against a later start, at ss where the cell decides earliest
    if "delay" in parts:
        tasks = [Task("delay", "ss", step=step, noise_from=start, chunk=chunk)
                 for start in (0.0, LATE_START) for chunk in range(400 // CHUNK)]
        results = run_tasks(tasks, options.jobs, work, "delay")
        for start in (0.0, LATE_START):
            pooled = merged(results, group="delay", noise_from=start)
            summary[f"delay_{start:g}"] = {"probe_variance": variance(pooled["probes"]), "count": len(pooled["probes"]),
                                           "p1": sum(pooled["bits"]) / len(pooled["bits"])}

    # noise from 0 V with the kit's densities, and with the table raised to shot noise
    if "floor" in parts:
        tasks = [Task("floor", corner, step=step, variant=variant, noise_from=0.0, chunk=chunk)
                 for corner in ("ff", "tt") for variant in ("kit", "scaled") for chunk in range(800 // CHUNK)]
        results = run_tasks(tasks, options.jobs, work, "floor")
        for corner in ("ff", "tt"):
            summary[f"raise_{corner}"] = [(point.vdda, point.density / point.kit) for point in tables[corner].points
                                          if any(abs(point.vdda - vdda) < 1e-6 for vdda in RAISE_AT)]
            for variant in ("kit", "scaled"):
                pooled = merged(results, group="floor", corner=corner, variant=variant)
                summary[f"floor_{corner}_{variant}"] = {
                    "probe_variance": variance(pooled["probes"]), "count": len(pooled["probes"]),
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
                grids[(corner, pair)] = [offset for offset in offset_grid(spread / gain)
                                         if abs(offset) <= REACH[pair] + 1e-12]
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
                "probit_positive": probit_crossing_error(offsets, ones, counts, positive, 1),
                "probit_negative": probit_crossing_error(offsets, ones, counts, negative, -1),
                "probit_width": 1 / abs(b), "probit_centre": -a / b,
            }
            print(f"cell_study: {corner} {pair}: P({positive}) reaches {LEVEL} at +{describe(up)}, "
                  f"P({negative}) at -{describe(down)}; probit +{describe(summary[f'crossing_{corner}_{pair}']['probit_positive'])}, "
                  f"-{describe(summary[f'crossing_{corner}_{pair}']['probit_negative'])}, width {1e3 / abs(b):.3f} mV",
                  flush=True)
        plot(curves, PLOT)

    # the paper's setting: a constant source and a fast ramp, PMOS pair at tt
    if "paper" in parts:
        tasks = []
        for offset in PAPER_OFFSETS:
            tasks += [Task("paper", "tt", "pmos", offset, step=step, variant="constant", noise_from=0.0, chunk=chunk)
                      for chunk in range(STEP_POWER_UPS // CHUNK)]
            tasks += [Task("paper", "tt", "pmos", offset, step=FAST_STEP, ramp=FAST_RAMP, stop=FAST_RAMP + FAST_HOLD,
                           noise_from=0.0, chunk=chunk) for chunk in range(STEP_POWER_UPS // CHUNK)]
        for factor in PAPER_FACTORS:
            tasks += [Task("paper", "tt", "pmos", offset, step=step, variant=f"times{factor:g}", noise_from=0.0,
                           chunk=chunk) for offset in PAPER_OFFSETS for chunk in range(STEP_POWER_UPS // CHUNK)]
        results = run_tasks(tasks, options.jobs, work, "paper")
        settings = [("constant", powerup.RAMP), ("scaled", FAST_RAMP)]
        settings += [(f"times{factor:g}", powerup.RAMP) for factor in PAPER_FACTORS]
        for variant, ramp in settings:
            points = []
            for offset in PAPER_OFFSETS:
                pooled = merged(results, group="paper", variant=variant, ramp=ramp, offset=offset)
                points.append((offset, sum(pooled["bits"]), len(pooled["bits"])))
            offsets, ones, counts = zip(*points)
            try:
                fitted = probit_crossing_error(offsets, ones, counts, 0, 1)
            except CurveError as error:
                # a curve that jumps from one step to the next has no finite probit slope
                fitted = str(error)
            summary[f"paper_{variant}_{ramp:g}"] = {"points": points, "positive": crossing(offsets, ones, counts, 0, 1),
                                                    "probit": fitted, "label": paper_label(variant, ramp)}

    (work / "summary.json").write_text(json.dumps(summary, indent=1))
    (work / "report.rst").write_text(report(summary))
    print(f"cell_study: wrote {work / 'summary.json'} and {work / 'report.rst'}")
    return 0


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def report(summary):
    """Write the study's tables in reStructuredText."""
    parts = []
    rows = []
    for corner in ("tt", "ss", "ff"):
        found = summary.get(f"window_{corner}")
        if found:
            rows.append([corner, found["count"], f"{found['p1']:.3f}", f"{found['low']:.3f}", f"{found['high']:.3f}",
                         f"{found['end']:g}", f"{found['margin']:.3f}", "held" if found["held"] else "not held",
                         f"{found['probe']:g}"])
    if rows:
        parts.append("Where the nominal cell decides, zero offset, VDDA at which Q and QB first lie 80 % of VDDA "
                     "apart\n\n" + rst_table(
                         ["corner", "power-ups", "P(1)", "least (V)", "greatest (V)", "end voltage (V)",
                          "margin (V)", f"margin at least {END_MARGIN:g} V", "probe (V)"], rows))
    rows = []
    for corner in ("tt", "ss", "ff"):
        found = summary.get(f"nt_{corner}")
        if not found:
            continue
        halving = {step: (ratio, error) for step, _, ratio, error, _, _ in found["halving"]}
        cpu = dict(found["cpu_per_power_up_s"])
        points = dict(found["points_per_power_up"])
        resolved = dict(found["resolved_at_probe"])
        decided = {step: (mean, error) for step, mean, error in found["decided"]}
        for step, var, count in found["variance"]:
            error = var * math.sqrt(2 / (count - 1))
            ratio = halving.get(step)
            rows.append([corner, f"{found['probe']:g}", f"{step * 1e9:g}", count,
                         f"{var:.4f} +- {error:.4f}", f"{resolved[step]:.3f}",
                         f"{ratio[0]:.3f} +- {ratio[1]:.3f}" if ratio else "",
                         f"{decided[step][0]:.4f} +- {decided[step][1]:.4f}", f"{points[step]:.0f}",
                         f"{cpu[step]:.2f}"])
    if rows:
        parts.append("Reference step against the finest, variance of V(Q) - V(QB) at the probe, noise from 0 V\n\n"
                     + rst_table(["corner", "probe (V)", "NT (ns)", "power-ups", "variance (V2)",
                                  "resolved by the probe", "var(finest) / var(NT)", "mean decision VDDA (V)",
                                  "time points", "CPU-s"], rows))
    if "ntss" in summary:
        rows = [[f"{step * 1e9:g}", f"{spread * 1e6:.2f}"] for step, spread in summary["ntss"]]
        parts.append("NT at ss with noise from 0 V, variance at VDDA = 0.25 V\n\n" + rst_table(
            ["NT (ns)", "variance (mV2)"], rows))
    rows = []
    for kind in noise.KINDS:
        found = summary.get(f"source_{kind}")
        if found:
            rows.append([kind, found["count"], f"{found['p1']:.3f}", f"{found['probe_variance'] * 1e6:.2f}",
                         f"{found['points_per_power_up']:.0f}", f"{found['cpu_per_power_up_s']:.2f}"])
    if rows:
        parts.append("Sources at tt\n\n" + rst_table(
            ["source", "power-ups", "P(1)", "variance (mV2)", "time points", "CPU-s"], rows))
    rows = [[f"{key.split('_', 1)[1]} V at ss", found["count"], f"{found['p1']:.3f}",
             f"{found['probe_variance'] * 1e6:.2f}"] for key, found in summary.items() if key.startswith("delay_")]
    for key, found in summary.items():
        if key.startswith("floor_"):
            _, corner, variant = key.split("_")
            label = "kit's densities" if variant == "kit" else "table raised to 2 q (I_PD + I_PU)"
            rows.append([f"0 V at {corner}, {label}", found["count"], f"{found['p1']:.3f}",
                         f"{found['probe_variance'] * 1e6:.2f}"])
    raises = [(key.split("_")[1], found) for key, found in summary.items() if key.startswith("raise_")]
    if raises:
        supplies = sorted({vdda for _, found in raises for vdda, _ in found})
        table_rows = []
        for corner, found in raises:
            factors = dict(found)
            table_rows.append([corner] + [f"{factors[vdda]:.3g}" if vdda in factors else "" for vdda in supplies])
        parts.append("Factor by which 2 q (I_PD + I_PU) raises the kit's table\n\n" + rst_table(
            ["corner"] + [f"{vdda:g} V" for vdda in supplies], table_rows))
    if "tolerance" in summary:
        found = summary["tolerance"]
        rows.append([f"{NOISE_FROM:g} V at tt, {found['options']}", found["count"], f"{found['p1']:.3f}",
                     f"{found['probe_variance'] * 1e6:.2f}"])
    if rows:
        parts.append("Noise start and solver tolerances\n\n" + rst_table(
            ["noise from VDDA", "power-ups", "P(1)", "variance (mV2)"], rows))
    rows = []
    for corner in ("tt", "ss", "ff"):
        for pair in powerup.PAIRS:
            found = summary.get(f"crossing_{corner}_{pair}")
            if not found:
                continue
            positive, negative = favoured_values(pair)
            probit = [found["probit_positive"], found["probit_negative"]]
            rows.append([corner, pair, f"P({positive}) at +{describe(found['positive'])}",
                         describe(probit[0]),
                         f"P({negative}) at -{describe(found['negative'])}",
                         describe(probit[1]),
                         f"{summary[f'noise_offset_{corner}_{pair}'] * 1e3:.2f} mV",
                         f"{found['probit_width'] * 1e3:.2f} mV"])
    if rows:
        parts.append(f"Offsets at which the favoured value reaches {LEVEL}\n\n" + rst_table(
            ["corner", "pair", "interpolated", "probit", "interpolated", "probit", "noise offset from the probe",
             "probit width"], rows))
    rows = []
    for key, found in summary.items():
        if key.startswith("paper_"):
            shares = [f"{(count - one) / count:.3f}" for _, one, count in found["points"]]
            fitted = found.get("probit")
            reach = max(abs(offset) for offset, _, _ in found["points"])
            if isinstance(fitted, str):
                fitted = f"no fit, {fitted}"
            elif fitted is not None and fitted[0] > reach:
                fitted = f"{describe(fitted)}, extrapolated past {reach * 1e3:g} mV"
            else:
                fitted = describe(fitted)
            rows.append([found.get("label", key[len("paper_"):])] + shares + [describe(found["positive"]), fitted])
    if rows:
        parts.append("Paper settings, PMOS pair at tt, P(0)\n\n" + rst_table(
            ["setting"] + [f"{offset * 1e3:g} mV" for offset in PAPER_OFFSETS] + ["P(0) reaches 0.9, interpolated",
                                                                                  "probit"], rows))
    return "\n".join(parts)


def paper_label(variant, ramp):
    ramp_text = f"{ramp * 1e6:g} us ramp" if ramp >= 1e-6 else f"{ramp * 1e9:g} ns ramp"
    if variant == "constant":
        return f"constant source at the full-supply density, {ramp_text}"
    if variant.startswith("times"):
        return f"the kit's table times {variant[len('times'):]}, {ramp_text}"
    return f"the kit's table, {ramp_text}"


def describe(found):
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
            axis.set_xscale("symlog", linthresh=1.0 if pair == "pmos" else 10.0)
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
