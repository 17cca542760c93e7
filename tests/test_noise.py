"""Noise table, sources and floating-node tests."""

import importlib.util
import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from kutsel import spice
from kutsel.fingerprint import noise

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
    """Copy a table with the entry at one supply scaled, the kit's value, the floor and the density alike."""
    points = [replace(point, density=point.density * factor, kit=point.kit * factor, shot=point.shot * factor)
              if abs(point.vdda - vdda) < 1e-9 else point for point in table.points]
    return replace(table, points=points)


def raised_at(table, vdda):
    """Copy a table with the kit's value at one supply cut below the floor, so that the entry is raised."""
    points = [replace(point, kit=point.shot / 4, density=point.shot, raised=True)
              if abs(point.vdda - vdda) < 1e-9 else point for point in table.points]
    return replace(table, points=points)


def corner_table(corner):
    return noise.read_table(ROOT / "studies" / "noise" / f"{corner}.tsv")


# table form

def test_committed_tables_read():
    for corner in ("tt", "ss", "ff"):
        table = corner_table(corner)
        raised = [point.vdda for point in table.points if point.raised]
        print(f"{corner}: {len(table.points)} points, S = {table.points[-1].density:.3e} A2/Hz at {table.vdd:g} V, "
              f"raised at {len(raised)} supplies, NT {table.step:g} s, tmax {table.tmax}, end {table.end_vdda:g} V")
        assert table.corner == corner
        assert table.points[0].vdda == 0 and table.points[-1].vdda == pytest.approx(table.vdd)
        first = (ROOT / "studies" / "noise" / f"{corner}.tsv").read_text().splitlines()[0]
        assert "studies/noise_sizing.py" in first
        # the kit's value stays at 0 V, where 4 k T g_ds is the larger
        assert not table.points[0].raised and table.points[0].density == table.points[0].kit
        assert all(point.density >= point.kit for point in table.points)


def test_committed_tables_carry_the_settings_of_the_generator():
    import noise_sizing

    for corner, (step, tmax, end) in noise_sizing.SETTINGS.items():
        table = corner_table(corner)
        assert (table.step, table.tmax, table.end_vdda) == (step, tmax, end)
        assert table.form_netlist == noise_sizing.FORM_NETLIST
        assert table.form_supply == noise.ramp_source(table.vdd)


def test_ramp_source_is_the_linear_ramp():
    assert noise.ramp_source(1.98) == "pwl(0 0 1.25e-05 1.98)"


def test_auto_and_a_number_are_read_as_tmax():
    assert noise.read_table(CASES / "noise_table_tmax_auto.tsv").tmax is None
    assert noise.read_table(CASES / "noise_table_tmax_number.tsv").tmax == pytest.approx(8e-9)


@pytest.mark.parametrize("case, message", [
    ("noise_table_garbled.tsv", "not a number"),
    ("noise_table_no_header.tsv", "header must be"),
    ("noise_table_falling.tsv", "does not rise"),
    ("noise_table_negative.tsv", "must be positive"),
    ("noise_table_short_line.tsv", "6 fields where 7 are needed"),
    ("noise_table_no_corner.tsv", "no corner"),
    ("noise_table_twice.tsv", "given twice"),
    ("noise_table_no_step.tsv", "noise_table_no_step.tsv: no noise_step_s"),
    ("noise_table_no_tmax.tsv", "noise_table_no_tmax.tsv: no tmax_s"),
    ("noise_table_no_end.tsv", "noise_table_no_end.tsv: no end_vdda_v"),
    ("noise_table_step_zero.tsv", "noise_table_step_zero.tsv: noise_step_s is '0', where a positive number of seconds"),
    ("noise_table_step_auto.tsv", "noise_step_s is 'auto', where a positive number of seconds is needed"),
    ("noise_table_tmax_negative.tsv", "tmax_s is '-8e-09', where a positive number of seconds or auto"),
    ("noise_table_tmax_word.tsv", "noise_table_tmax_word.tsv: tmax_s is 'fast'"),
    ("noise_table_end_garbled.tsv", "end_vdda_v is '0.85V', where a positive number of volts"),
    ("noise_table_raised_flag.tsv", "is not the kit's value"),
    ("noise_table_density_wrong.tsv", "is not the kit's value"),
    ("noise_table_raised_word.tsv", "raised is 'yes'"),
    ("noise_table_raised_above_end.tsv", "VDDA = 0.075 V is raised"),
    ("noise_table_no_form.tsv", "form_netlist_sha256 is None, where the 64 hex digits"),
    ("noise_table_form_short.tsv", "form_netlist_sha256 is 'b93f8ca8"),
    ("noise_table_form_capitals.tsv", "form_netlist_sha256 is '2B93F8CA"),
    ("noise_table_no_supply.tsv", "no form_supply"),
])
def test_bad_tables_refused(case, message):
    print(f"reading {case}, expecting {message!r}")
    with pytest.raises(noise.TableError, match=re.escape(message)):
        noise.read_table(CASES / case)


def test_missing_table_refused(tmp_path):
    with pytest.raises(noise.TableError, match="cannot read"):
        noise.read_table(tmp_path / "none.tsv")


def test_written_table_reads_back(tmp_path):
    table = corner_table("ff")
    noise.write_table(replace(table, tmax=8e-9), tmp_path / "ff.tsv", "tests/test_noise.py")
    again = noise.read_table(tmp_path / "ff.tsv")
    assert again.points == table.points and again.tmax == pytest.approx(8e-9)
    assert (again.step, again.end_vdda) == (table.step, table.end_vdda)
    assert (again.form_netlist, again.form_supply) == (table.form_netlist, table.form_supply)


def test_floor_applies_only_up_to_the_end_voltage():
    point = noise.Point(0.5, 0.3, 1e-30, 0.0)
    below = noise.raise_to_floor(point, 3e-30, end_vdda=0.6)
    above = noise.raise_to_floor(point, 3e-30, end_vdda=0.4)
    kept = noise.raise_to_floor(point, 0.5e-30, end_vdda=0.6)
    print(below, above, kept, sep="\n")
    assert below.raised and below.density == 3e-30 and below.kit == 1e-30
    assert not above.raised and above.density == 1e-30 and above.shot == 3e-30
    assert not kept.raised and kept.density == 1e-30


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
    found = {}
    for corner in ("tt", "ss", "ff"):
        table = corner_table(corner)
        found[corner] = table, noise_table.operating_points(table, CELL, tmp_path_factory.mktemp(f"noise_op_{corner}"))
    return found


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_table_within_band(operating, corner):
    table, (full, low) = operating[corner]
    assert low.vdda == noise_table.LOW_VDDA[corner]
    for verdict in noise_table.judge(table, full, low):
        print(f"{corner} {verdict.name}: table {verdict.table:.4e}, hand {verdict.hand:.4e}, ratio {verdict.ratio:.3f}")
        assert verdict.passed


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("where", ["full", "low"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_scaled_table_fails(operating, corner, where, factor):
    table, (full, low) = operating[corner]
    vdda = table.vdd if where == "full" else noise_table.LOW_VDDA[corner]
    verdicts = noise_table.judge(scaled(table, vdda, factor), full, low)
    failed = [verdict.name for verdict in verdicts if not verdict.passed]
    print(f"{corner} scaled by {factor:g} at {vdda:g} V: failed {failed}")
    assert failed == ["thermal" if where == "full" else "shot"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_raised_entry_at_the_low_point_fails(operating, corner):
    table, (full, low) = operating[corner]
    with pytest.raises(noise_table.CheckError, match="raised to the shot-noise floor"):
        noise_table.judge(raised_at(table, low.vdda), full, low)


def test_unknown_corner_has_no_low_point():
    with pytest.raises(noise_table.CheckError, match="no low check point for corner 'nokit'"):
        noise_table.low_vdda(replace(noise.read_table(TABLE), corner="nokit"))


@pytest.mark.parametrize("factor, passed", [(0.799, False), (0.801, True), (1.599, True), (1.601, False)])
def test_band_edges(factor, passed):
    print(f"table at {factor:g} times the hand value should {'pass' if passed else 'fail'}")
    verdict = noise_table.Verdict("thermal", 1.8, factor * 1e-24, 1e-24, "")
    assert verdict.passed is passed


def test_wrong_trip_voltage_fails(operating):
    table, (full, low) = operating["tt"]
    moved = replace(low, net=0.05 * low.id_n)
    with pytest.raises(noise_table.CheckError, match="flows into Q"):
        noise_table.judge(table, full, moved)


def run_check(*paths):
    command = [sys.executable, str(CHECK), *(str(path) for path in paths)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def test_check_passes_committed_tables():
    result = run_check(*(ROOT / "studies" / "noise" / f"{corner}.tsv" for corner in ("tt", "ss", "ff")))
    assert result.returncode == 0 and "noise_table: pass, 3 of 3 tables" in result.stdout


def test_check_fails_doubled_table(tmp_path):
    table = noise.read_table(TABLE)
    doubled = replace(table, points=[replace(point, density=2 * point.density, kit=2 * point.kit, shot=2 * point.shot)
                                     for point in table.points])
    noise.write_table(doubled, tmp_path / "tt.tsv", "tests/test_noise.py")
    result = run_check(tmp_path / "tt.tsv")
    assert result.returncode == 1 and "ratio" in result.stdout and "FAIL" in result.stdout + result.stderr


def test_check_fails_one_bad_table_of_several(tmp_path):
    table = corner_table("ff")
    noise.write_table(raised_at(table, noise_table.LOW_VDDA["ff"]), tmp_path / "ff.tsv", "tests/test_noise.py")
    result = run_check(TABLE, tmp_path / "ff.tsv")
    assert result.returncode == 1 and "raised to the shot-noise floor" in result.stderr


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


def test_floating_resistance_keeps_its_default_and_refuses_a_short_time_constant(capsys):
    # the default, 100 Mohm on C(Q) of about 0.865 fF, is 21.6 NT at 4 ns and 2.7 NT at 32 ns
    assert floating.RESISTANCE == 100e6
    assert floating.main(["--step", "32e-9"]) == 2
    assert "give a resistance of at least 740 Mohm" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        floating.main(["--resistance", "0"])


def test_floating_rms_span_grows_with_rc():
    assert floating.rc_time(100e6, 0.865e-15) == floating.RC_TIME
    assert floating.rc_time(110e6, 0.865e-15) == floating.RC_TIME
    assert floating.rc_time(3e9, 0.865e-15) == pytest.approx(1000 * 3e9 * 0.865e-15)


def test_rc_rms_is_kt_over_c_at_32_ns(tmp_path):
    # the resistor that keeps RC at 20 NT when NT is 32 ns
    capacitance = floating.storage_capacitance()
    resistance = 20 * 32e-9 / capacitance
    measured, hand = floating.rc_run(tmp_path, 32e-9, resistance=resistance)
    print(f"{resistance / 1e6:.0f} Mohm: rms {measured * 1e3:.3f} mV against sqrt(kT/C) {hand * 1e3:.3f} mV")
    assert abs(measured / hand - 1) <= 0.10


def test_trrandom_gives_the_same_noise_whatever_the_solver_step(tmp_path):
    # the premise of the step test: at one NT and seed, a finer tmax changes the solver's points, not the noise
    def samples(tmax, folder):
        lines = ["one trrandom source", ".option seed=5", "V1 a 0 dc 0 trrandom(2 32n 0 1 0)", "R1 a b 1k",
                 "C1 b 0 10f", ".control", f"tran 32n 2u 0 {tmax}"]
        lines += [f"meas tran x{k} find v(a) at={(k + 0.5) * 32e-9:g}" for k in range(40)]
        lines += [".endc", ".end"]
        found = spice.figures(spice.run("\n".join(lines), folder, timeout=120))
        return [found[f"x{k}"][0] for k in range(40)]

    coarse, fine = samples("8n", tmp_path / "coarse"), samples("1n", tmp_path / "fine")
    assert coarse == fine
    assert len(set(coarse)) == 40
