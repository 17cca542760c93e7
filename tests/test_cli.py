"""kutsel command tests."""

import hashlib
import subprocess
import sys
from pathlib import Path

import pytest


def kutsel(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "kutsel.cli", *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_cell_writes_gds_spice_png(tmp_path):
    result = kutsel("cell", "puf6t", "-o", "out/puf6t.gds", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in ("gds", "spice", "png"):
        assert (tmp_path / f"out/puf6t.{suffix}").stat().st_size > 0
        assert f"wrote out/puf6t.{suffix}" in result.stdout
    assert (tmp_path / "out/puf6t.spice").read_text().startswith("* puf6t, written by kutsel cell puf6t")


def assert_two_runs_identical(tmp_path, name, *arguments):
    for folder in ("a", "b"):
        result = kutsel(*arguments, "-o", f"{folder}/{name}.gds", cwd=tmp_path)
        assert result.returncode == 0, result.stderr
    assert digest(tmp_path / f"a/{name}.gds") == digest(tmp_path / f"b/{name}.gds")


def test_two_runs_identical(tmp_path):
    assert_two_runs_identical(tmp_path, "puf6t", "cell", "puf6t")


@pytest.mark.parametrize("arguments, message", [
    (["cell", "nokit_cell", "-o", "x.gds"], "unknown cell 'nokit_cell'"),
    (["cell", "puf6t"], "the following arguments are required: -o/--output"),
    (["cell", "puf6t", "-o", "x.gds", "--rows", "8"], "unrecognized arguments: --rows 8"),
    (["cell", "puf6t", "-o", "x.oas"], "must end in .gds"),
    (["cell", "puf6t", "-o", "file/x.gds"], "is not a folder"),
    (["cell", "puf6t", "-o", "/proc/none/x.gds"], "cannot write /proc/none/x.gds"),
    (["nokit", "puf6t"], "invalid choice: 'nokit'"),
])
def test_bad_call_writes_nothing(tmp_path, arguments, message):
    (tmp_path / "file").write_text("")
    before = sorted(path.name for path in tmp_path.rglob("*"))
    result = kutsel(*arguments, cwd=tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*")) == before


def test_array_writes_gds_spice_png(tmp_path):
    result = kutsel("array", "puf6t", "--rows", "8", "--cols", "8", "-o", "build/puf8x8.gds", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "puf8x8: 27.7 um x 39.8 um" in result.stdout
    for suffix in ("gds", "spice", "png"):
        assert (tmp_path / f"build/puf8x8.{suffix}").stat().st_size > 0
        assert f"wrote build/puf8x8.{suffix}" in result.stdout
    netlist = (tmp_path / "build/puf8x8.spice").read_text()
    assert "written by kutsel array puf6t --rows 8 --cols 8" in netlist
    assert ".subckt puf8x8 WL0 " in netlist


def test_array_two_runs_identical(tmp_path):
    assert_two_runs_identical(tmp_path, "puf3x2", "array", "puf6t", "--rows", "3", "--cols", "2")


@pytest.mark.parametrize("arguments, message", [
    (["array", "puf6t", "--rows", "0", "--cols", "8"], "--rows must be from 1 to 16, not 0"),
    (["array", "puf6t", "--rows", "8", "--cols", "17"], "--cols must be from 1 to 16, not 17"),
    (["array", "puf6t", "--rows", "-2", "--cols", "8"], "--rows must be from 1 to 16, not -2"),
    (["array", "puf6t", "--rows", "2.5", "--cols", "8"], "--rows must be a whole number from 1 to 16, not '2.5'"),
    (["array", "puf6t", "--rows", "eight", "--cols", "8"], "--rows must be a whole number from 1 to 16, not 'eight'"),
    (["array", "nokit_cell", "--rows", "8", "--cols", "8"], "unknown bitcell 'nokit_cell'"),
    (["array", "puf6t", "--cols", "8"], "the following arguments are required: --rows"),
    (["array", "puf6t", "--rows", "8", "--cols", "8", "-o", "out/puf-8.gds"], "must be named after the array's cell"),
    (["array", "puf6t", "--rows", "8", "--cols", "8", "-o", "x.oas"], "must end in .gds"),
])
def test_array_bad_call_writes_nothing(tmp_path, arguments, message):
    if "-o" not in arguments:
        arguments = arguments + ["-o", "out/puf8x8.gds"]
    before = sorted(path.name for path in tmp_path.rglob("*"))
    result = kutsel(*arguments, cwd=tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*")) == before


@pytest.mark.parametrize("arguments", [
    ["cell", "puf6t", "-o", "/proc/x.gds"],
    ["array", "puf6t", "--rows", "2", "--cols", "2", "-o", "/proc/x.gds"],
])
def test_failed_write_leaves_nothing(tmp_path, arguments):
    # /proc passes the writable probe as root, so the write itself fails part way
    result = kutsel(*arguments, cwd=tmp_path)
    assert result.returncode == 2
    assert "cannot write /proc/x.gds" in result.stderr
    assert "Traceback" not in result.stderr
    assert not any(path.name.startswith((".kutsel-", "x.")) for path in Path("/proc").iterdir())


def test_failed_write_removes_staged_files(tmp_path, monkeypatch):
    # a PNG that cannot be rendered must not leave the GDS or SPICE behind, nor the folder made for them
    from kutsel import export
    from kutsel.cells import puf6t

    def broken(cell, path, width=800):
        raise OSError("no preview")

    monkeypatch.setattr(export, "write_png", broken)
    target = tmp_path / "new/deeper/puf6t.gds"
    with pytest.raises(OSError, match="no preview"):
        export.write_cell(puf6t.layout(), puf6t.circuit().spice("test"), target)
    assert list(tmp_path.iterdir()) == []


def test_pair_with_ring_writes_gds_spice_png(tmp_path):
    result = kutsel("pair", "nfet_01v8", "--w", "0.84", "--l", "0.15", "--ring", "ptap", "-o", "build/pn.gds",
                    cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in ("gds", "spice", "png"):
        assert (tmp_path / f"build/pn.{suffix}").stat().st_size > 0
    netlist = (tmp_path / "build/pn.spice").read_text()
    generator = "kutsel pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated --ring ptap"
    assert netlist.startswith(f"* pn_core, written by {generator}")
    assert ".subckt pn DA DB GA GB S B" in netlist and "Xinner DA DB GA GB S B pn_core" in netlist


def test_mirror_two_runs_identical(tmp_path):
    assert_two_runs_identical(tmp_path, "m", "mirror", "pfet_01v8", "--w", "0.42", "--l", "0.3", "--ratio", "2:3")


@pytest.mark.parametrize("arguments, message", [
    (["pair", "nokit", "--w", "0.84", "--l", "0.15"], "device: unknown device 'nokit'; accepted: nfet_01v8, pfet_01v8"),
    (["pair", "nfet_01v8", "--w", "0.3", "--l", "0.15"], "w = 0.3 um is outside 0.42 to 100.0 um for nfet_01v8"),
    (["pair", "pfet_01v8", "--w", "0.84", "--l", "0.1"], "l = 0.1 um is under the 0.15 um minimum of pfet_01v8"),
    (["pair", "nfet_01v8", "--w", "0.84", "--l", "0.15", "--fingers", "0"],
     "fingers must be an even whole number of at least 2"),
    (["pair", "nfet_01v8", "--w", "0.84", "--l", "0.15", "--fingers", "3", "--style", "common_centroid"],
     "for style 'common_centroid' (half in each row), not 3"),
    (["pair", "nfet_01v8", "--w", "0.84", "--l", "0.15", "--fingers", "two"], "--fingers must be an even whole"),
    (["pair", "nfet_01v8", "--w", "0.84", "--l", "0.15", "--style", "zigzag"], "style: unknown style 'zigzag'"),
    (["pair", "nfet_01v8", "--w", "0.84", "--l", "0.15", "--ring", "deep"], "unknown ring kind 'deep'"),
    (["pair", "nfet_01v8", "--w", "wide", "--l", "0.15"], "--w must be a number in um, not 'wide'"),
    (["mirror", "nfet_01v8", "--w", "0.84", "--l", "0.5", "--ratio", "1:0"], "ratio must be two positive whole"),
    (["mirror", "nfet_01v8", "--w", "0.84", "--l", "0.5", "--ratio", "1.5:2"], "--ratio must be two positive whole"),
    (["mirror", "nfet_01v8", "--w", "0.84", "--l", "0.5", "--ratio", "4"], "--ratio must be two positive whole"),
    (["mirror", "nfet_01v8", "--w", "0.84", "--l", "0.5", "--ratio=-1:4"], "--ratio must be two positive whole"),
])
def test_bad_primitive_call_writes_nothing(tmp_path, arguments, message):
    before = sorted(path.name for path in tmp_path.rglob("*"))
    result = kutsel(*arguments, "-o", "out/x.gds", cwd=tmp_path)
    assert result.returncode == 2
    assert message in result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*")) == before
