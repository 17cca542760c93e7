"""Fingerprint figures from power-up states."""

import math
from itertools import combinations
from pathlib import Path

# a storage node pair is unresolved while the nodes lie within this share of VDDA of each other
UNRESOLVED = 0.2

# what the fingerprint bench prints and exports
FIGURES = ("hw_pct", "hd_inter_pct", "hd_intra_pct")
CHIPS = ("a", "b")
BITS = 64
POWER_UPS = 2
# the deck prints its figures with six significant digits
AGREE = 1e-3


class FingerprintError(ValueError):
    pass


# The benches read the bit map from here without laygo2. kutsel.arrays keeps its own copy, and
# tests/test_arrays.py holds the two equal.
def bit_index(row, col, cols):
    """The fingerprint bit of the cell at row, col."""
    return row * cols + col


def storage_nets(row, col):
    """The names of the storage nets of the cell at row, col in an array's circuit."""
    return f"q_{row}_{col}", f"qb_{row}_{col}"


def parse_bits(text, where="bits"):
    """Read a string of 0 and 1; anything else fails."""
    text = text.strip()
    if not text:
        raise FingerprintError(f"{where}: no bits")
    if set(text) - {"0", "1"}:
        raise FingerprintError(f"{where}: {text!r} holds a character other than 0 and 1")
    return [int(char) for char in text]


def _check(vector, where):
    if not vector:
        raise FingerprintError(f"{where}: an empty response")
    for bit in vector:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise FingerprintError(f"{where}: {bit!r} is not a bit")


def weight_pct(vectors):
    """Share of ones over all bits of the given responses, in percent."""
    if not vectors:
        raise FingerprintError("no response to weigh")
    ones = total = 0
    for index, vector in enumerate(vectors):
        _check(vector, f"response {index}")
        ones += sum(vector)
        total += len(vector)
    return 100.0 * ones / total


def distance_pct(first, second):
    """Share of bits in which two responses of equal length differ, in percent."""
    _check(first, "first response")
    _check(second, "second response")
    if len(first) != len(second):
        raise FingerprintError(f"responses of {len(first)} and {len(second)} bits cannot be compared")
    return 100.0 * sum(a != b for a, b in zip(first, second)) / len(first)


def figures(states):
    """Return hw_pct, hd_inter_pct and hd_intra_pct of a set of chips.

    The definitions follow A Robust Authentication Methodology Using Physically
    Unclonable Functions in DRAM Arrays (Sections IV.A and IV.B). A response is
    the list of a chip's bits after one power-up, bit r * cols + c for the cell
    at row r, column c. `states` maps each chip to its responses in power-up order. hw_pct is the
    share of ones in the first power-ups, hd_inter_pct the mean distance
    between the first power-ups of every pair of chips, and hd_intra_pct the
    mean distance of each chip's later power-ups from its first.
    """
    if len(states) < 2:
        raise FingerprintError(f"{len(states)} chips; the figures need at least two")
    counts = {chip: len(responses) for chip, responses in states.items()}
    if min(counts.values()) < 2:
        raise FingerprintError(f"every chip needs at least two power-ups: {counts}")
    first = {chip: responses[0] for chip, responses in states.items()}
    lengths = {len(vector) for responses in states.values() for vector in responses}
    if len(lengths) != 1:
        raise FingerprintError(f"responses of unequal lengths {sorted(lengths)}")
    inter = [distance_pct(first[a], first[b]) for a, b in combinations(sorted(states), 2)]
    intra = [distance_pct(responses[0], later) for responses in states.values() for later in responses[1:]]
    return {
        "hw_pct": weight_pct(list(first.values())),
        "hd_inter_pct": sum(inter) / len(inter),
        "hd_intra_pct": sum(intra) / len(intra),
    }


def bits_from_voltages(q, qb, vdda, where="state"):
    """Return the bits of a power-up from the final node voltages.

    A bit is 1 where Q ends above QB. A cell whose nodes end within
    UNRESOLVED * VDDA of each other has not decided, and the state fails.
    """
    if len(q) != len(qb) or not q:
        raise FingerprintError(f"{where}: {len(q)} Q and {len(qb)} QB voltages")
    if vdda <= 0:
        raise FingerprintError(f"{where}: VDDA {vdda:g} V at the end")
    open_cells = [index for index, (a, b) in enumerate(zip(q, qb)) if abs(a - b) < UNRESOLVED * vdda]
    if open_cells:
        index = open_cells[0]
        raise FingerprintError(f"{where}: {len(open_cells)} cells unresolved, the first bit {index} with "
                               f"Q = {q[index]:.4g} V and QB = {qb[index]:.4g} V at VDDA = {vdda:.4g} V")
    return [1 if a > b else 0 for a, b in zip(q, qb)]


def read_state(path, chips, bits):
    """Read one exported power-up state and return the bits of each chip.

    The file holds a line 'vdda V', then for each chip a line 'CHIP q V...' and
    a line 'CHIP qb V...' with one voltage for each bit, in bit order.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FingerprintError(f"cannot read {path}: {error}") from error
    vdda = None
    voltages = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{number}"
        if fields[0] == "vdda":
            if len(fields) != 2 or vdda is not None:
                raise FingerprintError(f"{where}: expected one line 'vdda VALUE', got {line!r}")
            try:
                vdda = float(fields[1])
            except ValueError:
                raise FingerprintError(f"{where}: VDDA {fields[1]!r} is not a number") from None
            if not math.isfinite(vdda):
                raise FingerprintError(f"{where}: VDDA {fields[1]!r} is not finite")
            continue
        if len(fields) < 3 or fields[0] not in chips or fields[1] not in ("q", "qb"):
            raise FingerprintError(f"{where}: unexpected line {line!r}")
        key = (fields[0], fields[1])
        if key in voltages:
            raise FingerprintError(f"{where}: {fields[0]} {fields[1]} is given twice")
        try:
            values = [float(value) for value in fields[2:]]
        except ValueError:
            raise FingerprintError(f"{where}: a voltage is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FingerprintError(f"{where}: a voltage is not finite: {line!r}")
        if len(values) != bits:
            raise FingerprintError(f"{where}: {len(values)} voltages where {bits} are needed")
        voltages[key] = values
    if vdda is None:
        raise FingerprintError(f"{path}: no vdda line")
    missing = [f"{chip} {node}" for chip in chips for node in ("q", "qb") if (chip, node) not in voltages]
    if missing:
        raise FingerprintError(f"{path}: no line for {', '.join(missing)}")
    return {chip: bits_from_voltages(voltages[(chip, "q")], voltages[(chip, "qb")], vdda, f"{path} chip {chip}")
            for chip in chips}


def recompute(folder, chips=CHIPS, bits=BITS, power_ups=POWER_UPS):
    """Return the figures and the bits of one bench run from its files powerup_1.txt, powerup_2.txt and so on."""
    states = [read_state(Path(folder) / f"powerup_{index}.txt", chips, bits) for index in range(1, power_ups + 1)]
    by_chip = {chip: [state[chip] for state in states] for chip in chips}
    return figures(by_chip), by_chip
