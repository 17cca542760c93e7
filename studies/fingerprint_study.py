#!/usr/bin/env python3
"""make fingerprint: power up many one-chip decks of the extracted puf8x8 and report across the chips.

    python3 studies/fingerprint_study.py --chips 20 --power-ups 3              # tt, as make fingerprint runs it
    python3 studies/fingerprint_study.py --chips 200 --power-ups 3 --corner ff --jobs 8
    python3 studies/fingerprint_study.py --chips 50 --power-ups 3 --noise-scale 10

Chip i is a deck of its own with mismatch seed i (`.option seed=i`), built
from the functions of benches/fingerprint.py with the corner's noise table
and the noise step, solver step and end voltage that the table carries.
Later power-ups are further `tran` runs in the same ngspice process. After the
last power-up the same process holds both storage nodes of every cell at
0 V with VDDA at IMBALANCE_VDDA and reads the current that each node draws,
the charging imbalance of the cell on the same mismatch draw.

The bits of every chip go into studies/fingerprint/<corner>.txt (with
_noise_x<scale> for scaled noise), keyed by the netlist digest, the table
and its settings, the corner, the power-ups and the deck's settings. A later
call runs only the chips of 1 to N that the file lacks for the same key; a
changed key starts afresh, and the old file is moved under build/fingerprint.
The report goes to build/fingerprint/report.md, with a copy and its plots in
build/fingerprint/<label>/.
"""

import argparse
import hashlib
import math
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel import spice  # noqa: E402
from kutsel.fingerprint import noise, population, states  # noqa: E402
from kutsel.scripts import load  # noqa: E402

RESULTS = ROOT / "studies" / "fingerprint"
WORK = ROOT / "build" / "fingerprint"
GENERATOR = "studies/fingerprint_study.py"
BITS = 64
ROWS = COLS = 8
# VDDA at which the charging imbalance is read, with both storage nodes held at 0 V
IMBALANCE_VDDA = 0.3
# conductance of the sources that hold the storage nodes at 0 V for the imbalance, in siemens
HOLD = 1.0
DECK = "one chip, charging imbalance after the last power-up"
KEY = ("netlist_sha256", "table", "table_sha256", "noise_step_s", "tmax_s", "end_vdda_v", "form_netlist_sha256",
       "form_supply", "corner", "power_ups", "noise_scale", "kind", "imbalance_vdda_v", "deck")


class StudyError(RuntimeError):
    pass


bench = load("fingerprint_bench", ROOT / "benches" / "fingerprint.py")


# the calls


WHY = {"CHIPS": " (one pair of chips)", "POWERUPS": " (a first power-up and a later one)"}


def whole(text, name, least):
    """Read a count given on the command line, at least `least`."""
    if text is None or not re.fullmatch(r"-?[0-9]+", str(text).strip()):
        raise StudyError(f"{name}={text!r} is not a whole number; give {name}={least} or more")
    value = int(str(text).strip())
    if value < least:
        raise StudyError(f"{name}={value}: at least {least} {'is' if least == 1 else 'are'} needed{WHY.get(name, '')}")
    return value


def scale_of(text):
    """Read the noise scale: a positive number, 1 for the model's own density."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"NOISE_SCALE={text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise StudyError(f"NOISE_SCALE={text!r} must be a positive number")
    return value


def corner_of(name):
    """Return the specification's corner and its noise table path; refuse a corner without a table."""
    known = spice.corners()
    path = bench.TABLES / f"{name}.tsv"
    if name not in known:
        raise StudyError(f"CORNER={name!r} is not a corner of the specification ({', '.join(known)})")
    if not path.is_file():
        raise StudyError(f"CORNER={name}: there is no noise table {shown(path)}")
    return known[name], path


def shown(path):
    """A path relative to the checkout where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def label(corner, scale):
    return corner if scale == 1 else f"{corner}_noise_x{scale:g}"


# the deck of one chip


def scaled(table, scale):
    """The table with every density multiplied by `scale` (noise power, not amplitude)."""
    if scale == 1:
        return table
    points = [replace(point, density=point.density * scale) for point in table.points]
    return replace(table, points=points)


def imbalance_elements(chip="a"):
    """Sources that hold each storage node at 0 V once imb_on is 1, and draw nothing while it is 0 V."""
    q, qb = bench.storage(chip)
    lines = ["* charging imbalance: each storage node held at 0 V through 1/HOLD ohm once imb_on is 1",
             "Vimb_on imb_on 0 dc 0"]
    for index, (one, other) in enumerate(zip(q, qb)):
        lines.append(f"Bimb_q_{index} {one} 0 I = v(imb_on) * {HOLD:g} * v({one})")
        lines.append(f"Bimb_qb_{index} {other} 0 I = v(imb_on) * {HOLD:g} * v({other})")
    return lines


def imbalance_lines(chip="a"):
    """Control lines after the last power-up: VDDA at IMBALANCE_VDDA, nodes held, node currents to imbalance.txt.

    A node held at 0 V through 1/HOLD ohm sits at I / HOLD, where I is the
    current that the cell drives into it, so each voltage gives that current.
    """
    q, qb = bench.storage(chip)
    lines = ["* charging imbalance on the same mismatch draw",
             "save " + " ".join(f"v({node})" for node in q + qb),
             "alter vimb_on dc = 1",
             f"dc vdda {IMBALANCE_VDDA:g} {IMBALANCE_VDDA:g} 0.1"]
    for side, names in (("q", q), ("qb", qb)):
        lines.append(f"let i{side} = vector({len(names)})")
        lines += [f"let i{side}[{bit}] = v({name}) * {HOLD:g}" for bit, name in enumerate(names)]
        lines.append(f"echo {chip} i{side} $&i{side} {'>' if side == 'q' else '>>'} imbalance.txt")
    lines.append("let imbvdda = v(vdda)")
    lines.append("echo imbalance_vdda = $&imbvdda")
    return lines


def chip_deck(corner, seed, power_ups, table, netlist, kind=bench.KIND):
    """The deck of chip `seed`: one puf8x8, mismatch seed `seed`, `power_ups` power-ups, then the imbalance."""
    includes = spice.header("", corner, [netlist], mismatch=True, seed=seed)[1:] + imbalance_elements()
    title = (f"make fingerprint: one puf8x8 chip, seed {seed}, {power_ups} power-ups, {corner.name}, {kind}, "
             f"{table.corner} table")
    return bench.deck(title, includes, corner.vdd, table, bench.pull_up(netlist), power_ups, kind, chips=("a",),
                      after=imbalance_lines())


@dataclass
class Chip:
    seed: int
    cpu_s: float
    currents: tuple
    points: tuple
    bits: list
    imbalance: list


def read_imbalance(path, bits=BITS):
    """Read imbalance.txt: lines 'a iq I...' and 'a iqb I...'; return 100 (Iq - Iqb) / (|Iq| + |Iqb|) a cell."""
    found = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != bits + 2 or fields[0] != "a" or fields[1] not in ("iq", "iqb") or fields[1] in found:
            raise StudyError(f"{path}:{number}: unexpected line {line[:80]!r}")
        try:
            values = [float(value) for value in fields[2:]]
        except ValueError:
            raise StudyError(f"{path}:{number}: a current is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}:{number}: a current is not finite")
        found[fields[1]] = values
    if set(found) != {"iq", "iqb"}:
        raise StudyError(f"{path}: needs one line iq and one line iqb, found {sorted(found)}")
    result = []
    for index, (one, other) in enumerate(zip(found["iq"], found["iqb"])):
        total = abs(one) + abs(other)
        if total == 0:
            raise StudyError(f"{path}: cell {index} draws no current on either node")
        result.append(100.0 * (one - other) / total)
    return result


def evaluate_chip(log, folder, seed, power_ups, cpu_s):
    """Check one chip's run and return its Chip. Any fault raises."""
    found = spice.figures(log)
    bench.resolved(found, power_ups)
    run = bench.run_figures(found, power_ups)
    responses = [states.read_state(Path(folder) / f"powerup_{index}.txt", ("a",), BITS)["a"]
                 for index in range(1, power_ups + 1)]
    bench.agreed(found, {"hw_pct": population.hw_pct([responses[0]]),
                         "hd_intra_pct": population.hd_intra_pct([responses])})
    held = found.get("imbalance_vdda")
    if held is None or len(held) != 1 or abs(held[0] - IMBALANCE_VDDA) > 1e-6:
        raise StudyError(f"seed {seed}: the imbalance was not read at VDDA = {IMBALANCE_VDDA:g} V: {held}")
    currents = (run["pu1_current_a_1"], run[f"pu1_current_a_{power_ups}"])
    points = tuple(int(run[f"time_points_{index}"]) for index in range(1, power_ups + 1))
    return Chip(seed, cpu_s, currents, points, responses, read_imbalance(Path(folder) / "imbalance.txt"))


def run_chip(corner, seed, power_ups, table, netlist, work, kind=bench.KIND):
    """Run chip `seed` in its own folder and return its Chip."""
    folder = Path(work) / f"seed_{seed}"
    if folder.exists():
        shutil.rmtree(folder)
    text = chip_deck(corner, seed, power_ups, table, netlist, kind)
    usage = {}
    log = spice.run(text, folder, usage=usage)
    return evaluate_chip(log, folder, seed, power_ups, usage["cpu_s"])


# the kept results


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def key_for(corner, table_path, table, netlist, power_ups, scale, kind=bench.KIND):
    """The key of a results file, as ordered (name, text) pairs."""
    values = {
        "netlist_sha256": bench.netlist_digest(netlist),
        "table": shown(table_path),
        "table_sha256": file_digest(table_path),
        "noise_step_s": f"{table.step:g}",
        "tmax_s": "auto" if table.tmax is None else f"{table.tmax:g}",
        "end_vdda_v": f"{table.end_vdda:g}",
        "form_netlist_sha256": table.form_netlist,
        "form_supply": table.form_supply,
        "corner": corner.name,
        "power_ups": str(power_ups),
        "noise_scale": f"{scale:g}",
        "kind": kind,
        "imbalance_vdda_v": f"{IMBALANCE_VDDA:g}",
        "deck": DECK,
    }
    return [(name, values[name]) for name in KEY]


def format_chip(chip):
    bits = " ".join("".join(str(bit) for bit in response) for response in chip.bits)
    imbalance = ",".join(f"{value:.3g}" for value in chip.imbalance)
    return (f"seed={chip.seed} cpu_s={chip.cpu_s:.2f} current_first={chip.currents[0]:.6e} "
            f"current_last={chip.currents[1]:.6e} points={','.join(str(p) for p in chip.points)} "
            f"bits={bits.replace(' ', ',')} imbalance_pct={imbalance}")


CHIP_LINE = re.compile(r"seed=(\d+) cpu_s=(\S+) current_first=(\S+) current_last=(\S+) points=(\S+) bits=(\S+) "
                       r"imbalance_pct=(\S+)")


def parse_chip(line, power_ups, where):
    match = CHIP_LINE.fullmatch(line.strip())
    if not match:
        raise StudyError(f"{where}: not a chip line: {line[:80]!r}")
    seed, cpu, first, last, points, bits, imbalance = match.groups()
    try:
        numbers = [float(cpu), float(first), float(last)]
        point_list = tuple(int(value) for value in points.split(","))
        imbalance_list = [float(value) for value in imbalance.split(",")]
    except ValueError:
        raise StudyError(f"{where}: a number does not parse") from None
    if not all(math.isfinite(value) for value in numbers + imbalance_list):
        raise StudyError(f"{where}: a number is not finite")
    responses = [states.parse_bits(text, where) for text in bits.split(",")]
    if len(responses) != power_ups or len(point_list) != power_ups:
        raise StudyError(f"{where}: {len(responses)} responses and {len(point_list)} point counts where the key "
                         f"gives {power_ups} power-ups")
    if any(len(response) != BITS for response in responses) or len(imbalance_list) != BITS:
        raise StudyError(f"{where}: every response and the imbalance need {BITS} values")
    return Chip(int(seed), numbers[0], (numbers[1], numbers[2]), point_list, responses, imbalance_list)


def read_results(path):
    """Read a results file; return its key as (name, text) pairs and its chips by seed. Anything out of form fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from error
    key = {}
    chips = {}
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        if line.startswith("# key "):
            name, _, value = line[len("# key "):].partition(" = ")
            if name not in KEY or name in key or not value:
                raise StudyError(f"{where}: unknown, repeated or empty key line {line!r}")
            key[name] = value
            continue
        if line.startswith("#"):
            continue
        missing = [name for name in KEY if name not in key]
        if missing:
            raise StudyError(f"{where}: a chip line before the key lines {', '.join(missing)}")
        if not re.fullmatch(r"[0-9]+", key["power_ups"]) or int(key["power_ups"]) < 2:
            raise StudyError(f"{path}: power_ups is {key['power_ups']!r}, where a whole number of at least 2 is needed")
        chip = parse_chip(line, int(key["power_ups"]), where)
        if chip.seed in chips:
            raise StudyError(f"{where}: seed {chip.seed} is given twice")
        chips[chip.seed] = chip
    missing = [name for name in KEY if name not in key]
    if missing:
        raise StudyError(f"{path}: no key line for {', '.join(missing)}")
    return [(name, key[name]) for name in KEY], chips


def write_results(path, key, chips):
    """Write the key and the chips in seed order."""
    lines = [f"# Bits of make fingerprint, one line a chip, written by {GENERATOR}; do not edit.",
             "# A chip's bits are its responses in power-up order, bit r * 8 + c for the cell at row r, column c.",
             "# imbalance_pct is 100 (Iq - Iqb) / (|Iq| + |Iqb|), the currents that the cell drives into Q and QB",
             f"# with both held at 0 V and VDDA at imbalance_vdda_v, after the last power-up of the same run."]
    lines += [f"# key {name} = {value}" for name, value in key]
    lines += [format_chip(chips[seed]) for seed in sorted(chips)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    temporary = Path(path).with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def kept(path, key, work):
    """The chips kept under `key`; a file under another key is moved under `work` and nothing is kept."""
    path = Path(path)
    if not path.exists():
        return {}
    found, chips = read_results(path)
    if found == key:
        return chips
    changed = [name for (name, value), (_, other) in zip(key, found) if value != other]
    Path(work).mkdir(parents=True, exist_ok=True)
    moved = Path(work) / f"replaced_{path.name}"
    shutil.move(str(path), moved)
    print(f"fingerprint: {shown(path)} was kept under another "
          f"key ({', '.join(changed)} changed); it is moved to {moved} and the study starts afresh", flush=True)
    return {}


def run_missing(missing, run, jobs, record):
    """Run the missing seeds `jobs` at a time with `run(seed)`; record each Chip; return the failed seeds."""
    failed = {}
    lock = threading.Lock()
    done = 0
    start = time.time()
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {pool.submit(run, seed): seed for seed in missing}
        for future in as_completed(futures):
            seed = futures[future]
            with lock:
                done += 1
                try:
                    chip = future.result()
                except Exception as error:  # noqa: BLE001 - every failure of a chip is reported by seed
                    failed[seed] = str(error)
                    print(f"chip {seed}: FAILED: {error} [{done} of {len(missing)}]", flush=True)
                    continue
                record(chip)
                flips = sum(a != b for later in chip.bits[1:] for a, b in zip(chip.bits[0], later))
                print(f"chip {seed}: hw {100 * sum(chip.bits[0]) / BITS:.1f} %, {flips} flips in later power-ups, "
                      f"PU1 current {chip.currents[0]:.6g} A first and {chip.currents[1]:.6g} A last, "
                      f"{chip.cpu_s:.1f} CPU-s [{done} of {len(missing)}, {time.time() - start:.0f} s]", flush=True)
    return failed


# the report


def summary(chips, power_ups, supply=None):
    """Figures over the chips, a list of Chip in seed order; `supply` is the deck's supply source."""
    responses = [chip.bits for chip in chips]
    first = [chip.bits[0] for chip in chips]
    each, mean = population.min_entropy_per_cell(first)
    unstable = population.unstable_cells(responses)
    imbalance = [chip.imbalance for chip in chips]
    inter = population.inter_distances(first)
    intra = population.intra_per_chip_pct(responses)
    cpu = [chip.cpu_s for chip in chips]
    result = {
        "chips": len(chips),
        "power_ups": power_ups,
        "hw_pct": population.hw_pct(first),
        "hd_inter_pct": population.hd_inter_pct(first),
        "inter_min_pct": 100.0 * float(inter.min()) / BITS,
        "inter_max_pct": 100.0 * float(inter.max()) / BITS,
        "hd_intra_pct": float(intra.mean()),
        "intra_max_pct": float(intra.max()),
        "intra_zero_chips": int((intra == 0).sum()),
        "hmin_cells": each,
        "hmin": mean,
        "hmin_ideal": population.ideal_min_entropy(len(chips)),
        "hmin_ideal_sd": population.ideal_min_entropy_sd(len(chips), BITS),
        "bias": population.cell_bias(first),
        "inter": inter,
        "intra": intra,
        "unstable": unstable,
        "probability": population.one_probability(responses),
        "imbalance": imbalance,
        "cpu_mean_s": sum(cpu) / len(cpu),
        "cpu_total_s": sum(cpu),
        "points": sum(sum(chip.points) for chip in chips) / (len(chips) * power_ups),
        "supply": supply,
    }
    flags = unstable.ravel()
    sizes = [value for row in imbalance for value in row]
    result["unstable_count"] = int(flags.sum())
    result["sign"] = population.sign_agreement(sizes, [bit for row in first for bit in row])
    if 0 < flags.sum() < flags.size:
        result["masking"] = population.masking(sizes, flags)
        result["rank_area"] = population.rank_area(sizes, flags)
    return result


def plots(figures, folder, title):
    """Write the histograms, the bias map and the prediction plot as PNG; return their names."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    names = {}
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    inter = figures["inter"]
    axes[0].hist(100.0 * inter / BITS, bins=np.arange(-0.5, BITS + 1.5) * 100.0 / BITS, color="#4878a8")
    axes[0].set_xlabel("inter-chip distance (% of 64 bits)")
    axes[0].set_ylabel("chip pairs")
    axes[0].set_title(f"{len(inter)} pairs")
    intra = figures["intra"]
    step = 100.0 / (BITS * (figures["power_ups"] - 1))
    top = max(float(intra.max()), 5 * step)
    axes[1].hist(intra, bins=np.arange(-0.5, top / step + 1.5) * step, color="#c06040")
    axes[1].set_xlabel("intra-chip distance, mean of later power-ups (%)")
    axes[1].set_ylabel("chips")
    axes[1].set_title(f"{figures['chips']} chips")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    names["distances"] = "distances.png"
    figure.savefig(Path(folder) / names["distances"], dpi=90)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(4.2, 3.6))
    bias = np.asarray(figures["bias"]).reshape(ROWS, COLS)
    # row 0 at the bottom and column 0 at the left, as in the layout
    image = axis.imshow(bias, cmap="coolwarm", vmin=0, vmax=1, origin="lower")
    for row in range(ROWS):
        for col in range(COLS):
            axis.text(col, row, f"{bias[row, col]:.2f}", ha="center", va="center", fontsize=6)
    axis.set_xlabel("column")
    axis.set_ylabel("row")
    axis.set_title(f"share of ones a cell, {figures['chips']} chips", fontsize=9)
    figure.colorbar(image, ax=axis)
    figure.tight_layout()
    names["bias"] = "bias_map.png"
    figure.savefig(Path(folder) / names["bias"], dpi=90)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.4))
    sizes = np.asarray(figures["imbalance"]).ravel()
    probability = np.asarray(figures["probability"]).ravel()
    flags = figures["unstable"].ravel()
    axis.scatter(sizes[~flags], probability[~flags], s=3, color="#999999", label="stable")
    axis.scatter(sizes[flags], probability[flags], s=8, color="#c03030", label="unstable")
    axis.set_xscale("symlog", linthresh=1.0)
    axis.set_xlabel(f"charging imbalance at VDDA {IMBALANCE_VDDA:g} V (%)")
    axis.set_ylabel(f"share of ones over {figures['power_ups']} power-ups")
    axis.legend(fontsize=7, loc="center right")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    names["prediction"] = "prediction.png"
    figure.savefig(Path(folder) / names["prediction"], dpi=90)
    plt.close(figure)
    return names


def report_text(figures, key, results, command, images):
    """The report in Markdown."""
    keyed = dict(key)
    lines = [
        f"# make fingerprint at {keyed['corner']}, {figures['chips']} chips, {figures['power_ups']} power-ups",
        "",
        f"Written by {GENERATOR} from `{results}`; the command was `{command}`.",
        f"Noise table `{keyed['table']}` scaled by {keyed['noise_scale']}, NT {keyed['noise_step_s']} s, "
        f"tmax {keyed['tmax_s']} s, end {keyed['end_vdda_v']} V, `{keyed['kind']}` noise, netlist "
        f"{keyed['netlist_sha256'][:12]}. Chip i has mismatch seed i, seeds 1 to {figures['chips']}.",
        "The definitions follow A Robust Authentication Methodology Using Physically Unclonable Functions in DRAM "
        "Arrays (Section IV.A for the Hamming weight, the inter-chip distance and min-entropy, Section IV.B for the "
        "intra-chip distance). The Hamming weight and min-entropy use the first power-up of each chip.",
        f"The table's noise step and solver step were chosen on this netlist and supply: "
        f"{'yes' if keyed['netlist_sha256'] == keyed['form_netlist_sha256'] else 'no, on another netlist'}"
        f"{'' if keyed['form_supply'] == figures['supply'] else ', on another supply'}.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Hamming weight | {figures['hw_pct']:.2f} % |",
        f"| inter-chip distance, mean over {len(figures['inter'])} pairs | {figures['hd_inter_pct']:.2f} % "
        f"(least {figures['inter_min_pct']:.1f} %, greatest {figures['inter_max_pct']:.1f} %) |",
        f"| intra-chip distance, mean over {figures['chips']} chips | {figures['hd_intra_pct']:.3f} % "
        f"(greatest {figures['intra_max_pct']:.2f} %, {figures['intra_zero_chips']} chips without a flip) |",
        f"| min-entropy per cell | {figures['hmin']:.4f} bits |",
        f"| the same for ideal cells (p = 0.5) at {figures['chips']} chips | {figures['hmin_ideal']:.4f} bits, "
        f"one sigma of a 64-cell mean {figures['hmin_ideal_sd']:.4f} |",
        f"| least and greatest min-entropy of a cell | {min(figures['hmin_cells']):.4f} / "
        f"{max(figures['hmin_cells']):.4f} bits |",
        f"| unstable cells (power-ups not all equal) | {figures['unstable_count']} of "
        f"{figures['chips'] * BITS} |",
        f"| CPU a chip, mean | {figures['cpu_mean_s']:.1f} s ({figures['cpu_total_s'] / 3600:.2f} CPU-h in all) |",
        f"| time points a power-up, mean | {figures['points']:.0f} |",
        "",
        "## Bias of each cell across the chips",
        "",
        "Share of ones in the first power-up, row 0 at the bottom and column 0 at the left, as in the layout:",
        "",
        "| row | " + " | ".join(f"c{col}" for col in range(COLS)) + " |",
        "|---|" + "---|" * COLS,
    ]
    for row in reversed(range(ROWS)):
        lines.append(f"| {row} | " + " | ".join(f"{figures['bias'][row * COLS + col]:.3f}" for col in range(COLS))
                     + " |")
    agree, counted, zero = figures["sign"]
    lines += [
        "",
        "## Charging imbalance against the power-up probability",
        "",
        f"After its last power-up each chip holds both storage nodes of every cell at 0 V with VDDA at "
        f"{IMBALANCE_VDDA:g} V and reads the currents Iq and Iqb that the cell drives into them; the imbalance is "
        "100 (Iq - Iqb) / (|Iq| + |Iqb|). A cell is unstable when its power-ups did not all give the same bit.",
        "",
        f"- Sign: the first bit is 1 where the imbalance is positive in {agree} of {counted} cells "
        f"({100.0 * agree / counted:.1f} %); {zero} cells had an imbalance of exactly 0.",
    ]
    if "masking" in figures:
        lines.append(f"- Rank: an unstable cell has a smaller |imbalance| than a stable one with probability "
                     f"{figures['rank_area']:.3f} (0.5 is chance, 1 a perfect sort).")
        lines.append("")
        lines.append("| unstable cells caught | mask cells with abs(imbalance) up to | caught | cells masked |")
        lines.append("|---|---|---|---|")
        for share, threshold, caught, masked in figures["masking"]:
            lines.append(f"| {100 * share:.0f} % | {threshold:.4g} % | {caught} of {figures['unstable_count']} | "
                         f"{masked} of {figures['chips'] * BITS} ({100.0 * masked / (figures['chips'] * BITS):.1f} %) |")
    else:
        lines.append("- No unstable cell (or no stable one), so no masking figure.")
    lines += ["", "## Plots", ""]
    lines += [f"![{name}]({image})" for name, image in images.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--chips", required=True, help="chips, at least 2")
    parser.add_argument("--power-ups", required=True, help="power-ups a chip, at least 2")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", default=str(os.cpu_count() or 1), help="runs side by side, one thread each")
    parser.add_argument("--noise-scale", default="1", help="multiply the table's noise density by this")
    parser.add_argument("--netlist", default=str(bench.EXTRACTED))
    parser.add_argument("--results", default=str(RESULTS), help="folder of the kept results")
    parser.add_argument("--work", default=str(WORK), help="folder of the runs and the report")
    parser.add_argument("--check", action="store_true", help="check the call and run nothing")
    args = parser.parse_args(argv)
    try:
        chips = whole(args.chips, "CHIPS", 2)
        power_ups = whole(args.power_ups, "POWERUPS", 2)
        jobs = whole(args.jobs, "JOBS", 1)
        scale = scale_of(args.noise_scale)
        corner, table_path = corner_of(args.corner)
        table = bench.table_for(corner.name, corner.process, corner.temp, corner.vdd, table_path)
        if args.check:
            return 0
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise StudyError(f"{netlist} is missing; run make")
        name = label(corner.name, scale)
        results = Path(args.results) / f"{name}.txt"
        work = Path(args.work)
        key = key_for(corner, table_path, table, netlist, power_ups, scale)
        have = kept(results, key, work)
        missing = [seed for seed in range(1, chips + 1) if seed not in have]
        print(f"fingerprint: {name}, {chips} chips of {power_ups} power-ups: {chips - len(missing)} kept in "
              f"{results}, {len(missing)} to run, {jobs} at a time", flush=True)
        lock = threading.Lock()

        def record(chip):
            with lock:
                have[chip.seed] = chip
                write_results(results, key, have)

        noisy = scaled(table, scale)
        failed = run_missing(missing, lambda seed: run_chip(corner, seed, power_ups, noisy, str(netlist),
                                                              work / "runs" / name), jobs, record)
        if failed:
            raise StudyError(f"{len(failed)} chips failed, by seed: {', '.join(str(s) for s in sorted(failed))}; "
                             "nothing is reported over a missing chip")
        figures = summary([have[seed] for seed in range(1, chips + 1)], power_ups, noise.ramp_source(corner.vdd))
        folder = work / name
        folder.mkdir(parents=True, exist_ok=True)
        title = f"{name}, {chips} chips, {power_ups} power-ups"
        images = plots(figures, folder, title)
        command = (f"make fingerprint CHIPS={chips} POWERUPS={power_ups} CORNER={corner.name}"
                   + ("" if scale == 1 else f" NOISE_SCALE={scale:g}"))
        text = report_text(figures, key, shown(results), command, images)
        (folder / "report.md").write_text(text)
        linked = report_text(figures, key, shown(results), command, {k: f"{name}/{v}" for k, v in images.items()})
        (work / "report.md").write_text(linked)
    except (StudyError, population.PopulationError, states.FingerprintError, noise.TableError,
            bench.BenchError, spice.SpiceError) as error:
        print(f"fingerprint: {error}", file=sys.stderr)
        return 1
    print(f"fingerprint: hw {figures['hw_pct']:.2f} %, hd_inter {figures['hd_inter_pct']:.2f} %, hd_intra "
          f"{figures['hd_intra_pct']:.3f} %, min-entropy {figures['hmin']:.4f} bits (ideal cells at {chips} chips "
          f"{figures['hmin_ideal']:.4f}); report in {work / 'report.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
