"""make fingerprint: its calls, its one-chip deck, its kept results and its report."""

import math
import shutil
import subprocess
from itertools import combinations
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "fingerprint_study" / "tt_seed_1"
KEPT = ROOT / "studies" / "fingerprint"
EXTRACTED = ROOT / "build" / "extracted" / "puf8x8.spice"

from kutsel.scripts import load  # noqa: E402

study = load("fingerprint_study", ROOT / "studies" / "fingerprint_study.py")

from kutsel import spice  # noqa: E402
from kutsel.fingerprint import noise, population, states  # noqa: E402


# the calls


def make(*assignments):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "fingerprint", *assignments],
                          capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("assignments, message", [
    (("CHIPS=1",), "CHIPS=1: at least 2 are needed"),
    (("POWERUPS=1",), "POWERUPS=1: at least 2 are needed"),
    (("CHIPS=0",), "CHIPS=0: at least 2"),
    (("POWERUPS=0",), "POWERUPS=0: at least 2"),
    (("CHIPS=-3",), "CHIPS=-3: at least 2"),
    (("POWERUPS=-2",), "POWERUPS=-2: at least 2"),
    (("CHIPS=abc",), "CHIPS='abc' is not a whole number"),
    (("POWERUPS=2.5",), "POWERUPS='2.5' is not a whole number"),
    (("CHIPS=",), "CHIPS='' is not a whole number"),
    (("CORNER=nokit",), "CORNER='nokit' is not a corner of the specification"),
    (("NOISE_SCALE=-1",), "NOISE_SCALE='-1' must be a positive number"),
    (("JOBS=0",), "JOBS=0: at least 1 is needed"),
])
def test_a_bad_call_stops_with_a_message_and_runs_nothing(assignments, message):
    result = make(*assignments)
    assert result.returncode != 0
    assert message in result.stderr
    text = result.stdout + result.stderr
    # neither the layouts nor the netlists nor any chip were made
    assert "== kutsel" not in text and "signoff extract" not in text and "== make fingerprint" not in text
    assert "chip " not in result.stdout


def test_a_corner_without_a_noise_table_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(study.bench, "TABLES", tmp_path)
    with pytest.raises(study.StudyError, match="no noise table"):
        study.corner_of("tt")
    assert study.main(["--chips", "2", "--power-ups", "2", "--check"]) == 1


def test_a_good_call_passes_its_check():
    assert study.main(["--chips", "20", "--power-ups", "3", "--check"]) == 0
    assert study.main(["--chips", "2", "--power-ups", "2", "--corner", "ff", "--noise-scale", "10", "--check"]) == 0


# the deck of one chip


def tt_setup():
    corner, path = study.corner_of("tt")
    table = study.bench.table_for("tt", corner.process, corner.temp, corner.vdd, path)
    return corner, table


def test_one_chip_deck_holds_one_chip_its_seed_and_the_imbalance_after_the_last_power_up():
    corner, table = tt_setup()
    text = study.chip_deck(corner, 5, 3, table, str(EXTRACTED))
    assert ".option seed=5" in text and " tt_mm" in text
    assert "\nXa " in text and "\nXb " not in text
    assert text.count("trrandom(2 1.28e-07 0 1 0)") == 128
    assert text.count("\ntran 1.28e-07 ") == 3
    assert text.count("Bimb_q_") == 64 and text.count("Bimb_qb_") == 64
    # the imbalance comes after the last power-up, with the holds switched on only there
    assert text.index("alter vimb_on dc = 1") > text.rindex("\ntran ")
    assert "dc vdda 0.3 0.3 0.1" in text
    assert "deck_hd_inter_pct" not in text
    assert "Vimb_on imb_on 0 dc 0" in text


def test_scaled_noise_multiplies_the_density_and_nothing_else():
    _, table = tt_setup()
    louder = study.scaled(table, 100)
    assert [p.density for p in louder.points] == pytest.approx([100 * p.density for p in table.points])
    assert [p.kit for p in louder.points] == [p.kit for p in table.points]
    assert (louder.step, louder.tmax, louder.end_vdda) == (table.step, table.tmax, table.end_vdda)
    assert study.scaled(table, 1) is table


# one recorded chip


def recorded(tmp_path, change=None):
    folder = tmp_path / "chip"
    shutil.copytree(CASE, folder)
    log = (folder / "figures.txt").read_text()
    if change:
        log = change(log, folder)
    return study.evaluate_chip(log, folder, 1, 3, 10.0)


def test_the_recorded_chip_reads_its_bits_and_imbalance(tmp_path):
    chip = recorded(tmp_path)
    assert "".join(map(str, chip.bits[0])) == "0000000111111001110111111101001110111000100011110100011100001100"
    assert chip.bits[1] == chip.bits[0] and chip.bits[2] == chip.bits[0]
    assert chip.points == (330, 330, 330)
    assert len(chip.imbalance) == 64
    agree, counted, _ = population.sign_agreement(chip.imbalance, chip.bits[0])
    assert counted == 64 and agree >= 56


@pytest.mark.parametrize("change, message", [
    (lambda log, folder: log.replace("current_3           =  2.086424e-13", "current_3 = 2.13e-13"),
     "mismatch draw was not kept"),
    (lambda log, folder: log.replace("unresolved_2 = 0", "unresolved_2 = 1"), "left 1 storage node pairs unresolved"),
    (lambda log, folder: log.replace("deck_hw_pct = 53.125", "deck_hw_pct = 54.6875"), "hw_pct: the deck gives 54.6875"),
    (lambda log, folder: log.replace("deck_hd_intra_pct = 0\n", ""), "no single deck_hd_intra_pct"),
    (lambda log, folder: log.replace("imbalance_vdda = 0.3", "imbalance_vdda = 0.4"), "not read at VDDA"),
    (lambda log, folder: log.replace("imbalance_vdda = 0.3\n", ""), "not read at VDDA"),
    (lambda log, folder: log.replace("time_points_2 = 330\n", ""), "time_points_2"),
])
def test_a_recorded_chip_with_a_fault_in_its_log_fails(tmp_path, change, message):
    with pytest.raises((study.StudyError, study.bench.BenchError), match=message):
        recorded(tmp_path, change)


def garble(name, old, new):
    def change(log, folder):
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
        return log
    return change


@pytest.mark.parametrize("change", [
    garble("imbalance.txt", "a iqb", "a iq"),
    garble("imbalance.txt", "a iq ", "b iq "),
    garble("imbalance.txt", "E-", "X-"),
    garble("powerup_2.txt", "vdda", "vdd"),
])
def test_a_recorded_chip_with_a_garbled_state_fails(tmp_path, change):
    with pytest.raises((study.StudyError, states.FingerprintError)):
        recorded(tmp_path, change)


def test_a_missing_imbalance_file_fails(tmp_path):
    def remove(log, folder):
        (folder / "imbalance.txt").unlink()
        return log
    with pytest.raises(study.StudyError, match="cannot read"):
        recorded(tmp_path, remove)


# the kept results


def some_chip(seed, power_ups=3):
    bits = [[(seed + bit) % 2 for bit in range(64)] for _ in range(power_ups)]
    bits[-1][seed % 64] ^= 1
    return study.Chip(seed, 9.5, (1e-13, 1.001e-13), (330,) * power_ups, bits,
                      [float(bit - 31.5) for bit in range(64)])


def tt_key(power_ups=3, scale=1.0):
    corner, table = tt_setup()
    return study.key_for(corner, study.bench.TABLES / "tt.tsv", table, EXTRACTED, power_ups, scale)


def test_results_read_back_as_written(tmp_path):
    key = tt_key()
    chips = {seed: some_chip(seed) for seed in (3, 1, 2)}
    path = tmp_path / "tt.txt"
    study.write_results(path, key, chips)
    found, back = study.read_results(path)
    assert found == key
    assert sorted(back) == [1, 2, 3]
    for seed in chips:
        assert back[seed].bits == chips[seed].bits
        assert back[seed].imbalance == pytest.approx(chips[seed].imbalance, rel=1e-3)
    # the lines stand in seed order
    assert [line.split()[0] for line in path.read_text().splitlines() if line.startswith("seed=")] == \
        ["seed=1", "seed=2", "seed=3"]


def rewrite(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


@pytest.mark.parametrize("old, new, message", [
    ("# key corner = tt\n", "", "before the key lines corner"),
    ("# key corner = tt", "# key corner = tt\n# key corner = ss", "repeated"),
    ("# key corner = tt", "# key colour = tt", "unknown"),
    ("seed=2 ", "seed=1 ", "given twice"),
    ("bits=", "bits=2", "other than 0 and 1"),
    ("cpu_s=9.50", "cpu_s=fast", "does not parse"),
    ("imbalance_pct=", "imbalance_pct=nan,", "not finite"),
    ("seed=1 ", "chip=1 ", "not a chip line"),
    ("# key power_ups = 3", "# key power_ups = three", "power_ups is 'three'"),
    ("# key power_ups = 3", "# key power_ups = 1", "power_ups is '1'"),
])
def test_a_garbled_results_file_fails(tmp_path, old, new, message):
    path = tmp_path / "tt.txt"
    study.write_results(path, tt_key(), {seed: some_chip(seed) for seed in (1, 2)})
    rewrite(path, old, new)
    with pytest.raises((study.StudyError, states.FingerprintError), match=message):
        study.read_results(path)


def test_a_results_file_of_other_power_ups_fails_its_lines(tmp_path):
    path = tmp_path / "tt.txt"
    study.write_results(path, tt_key(), {1: some_chip(1, power_ups=2)})
    with pytest.raises(study.StudyError, match="gives 3 power-ups"):
        study.read_results(path)


def test_a_missing_results_file_fails_to_read(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.read_results(tmp_path / "none.txt")


def test_a_changed_key_starts_afresh_and_moves_the_old_file(tmp_path, capsys):
    path = tmp_path / "kept" / "tt.txt"
    study.write_results(path, tt_key(), {1: some_chip(1)})
    assert sorted(study.kept(path, tt_key(), tmp_path / "work")) == [1]
    assert study.kept(path, tt_key(power_ups=4), tmp_path / "work") == {}
    assert not path.exists()
    assert (tmp_path / "work" / "replaced_tt.txt").is_file()
    assert "power_ups changed" in capsys.readouterr().out


def test_every_key_part_changes_the_key():
    base = dict(tt_key())
    assert dict(tt_key(power_ups=4))["power_ups"] != base["power_ups"]
    assert dict(tt_key(scale=10))["noise_scale"] == "10"
    corner, table = tt_setup()
    other = study.key_for(corner, study.bench.TABLES / "tt.tsv", noise.Table(**{**table.__dict__, "tmax": None}),
                          EXTRACTED, 3, 1.0)
    assert dict(other)["tmax_s"] == "auto"
    assert set(base) == set(study.KEY)


# the command with its chips run by a stand-in, so that no simulation runs


def stand_in(monkeypatch, fail=(), calls=None):
    def run_chip(corner, seed, power_ups, table, netlist, work, kind=study.bench.KIND):
        if calls is not None:
            calls.append(seed)
        if seed in fail:
            raise spice.SpiceError(f"{work}/seed_{seed}: ngspice exited 1")
        return some_chip(seed, power_ups)
    monkeypatch.setattr(study, "run_chip", run_chip)


def call(tmp_path, chips, power_ups=3):
    return study.main(["--chips", str(chips), "--power-ups", str(power_ups), "--jobs", "2",
                       "--results", str(tmp_path / "kept"), "--work", str(tmp_path / "work")])


def test_a_failed_chip_is_reported_by_seed_and_fails_the_command(tmp_path, monkeypatch, capsys):
    calls = []
    stand_in(monkeypatch, fail={2}, calls=calls)
    assert call(tmp_path, 3) == 1
    output = capsys.readouterr()
    assert "chip 2: FAILED" in output.out
    assert "by seed: 2;" in output.err
    assert not (tmp_path / "work" / "report.md").exists()
    _, kept = study.read_results(tmp_path / "kept" / "tt.txt")
    assert sorted(kept) == [1, 3]
    # a second call runs only the chip that is missing
    calls.clear()
    stand_in(monkeypatch, calls=calls)
    assert call(tmp_path, 3) == 0
    assert calls == [2]
    assert (tmp_path / "work" / "report.md").is_file()


def test_a_larger_call_runs_only_the_missing_chips_and_a_smaller_one_none(tmp_path, monkeypatch):
    calls = []
    stand_in(monkeypatch, calls=calls)
    assert call(tmp_path, 2) == 0
    assert sorted(calls) == [1, 2]
    calls.clear()
    assert call(tmp_path, 4) == 0
    assert sorted(calls) == [3, 4]
    calls.clear()
    assert call(tmp_path, 3) == 0
    assert calls == []
    report = (tmp_path / "work" / "report.md").read_text()
    assert "3 chips, 3 power-ups" in report
    # other power-ups are another key: the study starts afresh
    calls.clear()
    assert call(tmp_path, 2, power_ups=2) == 0
    assert sorted(calls) == [1, 2]


def test_the_report_gives_every_figure_and_its_plots(tmp_path, monkeypatch):
    stand_in(monkeypatch)
    assert call(tmp_path, 4) == 0
    report = (tmp_path / "work" / "report.md").read_text()
    for text in ("Hamming weight", "inter-chip distance", "intra-chip distance", "min-entropy per cell",
                 "ideal cells (p = 0.5) at 4 chips", "Section IV.A",
                 "Bias of each cell", "Charging imbalance", "make fingerprint CHIPS=4 POWERUPS=3 CORNER=tt"):
        assert text in report
    for name in ("distances.png", "bias_map.png", "prediction.png"):
        image = tmp_path / "work" / "tt" / name
        assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"(tt/{name})" in report


# the kept results against a second computation


def committed(name="tt"):
    path = KEPT / f"{name}.txt"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return study.read_results(path)


def test_kept_tt_results_hold_their_figures_in_a_second_computation():
    key, chips = committed()
    ordered = [chips[seed] for seed in sorted(chips)]
    count = len(ordered)
    assert sorted(chips) == list(range(1, count + 1))
    figures = study.summary(ordered, int(dict(key)["power_ups"]))
    # the bench's own pairwise figures on the first 100 chips
    head = study.summary(ordered[:100], int(dict(key)["power_ups"]))
    second = states.figures({chip.seed: chip.bits for chip in ordered[:100]})
    for name in ("hw_pct", "hd_inter_pct", "hd_intra_pct"):
        assert head[name] == pytest.approx(second[name], abs=1e-9)
    # over every chip: ones counted bit by bit; a bit with k ones among N chips differs in k (N - k) pairs
    ones = [sum(chip.bits[0][bit] for chip in ordered) for bit in range(64)]
    assert figures["hw_pct"] == pytest.approx(100.0 * sum(ones) / (64 * count))
    pairs = count * (count - 1) / 2
    assert figures["hd_inter_pct"] == pytest.approx(100.0 * sum(k * (count - k) for k in ones) / (64 * pairs))
    flips = [sum(a != b for later in chip.bits[1:] for a, b in zip(chip.bits[0], later)) for chip in ordered]
    later = len(ordered[0].bits) - 1
    assert figures["hd_intra_pct"] == pytest.approx(100.0 * sum(flips) / (64 * later * count))
    # the min-entropy of cell 0,3 (bit 3) from its count of ones
    most = max(ones[3], count - ones[3]) / count
    assert figures["hmin_cells"][3] == pytest.approx(-math.log2(most))
    assert figures["hmin_ideal"] == pytest.approx(population.ideal_min_entropy(count))


def test_kept_tt_results_hold_the_min_entropy_row():
    """The stretch row min_entropy, at least 0.9 bits a cell across chips, on at least 1000 chips at tt."""
    key, chips = committed()
    assert len(chips) >= 1000
    ordered = [chips[seed] for seed in sorted(chips)]
    _, mean = population.min_entropy_per_cell([chip.bits[0] for chip in ordered])
    assert population.min_entropy_row(mean, len(ordered)) is None


def test_kept_tt_results_agree_with_the_recorded_chip(tmp_path):
    _, chips = committed()
    chip = recorded(tmp_path)
    assert chips[1].bits == chip.bits
    assert chips[1].imbalance == pytest.approx(chip.imbalance, rel=5e-3, abs=1e-3)


# one real run, and the imbalance against a second simulation


def test_two_chips_run_and_repeat_the_kept_bits(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extracted")
    assert study.main(["--chips", "2", "--power-ups", "2", "--jobs", "2", "--results", str(tmp_path / "kept"),
                       "--work", str(tmp_path / "work")]) == 0
    _, fresh = study.read_results(tmp_path / "kept" / "tt.txt")
    _, kept = committed()
    for seed in (1, 2):
        # the first two power-ups of a three-power-up run are the same trans
        assert fresh[seed].bits == kept[seed].bits[:2]
        assert fresh[seed].imbalance == pytest.approx(kept[seed].imbalance, rel=5e-3, abs=1e-3)


def test_the_imbalance_agrees_with_zero_volt_sources_in_a_second_deck(tmp_path):
    """Hold the nodes with 0 V sources in place of the conductance and read their branch currents."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extracted")
    corner = spice.corners()["tt"]
    q, qb = study.bench.storage("a")
    lines = spice.header("imbalance by 0 V sources, seed 1", corner, [EXTRACTED], mismatch=True, seed=1)
    lines.append(f"Xa {study.bench.ports()} puf8x8")
    lines.append(f"Vdda vdda 0 dc {study.IMBALANCE_VDDA:g}")
    lines += [f"Vh{side}_{index} {node} 0 dc 0" for side, names in (("q", q), ("qb", qb))
              for index, node in enumerate(names)]
    lines += [".control", "op"]
    for side in ("q", "qb"):
        for index in range(64):
            lines += [f"let held_{side}_{index} = i(vh{side}_{index})", f"echo held_{side}_{index} = $&held_{side}_{index}"]
    lines += [".endc", ".end"]
    found = spice.figures(spice.run("\n".join(lines), tmp_path / "second"))
    second = []
    for index in range(64):
        one, other = found[f"held_q_{index}"][0], found[f"held_qb_{index}"][0]
        second.append(100.0 * (one - other) / (abs(one) + abs(other)))
    chip = recorded(tmp_path)
    assert chip.imbalance == pytest.approx(second, rel=2e-3, abs=2e-3)
    # a sign error or a factor of 2 would show
    assert max(abs(value) for value in second) > 10
