"""Fingerprint figures over many chips: distances, min-entropy per cell and the prediction of unstable cells.

The definitions follow A Robust Authentication Methodology Using Physically
Unclonable Functions in DRAM Arrays (Sections IV.A and IV.B). A chip's
responses are lists of bits, one list a power-up, bit r * cols + c for the
cell at row r, column c. Distances and weights are in percent.
"""

import math

import numpy as np


class PopulationError(ValueError):
    pass


def matrix(responses, where="responses"):
    """Return the responses as a 0/1 integer matrix, one row a response; refuse anything else."""
    if responses is None or len(responses) == 0:
        raise PopulationError(f"{where}: no response")
    rows = []
    width = None
    for index, response in enumerate(responses):
        if response is None or len(response) == 0:
            raise PopulationError(f"{where}: response {index} is empty")
        for bit in response:
            if isinstance(bit, (bool, np.bool_)) or not isinstance(bit, (int, np.integer)) or bit not in (0, 1):
                raise PopulationError(f"{where}: response {index} holds {bit!r}, which is not a bit 0 or 1")
        if width is None:
            width = len(response)
        elif len(response) != width:
            raise PopulationError(f"{where}: response {index} has {len(response)} bits where the first has {width}")
        rows.append([int(bit) for bit in response])
    return np.array(rows, dtype=np.int64)


def chip_matrix(chips, where="chips"):
    """Return an array chips x power-ups x bits from a list of chips, each a list of its responses."""
    if chips is None or len(chips) == 0:
        raise PopulationError(f"{where}: no chip")
    counts = {len(responses) for responses in chips}
    if len(counts) != 1:
        raise PopulationError(f"{where}: chips with unequal numbers of power-ups {sorted(counts)}")
    flat = matrix([response for responses in chips for response in responses], where)
    power_ups = counts.pop()
    if power_ups == 0:
        raise PopulationError(f"{where}: a chip without responses")
    return flat.reshape(len(chips), power_ups, flat.shape[1])


def hw_pct(first):
    """Share of ones over the given responses (the first power-up of each chip)."""
    bits = matrix(first, "hw")
    return 100.0 * bits.mean()


def inter_distances(first):
    """Distance in bits between the first responses of every pair of chips i < j, in the order (0,1), (0,2), ...

    For bits a and b, a != b equals a + b - 2 a b, so the counts follow from
    the weights of the rows and their products.
    """
    bits = matrix(first, "inter-chip distance")
    if bits.shape[0] < 2:
        raise PopulationError(f"{bits.shape[0]} chip; the inter-chip distance needs at least two")
    weights = bits.sum(axis=1)
    common = bits @ bits.T
    upper = np.triu_indices(bits.shape[0], k=1)
    return (weights[:, None] + weights[None, :] - 2 * common)[upper]


def hd_inter_pct(first):
    """Mean inter-chip distance over every pair of chips."""
    bits = matrix(first, "inter-chip distance")
    return 100.0 * inter_distances(first).mean() / bits.shape[1]


def intra_per_chip_pct(chips):
    """Each chip's mean distance of its later power-ups from its first."""
    data = chip_matrix(chips, "intra-chip distance")
    if data.shape[1] < 2:
        raise PopulationError(f"{data.shape[1]} power-up a chip; the intra-chip distance needs at least two")
    differ = (data[:, 1:, :] != data[:, :1, :]).sum(axis=2)
    return 100.0 * differ.mean(axis=1) / data.shape[2]


def hd_intra_pct(chips):
    """Mean over the chips of each chip's mean intra-chip distance."""
    return float(intra_per_chip_pct(chips).mean())


def cell_bias(first):
    """Each cell's share of ones across the chips (HW(k) of the reference), as fractions."""
    return matrix(first, "cell bias").mean(axis=0)


def cell_min_entropy(ones, chips):
    """Min-entropy in bits of one cell with `ones` ones among `chips` chips: -log2 max(p, 1 - p)."""
    for name, value in (("ones", ones), ("chips", chips)):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
            raise PopulationError(f"{name} {value!r} is not a whole number")
    if chips < 1 or not 0 <= ones <= chips:
        raise PopulationError(f"{ones} ones among {chips} chips")
    most = max(ones, chips - ones) / chips
    return 0.0 if most == 1 else -math.log2(most)


def min_entropy_per_cell(first):
    """Return the min-entropy of each cell and their mean, the figure of Section IV.A of the reference."""
    bits = matrix(first, "min-entropy")
    chips = bits.shape[0]
    if chips < 2:
        raise PopulationError(f"{chips} chip; min-entropy across chips needs at least two")
    each = [cell_min_entropy(int(ones), chips) for ones in bits.sum(axis=0)]
    return each, sum(each) / len(each)


def _binomial_half(chips):
    """Probabilities of 0 to `chips` ones among `chips` fair bits."""
    return [math.comb(chips, ones) / 2.0 ** chips for ones in range(chips + 1)]


def ideal_min_entropy(chips):
    """The expected min-entropy of one ideal cell (p = 0.5) estimated from `chips` chips.

    The plain estimate is biased low, because max(p, 1 - p) of a sample lies
    above 0.5 even for a fair cell: 0.775 at 20 chips, 0.922 at 200.
    """
    if isinstance(chips, (bool, np.bool_)) or not isinstance(chips, (int, np.integer)) or chips < 1:
        raise PopulationError(f"chips {chips!r} must be a whole number of at least 1")
    return sum(weight * cell_min_entropy(ones, chips) for ones, weight in enumerate(_binomial_half(chips)))


def ideal_min_entropy_sd(chips, cells):
    """Standard deviation of the mean min-entropy of `cells` independent ideal cells at `chips` chips."""
    if isinstance(cells, (bool, np.bool_)) or not isinstance(cells, (int, np.integer)) or cells < 1:
        raise PopulationError(f"cells {cells!r} must be a whole number of at least 1")
    mean = ideal_min_entropy(chips)
    second = sum(weight * cell_min_entropy(ones, chips) ** 2 for ones, weight in enumerate(_binomial_half(chips)))
    return math.sqrt(max(second - mean * mean, 0.0) / cells)


def unstable_cells(chips):
    """For each chip and cell, whether its power-ups did not all give the same bit (chips x bits, booleans)."""
    data = chip_matrix(chips, "unstable cells")
    if data.shape[1] < 2:
        raise PopulationError(f"{data.shape[1]} power-up a chip; an unstable cell needs at least two")
    return data.min(axis=1) != data.max(axis=1)


def one_probability(chips):
    """Each chip's and cell's share of ones over its power-ups (chips x bits)."""
    return chip_matrix(chips, "power-up probability").mean(axis=1)


def _values(values, where):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise PopulationError(f"{where}: no value")
    if not np.all(np.isfinite(array)):
        raise PopulationError(f"{where}: a value is not finite")
    return array


def masking(imbalance, unstable, shares=(0.5, 0.9, 1.0)):
    """How many cells must be masked, smallest |imbalance| first, to catch each share of the unstable cells.

    Returns a list of (share, threshold, caught, masked): masking every cell
    whose |imbalance| is at most `threshold` catches `caught` unstable cells
    and masks `masked` cells. Ties at the threshold are all masked.
    """
    size = _values(imbalance, "imbalance")
    flags = np.asarray(unstable)
    if flags.shape != size.shape:
        raise PopulationError(f"{size.size} imbalances and {flags.size} unstable flags")
    if flags.dtype != bool:
        raise PopulationError("the unstable flags must be booleans")
    total = int(flags.sum())
    if total == 0:
        raise PopulationError("no unstable cell to catch")
    magnitude = np.abs(size)
    order = np.sort(magnitude[flags])
    rows = []
    for share in shares:
        if not 0 < share <= 1:
            raise PopulationError(f"share {share!r} must lie above 0 and at most 1")
        need = math.ceil(share * total - 1e-9)
        threshold = float(order[need - 1])
        within = magnitude <= threshold
        rows.append((share, threshold, int((within & flags).sum()), int(within.sum())))
    return rows


def rank_area(imbalance, unstable):
    """The probability that an unstable cell has a smaller |imbalance| than a stable one, ties counted half.

    1 means that |imbalance| sorts every unstable cell before every stable
    one, 0.5 that it tells them apart no better than chance.
    """
    size = np.abs(_values(imbalance, "imbalance"))
    flags = np.asarray(unstable)
    if flags.shape != size.shape or flags.dtype != bool:
        raise PopulationError("the unstable flags must be booleans, one a cell")
    bad, good = size[flags], size[~flags]
    if bad.size == 0 or good.size == 0:
        raise PopulationError(f"{bad.size} unstable and {good.size} stable cells; the area needs both")
    good = np.sort(good)
    below = np.searchsorted(good, bad, side="left")
    equal = np.searchsorted(good, bad, side="right") - below
    # an unstable cell ranks before every stable cell with a larger size
    before = good.size - below - equal
    return float((before + 0.5 * equal).sum() / (bad.size * good.size))


def sign_agreement(imbalance, first):
    """Share of cells whose first bit is 1 where the imbalance is positive and 0 where it is negative.

    Cells with an imbalance of exactly zero are left out and counted.
    Returns (agreeing, counted, zero).
    """
    size = _values(imbalance, "imbalance").ravel()
    bits = np.asarray(first).ravel()
    if bits.shape != size.shape:
        raise PopulationError(f"{size.size} imbalances and {bits.size} bits")
    if not np.isin(bits, (0, 1)).all():
        raise PopulationError("a first bit is not 0 or 1")
    counted = size != 0
    agree = ((size > 0) == (bits == 1)) & counted
    return int(agree.sum()), int(counted.sum()), int((~counted).sum())


# the stretch row min_entropy of the specification: at least 0.9 bits a cell across chips, on at least 1000 chips
HMIN_LIMIT = 0.9
HMIN_CHIPS = 1000


def min_entropy_row(mean, chips, limit=HMIN_LIMIT, least=HMIN_CHIPS):
    """Return None when the mean min-entropy holds the row, else the reason it does not."""
    if isinstance(chips, (bool, np.bool_)) or not isinstance(chips, (int, np.integer)):
        raise PopulationError(f"chips {chips!r} is not a whole number")
    if not isinstance(mean, (int, float, np.floating)) or not math.isfinite(mean):
        raise PopulationError(f"min-entropy {mean!r} is not a finite number")
    if chips < least:
        return f"{chips} chips, where the row needs at least {least}"
    if mean < limit:
        return f"{mean:.4f} bits a cell, below {limit:g}"
    return None
