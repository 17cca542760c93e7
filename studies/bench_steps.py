#!/usr/bin/env python3
"""Choose the noise step NT and the solver's largest step tmax of the fingerprint bench at each corner.

The step test and the flip test of the architecture (Power-up and noise model)
run on the fingerprint bench itself, 20 mismatch seeds of two chips each.
Every run is one bench call in its own folder under build/steps, from its own
copy of the corner's table with the candidate's NT and tmax; a folder that
already holds its figures is not run again. The report goes to
studies/steps/report.md.

    python3 studies/bench_steps.py --jobs 8          # run what is missing, then write the report
    python3 studies/bench_steps.py --no-run          # write the report from the runs there are
"""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel import spice  # noqa: E402
from kutsel.fingerprint import noise, steps  # noqa: E402

BENCH = ROOT / "benches" / "fingerprint.py"
NETLIST = ROOT / "build" / "extracted" / "puf8x8.spice"
TABLES = ROOT / "studies" / "noise"
WORK = ROOT / "build" / "steps"
REPORT = ROOT / "studies" / "steps" / "report.md"
CORNERS = ("tt", "ss", "ff")
SEEDS = tuple(range(1, 21))
NS = 1e-9
# the reference: NT = 4 ns with ngspice's own step
REFERENCE = (4 * NS, None)
# at each corner and candidate NT, the tmax tried from the largest down; each is held against its half, and
# the first that holds is taken. NT 8 ns is not in the plan, nor 16 ns at tt and ss: a power-up takes at least
# 4.4 time points for each noise step, more there than the coarser candidates take at their chosen tmax
CHAINS = {
    "tt": {128 * NS: (128 * NS, 64 * NS, 32 * NS, 16 * NS), 64 * NS: (64 * NS, 32 * NS, 16 * NS)},
    "ss": {128 * NS: (128 * NS, 64 * NS), 64 * NS: (64 * NS, 32 * NS)},
    "ff": {32 * NS: (32 * NS, 16 * NS, 8 * NS, 4 * NS, 2 * NS),
           64 * NS: (64 * NS, 32 * NS, 16 * NS, 8 * NS, 4 * NS, 2 * NS),
           16 * NS: (16 * NS, 8 * NS, 4 * NS)},
}
# the reference itself against tmax 2 ns
REFERENCE_CHAINS = {"ff": (None, 2 * NS)}


class StudyError(RuntimeError):
    pass


def ns(value):
    return f"{value / NS:g}"


def label(nt, tmax):
    return f"nt{ns(nt)}ns_" + ("auto" if tmax is None else f"t{ns(tmax)}ns")


def describe(nt, tmax):
    return f"NT {ns(nt)} ns, " + ("ngspice's own step" if tmax is None else f"tmax {ns(tmax)} ns")


def table_path(corner, nt, tmax, work=WORK):
    return work / "tables" / f"{corner}_{label(nt, tmax)}.tsv"


def write_table(corner, nt, tmax, work=WORK, tables=TABLES):
    """Copy the corner's table with this NT and tmax; every other line stays. A copy made before is kept,
    so that the runs made from it stay valid while the corner's own table changes."""
    path = table_path(corner, nt, tmax, work)
    if path.is_file():
        return path
    table = noise.read_table(tables / f"{corner}.tsv")
    path.parent.mkdir(parents=True, exist_ok=True)
    noise.write_table(replace(table, step=nt, tmax=tmax), path,
                      "studies/noise_sizing.py, with NT and tmax set by studies/bench_steps.py")
    return path


def folder(corner, nt, tmax, power_ups, seed, work=WORK):
    return work / corner / label(nt, tmax) / f"p{power_ups}" / f"seed_{seed}"


def command(corner, nt, tmax, power_ups, seed, work=WORK):
    return [sys.executable, str(BENCH), "--corner", corner, "--seed", str(seed), "--mismatch",
            "--power-ups", str(power_ups), "--table", str(table_path(corner, nt, tmax, work)),
            "--netlist", str(NETLIST), "-o", str(folder(corner, nt, tmax, power_ups, seed, work))]


def run_one(corner, nt, tmax, power_ups, seed, work=WORK):
    """Run the bench once; figures.txt is written only when the bench ends well, error.txt holds its message."""
    where = folder(corner, nt, tmax, power_ups, seed, work)
    if (where / "figures.txt").is_file():
        return
    where.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command(corner, nt, tmax, power_ups, seed, work), capture_output=True, text=True)
    (where / "error.txt").write_text(done.stderr)
    if done.returncode == 0:
        (where / "figures.txt").write_text(done.stdout)


# a pair of a chain is first run on these seeds, and on all 20 only where it still holds there
FIRST_SEEDS = SEEDS[:4]


def run_all(jobs, workers, work=WORK):
    """Run bench jobs (corner, NT, tmax, power-ups, seed) side by side, one thread each."""
    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(lambda job: run_one(*job, work=work), jobs))


def run_chain(corner, nt, values, workers, work=WORK):
    """Run a chain pair by pair: each pair on the first seeds, then on all 20 where it still holds."""
    for tmax, half in zip(values, values[1:]):
        pair = [(corner, nt, value, step_power_ups(nt, value)) for value in (tmax, half)]
        run_all([(*run, seed) for run in pair for seed in FIRST_SEEDS], workers, work)
        first = steps.step_test(step_outcomes(corner, nt, tmax, work, FIRST_SEEDS),
                                step_outcomes(corner, nt, half, work, FIRST_SEEDS))
        if not first.holds:
            continue
        run_all([(*run, seed) for run in pair for seed in SEEDS], workers, work)
        verdict, _ = step_pair(corner, nt, tmax, half, work)
        if verdict.holds:
            return tmax
    return None


def run_study(corners, workers, work=WORK):
    """Run the references, the chains and the six-power-up run of each candidate at its chosen tmax."""
    run_all([(corner, *REFERENCE, steps.FLIP_POWER_UPS, seed) for corner in corners for seed in SEEDS], workers, work)
    for corner in corners:
        for nt, values in CHAINS[corner].items():
            chosen = run_chain(corner, nt, values, workers, work)
            if chosen is not None:
                run_all([(corner, nt, chosen, steps.FLIP_POWER_UPS, seed) for seed in SEEDS], workers, work)
        if corner in REFERENCE_CHAINS:
            run_chain(corner, REFERENCE[0], REFERENCE_CHAINS[corner], workers, work)


def outcomes(corner, nt, tmax, power_ups, work=WORK, seeds=SEEDS):
    folders = {seed: folder(corner, nt, tmax, power_ups, seed, work) for seed in seeds}
    return steps.read_run(folders, power_ups)


def step_power_ups(nt, tmax, corner=None, seed=None, work=WORK):
    """The run whose first two power-ups a step test reads: the pair's two-power-up run, or where that was not
    made (the reference, or a pair run at once with six), its six-power-up run, whose first two power-ups repeat
    the two-power-up run bit for bit (see `repeats`)."""
    if (nt, tmax) == REFERENCE:
        return steps.FLIP_POWER_UPS
    if corner is not None and not folder(corner, nt, tmax, steps.STEP_POWER_UPS, seed, work).is_dir() \
            and folder(corner, nt, tmax, steps.FLIP_POWER_UPS, seed, work).is_dir():
        return steps.FLIP_POWER_UPS
    return steps.STEP_POWER_UPS


def step_outcomes(corner, nt, tmax, work=WORK, seeds=SEEDS):
    run = {}
    for seed in seeds:
        power_ups = step_power_ups(nt, tmax, corner, seed, work)
        run.update(steps.read_run({seed: folder(corner, nt, tmax, power_ups, seed, work)}, power_ups))
    return run


def step_pair(corner, nt, tmax, half, work=WORK):
    """Hold a pair against its half over the seeds that were run on both sides.

    A seed whose folder is missing on either side was not run. A pair whose
    count of differing bits already passes the limit on fewer seeds fails, since
    the count can only grow with more seeds; a pair that holds is decided only on
    all 20. Returns the verdict and the number of seeds it was judged on.
    """
    ran = [seed for seed in SEEDS
           if folder(corner, nt, tmax, step_power_ups(nt, tmax, corner, seed, work), seed, work).is_dir()
           and folder(corner, nt, half, step_power_ups(nt, half, corner, seed, work), seed, work).is_dir()]
    if not ran:
        raise StudyError(f"{corner}: {describe(nt, tmax)} and tmax {ns(half)} ns share no seed that was run")
    verdict = steps.step_test(step_outcomes(corner, nt, tmax, work, ran), step_outcomes(corner, nt, half, work, ran))
    if len(ran) < len(SEEDS) and verdict.holds:
        raise StudyError(f"{corner}: {describe(nt, tmax)} against tmax {ns(half)} ns holds on {len(ran)} seeds, "
                         f"and a pass needs all {len(SEEDS)}")
    return verdict, len(ran)


def costs(corner, nt, tmax, power_ups, work=WORK):
    """Mean time points per power-up and mean ngspice CPU seconds per run, over the runs that ended well."""
    points, cpu = [], []
    for seed in SEEDS:
        path = folder(corner, nt, tmax, power_ups, seed, work) / "figures.txt"
        if not path.is_file():
            continue
        found = spice.figures(path.read_text())
        counts = [found.get(f"time_points_{index}", [None])[0] for index in range(1, power_ups + 1)]
        if any(value is None for value in counts) or "ngspice_cpu_s" not in found:
            raise StudyError(f"{path} lacks time points or ngspice_cpu_s")
        points.append(sum(counts) / len(counts))
        cpu.append(found["ngspice_cpu_s"][0])
    if not points:
        return None
    return {"points": sum(points) / len(points), "cpu": sum(cpu) / len(cpu), "cpu_low": min(cpu),
            "cpu_high": max(cpu), "runs": len(points)}


def chain(corner, nt, values, work=WORK):
    """Hold each tmax of a chain against the next; return the rows and the first tmax that holds, or None."""
    rows = []
    chosen = None
    for tmax, half in zip(values, values[1:]):
        verdict, count = step_pair(corner, nt, tmax, half, work)
        rows.append((tmax, half, verdict, count))
        if verdict.holds:
            chosen = tmax
            break
    return rows, chosen


def seed_table(run):
    return {seed: outcome if isinstance(outcome, steps.Failed) else steps.seed_figures(outcome, seed)
            for seed, outcome in run.items()}


def repeats(corner, nt, tmax, work=WORK):
    """Bits in which the first two power-ups of a six-power-up run differ from the two-power-up run of the same
    seed, over the seeds that have both; returns the counts, the bits compared and the number of seeds."""
    both = [seed for seed in SEEDS if folder(corner, nt, tmax, steps.FLIP_POWER_UPS, seed, work).is_dir()
            and folder(corner, nt, tmax, steps.STEP_POWER_UPS, seed, work).is_dir()]
    if not both:
        return None
    six = outcomes(corner, nt, tmax, steps.FLIP_POWER_UPS, work, both)
    two = outcomes(corner, nt, tmax, steps.STEP_POWER_UPS, work, both)
    verdict = steps.step_test(six, two, limit=0)
    if any(isinstance(outcome, steps.Failed) for run in (six, two) for outcome in run.values()):
        raise StudyError(f"{corner} {describe(nt, tmax)}: a run failed: {'; '.join(verdict.reasons)}")
    return verdict.details["differ"], verdict.details["bits"], len(both)


def corner_report(corner, work=WORK):
    """Return the report lines of one corner and its chosen pair."""
    lines = [f"## {corner}", ""]
    lines += ["Step test, two power-ups of 20 seeds (2560 bits each):", "",
              "| NT | tmax | against | bits that differ, power-up 1 / 2 | holds |", "|---|---|---|---|---|"]
    chosen = {}
    chains = dict(CHAINS[corner])
    for nt, values in chains.items():
        rows, pick = chain(corner, nt, values, work)
        for tmax, half, verdict, count in rows:
            differ = verdict.details["differ"]
            seeds = "" if count == len(SEEDS) else f" ({count} seeds, which already exceed the limit)"
            lines.append(f"| {ns(nt)} ns | {ns(tmax)} ns | {ns(half)} ns | {differ[0]} / {differ[1]} of "
                         f"{verdict.details['bits']}{seeds} | "
                         f"{'yes' if verdict.holds else 'no: ' + '; '.join(verdict.reasons)} |")
        if pick is None:
            lines.append(f"| {ns(nt)} ns | none | | | no tmax of the chain holds |")
        else:
            chosen[nt] = pick
    if corner in REFERENCE_CHAINS:
        values = REFERENCE_CHAINS[corner]
        verdict, count = step_pair(corner, REFERENCE[0], values[0], values[1], work)
        differ = verdict.details["differ"]
        lines.append(f"| {ns(REFERENCE[0])} ns (reference) | ngspice's own | {ns(values[1])} ns | "
                     f"{differ[0]} / {differ[1]} of {verdict.details['bits']} | "
                     f"{'yes' if verdict.holds else 'no: ' + '; '.join(verdict.reasons)} |")
    lines += ["", "Flip test, six power-ups of the same 20 seeds against the reference "
              f"(paired bootstrap, seed {steps.BOOTSTRAP_SEED}, {steps.BOOTSTRAP_COUNT} draws):", "",
              "| pair | flips | ratio | 95 % interval | mean hw % | mean hd_inter % | time points a power-up | "
              "CPU-s a run of six power-ups (least to most) | holds |",
              "|---|---|---|---|---|---|---|---|---|"]
    reference = seed_table(outcomes(corner, *REFERENCE, steps.FLIP_POWER_UPS, work))
    ref_cost = costs(corner, *REFERENCE, steps.FLIP_POWER_UPS, work)
    failed = [seed for seed, entry in reference.items() if isinstance(entry, steps.Failed)]
    if failed or ref_cost is None:
        raise StudyError(f"{corner}: the reference failed at seeds {failed}")
    ref_flips = sum(entry.flips for entry in reference.values())
    ref_hw = sum(entry.hw for entry in reference.values()) / len(reference)
    ref_inter = sum(entry.hd_inter for entry in reference.values()) / len(reference)
    lines.append(f"| reference, {describe(*REFERENCE)} | {ref_flips} | | | {ref_hw:.3f} | {ref_inter:.3f} | "
                 f"{ref_cost['points']:.0f} | {ref_cost['cpu']:.0f} ({ref_cost['cpu_low']:.0f} to "
                 f"{ref_cost['cpu_high']:.0f}) | |")
    best = None
    for nt, tmax in list(chosen.items()):
        if not any(folder(corner, nt, tmax, steps.FLIP_POWER_UPS, seed, work).is_dir() for seed in SEEDS):
            lines.append(f"| {describe(nt, tmax)} | | | | | | | | its six-power-up runs were not made |")
            del chosen[nt]
            continue
        candidate = seed_table(outcomes(corner, nt, tmax, steps.FLIP_POWER_UPS, work))
        verdict = steps.flip_test(candidate, reference)
        cost = costs(corner, nt, tmax, steps.FLIP_POWER_UPS, work)
        details = verdict.details
        interval = details.get("interval")
        ratio = details.get("ratio")
        text = "yes" if verdict.holds else "no: " + "; ".join(verdict.reasons)
        hw = details.get("hw", (math.nan,))[0]
        inter = details.get("hd_inter", (math.nan,))[0]
        lines.append(f"| {describe(nt, tmax)} | {details.get('flips', '')} | "
                     f"{'' if ratio is None else f'{ratio:.3f}'} | "
                     f"{'' if interval is None else f'{interval[0]:.3f} to {interval[1]:.3f}'} | {hw:.3f} | "
                     f"{inter:.3f} | {cost['points']:.0f} | {cost['cpu']:.0f} ({cost['cpu_low']:.0f} to "
                     f"{cost['cpu_high']:.0f}) | {text} |")
        if verdict.holds and (best is None or cost["points"] < best[2]):
            best = (nt, tmax, cost["points"])
    lines.append("")
    for nt, tmax in chosen.items():
        found = repeats(corner, nt, tmax, work)
        if found is not None:
            differ, bits, count = found
            lines.append(f"The first two power-ups of the six-power-up runs at {describe(nt, tmax)} differ from its "
                         f"two-power-up runs of the same {count} seeds in {differ[0]} and {differ[1]} of {bits} bits.")
    lines.append("")
    if best is None:
        lines.append(f"No candidate holds at {corner}.")
    else:
        lines.append(f"Chosen at {corner}: {describe(best[0], best[1])}, {best[2]:.0f} time points a power-up "
                     f"against the reference's {ref_cost['points']:.0f}.")
    lines.append("")
    return lines, best


def cost_runs(corners, seed, work=WORK, tables=TABLES):
    """Run one two-power-up sample of each corner's own table beside its reference of the same seed, all at once.

    Returns rows of corner, pair, time points a power-up and CPU seconds of
    both, from folders under build/steps/cost. A folder that holds its figures
    is read and not run again; remove build/steps/cost to time them afresh.
    """
    cost = work / "cost"
    jobs = []
    for corner in corners:
        table = noise.read_table(tables / f"{corner}.tsv")
        for nt, tmax in ((table.step, table.tmax), REFERENCE):
            write_table(corner, nt, tmax, cost, tables)
            jobs.append((corner, nt, tmax))

    def one(job):
        corner, nt, tmax = job
        where = folder(corner, nt, tmax, steps.STEP_POWER_UPS, seed, cost)
        run_one(corner, nt, tmax, steps.STEP_POWER_UPS, seed, cost)
        if not (where / "figures.txt").is_file():
            raise StudyError(f"{corner} {label(nt, tmax)} seed {seed}: {(where / 'error.txt').read_text().strip()}")
        found = spice.figures((where / "figures.txt").read_text())
        points = [found[f"time_points_{index}"][0] for index in range(1, steps.STEP_POWER_UPS + 1)]
        return sum(points) / len(points), found["ngspice_cpu_s"][0]

    with ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(one, jobs))
    rows = []
    for index in range(0, len(jobs), 2):
        corner, nt, tmax = jobs[index]
        rows.append((corner, nt, tmax, results[index], results[index + 1]))
    return rows


def cost_lines(rows, seed):
    lines = [f"One sample (seed {seed}, two chips, two power-ups) of each corner's table beside the reference of the "
             f"same seed, the {2 * len(rows)} runs side by side:", "",
             "| corner | pair | time points a power-up | ngspice_cpu_s | reference time points | reference CPU-s | "
             "CPU ratio |", "|---|---|---|---|---|---|---|"]
    for corner, nt, tmax, (points, cpu), (ref_points, ref_cpu) in rows:
        lines.append(f"| {corner} | {describe(nt, tmax)} | {points:.0f} | {cpu:.1f} | {ref_points:.0f} | "
                     f"{ref_cpu:.1f} | {cpu / ref_cpu:.3f} |")
    mean = sum(row[3][1] for row in rows) / len(rows)
    ref_mean = sum(row[4][1] for row in rows) / len(rows)
    lines += ["", f"Mean over the corners: {mean:.1f} CPU-s against the reference's {ref_mean:.1f}, a ratio of "
              f"{mean / ref_mean:.3f}.", ""]
    return lines


def report(corners=CORNERS, work=WORK):
    lines = ["# Noise step and solver step of the fingerprint bench", "",
             "Written by studies/bench_steps.py from the bench runs under build/steps. The tests are those of the "
             "architecture (Power-up and noise model); kutsel/fingerprint/steps.py holds them. A run is one call "
             "of benches/fingerprint.py with --mismatch and seed 1 to 20, two chips of puf8x8, from a copy of the "
             "corner's table that differs only in NT and tmax.", ""]
    chosen = {}
    for corner in corners:
        part, best = corner_report(corner, work)
        lines += part
        chosen[corner] = best
    return "\n".join(lines) + "\n", chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="bench runs side by side, one thread each")
    parser.add_argument("--no-run", action="store_true", help="only write the report from the runs there are")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--cost-seed", type=int,
                        help="also run one sample of each corner's own table beside its reference at this seed")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CHAINS]
    if unknown:
        parser.error(f"no plan for corner {unknown[0]!r}; planned: {', '.join(CHAINS)}")
    if args.jobs < 1:
        parser.error("--jobs needs at least 1")
    work = Path(args.work)
    try:
        for corner in corners:
            write_table(corner, *REFERENCE, work)
            for nt, values in CHAINS[corner].items():
                for tmax in values:
                    write_table(corner, nt, tmax, work)
            for tmax in REFERENCE_CHAINS.get(corner, ()):
                write_table(corner, REFERENCE[0], tmax, work)
        if not args.no_run:
            run_study(corners, args.jobs, work)
        text, chosen = report(corners, work)
        if args.cost_seed is not None:
            text += "\n".join(["## Cost", ""] + cost_lines(cost_runs(corners, args.cost_seed, work), args.cost_seed))
    except (StudyError, steps.ComparisonError, noise.TableError, OSError) as error:
        print(f"bench steps: {error}", file=sys.stderr)
        return 1
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text)
    missing = [corner for corner, best in chosen.items() if best is None]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
