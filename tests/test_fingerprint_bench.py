"""Fingerprint bench: its deck, its evaluation and the check of exported states."""

import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "fingerprint" / "tt_sample_1"
EXTRACTED = ROOT / "build" / "extracted" / "puf8x8.spice"

from kutsel.scripts import load  # noqa: E402

bench = load("fingerprint_bench", ROOT / "benches" / "fingerprint.py")
states = load("fingerprint_states", ROOT / "checks" / "fingerprint_states.py")

from kutsel.fingerprint import noise  # noqa: E402


# the deck


def tt_deck(**changes):
    table = noise.read_table(ROOT / "studies" / "noise" / "tt.tsv")
    arguments = dict(title="t", includes=[], vdd=1.8, table=table, current="@m.xa.x1.mp[id]")
    arguments.update(changes)
    return bench.deck(**arguments)


def test_deck_holds_two_chips_with_a_source_on_every_storage_node():
    text = tt_deck()
    assert text.count("trrandom(2 1.28e-07 0 1 0)") == 256
    for chip in "ab":
        for name in ("q_0_0", "qb_0_0", "q_7_7", "qb_7_7", "q_3_5"):
            assert f" 0 x{chip}.{name} I = " in text
        assert f"X{chip} " + " ".join(["0"] * 24) + " vdda 0 puf8x8" in text
    # the tt table ends at 0.85 V: 12.5 us * 0.85 / 1.8 = 5.902778 us, with NT 128 ns and tmax 32 ns
    assert text.count("\ntran 1.28e-07 5.902778e-06 0 3.2e-08\n") == 2
    assert text.count("echo time_points_") == 2
    assert ".option klu" in text


def test_deck_takes_its_settings_from_the_table():
    table = noise.read_table(ROOT / "studies" / "noise" / "tt.tsv")
    text = tt_deck(table=replace(table, step=16e-9, tmax=8e-9, end_vdda=0.7))
    print([line for line in text.splitlines() if line.startswith("tran")])
    # 12.5 us * 0.7 / 1.8 = 4.861111 us, and tmax after a start time of 0
    assert text.count("\ntran 1.6e-08 4.861111e-06 0 8e-09\n") == 2
    assert text.count("trrandom(2 1.6e-08 0 1 0)") == 256
    assert "sqrt" not in text and f"{noise.amplitude(table.points[-1].density, 16e-9):.6e}" in text
    # PU1 is read at a quarter of the step, before the noise gate opens
    assert text.count("meas tran current_1 find @m.xa.x1.mp[id] at=4e-09") == 1


def test_deck_with_ngspice_own_step_gives_no_tmax():
    table = noise.read_table(ROOT / "studies" / "noise" / "tt.tsv")
    text = tt_deck(table=replace(table, step=4e-9, tmax=None))
    assert text.count("\ntran 4e-09 5.902778e-06\n") == 2


def test_deck_without_settings_is_refused():
    table = noise.read_table(ROOT / "studies" / "noise" / "tt.tsv")
    for changes in ({"step": None}, {"end_vdda": None}):
        with pytest.raises(bench.BenchError, match="no noise step or end voltage"):
            tt_deck(table=replace(table, **changes))


def test_deck_refuses_one_power_up():
    with pytest.raises(bench.BenchError, match="at least two"):
        tt_deck(power_ups=1)


@pytest.mark.parametrize("vdd", [0.85, 0.8])
def test_supply_that_never_passes_the_end(vdd):
    with pytest.raises(bench.BenchError, match="does not pass"):
        bench.stop_time(vdd, 0.85)


def test_stop_time_at_each_corner():
    assert bench.stop_time(1.8, 0.85) == pytest.approx(12.5e-6 * 0.85 / 1.8)
    assert bench.stop_time(1.62, 0.6) == pytest.approx(12.5e-6 * 0.6 / 1.62)
    assert bench.stop_time(1.98, 1.0) == pytest.approx(12.5e-6 / 1.98)


def test_table_of_another_temperature_is_refused():
    assert bench.table_for("ss", "ss", "125", 1.62).corner == "ss"
    with pytest.raises(bench.BenchError, match="temperature"):
        bench.table_for("ss", "ss", "-40", 1.62)
    with pytest.raises(bench.BenchError, match="process"):
        bench.table_for("tt", "ff", "27", 1.8)
    with pytest.raises(bench.BenchError, match="supply"):
        bench.table_for("tt", "tt", "27", 1.62)


def test_table_given_by_path_is_read_and_one_of_another_corner_refused(tmp_path):
    table = noise.read_table(ROOT / "studies" / "noise" / "tt.tsv")
    path = tmp_path / "tt_16.tsv"
    noise.write_table(replace(table, step=16e-9, tmax=8e-9), path, "tests/test_fingerprint_bench.py")
    given = bench.table_for("tt", "tt", "27", 1.8, path)
    assert (given.step, given.tmax) == (16e-9, 8e-9)
    with pytest.raises(bench.BenchError, match="table of corner tt"):
        bench.table_for("ss", None, None, None, path)
    with pytest.raises(noise.TableError, match="cannot read"):
        bench.table_for("tt", path=tmp_path / "none.tsv")


def test_table_option_outside_signoff_only(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        bench.main(["--table", str(ROOT / "studies" / "noise" / "tt.tsv")])
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench.main(["--corner", "tt", "--table", str(tmp_path / "none.tsv"), "-o", str(tmp_path / "r")]) == 1
    assert "cannot read" in capsys.readouterr().err


# the bench form


def test_form_of_the_committed_tables_is_the_extracted_array_on_the_ramp():
    netlist = extracted()
    for corner, vdd in (("tt", 1.8), ("ss", 1.62), ("ff", 1.98)):
        table = noise.read_table(ROOT / "studies" / "noise" / f"{corner}.tsv")
        text = bench.deck("t", [], vdd, table, "@m.xa.x1.mp[id]")
        lines, held = bench.form(table, netlist, text)
        assert held, lines
        assert "form = held" in lines


def test_netlist_digest_reads_the_subcircuit_alone(tmp_path):
    digest = bench.netlist_digest(extracted())
    wrapped = tmp_path / "cells.spice"
    wrapped.write_text("* The cells of bench fingerprint\n" + extracted().read_text() + "\n.subckt other a b\n.ends\n")
    assert bench.netlist_digest(wrapped) == digest
    text = extracted().read_text()
    (tmp_path / "none.spice").write_text(text.replace(".subckt puf8x8", ".subckt puf8x9"))
    with pytest.raises(bench.BenchError, match="0 subcircuits puf8x8"):
        bench.netlist_digest(tmp_path / "none.spice")
    (tmp_path / "twice.spice").write_text(text + text)
    with pytest.raises(bench.BenchError, match="2 subcircuits puf8x8"):
        bench.netlist_digest(tmp_path / "twice.spice")
    (tmp_path / "open.spice").write_text(text.replace(".ends", "* no end"))
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.netlist_digest(tmp_path / "open.spice")


def test_another_netlist_or_supply_is_another_form(tmp_path):
    table = noise.read_table(ROOT / "studies" / "noise" / "tt.tsv")
    text = bench.deck("t", [], 1.8, table, "@m.xa.x1.mp[id]")
    changed = tmp_path / "puf8x8.spice"
    changed.write_text(extracted().read_text().replace("w=0.42", "w=0.84", 1))
    lines, held = bench.form(table, changed, text)
    assert not held and "form = other" in lines
    replay = text.replace("Vdda vdda 0 pwl(0 0 1.25e-05 1.8)", "Vdda vdda 0 pwl(0 0 1e-06 0.2 1.25e-05 1.8)")
    lines, held = bench.form(table, extracted(), replay)
    assert not held and "supply = pwl(0 0 1e-06 0.2 1.25e-05 1.8)" in lines
    with pytest.raises(bench.BenchError, match="0 supply sources"):
        bench.form(table, extracted(), text.replace("Vdda vdda 0", "Vx vdda 0"))


def test_table_of_an_unknown_corner_fails():
    with pytest.raises(noise.TableError):
        bench.table_for("nokit")


# the PU1 device in the extracted netlist


def extracted():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make extracted"
    return EXTRACTED


def test_pull_up_found_in_the_extracted_array():
    name = bench.pull_up(extracted())
    assert name.startswith("@m.xa.x") and name.endswith(".msky130_fd_pr__pfet_01v8[id]")


def array_netlist(path, pull_ups=1, drop=None):
    """Write a netlist with every storage pair on a device, and PU1 of cell 0,0 given `pull_ups` times."""
    lines = [".subckt puf8x8 VDDA VSS"]
    for row in range(8):
        for col in range(8):
            if (row, col) != drop:
                lines.append(f"XD{row}{col} q_{row}_{col} qb_{row}_{col} VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15")
    lines += ["X5 q_0_0 qb_0_0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"] * pull_ups
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


def test_pull_up_of_a_made_netlist(tmp_path):
    assert bench.pull_up(array_netlist(tmp_path / "n.spice")) == "@m.xa.x5.msky130_fd_pr__pfet_01v8[id]"


@pytest.mark.parametrize("count", [0, 2])
def test_pull_up_missing_or_twice_fails(tmp_path, count):
    with pytest.raises(bench.BenchError, match=f"{count} devices"):
        bench.pull_up(array_netlist(tmp_path / "n.spice", pull_ups=count))


@pytest.mark.parametrize("cell", [(7, 7), (3, 5)])
def test_storage_net_missing_fails(tmp_path, cell):
    with pytest.raises(bench.BenchError, match="2 storage nets reach no device"):
        bench.pull_up(array_netlist(tmp_path / "n.spice", drop=cell))


# evaluation of one run


def case_run(tmp_path, **lines):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    figures = {"current_1": "2.085769e-13", "current_2": "2.085767e-13", "unresolved_1": "0",
               "unresolved_2": "0", "deck_hw_pct": "53.125", "deck_hd_inter_pct": "43.75",
               "deck_hd_intra_pct": "0.78125", "time_points_1": "1394", "time_points_2": "1401"}
    figures.update(lines)
    log = "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)
    return folder, log


def test_evaluate_the_recorded_sample(tmp_path):
    folder, log = case_run(tmp_path)
    figures, bits = bench.evaluate(log, folder)
    assert figures["hw_pct"] == 53.125 and figures["hd_intra_pct"] == 0.78125
    assert figures["time_points_1"] == 1394 and figures["time_points_2"] == 1401
    assert len(bits["a"]) == 2 and len(bits["a"][0]) == 64


def test_evaluate_the_recorded_log(tmp_path):
    # the ngspice log of the recorded sample, with its time points after each power-up
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    figures, _ = bench.evaluate((CASE / "run.log").read_text(), folder)
    print({name: value for name, value in figures.items()})
    assert figures["time_points_1"] == 332 and figures["time_points_2"] == 332
    assert figures["hd_inter_pct"] == 43.75


@pytest.mark.parametrize("name, value, message", [
    ("deck_hw_pct", "53.9062", "hw_pct: the deck gives"),
    ("deck_hw_pct", "52.3438", "hw_pct: the deck gives"),
    ("deck_hd_intra_pct", "0", "hd_intra_pct: the deck gives"),
    ("deck_hd_inter_pct", None, "no single deck_hd_inter_pct"),
    ("unresolved_2", "1", "left 1 storage node"),
    ("unresolved_1", None, "no single unresolved_1"),
    ("current_2", "2.109e-13", "mismatch draw was not kept"),
    ("current_2", "2.062e-13", "mismatch draw was not kept"),
    ("current_1", None, "lacks a PU1 current"),
    ("time_points_2", None, "no single time_points_2"),
    ("time_points_1", "1", "no single time_points_1"),
])
def test_evaluate_fails(tmp_path, name, value, message):
    folder, log = case_run(tmp_path, **{name: value})
    with pytest.raises(bench.BenchError, match=message):
        bench.evaluate(log, folder)


def test_current_just_inside_the_agreement_passes(tmp_path):
    folder, log = case_run(tmp_path, current_2=f"{2.085769e-13 * (1 + 0.99 * bench.CURRENT_AGREE):.7e}")
    bench.evaluate(log, folder)


# the second method: figures recomputed from the exported states


def test_recorded_sample_agrees(capsys):
    assert states.main([str(CASE)]) == 0
    assert "1 of 1 runs agree" in capsys.readouterr().out


@pytest.mark.parametrize("damage, message", [
    ("netlist", "netlist_sha256 differ"),
    ("supply", "supply differ"),
    ("claims_held", "does not follow"),
    ("claims_other", "does not follow"),
    ("missing", "cannot read"),
    ("garbled", "unexpected line"),
    ("twice", "unexpected line"),
    ("unknown", "unexpected line"),
    ("short", "form.txt: no table_supply, form"),
])
def test_run_on_another_form_fails_the_check(tmp_path, capsys, damage, message):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    path = folder / "form.txt"
    text = path.read_text()
    digest = text.split("\n")[0].split(" = ")[1]
    other = "0" * 64
    if damage == "netlist":
        text = text.replace(f"netlist_sha256 = {digest}", f"netlist_sha256 = {other}", 1).replace("held", "other")
    elif damage == "supply":
        text = text.replace("supply = pwl(0 0 1.25e-05 1.8)", "supply = pwl(0 0 1e-05 1.8)", 1).replace("held", "other")
    elif damage == "claims_held":
        text = text.replace(f"netlist_sha256 = {digest}", f"netlist_sha256 = {other}", 1)
    elif damage == "claims_other":
        text = text.replace("held", "other")
    elif damage == "garbled":
        text += "form held\n"
    elif damage == "twice":
        text += "form = held\n"
    elif damage == "unknown":
        text += "seed = 1\n"
    elif damage == "short":
        text = "\n".join(text.splitlines()[:3]) + "\n"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(text)
    assert states.main([str(folder)]) == 1
    assert message in capsys.readouterr().out


@pytest.mark.parametrize("value", ["53.9062", "52.3438"])
def test_printed_figure_one_bit_off_fails(tmp_path, value):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    log = folder / "command.log"
    log.write_text(log.read_text().replace("hw_pct = 53.125", f"hw_pct = {value}"))
    assert states.main([str(folder)]) == 1


@pytest.mark.parametrize("damage", ["garble", "drop_state", "drop_log", "drop_figure"])
def test_damaged_run_fails(tmp_path, damage):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    if damage == "garble":
        path = folder / "powerup_2.txt"
        path.write_text(path.read_text().replace("vdda 0.85", "vdda 0.85 1", 1))
    elif damage == "drop_state":
        (folder / "powerup_2.txt").unlink()
    elif damage == "drop_log":
        (folder / "command.log").unlink()
    else:
        log = folder / "command.log"
        log.write_text(log.read_text().replace("hd_inter_pct = 43.75\n", ""))
    assert states.main([str(folder)]) == 1


def test_folder_of_runs_with_one_bad_fails(tmp_path):
    for name in ("tt_sample_1", "tt_sample_2"):
        shutil.copytree(CASE, tmp_path / name)
    assert states.main([str(tmp_path)]) == 0
    (tmp_path / "tt_sample_2" / "powerup_1.txt").write_text("vdda 1\n")
    assert states.main([str(tmp_path)]) == 1


def test_folder_without_runs_fails(tmp_path):
    assert states.main([str(tmp_path)]) == 1


# whole runs in ngspice


def run_bench(folder, seed):
    code = bench.main(["--corner", "tt", "--seed", str(seed), "--mismatch", "-o", str(folder)])
    return code, folder


def test_seeded_runs_repeat_and_keep_their_mismatch(tmp_path, capsys):
    extracted()
    # two runs of one seed and one of another, side by side, one thread each
    jobs = [(tmp_path / "once", 3), (tmp_path / "again", 3), (tmp_path / "other", 4)]
    print("running the fingerprint bench three times at tt, about 4 minutes")
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: run_bench(*job), jobs))
    assert [code for code, _ in results] == [0, 0, 0]
    printed = capsys.readouterr().out
    print(printed)

    once, again, other = (folder for _, folder in results)
    for index in (1, 2):
        name = f"powerup_{index}.txt"
        assert (once / name).read_text() == (again / name).read_text(), f"{name} differs between equal seeds"

    # the PU1 current repeats within a run and moves with the seed
    def currents(folder):
        log = (folder / "run.log").read_text()
        return [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("current_")]

    first, other_currents = currents(once), currents(other)
    print(f"PU1 current of cell 0,0, seed 3: {first}; seed 4: {other_currents}")
    assert len(first) == 2 and abs(first[1] - first[0]) <= bench.CURRENT_AGREE * abs(first[0])
    assert abs(other_currents[0] - first[0]) > bench.CURRENT_AGREE * abs(first[0])


@pytest.mark.parametrize("chips", [("b",), ("a", "b", "c"), ("a", "a"), ()])
def test_deck_refuses_other_chips(chips):
    with pytest.raises(bench.BenchError, match="at most two chips"):
        tt_deck(chips=chips)


def test_one_chip_deck_prints_no_inter_chip_distance():
    text = tt_deck(chips=("a",), after=["echo done_after = 1"])
    assert "\nXa " in text and "\nXb " not in text
    assert "deck_hd_inter_pct" not in text and "deck_hd_intra_pct" in text
    assert text.index("echo done_after = 1") > text.rindex("\ntran ")

