"""The step test and the flip test of the fingerprint bench."""

import pytest

from kutsel.fingerprint import steps
from kutsel.fingerprint.steps import ComparisonError, Failed, Seed

SEEDS = range(1, 21)


def chip_bits(seed, chip, power_ups, flips=()):
    """64 bits of one chip in each power-up; `flips` lists (power-up, bit) pairs that differ from power-up 1."""
    base = [(seed * 7 + bit * 3 + (chip == "b")) % 2 for bit in range(64)]
    responses = []
    for index in range(1, power_ups + 1):
        vector = list(base)
        for when, bit in flips:
            if when == index:
                vector[bit] ^= 1
        responses.append(vector)
    return responses


def run(power_ups=2, changes=None):
    """A run of 20 seeds; `changes` maps seed to (chip, power-up, bit) triples that are flipped."""
    changes = changes or {}
    out = {}
    for seed in SEEDS:
        picked = changes.get(seed, [])
        out[seed] = {chip: chip_bits(seed, chip, power_ups, [(p, b) for c, p, b in picked if c == chip])
                     for chip in "ab"}
    return out


# the step test


def test_step_test_holds_with_one_bit_changed():
    verdict = steps.step_test(run(), run(changes={3: [("a", 1, 5)]}))
    assert verdict.holds
    assert verdict.details == {"differ": (1, 0), "bits": 2560}


def test_step_test_fails_with_three_bits_changed_in_one_power_up():
    changed = {3: [("a", 2, 5)], 9: [("b", 2, 0), ("a", 2, 63)]}
    verdict = steps.step_test(run(), run(changes=changed))
    assert not verdict.holds
    assert verdict.details["differ"] == (0, 3)
    assert "power-up 2: 3 of 2560 bits differ" in verdict.reasons[0]


def test_step_test_holds_at_two_bits_in_each_power_up():
    changed = {1: [("a", 1, 5), ("a", 2, 6)], 2: [("b", 1, 7), ("b", 2, 8)]}
    assert steps.step_test(run(), run(changes=changed)).holds


@pytest.mark.parametrize("side", ["first", "second"])
def test_step_test_fails_on_a_failed_run_of_either_side(side):
    first, second = run(), run()
    (first if side == "first" else second)[4] = Failed("power-up 1 left 1 storage node pairs unresolved")
    verdict = steps.step_test(first, second)
    assert not verdict.holds
    assert f"the {side} run failed at seed 4" in verdict.reasons[0]


def test_step_test_refuses_unequal_seed_lists():
    second = run()
    del second[20]
    with pytest.raises(ComparisonError, match="different seeds"):
        steps.step_test(run(), second)


@pytest.mark.parametrize("spoil", ["one power-up", "garbled bit", "no chips", "short chip", "empty run"])
def test_step_test_refuses_missing_or_garbled_input(spoil):
    first, second = run(), run()
    if spoil == "one power-up":
        second[2]["a"] = second[2]["a"][:1]
    elif spoil == "garbled bit":
        second[2]["a"][0][3] = 2
    elif spoil == "no chips":
        second[2] = {}
    elif spoil == "short chip":
        second[2]["b"] = [vector[:63] for vector in second[2]["b"]]
    else:
        second = {}
    with pytest.raises(ComparisonError):
        steps.step_test(first, second)


# the flips of a seed


def test_seed_figures_count_the_flips_against_the_first_power_up():
    outcome = {"a": chip_bits(1, "a", 6, [(2, 0), (3, 0), (6, 10)]), "b": chip_bits(1, "b", 6, [(4, 1)])}
    figures = steps.seed_figures(outcome)
    # by hand: bit 0 of chip a differs in power-ups 2 and 3, bit 10 in 6, bit 1 of chip b in 4
    assert figures.flips == 4
    ones = sum(outcome["a"][0]) + sum(outcome["b"][0])
    assert figures.hw == pytest.approx(100 * ones / 128)
    inter = sum(x != y for x, y in zip(outcome["a"][0], outcome["b"][0]))
    assert figures.hd_inter == pytest.approx(100 * inter / 64)


def test_seed_figures_refuse_five_power_ups():
    with pytest.raises(ComparisonError, match="5 power-ups where 6"):
        steps.seed_figures({chip: chip_bits(1, chip, 5) for chip in "ab"})


# the flip test


def seeds(flips, hw=50.0, inter=50.0):
    values = flips if isinstance(flips, list) else [flips] * len(SEEDS)
    return {seed: Seed(value, hw, inter) for seed, value in zip(SEEDS, values)}


@pytest.mark.parametrize("flips, holds", [
    (670, True), (671, True), (669, False),          # the candidate below the reference
    (1500, True), (1499, True), (1501, False),      # the candidate above it
])
def test_flip_test_band_edges(flips, holds):
    verdict = steps.flip_test(seeds(flips), seeds(1000))
    assert verdict.holds is holds
    assert verdict.details["interval"] == (pytest.approx(flips / 1000), pytest.approx(flips / 1000))


def test_flip_test_interval_is_the_paired_bootstrap():
    candidate = [3, 9, 0, 5, 7, 2, 8, 4, 6, 1, 5, 5, 3, 9, 0, 2, 7, 6, 4, 8]
    reference = [4, 8, 1, 5, 6, 3, 7, 4, 5, 2, 6, 4, 3, 8, 1, 3, 6, 7, 5, 7]
    verdict = steps.flip_test(seeds(candidate), seeds(reference))
    low, high = verdict.details["interval"]
    assert low < sum(candidate) / sum(reference) < high
    # a second computation of the same draws
    import random
    draw = random.Random(steps.BOOTSTRAP_SEED)
    ratios = []
    for _ in range(steps.BOOTSTRAP_COUNT):
        picks = [draw.randrange(20) for _ in range(20)]
        ratios.append(sum(candidate[i] for i in picks) / sum(reference[i] for i in picks))
    ratios.sort()
    assert (low, high) == (ratios[249], ratios[9749])
    # the same again, with the sides swapped, gives about the reciprocal interval
    swapped = steps.flip_test(seeds(reference), seeds(candidate)).details["interval"]
    assert swapped[0] == pytest.approx(1 / high, rel=0.02)
    assert swapped[1] == pytest.approx(1 / low, rel=0.02)


def test_flip_test_fails_when_one_seed_carries_the_flips():
    candidate = [0] * 19 + [40]
    reference = [2] * 20
    verdict = steps.flip_test(seeds(candidate), seeds(reference))
    assert verdict.details["ratio"] == 1.0
    assert not verdict.holds


def test_flip_test_with_both_totals_zero_is_undecided_and_fails():
    verdict = steps.flip_test(seeds(0), seeds(0))
    assert not verdict.holds
    assert "undecided" in verdict.reasons[0]


def test_flip_test_with_all_seeds_tied_holds():
    values = [1, 4, 2, 8, 5, 7, 1, 4, 2, 8, 5, 7, 1, 4, 2, 8, 5, 7, 3, 3]
    verdict = steps.flip_test(seeds(values), seeds(values))
    assert verdict.holds
    assert verdict.details["interval"] == (1.0, 1.0)


@pytest.mark.parametrize("figure", ["hw", "hd_inter"])
@pytest.mark.parametrize("offset, holds", [(1.0, True), (-1.0, True), (1.01, False), (-1.01, False)])
def test_flip_test_figures_within_one_point(figure, offset, holds):
    candidate = {seed: Seed(100, 50.0 + (offset if figure == "hw" else 0.0),
                            50.0 + (offset if figure == "hd_inter" else 0.0)) for seed in SEEDS}
    verdict = steps.flip_test(candidate, seeds(100))
    assert verdict.holds is holds
    if not holds:
        assert f"mean {figure}" in verdict.reasons[0]


@pytest.mark.parametrize("side", ["candidate", "reference"])
def test_flip_test_fails_on_a_failed_run_of_either_side(side):
    candidate, reference = seeds(100), seeds(100)
    (candidate if side == "candidate" else reference)[7] = Failed("unresolved")
    verdict = steps.flip_test(candidate, reference)
    assert not verdict.holds
    assert f"the {side} run failed at seed 7" in verdict.reasons[0]


def test_flip_test_refuses_unequal_seed_lists():
    reference = seeds(100)
    reference[21] = Seed(100, 50.0, 50.0)
    with pytest.raises(ComparisonError, match="different seeds"):
        steps.flip_test(seeds(100), reference)


@pytest.mark.parametrize("entry", [Seed(-1, 50.0, 50.0), Seed(3, 101.0, 50.0), Seed(3, 50.0, "x"),
                                   Seed(2.5, 50.0, 50.0), None, "seed"])
def test_flip_test_refuses_garbled_entries(entry):
    candidate = seeds(100)
    candidate[5] = entry
    with pytest.raises(ComparisonError):
        steps.flip_test(candidate, seeds(100))


def test_flip_test_refuses_empty_runs():
    with pytest.raises(ComparisonError, match="holds no seed"):
        steps.flip_test({}, seeds(100))


def test_bootstrap_refuses_no_draws():
    with pytest.raises(ComparisonError):
        steps.bootstrap_ratio([1, 2], [1, 2], count=0)


# reading run folders


def write_state(path, bits_a, bits_b, vdda=1.0):
    lines = [f"vdda {vdda}"]
    for chip, bits in (("a", bits_a), ("b", bits_b)):
        lines.append(f"{chip} q " + " ".join("1" if bit else "0" for bit in bits))
        lines.append(f"{chip} qb " + " ".join("0" if bit else "1" for bit in bits))
    path.write_text("\n".join(lines) + "\n")


def test_read_run_reads_bits_and_marks_failed_runs(tmp_path):
    good = tmp_path / "seed_1"
    good.mkdir()
    for index in (1, 2):
        write_state(good / f"powerup_{index}.txt", chip_bits(1, "a", 1)[0], chip_bits(1, "b", 1)[0])
    (good / "figures.txt").write_text("hw_pct = 50\n")
    failed = tmp_path / "seed_2"
    failed.mkdir()
    (failed / "error.txt").write_text("fingerprint: power-up 1 left 2 storage node pairs unresolved\n")
    garbled = tmp_path / "seed_3"
    garbled.mkdir()
    (garbled / "figures.txt").write_text("hw_pct = 50\n")
    (garbled / "powerup_1.txt").write_text("vdda x\n")
    run_ = steps.read_run({1: good, 2: failed, 3: garbled, 4: tmp_path / "seed_4"}, 2)
    assert run_[1]["a"][0] == chip_bits(1, "a", 1)[0]
    assert isinstance(run_[2], Failed) and "unresolved" in run_[2].reason
    assert isinstance(run_[3], Failed)
    assert isinstance(run_[4], Failed)
