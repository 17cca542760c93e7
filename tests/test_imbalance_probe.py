"""The imbalance probe: its crossing search, its reading of the held currents and its judgement."""

import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from kutsel.scripts import load  # noqa: E402

probe = load("imbalance_probe", ROOT / "studies" / "imbalance_probe.py")


def write_trip(path, curves):
    """A wrdata file: for each of 64 cells a column of Vos and a column of the forcing residue."""
    vos = np.arange(-0.1, 0.1001, 0.002)
    columns = []
    for cell in range(64):
        columns += [vos, curves.get(cell, lambda v: v - 0.01)(vos)]
    np.savetxt(path, np.column_stack(columns))


def test_the_crossing_is_found_by_interpolation(tmp_path):
    write_trip(tmp_path / "t.txt", {0: lambda v: 2.0 * (v - 0.0213), 1: lambda v: -(v + 0.05)})
    offsets = probe.trip_offsets(tmp_path / "t.txt")
    assert offsets[0] == pytest.approx(21.3, abs=1e-6)
    assert offsets[1] == pytest.approx(-50.0, abs=1e-6)
    assert offsets[2] == pytest.approx(10.0, abs=1e-6)


def test_the_crossing_nearest_zero_is_taken_in_both_orders(tmp_path):
    # three crossings at -60, 7 and 80 mV, then at -7, 60 and -80 mV the other way round
    write_trip(tmp_path / "a.txt", {0: lambda v: (v + 0.06) * (v - 0.007) * (v - 0.08)})
    write_trip(tmp_path / "b.txt", {0: lambda v: (v - 0.06) * (v + 0.007) * (v + 0.08)})
    assert probe.trip_offsets(tmp_path / "a.txt")[0] == pytest.approx(7.0, abs=0.05)
    assert probe.trip_offsets(tmp_path / "b.txt")[0] == pytest.approx(-7.0, abs=0.05)


def test_a_cell_without_a_crossing_has_no_value(tmp_path):
    write_trip(tmp_path / "t.txt", {5: lambda v: v + 1.0})
    assert math.isnan(probe.trip_offsets(tmp_path / "t.txt")[5])


def test_a_short_trip_file_fails(tmp_path):
    np.savetxt(tmp_path / "t.txt", np.zeros((10, 20)))
    with pytest.raises(RuntimeError, match="128 columns"):
        probe.trip_offsets(tmp_path / "t.txt")


def test_held_currents_give_the_imbalance_and_refuse_a_garbled_line(tmp_path):
    path = tmp_path / "held.txt"
    names = [name for name, _, _ in probe.holds()]
    assert names[0] == "zero" and len(names) == 1 + len(probe.MID_VDDA)
    lines = []
    for name in names:
        lines.append(f"{name} q " + " ".join(["3e-10"] * 64))
        lines.append(f"{name} qb " + " ".join(["1e-10"] * 64))
    path.write_text("\n".join(lines) + "\n")
    held = probe.read_held(path)
    assert held["zero"] == pytest.approx([50.0] * 64)
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(RuntimeError, match="unexpected line"):
        probe.read_held(path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RuntimeError, match="no lines for"):
        probe.read_held(path)
    path.write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(RuntimeError, match="unexpected line"):
        probe.read_held(path)


def test_judge_leaves_out_cells_without_a_value():
    values = [5.0, -4.0, math.nan, 0.5]
    first = [1, 0, 1, 0]
    unstable = np.array([False, False, True, True])
    agree, counted, area, masked, left = probe.judge(values, first, unstable)
    assert (agree, counted, left) == (2, 3, 1)
    # the one unstable cell with a value, 0.5, lies below both stable ones
    assert area == 1.0
    assert masked == (0.9, 0.5, 1, 1)


def test_chips_that_are_not_kept_stop_the_probe(capsys):
    assert probe.main(["--chips", "100000"]) == 1
    assert "are not kept" in capsys.readouterr().err
    assert probe.main(["--chips", "1"]) == 1
    assert probe.main(["--corner", "nokit"]) == 1
    assert probe.main(["--corner", "ff", "--trip"]) == 1
    assert probe.main(["--chips", "2", "--first", "0"]) == 1
