"""The step test and the flip test, which choose the solver step and the noise step of the fingerprint bench.

The plan of both is in the architecture (Power-up and noise model). A run is a
mapping from mismatch seed to the outcome of the bench at that seed: the bits
of each chip in power-up order, or a `Failed` with the reason the bench gave.
"""

import math
import random
from dataclasses import dataclass

from kutsel.fingerprint import states

# the step test: bits of the 2560 of 20 seeds that may differ in each power-up
STEP_LIMIT = 2
STEP_POWER_UPS = 2
# the flip test: band of the ratio of total flips, and points by which mean hw and hd_inter may differ
FLIP_BAND = (0.67, 1.5)
FIGURE_POINTS = 1.0
FLIP_POWER_UPS = 6
# paired bootstrap over the seeds: its own seed and count, and the interval
BOOTSTRAP_SEED = 20261225
BOOTSTRAP_COUNT = 10000
LEVEL = 0.95
# limits are inclusive; this absorbs the rounding of a ratio or a mean, far below one bit
ROUNDING = 1e-9


class ComparisonError(ValueError):
    pass


@dataclass(frozen=True)
class Failed:
    """A bench run that gave no bits, with its reason."""
    reason: str


@dataclass(frozen=True)
class Seed:
    """What the flip test takes of one seed: its flips, hw and hd_inter in percent."""
    flips: int
    hw: float
    hd_inter: float


@dataclass(frozen=True)
class Verdict:
    holds: bool
    reasons: tuple
    details: dict


def _responses(outcome, seed, power_ups, side):
    """Check the bits of one seed and return them by chip, each chip with at least `power_ups` responses."""
    where = f"{side} seed {seed}"
    if not isinstance(outcome, dict) or not outcome:
        raise ComparisonError(f"{where}: no chips")
    lengths = set()
    for chip, responses in outcome.items():
        if not isinstance(responses, (list, tuple)) or len(responses) < power_ups:
            count = len(responses) if isinstance(responses, (list, tuple)) else 0
            raise ComparisonError(f"{where} chip {chip}: {count} power-ups where {power_ups} are needed")
        for index, vector in enumerate(responses[:power_ups], start=1):
            if not isinstance(vector, (list, tuple)):
                raise ComparisonError(f"{where} chip {chip} power-up {index}: no bits")
            try:
                states._check(vector, f"{where} chip {chip} power-up {index}")
            except states.FingerprintError as error:
                raise ComparisonError(str(error)) from None
            lengths.add(len(vector))
    if len(lengths) != 1:
        raise ComparisonError(f"{where}: responses of unequal lengths {sorted(lengths)}")
    return outcome


def _paired(first, second, names):
    """Return the common seeds of two runs in order; unequal seed lists or an empty run raise."""
    for run, name in zip((first, second), names):
        if not isinstance(run, dict) or not run:
            raise ComparisonError(f"the {name} run holds no seed")
    if sorted(first) != sorted(second):
        only = sorted(set(first) ^ set(second))
        raise ComparisonError(f"the {names[0]} and {names[1]} runs hold different seeds; {only} are in one only")
    return sorted(first)


def _failures(run, name):
    return [f"the {name} run failed at seed {seed}: {outcome.reason}" for seed, outcome in sorted(run.items())
            if isinstance(outcome, Failed)]


def step_test(first, second, limit=STEP_LIMIT, power_ups=STEP_POWER_UPS):
    """Compare two runs at the same noise step and seeds, which differ only in the solver's largest step.

    Holds when at most `limit` bits of all seeds and chips differ in each of
    the first `power_ups` power-ups. A failed run on either side fails it.
    """
    seeds = _paired(first, second, ("first", "second"))
    failures = _failures(first, "first") + _failures(second, "second")
    differ = [0] * power_ups
    total = 0
    for seed in seeds:
        if isinstance(first[seed], Failed) or isinstance(second[seed], Failed):
            continue
        one = _responses(first[seed], seed, power_ups, "first")
        two = _responses(second[seed], seed, power_ups, "second")
        if sorted(one) != sorted(two):
            raise ComparisonError(f"seed {seed}: chips {sorted(one)} and {sorted(two)}")
        for chip in one:
            for index in range(power_ups):
                a, b = one[chip][index], two[chip][index]
                if len(a) != len(b):
                    raise ComparisonError(f"seed {seed} chip {chip}: {len(a)} and {len(b)} bits")
                differ[index] += sum(x != y for x, y in zip(a, b))
                if index == 0:
                    total += len(a)
    reasons = list(failures)
    for index, count in enumerate(differ, start=1):
        if count > limit:
            reasons.append(f"power-up {index}: {count} of {total} bits differ, more than {limit}")
    return Verdict(not reasons, tuple(reasons), {"differ": tuple(differ), "bits": total})


def seed_figures(outcome, seed=None, power_ups=FLIP_POWER_UPS):
    """Return the flips, hw and hd_inter of one seed from its bits.

    Flips are the bits of power-ups 2 to `power_ups` that differ from power-up 1,
    summed over the chips; hw and hd_inter are those of the first power-ups.
    """
    responses = _responses(outcome, seed, power_ups, "the")
    flips = sum(sum(a != b for a, b in zip(chip[0], later)) for chip in responses.values()
                for later in chip[1:power_ups])
    figures = states.figures({chip: list(chip_responses[:2]) for chip, chip_responses in responses.items()})
    return Seed(flips, figures["hw_pct"], figures["hd_inter_pct"])


def _seed_entry(entry, seed, side):
    if isinstance(entry, Failed):
        return entry
    if not isinstance(entry, Seed):
        raise ComparisonError(f"{side} seed {seed}: {entry!r} is neither figures nor a failed run")
    flips, hw, inter = entry.flips, entry.hw, entry.hd_inter
    if isinstance(flips, bool) or not isinstance(flips, int) or flips < 0:
        raise ComparisonError(f"{side} seed {seed}: {flips!r} flips")
    for name, value in (("hw", hw), ("hd_inter", inter)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 100:
            raise ComparisonError(f"{side} seed {seed}: {name} {value!r} is not a share in percent")
    return entry


def percentile(ordered, share):
    """The nearest-rank percentile of a sorted list."""
    if not ordered:
        raise ComparisonError("no values to take a percentile of")
    # the small term keeps a share such as (1 - 0.95) / 2, which rounds above 0.025, on its rank
    rank = max(1, math.ceil(share * len(ordered) - 1e-9))
    return ordered[rank - 1]


def bootstrap_ratio(candidate, reference, seed=BOOTSTRAP_SEED, count=BOOTSTRAP_COUNT, level=LEVEL):
    """Return the 95 % interval of the ratio of total flips, resampling the seeds in pairs.

    A draw whose reference total is zero has no ratio, so an interval that
    holds one is undecided and returned as None.
    """
    if len(candidate) != len(reference) or not candidate:
        raise ComparisonError(f"{len(candidate)} and {len(reference)} paired values")
    if count < 1:
        raise ComparisonError(f"{count} bootstrap draws")
    draw = random.Random(seed)
    size = len(candidate)
    ratios = []
    for _ in range(count):
        picks = [draw.randrange(size) for _ in range(size)]
        top = sum(candidate[index] for index in picks)
        bottom = sum(reference[index] for index in picks)
        if bottom == 0:
            return None
        ratios.append(top / bottom)
    ratios.sort()
    tail = (1 - level) / 2
    return percentile(ratios, tail), percentile(ratios, 1 - tail)


def flip_test(candidate, reference, band=FLIP_BAND, points=FIGURE_POINTS, seed=BOOTSTRAP_SEED,
              count=BOOTSTRAP_COUNT):
    """Compare a candidate with the reference over the same seeds.

    Each run maps seed to a `Seed` or a `Failed`. Holds when the interval of the
    ratio of total flips lies within `band` and the mean hw and mean hd_inter
    each lie within `points` of the reference's; every limit is inclusive.
    """
    seeds = _paired(candidate, reference, ("candidate", "reference"))
    cand = {key: _seed_entry(candidate[key], key, "candidate") for key in seeds}
    ref = {key: _seed_entry(reference[key], key, "reference") for key in seeds}
    reasons = _failures(cand, "candidate") + _failures(ref, "reference")
    details = {"seeds": len(seeds)}
    if reasons:
        return Verdict(False, tuple(reasons), details)
    top = [cand[key].flips for key in seeds]
    bottom = [ref[key].flips for key in seeds]
    details.update(flips=sum(top), reference_flips=sum(bottom))
    details["ratio"] = sum(top) / sum(bottom) if sum(bottom) else None
    interval = bootstrap_ratio(top, bottom, seed, count)
    details["interval"] = interval
    low, high = band
    if interval is None:
        reasons.append("the reference gives no flips in some resampling of the seeds, so the ratio is undecided")
    elif interval[0] < low - ROUNDING or interval[1] > high + ROUNDING:
        reasons.append(f"the interval {interval[0]:.3f} to {interval[1]:.3f} of the flip ratio leaves {low:g} to {high:g}")
    for name in ("hw", "hd_inter"):
        mine = sum(getattr(cand[key], name) for key in seeds) / len(seeds)
        theirs = sum(getattr(ref[key], name) for key in seeds) / len(seeds)
        details[name] = (mine, theirs)
        if abs(mine - theirs) > points + ROUNDING:
            reasons.append(f"mean {name} {mine:.3f} % against the reference's {theirs:.3f} %, more than {points:g} point apart")
    return Verdict(not reasons, tuple(reasons), details)


def read_run(folders, power_ups, chips=states.CHIPS, bits=states.BITS):
    """Read the bits of bench runs, one folder for each seed, into a run.

    `folders` maps seed to a run folder. A folder whose bench did not end
    well (no figures.txt) or whose states do not read is a `Failed`.
    """
    run = {}
    for seed, folder in sorted(folders.items()):
        if not (folder / "figures.txt").is_file():
            error = folder / "error.txt"
            reason = error.read_text().strip() if error.is_file() else ""
            run[seed] = Failed(reason or f"{folder} holds no figures.txt")
            continue
        try:
            _, by_chip = states.recompute(folder, chips, bits, power_ups)
        except states.FingerprintError as error:
            run[seed] = Failed(str(error))
            continue
        run[seed] = by_chip
    return run
