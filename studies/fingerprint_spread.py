#!/usr/bin/env python3
"""Run-to-run spread of the fingerprint figures."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel.fingerprint import states  # noqa: E402
from kutsel.fingerprint.states import BITS, CHIPS, FIGURES, POWER_UPS  # noqa: E402


class SpreadError(RuntimeError):
    pass


def samples(folder):
    """Map each sample name of a bench folder to its figures and bits, recomputed from the exported states."""
    folder = Path(folder)
    runs = sorted(child for child in folder.glob("*") if (child / "powerup_1.txt").is_file())
    if not runs:
        raise SpreadError(f"{folder} holds no run with exported power-up states")
    return {run.name: states.recompute(run) for run in runs}


def compare(first, second):
    """Return per-sample differences, the difference of the means, and the count of bits that changed."""
    if sorted(first) != sorted(second):
        raise SpreadError(f"the runs hold different samples: {sorted(first)} and {sorted(second)}")
    rows = []
    changed = 0
    for name in sorted(first, key=lambda text: (len(text), text)):
        (one, bits_one), (two, bits_two) = first[name], second[name]
        rows.append((name, {figure: two[figure] - one[figure] for figure in FIGURES}))
        changed += sum(a != b for chip in CHIPS for vectors in zip(bits_one[chip], bits_two[chip])
                       for a, b in zip(*vectors))
    means = {figure: (mean(first, figure), mean(second, figure)) for figure in FIGURES}
    return rows, means, changed


def mean(run, figure):
    return sum(figures[figure] for figures, _ in run.values()) / len(run)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two runs of the fingerprint bench sample by sample.")
    parser.add_argument("first", help="folder of the first run's samples, such as build/signoff/puf/spec/fingerprint")
    parser.add_argument("second", help="folder of the second run's samples")
    args = parser.parse_args(argv)

    try:
        first, second = samples(args.first), samples(args.second)
        rows, means, changed = compare(first, second)
    except (SpreadError, states.FingerprintError) as error:
        print(f"fingerprint spread: {error}", file=sys.stderr)
        return 1
    width = max(len(name) for name, _ in rows)
    print(f"{'sample':<{width}} " + " ".join(f"{figure:>14}" for figure in FIGURES) + "   (second run less first, points)")
    for name, differences in rows:
        print(f"{name:<{width}} " + " ".join(f"{differences[figure]:+14.4f}" for figure in FIGURES))
    print(f"{'mean':<{width}} " + " ".join(f"{means[figure][1] - means[figure][0]:+14.4f}" for figure in FIGURES))
    for index, label in enumerate(("first", "second")):
        print(f"{label} run mean: " + ", ".join(f"{figure} {means[figure][index]:.4f}" for figure in FIGURES))
    total = len(rows) * len(CHIPS) * POWER_UPS * BITS
    print(f"bits changed: {changed} of {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
