"""kutsel command tests."""

import hashlib
import subprocess
import sys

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


def test_two_runs_identical(tmp_path):
    for folder in ("a", "b"):
        assert kutsel("cell", "puf6t", "-o", f"{folder}/puf6t.gds", cwd=tmp_path).returncode == 0
    assert digest(tmp_path / "a/puf6t.gds") == digest(tmp_path / "b/puf6t.gds")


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
