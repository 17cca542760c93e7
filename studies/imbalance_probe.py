#!/usr/bin/env python3
"""Which static imbalance of a cell predicts its power-up best: a probe on the kept chips of make fingerprint.

    python3 studies/imbalance_probe.py --corner tt --chips 60 --jobs 2 --trip
    python3 studies/imbalance_probe.py --corner ff --chips 60 --jobs 2
    python3 studies/imbalance_probe.py --corner ff --chips 60 --first 61   # chips 61 to 120

For chips FIRST to FIRST + N - 1 (1 to N by default) of
studies/fingerprint/<corner>.txt it builds a DC deck of
its own for each chip, with the same netlist and mismatch seed as its
fingerprint deck, and reads static measures of every cell:

- the charging imbalance that make fingerprint keeps: both storage nodes held
  at 0 V with VDDA at 0.3 V, 100 (Iq - Iqb) / (|Iq| + |Iqb|); it must equal
  the kept value to its three digits, which shows that the deck drew the same
  mismatch;
- the same with both nodes held at VDDA / 2, for VDDA of MID_VDDA;
- with --trip (tt only), the trip offset: Q - QB forced to Vos with the
  common mode free, Vos swept from -100 to 100 mV in 2 mV steps at VDDA
  0.45 V and 0.67 V (the middle of the tt decision window of the cell
  study), and the Vos at which the forcing current crosses zero nearest 0 V
  (the cell's unstable balance point). A cell with no crossing in the sweep is
  left out of that measure and counted.

Each is compared with the kept power-ups: the share of cells whose first bit
follows its sign, how well its size sorts the unstable cells first
(kutsel.fingerprint.population.rank_area), and how many cells must be masked
to catch 90 % of the unstable ones. Writes studies/fingerprint/imbalance_probe_<corner>.md, or
imbalance_probe_<corner>_from_<first>.md where FIRST is not 1.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel import spice  # noqa: E402
from kutsel.fingerprint import population  # noqa: E402
from kutsel.scripts import load  # noqa: E402

WORK = ROOT / "build" / "fingerprint" / "imbalance_probe"
REPORTS = ROOT / "studies" / "fingerprint"
HOLD = 1.0
SPAN = 0.1
STEP = 0.002
TRIP_VDDA = (0.45, 0.67)
MID_VDDA = (0.3, 0.45, 0.6, 0.75, 0.9)


study = load("fingerprint_study", ROOT / "studies" / "fingerprint_study.py")
bench = study.bench


def holds():
    """The held measures: (name, VDDA, hold voltage), the kept one first."""
    return [("zero", study.IMBALANCE_VDDA, 0.0)] + [(f"mid_{vdda:g}", vdda, vdda / 2) for vdda in MID_VDDA]


def deck(seed, netlist, corner, trip=False):
    q, qb = bench.storage("a")
    lines = spice.header(f"imbalance probe, one puf8x8 chip, seed {seed}, {corner.name}", corner, [netlist],
                         mismatch=True, seed=seed)
    lines += [f"Xa {bench.ports()} puf8x8", "Vdda vdda 0 dc 0", "Vhon hon 0 dc 0", "Vdon don 0 dc 0",
              "Vhold vhold 0 dc 0", "Vos vos 0 dc 0"]
    for index, (one, other) in enumerate(zip(q, qb)):
        lines.append(f"Bh_q_{index} {one} 0 I = v(hon) * {HOLD:g} * (v({one}) - v(vhold))")
        lines.append(f"Bh_qb_{index} {other} 0 I = v(hon) * {HOLD:g} * (v({other}) - v(vhold))")
        lines.append(f"Bd_{index} {one} {other} I = v(don) * {HOLD:g} * (v({one}) - v({other}) - v(vos))")
    lines.append(".control")
    for name, vdda, hold in holds():
        lines += ["alter vhon dc = 1", f"alter vhold dc = {hold:g}", f"dc vdda {vdda:g} {vdda:g} 0.1"]
        for side, names in (("q", q), ("qb", qb)):
            lines.append(f"let {name}_{side} = vector(64)")
            lines += [f"let {name}_{side}[{bit}] = (v({node}) - {hold:g}) * {HOLD:g}" for bit, node in enumerate(names)]
            lines.append(f"echo {name} {side} $&{name}_{side} >> held.txt")
    if trip:
        lines += ["alter vhon dc = 0", "alter vdon dc = 1"]
        for vdda in TRIP_VDDA:
            lines.append(f"dc vos {-SPAN:g} {SPAN:g} {STEP:g} vdda {vdda:g} {vdda:g} 0.1")
            lines.append(f"wrdata trip_{vdda:g}.txt " + " ".join(f"v({one})-v({other})-v(vos)"
                                                              for one, other in zip(q, qb)))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_held(path, names=None):
    """Read held.txt: lines 'NAME q I...' and 'NAME qb I...'; return 100 (Iq - Iqb) / (|Iq| + |Iqb|) by name."""
    names = [name for name, _, _ in holds()] if names is None else names
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 66 or fields[0] not in names or fields[1] not in ("q", "qb") or (fields[0], fields[1]) in found:
            raise RuntimeError(f"{path}: unexpected line {line[:60]!r}")
        found[(fields[0], fields[1])] = [float(value) for value in fields[2:]]
    result = {}
    for name in names:
        if (name, "q") not in found or (name, "qb") not in found:
            raise RuntimeError(f"{path}: no lines for {name}")
        one, other = found[(name, "q")], found[(name, "qb")]
        result[name] = [100.0 * (a - b) / (abs(a) + abs(b)) for a, b in zip(one, other)]
    return result


def trip_offsets(path):
    """The Vos of each cell, in mV, where the forcing current crosses zero nearest 0 V; nan where none."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 128:
        raise RuntimeError(f"{path}: {data.shape} where 128 columns are needed")
    offsets = []
    for cell in range(64):
        vos, rest = data[:, 2 * cell], data[:, 2 * cell + 1]
        signs = np.sign(rest)
        where = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
        if where.size == 0:
            offsets.append(math.nan)
            continue
        crossings = [vos[i] - rest[i] * (vos[i + 1] - vos[i]) / (rest[i + 1] - rest[i]) for i in where]
        offsets.append(1e3 * min(crossings, key=abs))
    return offsets


def probe(seed, netlist, work, corner, trip=False):
    folder = Path(work) / corner.name / f"seed_{seed}"
    usage = {}
    spice.run(deck(seed, netlist, corner, trip), folder, usage=usage)
    held = read_held(folder / "held.txt")
    trips = {vdda: trip_offsets(folder / f"trip_{vdda:g}.txt") for vdda in TRIP_VDDA} if trip else {}
    return seed, held, trips, usage["cpu_s"]


def judge(values, first, unstable):
    """Sign agreement (a positive value predicts a 1), rank area over the cells with a value, and the count left out."""
    values = np.asarray(values, dtype=float).ravel()
    first = np.asarray(first).ravel()
    flags = np.asarray(unstable).ravel()
    known = np.isfinite(values)
    agree, counted, _ = population.sign_agreement(values[known], first[known])
    area = population.rank_area(values[known], flags[known])
    masked = population.masking(values[known], flags[known], shares=(0.9,))[0]
    return agree, counted, area, masked, int((~known).sum())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--chips", type=int, default=60)
    parser.add_argument("--first", type=int, default=1, help="seed of the first chip")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--trip", action="store_true", help="also sweep the trip offset (tt only)")
    parser.add_argument("--netlist", default=str(bench.EXTRACTED))
    args = parser.parse_args(argv)
    corners = spice.corners()
    if args.corner not in corners:
        print(f"imbalance probe: unknown corner {args.corner!r}", file=sys.stderr)
        return 1
    if args.trip and args.corner != "tt":
        print("imbalance probe: the trip offset is swept at the tt decision window only", file=sys.stderr)
        return 1
    corner = corners[args.corner]
    key, kept = study.read_results(study.RESULTS / f"{args.corner}.txt")
    seeds = list(range(args.first, args.first + args.chips))
    missing = [seed for seed in seeds if seed not in kept]
    if args.chips < 2 or args.first < 1 or missing:
        print(f"imbalance probe: {len(missing)} of chips {args.first} to {args.first + args.chips - 1} are not kept "
              f"in {args.corner}.txt, or fewer than 2 chips or a first seed below 1 were asked for", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda seed: probe(seed, args.netlist, WORK, corner, args.trip), seeds))
    # the kept values have three significant digits: allow one unit of the third digit
    worst = 0.0
    for seed, held, _, _ in results:
        for value, kept_value in zip(held["zero"], kept[seed].imbalance):
            unit = 10.0 ** (math.floor(math.log10(abs(kept_value))) - 2) if kept_value else 1e-6
            worst = max(worst, abs(value - kept_value) / unit)
    if worst > 1.0:
        print(f"imbalance probe: the charging imbalance differs from the kept one by {worst:g} units of its third "
              "digit; the probe decks did not draw the same mismatch", file=sys.stderr)
        return 1
    chips = [kept[seed] for seed in seeds]
    first = [chip.bits[0] for chip in chips]
    unstable = population.unstable_cells([chip.bits for chip in chips])
    measures = [(f"nodes at 0 V, VDDA {study.IMBALANCE_VDDA:g} V (the kept measure)",
                 [r[1]["zero"] for r in results])]
    measures += [(f"nodes at VDDA / 2, VDDA {vdda:g} V", [r[1][f"mid_{vdda:g}"] for r in results])
                 for vdda in MID_VDDA]
    # a positive trip offset sends the cell to 0, so its negative is compared
    if args.trip:
        measures += [(f"trip offset, VDDA {vdda:g} V (sign reversed)", [[-v for v in r[2][vdda]] for r in results])
                     for vdda in TRIP_VDDA]
    cpu = sum(r[3] for r in results)
    command = (f"python3 studies/imbalance_probe.py --corner {args.corner} --chips {args.chips} --jobs {args.jobs}"
               + (f" --first {args.first}" if args.first != 1 else "") + (" --trip" if args.trip else ""))
    lines = [
        f"# Which static imbalance predicts a cell's power-up at {args.corner}",
        "",
        f"Written by studies/imbalance_probe.py; the command was `{command}`, {cpu / 3600:.2f} CPU-h. It reads the "
        f"kept bits of chips {seeds[0]} to {seeds[-1]} of `studies/fingerprint/{args.corner}.txt` "
        f"({int(unstable.sum())} unstable cells of {64 * args.chips}) and runs a DC deck of its own for each chip "
        "with the same mismatch seed. The kept charging imbalance of every cell came out again within "
        f"{worst:.2f} units of its third significant digit, so the decks drew the same mismatch. The charging "
        "imbalances are 100 (Iq - Iqb) / (|Iq| + |Iqb|) of the currents that the cell drives into its held nodes.",
        "",
        "| measure | first bit follows its sign | rank area (unstable first) | mask for 90 % of unstable cells | "
        "cells without a value |",
        "|---|---|---|---|---|",
    ]
    for name, values in measures:
        agree, counted, area, (_, threshold, caught, masked), left = judge(values, first, unstable)
        lines.append(f"| {name} | {agree} of {counted} ({100.0 * agree / counted:.1f} %) | {area:.3f} | "
                     f"{masked} cells ({100.0 * masked / counted:.1f} %), up to {threshold:.3g} | {left} |")
    name = f"imbalance_probe_{args.corner}" + (f"_from_{args.first}" if args.first != 1 else "")
    (REPORTS / f"{name}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
