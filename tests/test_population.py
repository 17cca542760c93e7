"""Figures over many chips: min-entropy per cell, distances and the prediction of unstable cells."""

import math
from itertools import combinations

import numpy as np
import pytest

from kutsel.fingerprint import population, states


# min-entropy


def test_ideal_values_at_the_chip_counts_of_the_specification():
    # the values that the specification gives for ideal cells
    assert population.ideal_min_entropy(20) == pytest.approx(0.775, abs=5e-4)
    assert population.ideal_min_entropy(200) == pytest.approx(0.922, abs=5e-4)
    assert population.ideal_min_entropy(1000) == pytest.approx(0.964, abs=5e-4)


def test_ideal_value_by_hand_at_two_chips():
    # one of two chips: max is 1 with probability 1/2 (00, 11) and 1/2 otherwise, so H = 0.5 * 1 + 0.5 * 0
    assert population.ideal_min_entropy(2) == pytest.approx(0.5)
    # standard deviation of one such cell is 0.5, of a mean of 64 cells 0.5 / 8
    assert population.ideal_min_entropy_sd(2, 64) == pytest.approx(0.0625)


def test_fair_cells_give_the_ideal_value_within_its_statistical_error():
    chips, cells = 20, 6400
    bits = np.random.default_rng(20261225).integers(0, 2, size=(chips, cells))
    _, mean = population.min_entropy_per_cell(bits.tolist())
    ideal = population.ideal_min_entropy(chips)
    error = population.ideal_min_entropy_sd(chips, cells)
    assert abs(mean - ideal) < 3 * error
    assert 0.77 < mean < 0.78


def test_a_fully_biased_cell_gives_zero():
    for value in (0, 1):
        each, mean = population.min_entropy_per_cell([[value, 0], [value, 1], [value, 0], [value, 1]])
        assert each[0] == 0.0
        assert math.copysign(1.0, each[0]) == 1.0
        assert each[1] == pytest.approx(1.0)
        assert mean == pytest.approx(0.5)


def cells_with(ones_per_cell, chips):
    """Responses of `chips` chips in which cell k holds ones_per_cell[k] ones."""
    return [[1 if chip < ones else 0 for ones in ones_per_cell] for chip in range(chips)]


def test_unequal_biases_in_both_orders_give_the_same_result():
    forward = population.min_entropy_per_cell(cells_with([3, 17], 20))
    backward = population.min_entropy_per_cell(cells_with([17, 3], 20))
    assert forward[1] == pytest.approx(backward[1])
    assert forward[0] == pytest.approx(backward[0][::-1])
    assert forward[0][0] == pytest.approx(-math.log2(17 / 20))


def test_counts_just_either_side_of_half_in_both_orders():
    low_high = population.min_entropy_per_cell(cells_with([9, 11], 20))
    high_low = population.min_entropy_per_cell(cells_with([11, 9], 20))
    assert low_high[0] == pytest.approx([-math.log2(0.55)] * 2)
    assert high_low[0] == pytest.approx(low_high[0])
    assert population.min_entropy_per_cell(cells_with([10, 10], 20))[0] == pytest.approx([1.0, 1.0])
    # an odd count: 10 and 11 of 21 are the same cell seen from either value
    assert population.cell_min_entropy(10, 21) == pytest.approx(population.cell_min_entropy(11, 21))
    assert population.cell_min_entropy(10, 21) == pytest.approx(-math.log2(11 / 21))


@pytest.mark.parametrize("responses", [
    [],
    [[]],
    [[0, 1], []],
    [[0, 2], [1, 0]],
    [["1", "0"], [1, 0]],
    [[True, False], [1, 0]],
    [[0.5, 1], [1, 0]],
    [[0, 1, 1], [1, 0]],
    None,
])
def test_empty_or_garbled_responses_fail(responses):
    with pytest.raises(population.PopulationError):
        population.min_entropy_per_cell(responses)


def test_one_chip_has_no_min_entropy_across_chips():
    with pytest.raises(population.PopulationError, match="at least two"):
        population.min_entropy_per_cell([[0, 1]])


@pytest.mark.parametrize("ones, chips", [(-1, 4), (5, 4), (1, 0), (1.0, 4), (True, 4), (2, "4")])
def test_a_cell_count_out_of_range_fails(ones, chips):
    with pytest.raises(population.PopulationError):
        population.cell_min_entropy(ones, chips)


@pytest.mark.parametrize("chips", [0, -1, 2.0, True, None])
def test_an_ideal_value_needs_a_chip_count(chips):
    with pytest.raises(population.PopulationError):
        population.ideal_min_entropy(chips)


def test_the_min_entropy_row_just_either_side_of_its_limits():
    assert population.min_entropy_row(0.9, 1000) is None
    assert population.min_entropy_row(0.97, 5000) is None
    assert "below 0.9" in population.min_entropy_row(0.8999, 1000)
    assert "at least 1000" in population.min_entropy_row(0.97, 999)
    for mean, chips in ((math.nan, 1000), (None, 1000), (0.95, 1000.0), (0.95, True)):
        with pytest.raises(population.PopulationError):
            population.min_entropy_row(mean, chips)


# distances against the bench's own figures, a second computation


def random_chips(count, power_ups, seed):
    rng = np.random.default_rng(seed)
    base = rng.integers(0, 2, size=(count, 64))
    chips = []
    for row in base:
        responses = [row.tolist()]
        for _ in range(power_ups - 1):
            later = row.copy()
            later[rng.integers(0, 64, size=rng.integers(0, 4))] ^= 1
            responses.append(later.tolist())
        chips.append(responses)
    return chips


def test_distances_agree_with_the_pairwise_figures():
    chips = random_chips(9, 3, 7)
    first = [responses[0] for responses in chips]
    second = states.figures({f"c{index}": responses for index, responses in enumerate(chips)})
    assert population.hw_pct(first) == pytest.approx(second["hw_pct"])
    assert population.hd_inter_pct(first) == pytest.approx(second["hd_inter_pct"])
    assert population.hd_intra_pct(chips) == pytest.approx(second["hd_intra_pct"])
    pairs = [sum(a != b for a, b in zip(first[i], first[j])) for i, j in combinations(range(9), 2)]
    assert population.inter_distances(first).tolist() == pairs


def test_intra_distance_per_chip_by_hand():
    chips = [[[0, 0, 0, 0], [1, 0, 0, 0], [1, 1, 0, 0]], [[1, 1, 1, 1], [1, 1, 1, 1], [1, 1, 1, 1]]]
    # chip 0: 1 and 2 of 4 bits differ from its first power-up, a mean of 37.5 %; chip 1 none
    assert population.intra_per_chip_pct(chips).tolist() == pytest.approx([37.5, 0.0])
    assert population.hd_intra_pct(chips) == pytest.approx(18.75)
    assert population.unstable_cells(chips).tolist() == [[True, True, False, False], [False] * 4]
    assert population.one_probability(chips)[0].tolist() == pytest.approx([2 / 3, 1 / 3, 0, 0])


def test_chips_with_unequal_power_ups_fail():
    with pytest.raises(population.PopulationError, match="unequal"):
        population.hd_intra_pct([[[0, 1], [0, 1]], [[0, 1]]])
    with pytest.raises(population.PopulationError, match="at least two"):
        population.hd_intra_pct([[[0, 1]], [[1, 1]]])
    with pytest.raises(population.PopulationError, match="at least two"):
        population.inter_distances([[0, 1]])


# the prediction of unstable cells


def test_masking_sorts_by_size_whatever_the_order_or_sign():
    imbalance = [0.5, -3.0, 10.0, -0.2, 7.0, 2.0]
    unstable = np.array([True, False, False, True, False, True])
    rows = population.masking(imbalance, unstable)
    # unstable sizes 0.2, 0.5 and 2.0: half needs 2 of 3, so up to 0.5; all need up to 2.0
    assert rows == [(0.5, 0.5, 2, 2), (0.9, 2.0, 3, 3), (1.0, 2.0, 3, 3)]
    order = [5, 4, 3, 2, 1, 0]
    assert population.masking([imbalance[i] for i in order], unstable[order]) == rows
    assert population.masking([-value for value in imbalance], unstable) == rows


def test_rank_area_in_both_orders_and_with_ties():
    assert population.rank_area([0.1, 5.0], np.array([True, False])) == 1.0
    assert population.rank_area([5.0, 0.1], np.array([True, False])) == 0.0
    assert population.rank_area([1.0, -1.0], np.array([True, False])) == 0.5
    # unstable 1 and 3 against stable 2 and 4: 1 ranks before both, 3 before 4 only
    assert population.rank_area([1, 2, 3, 4], np.array([True, False, True, False])) == pytest.approx(0.75)


def test_sign_agreement_counts_zero_apart():
    assert population.sign_agreement([1.0, -2.0, 3.0, 0.0], [1, 0, 0, 1]) == (2, 3, 1)
    assert population.sign_agreement([-1.0, 2.0], [1, 0]) == (0, 2, 0)


@pytest.mark.parametrize("call", [
    lambda: population.masking([1.0, 2.0], np.array([False, False])),
    lambda: population.masking([1.0, 2.0], np.array([True])),
    lambda: population.masking([1.0, 2.0], np.array([1, 0])),
    lambda: population.masking([], np.array([], dtype=bool)),
    lambda: population.masking([1.0, math.nan], np.array([True, False])),
    lambda: population.masking([1.0, 2.0], np.array([True, False]), shares=(0.0,)),
    lambda: population.rank_area([1.0, 2.0], np.array([True, True])),
    lambda: population.rank_area([1.0, 2.0], np.array([False, False])),
    lambda: population.sign_agreement([1.0, 2.0], [1, 2]),
    lambda: population.sign_agreement([1.0], [1, 0]),
    lambda: population.sign_agreement([math.inf], [1]),
])
def test_prediction_figures_refuse_bad_input(call):
    with pytest.raises(population.PopulationError):
        call()
