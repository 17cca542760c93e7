"""Noise table, sources and floating-node tests."""

import importlib.util
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from kutsel import noise

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "studies" / "noise" / "tt.tsv"
CHECK = ROOT / "checks" / "noise_table.py"
CELL = ROOT / "build" / "puf6t.spice"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "studies"))

import floating  # noqa: E402
import powerup  # noqa: E402


def load_check():
    spec = importlib.util.spec_from_file_location("noise_table", CHECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_table = load_check()


def scaled(table, vdda, factor):
    """Copy a table with the density at one supply scaled."""
    points = [replace(point, density=point.density * factor) if abs(point.vdda - vdda) < 1e-9 else point
              for point in table.points]
    return replace(table, points=points)


# table form

def test_committed_tables_read():
    for corner in ("tt", "ss", "ff"):
        table = noise.read_table(ROOT / "studies" / "noise" / f"{corner}.tsv")
        print(f"{corner}: {len(table.points)} points, S = {table.points[-1].density:.3e} A2/Hz at {table.vdd:g} V")
        assert table.corner == corner
        assert table.points[0].vdda == 0 and table.points[-1].vdda == pytest.approx(table.vdd)
        first = (ROOT / "studies" / "noise" / f"{corner}.tsv").read_text().splitlines()[0]
        assert "studies/noise_sizing.py" in first


@pytest.mark.parametrize("case, message", [
    ("noise_table_garbled.tsv", "not a number"),
    ("noise_table_no_header.tsv", "header must be"),
    ("noise_table_falling.tsv", "does not rise"),
    ("noise_table_negative.tsv", "must be positive"),
    ("noise_table_short_line.tsv", "fields where 4 are needed"),
    ("noise_table_no_corner.tsv", "no corner"),
    ("noise_table_twice.tsv", "given twice"),
])
def test_bad_tables_refused(case, message):
    print(f"reading {case}, expecting {message!r}")
    with pytest.raises(noise.TableError, match=message):
        noise.read_table(CASES / case)


def test_missing_table_refused(tmp_path):
    with pytest.raises(noise.TableError, match="cannot read"):
        noise.read_table(tmp_path / "none.tsv")


# source arithmetic

def test_amplitude_against_hand_value():
    # 2.7e-24 A2/Hz held for 1 ns: sqrt(2.7e-24 / 2e-9) = 36.74 nA
    assert noise.amplitude(2.7e-24, 1e-9) == pytest.approx(36.742e-9, rel=1e-4)
    with pytest.raises(ValueError):
        noise.amplitude(2.7e-24, 0)


def test_source_lines_scale_with_supply():
    table = noise.read_table(TABLE)
    lines = noise.source_lines(["xdut.q", "xdut.qb"], "vdda", table, 1e-9, "trrandom", 1e-6)
    text = "\n".join(lines)
    print(text[:600])
    assert "trrandom(2 1e-09 1e-06 1 0)" in text
    assert "B noise_0" not in text and "Bnoise_0 0 xdut.q I = v(noise_0) * v(noise_gain)" in text
    assert "pwl(v(vdda)," in text and "u(time - 1e-06)" in text
    top = table.points[-1]
    assert f"{top.vdda:.4f}, {noise.amplitude(top.density, 1e-9):.6e}" in text
    assert not any(line.startswith("I") for line in lines), "a source of constant amplitude was written"


def test_source_lines_refuse_bad_calls():
    table = noise.read_table(TABLE)
    with pytest.raises(ValueError, match="unknown noise source"):
        noise.source_lines(["q"], "vdda", table, 1e-9, "whitenoise")
    with pytest.raises(ValueError, match="no node"):
        noise.source_lines([], "vdda", table, 1e-9)
    with pytest.raises(ValueError, match="must be positive"):
        noise.source_lines(["q"], "vdda", table, 0)
    print("unknown kind, no node and a zero step were refused")


# hand check of the table

@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    assert CELL.is_file(), f"{CELL} is missing; run make first"
    table = noise.read_table(TABLE)
    return table, noise_table.operating_points(table, CELL, tmp_path_factory.mktemp("noise_op"))


def test_committed_table_within_band(operating):
    table, (full, low) = operating
    for verdict in noise_table.judge(table, full, low):
        print(f"{verdict.name}: table {verdict.table:.4e}, hand {verdict.hand:.4e}, ratio {verdict.ratio:.3f}")
        assert verdict.passed


@pytest.mark.parametrize("where", ["full", "low"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_scaled_table_fails(operating, where, factor):
    table, (full, low) = operating
    vdda = table.vdd if where == "full" else noise_table.LOW_VDDA
    verdicts = noise_table.judge(scaled(table, vdda, factor), full, low)
    failed = [verdict.name for verdict in verdicts if not verdict.passed]
    print(f"scaled by {factor:g} at {vdda:g} V: failed {failed}")
    assert failed == ["thermal" if where == "full" else "shot"]


@pytest.mark.parametrize("factor, passed", [(0.799, False), (0.801, True), (1.599, True), (1.601, False)])
def test_band_edges(factor, passed):
    print(f"table at {factor:g} times the hand value should {'pass' if passed else 'fail'}")
    verdict = noise_table.Verdict("thermal", 1.8, factor * 1e-24, 1e-24, "")
    assert verdict.passed is passed


def test_wrong_trip_voltage_fails(operating):
    table, (full, low) = operating
    moved = replace(low, net=0.05 * low.id_n)
    with pytest.raises(noise_table.CheckError, match="flows into Q"):
        noise_table.judge(table, full, moved)


def run_check(path):
    command = [sys.executable, str(CHECK), str(path)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def test_check_passes_committed_table():
    result = run_check(TABLE)
    assert result.returncode == 0 and "noise_table: pass" in result.stdout


def test_check_fails_doubled_table(tmp_path):
    table = noise.read_table(TABLE)
    doubled = replace(table, points=[replace(point, density=2 * point.density) for point in table.points])
    noise.write_table(doubled, tmp_path / "tt.tsv", "tests/test_noise.py")
    result = run_check(tmp_path / "tt.tsv")
    assert result.returncode == 1 and "FAIL" in result.stdout + result.stderr


def test_check_fails_garbled_table():
    result = run_check(CASES / "noise_table_garbled.tsv")
    assert result.returncode == 1 and "not a number" in result.stderr


# floating nodes

def test_storage_capacitance_reads_pieces_and_refuses_bad_netlists(tmp_path):
    # the pieces case holds 0.6 fF on Q and 0.4 fF on its piece Q__label0xt0
    assert floating.storage_capacitance(CASES / "symmetry_pieces.spice") == pytest.approx(1e-15)
    for case in ("symmetry_no_subcircuit.spice", "symmetry_garbled.spice"):
        print(f"reading {case}")
        with pytest.raises(powerup.StudyError):
            floating.storage_capacitance(CASES / case)
    with pytest.raises(powerup.StudyError, match="missing"):
        floating.storage_capacitance(tmp_path / "none.spice")


def test_rc_rms_is_kt_over_c(tmp_path):
    measured, hand = floating.rc_run(tmp_path, powerup.STEP)
    print(f"rms {measured * 1e3:.3f} mV against sqrt(kT/C) {hand * 1e3:.3f} mV")
    assert abs(measured / hand - 1) <= 0.10


def test_rc_check_sees_doubled_density(tmp_path):
    measured, hand = floating.rc_run(tmp_path, powerup.STEP, scale=2.0)
    print(f"doubled density: rms {measured * 1e3:.3f} mV against sqrt(kT/C) {hand * 1e3:.3f} mV")
    assert abs(measured / hand - 1) > 0.10


def test_rc_check_sees_halved_density(tmp_path):
    measured, hand = floating.rc_run(tmp_path, powerup.STEP, scale=0.5)
    print(f"halved density: rms {measured * 1e3:.3f} mV against sqrt(kT/C) {hand * 1e3:.3f} mV")
    assert abs(measured / hand - 1) > 0.10


def test_held_ratio_by_hand():
    # r = 0.5: 1 - (1 - exp(-0.5)) / 0.5 = 0.213061, over r / 2 = 0.25 gives 0.852245, square root 0.923171
    assert floating.held_ratio(2e-9, 4e-9) == pytest.approx(0.923171, abs=1e-6)
    assert floating.held_ratio(1e-15, 1e-6) == pytest.approx(1.0, abs=1e-6)
    # a longer hold against the same time constant loses more
    assert floating.held_ratio(4e-9, 4e-9) < floating.held_ratio(2e-9, 4e-9)
    with pytest.raises(ValueError):
        floating.held_ratio(0.0, 4e-9)
    with pytest.raises(ValueError):
        floating.held_ratio(4e-9, -1.0)


def test_rc_short_time_constant_matches_held_samples(tmp_path):
    # a second point: at 10 Mohm the time constant is about 2 NT and the rms is below sqrt(kT/C) by held_ratio
    capacitance = floating.storage_capacitance()
    measured, hand = floating.rc_run(tmp_path, powerup.STEP, resistance=floating.SHORT_RESISTANCE)
    expected = floating.held_ratio(powerup.STEP, floating.SHORT_RESISTANCE * capacitance)
    print(f"10 Mohm: ratio {measured / hand:.4f}, held samples {expected:.4f}")
    assert abs(measured / hand / expected - 1) <= floating.HELD_TOLERANCE
    assert expected < 0.95


def test_unpowered_cell_stays_within_kt_over_c(tmp_path):
    worst, hand = floating.unpowered_run(tmp_path / "scaled", powerup.STEP)
    print(f"largest excursions {worst[0] * 1e3:.3f} and {worst[1] * 1e3:.3f} mV, sqrt(kT/C) {hand * 1e3:.3f} mV")
    assert max(worst) < hand


def test_constant_source_walks_off(tmp_path):
    # the same check fails a source of constant amplitude sized at full supply
    density = noise.read_table(TABLE).points[-1].density
    worst, hand = floating.unpowered_run(tmp_path / "constant", powerup.STEP, constant=density)
    print(f"constant source: largest excursions {worst[0] * 1e3:.1f} and {worst[1] * 1e3:.1f} mV")
    assert max(worst) > 10 * hand
    assert math.isfinite(max(worst))


@pytest.mark.xfail(strict=True, reason="listed miss kutsel:miss:unpowered_density_x4 in signoff/pending")
def test_unpowered_check_sees_quadrupled_density(tmp_path):
    # S(0 V) holds the node for about 0.4 ms, so 5 us of a fourfold density still stays well inside sqrt(kT/C)
    density = noise.read_table(TABLE).points[0].density
    worst, hand = floating.unpowered_run(tmp_path, powerup.STEP, constant=4 * density)
    print(f"fourfold S(0 V): largest excursions {worst[0] * 1e3:.3f} and {worst[1] * 1e3:.3f} mV, "
          f"sqrt(kT/C) {hand * 1e3:.3f} mV")
    assert max(worst) >= hand
