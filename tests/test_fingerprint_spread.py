"""Run-to-run spread of the fingerprint figures."""

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "fingerprint" / "tt_sample_1"

spec = importlib.util.spec_from_file_location("fingerprint_spread", ROOT / "studies" / "fingerprint_spread.py")
spread = importlib.util.module_from_spec(spec)
sys.modules["fingerprint_spread"] = spread
spec.loader.exec_module(spread)


def run(folder, names=("tt_sample_1", "tt_sample_2")):
    for name in names:
        shutil.copytree(CASE, folder / name)
    return folder


def flip(sample, chip="a", bit=0):
    """Swap Q and QB of one cell in the first power-up of a sample."""
    path = sample / "powerup_1.txt"
    lines = path.read_text().splitlines()
    rows = {tuple(line.split()[:2]): index for index, line in enumerate(lines)}
    q, qb = (lines[rows[(chip, side)]].split() for side in ("q", "qb"))
    q[2 + bit], qb[2 + bit] = qb[2 + bit], q[2 + bit]
    lines[rows[(chip, "q")]], lines[rows[(chip, "qb")]] = " ".join(q), " ".join(qb)
    path.write_text("\n".join(lines) + "\n")


def test_equal_runs_have_no_spread(tmp_path, capsys):
    assert spread.main([str(run(tmp_path / "one")), str(run(tmp_path / "two"))]) == 0
    assert "bits changed: 0 of 512" in capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1])
def test_one_flipped_bit_in_either_run(tmp_path, order):
    one, two = run(tmp_path / "one"), run(tmp_path / "two")
    flip(two / "tt_sample_2", bit=63)
    first, second = spread.samples(one), spread.samples(two)
    rows, means, changed = spread.compare(*((first, second) if order == 1 else (second, first)))
    assert changed == 1
    moved = dict(rows)["tt_sample_2"]
    # bit 63 of chip A is 0 in the case file, so the flip adds a one
    assert moved["hw_pct"] == pytest.approx(order * 100 / 128)
    assert abs(moved["hd_intra_pct"]) == pytest.approx(100 / 128)
    assert means["hw_pct"][1] - means["hw_pct"][0] == pytest.approx(order * 100 / 256)


def test_different_samples_fail(tmp_path):
    one, two = run(tmp_path / "one"), run(tmp_path / "two", names=("tt_sample_1",))
    assert spread.main([str(one), str(two)]) == 1


def test_empty_or_garbled_run_fails(tmp_path):
    one = run(tmp_path / "one")
    (tmp_path / "empty").mkdir()
    assert spread.main([str(one), str(tmp_path / "empty")]) == 1
    two = run(tmp_path / "two")
    (two / "tt_sample_1" / "powerup_2.txt").write_text("vdda 1\na q 1\n")
    assert spread.main([str(one), str(two)]) == 1
