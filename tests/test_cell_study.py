"""Cell study tests: power-up runs, seeds and the 0.9 crossing."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "studies"))

import cell_study  # noqa: E402
import powerup  # noqa: E402
from kutsel import spice  # noqa: E402

TT = spice.corners()["tt"]


# 0.9 crossing

def curve(pairs, count=200):
    offsets = [offset for offset, _ in pairs]
    ones = [round(share * count) for _, share in pairs]
    return offsets, ones, [count] * len(pairs)


def test_crossing_interpolates_on_each_side():
    # P(1) falls with offset, so ones reach 0.9 at -2.5 mV and zeros at +2.5 mV
    points = [(-0.003, 0.95), (-0.002, 0.85), (-0.001, 0.7), (0.0, 0.5), (0.001, 0.35),
              (0.002, 0.15), (0.003, 0.05)]
    up = cell_study.crossing(*curve(points), favoured=0, sign=1)
    down = cell_study.crossing(*curve(points), favoured=1, sign=-1)
    print(f"zeros reach 0.9 at +{up[0] * 1e3:.3f} mV, ones at -{down[0] * 1e3:.3f} mV")
    assert up[0] == pytest.approx(0.0025, abs=1e-9)
    assert down[0] == pytest.approx(0.0025, abs=1e-9)
    assert 0 < up[1] < 0.001


def test_crossing_does_not_depend_on_order():
    points = [(0.0, 0.52), (0.001, 0.6), (0.002, 0.8), (0.004, 0.96), (0.01, 1.0)]
    forward = cell_study.crossing(*curve(points), favoured=1, sign=1)
    backward = cell_study.crossing(*curve(points[::-1]), favoured=1, sign=1)
    print(f"forward {forward}, backward {backward}")
    assert forward == backward
    assert forward[0] == pytest.approx(0.002 + 0.002 * (0.9 - 0.8) / (0.96 - 0.8), abs=1e-9)


def test_crossing_just_either_side_of_a_point():
    below = cell_study.crossing([0.0, 0.001, 0.002], [100, 179, 200], [200] * 3, favoured=1, sign=1)
    at = cell_study.crossing([0.0, 0.001, 0.002], [100, 180, 200], [200] * 3, favoured=1, sign=1)
    print(f"179 of 200 at 1 mV: {below}, 180 of 200: {at}")
    assert below[0] > 0.001
    assert at[0] == pytest.approx(0.001)


def test_curve_that_never_reaches_level():
    points = [(0.0, 0.5), (0.05, 0.7), (0.1, 0.85)]
    assert cell_study.crossing(*curve(points), favoured=1, sign=1) is None
    print(cell_study.describe(None))
    assert "never" in cell_study.describe(None)


@pytest.mark.parametrize("offsets, ones, counts, message", [
    ([0.0, 0.001], [100, "x"], [200, 200], "not a finite number"),
    ([0.0, 0.001], [100, 250], [200, 200], "ones of 200"),
    ([0.0, 0.001], [100], [200, 200], "differ in length"),
    ([0.001, 0.002], [150, 190], [200, 200], "zero offset"),
    ([0.0, 0.001, 0.001], [100, 150, 190], [200] * 3, "repeats"),
    ([0.0, 0.001], [190, 199], [200, 200], "already"),
])
def test_bad_curves_fail(offsets, ones, counts, message):
    print(f"curve {offsets}, {ones}, {counts}: expecting {message!r}")
    with pytest.raises(cell_study.CurveError, match=message):
        cell_study.crossing(offsets, ones, counts, favoured=1, sign=1)


def exact_curve(centre, width, offsets, count=100000):
    ones = [round(count * 0.5 * (1 + math.erf((centre - x) / width / math.sqrt(2)))) for x in offsets]
    return offsets, ones, [count] * len(offsets)


def test_probit_recovers_a_known_curve():
    offsets = [0.0, 0.0005, 0.001, 0.002, 0.005, -0.0005, -0.001, -0.002, -0.005]
    curve_points = exact_curve(0.0002, 0.0007, offsets)
    up = cell_study.probit_crossing(*curve_points, favoured=0, sign=1)
    down = cell_study.probit_crossing(*curve_points, favoured=1, sign=-1)
    print(f"probit: +{up * 1e3:.4f} mV and -{down * 1e3:.4f} mV")
    assert up == pytest.approx(0.0002 + 1.28155 * 0.0007, rel=2e-3)
    assert down == pytest.approx(1.28155 * 0.0007 - 0.0002, rel=2e-3)

    # the same points in reverse order give the same fit
    backward = [list(reversed(column)) for column in curve_points]
    assert cell_study.probit_crossing(*backward, favoured=0, sign=1) == pytest.approx(up, rel=1e-9)


def test_probit_error_matches_repeated_draws():
    # a second estimate: the spread of the crossing over 400 binomial draws of the same curve
    import numpy as np

    offsets = [0.0, 0.0005, 0.001, 0.0015, 0.002, 0.003, -0.0005, -0.001, -0.0015, -0.002, -0.003]
    centre, width, count = 0.0001, 0.0007, 200
    shares = [0.5 * (1 + math.erf((centre - x) / width / math.sqrt(2))) for x in offsets]
    generator = np.random.default_rng(5)
    crossings = []
    for _ in range(400):
        ones = [int(value) for value in generator.binomial(count, shares)]
        crossings.append(cell_study.probit_crossing_error(offsets, ones, [count] * len(offsets), 0, 1)[0])
    exact = [round(count * share) for share in shares]
    value, error = cell_study.probit_crossing_error(offsets, exact, [count] * len(offsets), 0, 1)
    spread = float(np.std(crossings, ddof=1))
    print(f"crossing {value * 1e3:.4f} mV, error {error * 1e3:.4f} mV from the fit, {spread * 1e3:.4f} mV over draws")
    assert value == pytest.approx(centre + 1.28155 * width, rel=0.01)
    assert error == pytest.approx(spread, rel=0.2)

    # four times the power-ups halve the error
    quadrupled = cell_study.probit_crossing_error(offsets, [4 * one for one in exact], [4 * count] * len(offsets), 0, 1)
    assert quadrupled[1] == pytest.approx(error / 2, rel=0.05)


def test_probit_refuses_a_jump():
    # every power-up is decided from the first step on, as with the fast ramp
    with pytest.raises(cell_study.CurveError, match="no finite slope|did not converge"):
        cell_study.probit_crossing_error([0.0, 0.005, 0.01, 0.02], [99, 0, 0, 0], [200] * 4, 0, 1)


def test_probit_refuses_too_few_points():
    with pytest.raises(cell_study.CurveError, match="at least three"):
        cell_study.probit_fit([0.0, 0.001], [100, 10], [200, 200])


# result lines

def test_garbled_outcome_line_fails():
    print("reading powerup_garbled.txt")
    log = (CASES / "powerup_garbled.txt").read_text()
    with pytest.raises(powerup.StudyError, match="garbled"):
        powerup.outcomes(log, 2)


def test_missing_outcome_fails():
    print("reading powerup_short.txt")
    log = (CASES / "powerup_short.txt").read_text()
    with pytest.raises(powerup.StudyError, match="1 outcomes for 2"):
        powerup.outcomes(log, 2)


def test_unresolved_cell_fails():
    print("reading powerup_unresolved.txt")
    log = (CASES / "powerup_unresolved.txt").read_text()
    with pytest.raises(powerup.StudyError, match="unresolved"):
        powerup.outcomes(log, 2)


# NT choice

def nt_results(variances):
    """Fake pooled probe results with exactly the given variances."""
    results = {}
    for step, var in variances.items():
        task = cell_study.Task("nt", "ff", step=step, count=4)
        spread = (var * 3 / 4) ** 0.5
        results[task] = {"bits": [0, 1, 0, 1], "probes": [spread, -spread, spread, -spread],
                         "decided": [0.8, 0.8, 0.8, 0.8], "points": [1, 1, 1, 1], "cpu_s": 1.0}
    return results


CANDIDATES = (4e-9, 2e-9, 1e-9, 0.5e-9)


def test_choose_nt_takes_largest_step_that_holds():
    variances = {4e-9: 1.0, 2e-9: 1.3, 1e-9: 1.35, 0.5e-9: 1.36}
    chosen, _, lines = cell_study.choose_nt(nt_results(variances), "ff", CANDIDATES)
    print([(step, round(ratio, 3), held) for step, _, ratio, _, held, _ in lines])
    assert chosen == 2e-9


@pytest.mark.parametrize("variances, chosen", [
    # every halving within 10 %, in both senses
    ({4e-9: 1.0, 2e-9: 1.09, 1e-9: 1.0, 0.5e-9: 1.05}, 4e-9),
    ({4e-9: 1.0, 2e-9: 0.92, 1e-9: 1.0, 0.5e-9: 0.95}, 4e-9),
    # just past 10 % at the largest step, in both senses
    ({4e-9: 1.0, 2e-9: 1.11, 1e-9: 1.11, 0.5e-9: 1.11}, 2e-9),
    ({4e-9: 1.0, 2e-9: 0.89, 1e-9: 0.89, 0.5e-9: 0.89}, 2e-9),
    # a step far from the finest fails however its own halving reads
    ({4e-9: 1.0, 2e-9: 1.0, 1e-9: 1.5, 0.5e-9: 1.5}, 1e-9),
    ({4e-9: 1.0, 2e-9: 1.0, 1e-9: 1.0, 0.5e-9: 1.5}, None),
    # a drift of 8 % a halving adds up past 10 % from the finest
    ({4e-9: 1.0, 2e-9: 1.08, 1e-9: 1.16, 0.5e-9: 1.25}, 1e-9),
])
def test_choose_nt_edges(variances, chosen):
    found, _, _ = cell_study.choose_nt(nt_results(variances), "ff", CANDIDATES)
    print(f"variances {variances}: chose {found}")
    assert found == chosen


@pytest.mark.parametrize("variances, chosen", [
    # the reference against the finest step, just inside and just past 10 % in both senses; each ratio and its
    # inverse must lie within 10 % of 1, so a finer variance at 0.909 of the reference still holds
    ({4e-9: 1.0, 0.25e-9: 1.099}, 4e-9),
    ({4e-9: 1.0, 0.25e-9: 0.91}, 4e-9),
    ({4e-9: 1.0, 0.25e-9: 1.101}, None),
    ({4e-9: 1.0, 0.25e-9: 0.905}, None),
])
def test_reference_against_the_finest_step(variances, chosen):
    found, _, lines = cell_study.choose_nt(nt_results(variances), "ff")
    print(f"variances {variances}: ratio {lines[0][2]:.4f}, chose {found}")
    assert cell_study.NT_CANDIDATES == (4e-9, 0.25e-9)
    assert found == chosen


# decision window

@pytest.mark.parametrize("decided, held", [
    ([0.62, 0.699, 0.65], True),
    ([0.62, 0.701, 0.65], False),
    ([0.701, 0.62, 0.65], False),
    ([0.65, 0.62, 0.699], True),
])
def test_window_margin_just_either_side(decided, held):
    low, high, margin, found = cell_study.window(decided, 0.8)
    print(f"decided {decided}: window {low:g} to {high:g} V, margin {margin:.3f} V, held {found}")
    assert (low, high) == (0.62, max(decided))
    assert margin == pytest.approx(0.8 - max(decided))
    assert found is held


def test_window_of_a_power_up_that_never_resolved_fails_the_end():
    # the deck gives 1e3 and more where the nodes never lie 80 % apart
    low, high, margin, held = cell_study.window([0.6, 1000.6], 0.8)
    assert high == 1000.6 and not held


@pytest.mark.parametrize("decided", [[], [0.6, float("nan")], [0.6, "0.7"], [0.6, 0.0], [0.6, -0.1]])
def test_window_refuses_bad_input(decided):
    with pytest.raises(cell_study.CurveError):
        cell_study.window(decided, 0.8)


def test_mean_decision_voltage_and_its_error():
    # variance of 0.60, 0.62, 0.64 is 4e-4, over three values 1.333e-4, whose root is 0.011547
    mean, error = cell_study.mean_error([0.64, 0.60, 0.62])
    assert mean == pytest.approx(0.62) and error == pytest.approx(0.011547, rel=1e-4)
    with pytest.raises(cell_study.CurveError):
        cell_study.mean_error([0.6])


def test_probe_in_the_middle_of_the_window():
    assert cell_study.probe_vdda(0.629, 0.711) == pytest.approx(0.67)
    assert cell_study.probe_vdda(0.822, 0.891) == pytest.approx(0.86)


def test_power_up_ends_at_the_table_end_voltage(tmp_path):
    table = powerup.table("tt")
    runs = powerup.PowerUps(TT, count=1, step=powerup.STEP, table=table, probe_vdda=0.5)
    deck = runs.deck(tmp_path / "cell.spice")
    stop = powerup.RAMP * table.end_vdda / TT.vdd
    print(f"end {table.end_vdda:g} V, stop {stop:.6e} s")
    assert f"tran 4e-09 {stop:g}" in deck
    with pytest.raises(powerup.StudyError, match="needs an end voltage"):
        powerup.PowerUps(TT, count=1, step=powerup.STEP, probe_vdda=0.5).deck(tmp_path / "cell.spice")


# power-ups in ngspice

@pytest.mark.parametrize("pair, favoured", [("pmos", 0), ("nmos", 1)])
def test_noiseless_offsets_land_on_opposite_values(tmp_path, pair, favoured):
    bits = {}
    for offset in (0.1, -0.1):
        runs = powerup.PowerUps(TT, pair=pair, offset=offset, count=1, step=powerup.STEP, probe_vdda=0.5, end_vdda=0.8)
        bits[offset] = powerup.power_up(runs, tmp_path / f"{offset:+g}")[0].bit
    print(f"{pair}: +100 mV gives {bits[0.1]}, -100 mV gives {bits[-0.1]}")
    assert bits[0.1] == favoured and bits[-0.1] == 1 - favoured


def test_decision_voltage_against_the_end_state(tmp_path):
    # a cell with a 100 mV offset decides early, and a cell with none decides later
    found = {}
    for offset in (0.1, 0.0):
        runs = powerup.PowerUps(TT, offset=offset, count=1, step=powerup.STEP, probe_vdda=0.5, end_vdda=1.2)
        found[offset] = powerup.power_up(runs, tmp_path / f"{offset:+g}")[0]
        print(f"offset {offset * 1e3:g} mV: decided at {found[offset].decided:.3f} V, ended at "
              f"Q = {found[offset].q:.3f} V and QB = {found[offset].qb:.3f} V")
    assert powerup.DECIDE_FROM_VDDA < found[0.1].decided < found[0.0].decided < 1.2


def test_mismatch_repeats_across_power_ups(tmp_path):
    # a second tran keeps the mismatch draw, so the PU1 current before the noise starts repeats
    runs = powerup.PowerUps(TT, count=3, step=powerup.STEP, table=powerup.table("tt"), mismatch=True, seed=5,
                            end_vdda=0.8, probe_vdda=0.5, noise_from=0.1)
    first = powerup.power_up(runs, tmp_path / "seed5")
    print(f"PU1 current, first power-up {first[0].current:.6e} A, last {first[-1].current:.6e} A")
    assert first[0].current == first[-1].current
    assert len({item.probe for item in first}) == 3, "the noise did not change between power-ups"

    # another seed draws another cell
    runs.seed = 6
    other = powerup.power_up(runs, tmp_path / "seed6")
    print(f"seed 6: PU1 current {other[0].current:.6e} A")
    assert other[0].current != first[0].current


def test_trrandom_repeats_exactly(tmp_path):
    runs = powerup.PowerUps(TT, count=3, step=powerup.STEP, table=powerup.table("tt"), seed=21, end_vdda=0.8,
                            probe_vdda=0.5)
    once = powerup.power_up(runs, tmp_path / "once")
    again = powerup.power_up(runs, tmp_path / "again")
    print("bits", [item.bit for item in once], "probes", [f"{item.probe * 1e3:.4f}" for item in once])
    assert [(item.bit, item.probe) for item in once] == [(item.bit, item.probe) for item in again]
