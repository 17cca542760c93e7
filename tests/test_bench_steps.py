"""The study that chooses NT and tmax: its tables, its chains and its reading of run folders."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import bench_steps  # noqa: E402
from kutsel.fingerprint import noise  # noqa: E402

NS = 1e-9


def write_run(work, corner, nt, tmax, power_ups, seed, bits_a, bits_b, points=400, cpu=20.0):
    folder = bench_steps.folder(corner, nt, tmax, power_ups, seed, work)
    folder.mkdir(parents=True)
    for index in range(1, power_ups + 1):
        lines = ["vdda 1.0"]
        for chip, bits in (("a", bits_a[index - 1]), ("b", bits_b[index - 1])):
            lines.append(f"{chip} q " + " ".join("1" if bit else "0" for bit in bits))
            lines.append(f"{chip} qb " + " ".join("0" if bit else "1" for bit in bits))
        (folder / f"powerup_{index}.txt").write_text("\n".join(lines) + "\n")
    figures = [f"time_points_{index} = {points}" for index in range(1, power_ups + 1)]
    (folder / "figures.txt").write_text("\n".join(figures + [f"ngspice_cpu_s = {cpu}"]) + "\n")


def base(seed):
    return [(seed + bit) % 2 for bit in range(64)], [(seed * bit) % 2 for bit in range(64)]


def chain_runs(work, changed):
    """Runs of tmax 64, 32 and 16 ns at NT 64 ns; `changed` maps tmax to the bits it flips in seed 1."""
    for tmax in (64 * NS, 32 * NS, 16 * NS):
        for seed in bench_steps.SEEDS:
            a, b = base(seed)
            a = list(a)
            if seed == 1:
                for bit in changed.get(tmax, ()):
                    a[bit] ^= 1
            write_run(work, "tt", 64 * NS, tmax, 2, seed, [a, a], [b, b])


def test_labels_and_folders():
    assert bench_steps.label(4 * NS, None) == "nt4ns_auto"
    assert bench_steps.label(32 * NS, 8 * NS) == "nt32ns_t8ns"
    path = bench_steps.folder("ff", 32 * NS, 8 * NS, 6, 3, Path("w"))
    assert path == Path("w/ff/nt32ns_t8ns/p6/seed_3")


def test_the_first_tmax_whose_half_holds_is_taken(tmp_path):
    # 64 against 32 ns: three bits differ; 32 against 16 ns: one
    chain_runs(tmp_path, {64 * NS: (0, 1, 2), 32 * NS: (), 16 * NS: (5,)})
    rows, chosen = bench_steps.chain("tt", 64 * NS, (64 * NS, 32 * NS, 16 * NS), tmp_path)
    assert [row[2].holds for row in rows] == [False, True]
    assert chosen == 32 * NS


def test_no_tmax_is_taken_when_every_half_fails(tmp_path):
    chain_runs(tmp_path, {64 * NS: (0, 1, 2), 32 * NS: (10, 11, 12, 13, 14, 15), 16 * NS: ()})
    rows, chosen = bench_steps.chain("tt", 64 * NS, (64 * NS, 32 * NS, 16 * NS), tmp_path)
    assert [row[2].details["differ"] for row in rows] == [(9, 9), (6, 6)]
    assert chosen is None


def test_a_missing_run_fails_the_chain(tmp_path):
    chain_runs(tmp_path, {})
    for path in (tmp_path / "tt" / "nt64ns_t32ns" / "p2" / "seed_7").iterdir():
        if path.name == "figures.txt":
            path.unlink()
    rows, chosen = bench_steps.chain("tt", 64 * NS, (64 * NS, 32 * NS, 16 * NS), tmp_path)
    assert not rows[0][2].holds and "seed 7" in rows[0][2].reasons[0]


def test_costs_are_the_means_over_the_runs(tmp_path):
    a, b = base(1)
    write_run(tmp_path, "tt", 64 * NS, 32 * NS, 2, 1, [a, a], [b, b], points=400, cpu=20.0)
    write_run(tmp_path, "tt", 64 * NS, 32 * NS, 2, 2, [a, a], [b, b], points=500, cpu=30.0)
    cost = bench_steps.costs("tt", 64 * NS, 32 * NS, 2, tmp_path)
    assert (cost["points"], cost["cpu"], cost["cpu_low"], cost["cpu_high"]) == (450, 25, 20, 30)
    (bench_steps.folder("tt", 64 * NS, 32 * NS, 2, 2, tmp_path) / "figures.txt").write_text("ngspice_cpu_s = 3\n")
    with pytest.raises(bench_steps.StudyError, match="lacks time points"):
        bench_steps.costs("tt", 64 * NS, 32 * NS, 2, tmp_path)


def test_table_copy_changes_only_nt_and_tmax(tmp_path):
    path = bench_steps.write_table("ff", 32 * NS, 8 * NS, tmp_path)
    copy = noise.read_table(path)
    table = noise.read_table(ROOT / "studies" / "noise" / "ff.tsv")
    assert (copy.step, copy.tmax) == (32 * NS, 8 * NS)
    assert copy.points == table.points and copy.end_vdda == table.end_vdda
    assert (copy.form_netlist, copy.form_supply) == (table.form_netlist, table.form_supply)


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        bench_steps.main(["--corners", "nokit", "--no-run"])


def test_run_chain_takes_the_first_tmax_that_holds_without_running_what_is_there(tmp_path):
    chain_runs(tmp_path, {64 * NS: (0, 1, 2)})
    assert bench_steps.run_chain("tt", 64 * NS, (64 * NS, 32 * NS, 16 * NS), 1, tmp_path) == 32 * NS


def remove_seeds(work, label, seeds):
    import shutil
    for seed in seeds:
        shutil.rmtree(work / "tt" / label / "p2" / f"seed_{seed}")


def test_a_pair_that_fails_on_fewer_seeds_fails(tmp_path):
    chain_runs(tmp_path, {64 * NS: (0, 1, 2)})
    remove_seeds(tmp_path, "nt64ns_t64ns", range(5, 21))
    verdict, count = bench_steps.step_pair("tt", 64 * NS, 64 * NS, 32 * NS, tmp_path)
    assert count == 4 and not verdict.holds


def test_a_pair_that_holds_on_fewer_seeds_is_undecided(tmp_path):
    chain_runs(tmp_path, {64 * NS: (0,)})
    remove_seeds(tmp_path, "nt64ns_t32ns", range(5, 21))
    with pytest.raises(bench_steps.StudyError, match="holds on 4 seeds"):
        bench_steps.step_pair("tt", 64 * NS, 64 * NS, 32 * NS, tmp_path)


def test_a_failed_run_is_not_a_missing_one(tmp_path):
    chain_runs(tmp_path, {})
    (bench_steps.folder("tt", 64 * NS, 32 * NS, 2, 9, tmp_path) / "figures.txt").unlink()
    verdict, count = bench_steps.step_pair("tt", 64 * NS, 64 * NS, 32 * NS, tmp_path)
    assert count == 20 and not verdict.holds and "seed 9" in verdict.reasons[0]
