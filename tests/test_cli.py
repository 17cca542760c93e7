"""kutsel command tests."""

import contextlib
import hashlib
import io
import subprocess
import sys
import traceback
from pathlib import Path

import pytest

from kutsel import cli


def kutsel(*arguments, cwd):
    """Run the command in this process, which saves the start of a new interpreter for every case.

    An exception that escapes main is printed as a traceback with exit status 1, as the command would."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.chdir(cwd), contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        try:
            code = cli.main([str(argument) for argument in arguments])
        except SystemExit as exit:
            code = exit.code
        except Exception:
            traceback.print_exc()
            code = 1
    return subprocess.CompletedProcess(["kutsel", *arguments], code, output.getvalue(), errors.getvalue())


def kutsel_process(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "kutsel.cli", *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_cell_writes_gds_spice_png(tmp_path):
    # through the module's entry point, as the Makefile runs it
    result = kutsel_process("cell", "puf6t", "-o", "out/puf6t.gds", cwd=tmp_path)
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


# capacitor, resistor and pnp arrays
@pytest.mark.parametrize("arguments, name, generator", [
    (["mim", "cap_mim_m3_1", "--units", "4", "--groups", "2,2", "--w", "3", "--l", "4"], "mim_2x2",
     "kutsel mim cap_mim_m3_1 --units 4 --groups 2,2 --w 3 --l 4"),
    (["mim", "cap_mim_m3_1", "--units", "3", "--no-centroid", "--no-dummies"], "mim_3",
     "kutsel mim cap_mim_m3_1 --units 3 --w 10 --l 10 --no-centroid --no-dummies"),
    (["res", "res_xhigh_po_0p69", "--segments", "3", "--length", "2", "--connect", "parallel"], "res_3p",
     "kutsel res res_xhigh_po_0p69 --segments 3 --length 2 --connect parallel"),
    (["pnp", "pnp_05v5_W0p68L0p68", "--ratio", "2:7", "--no-centroid"], "pnp_2x7",
     "kutsel pnp pnp_05v5_W0p68L0p68 --ratio 2:7 --no-centroid"),
])
def test_array_command_writes_gds_spice_png(tmp_path, arguments, name, generator):
    print(" ".join(["kutsel", *arguments, "-o", f"build/{name}.gds"]))
    result = kutsel(*arguments, "-o", f"build/{name}.gds", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in ("gds", "spice", "png"):
        assert (tmp_path / f"build/{name}.{suffix}").stat().st_size > 0
        assert f"wrote build/{name}.{suffix}" in result.stdout
    first = (tmp_path / f"build/{name}.spice").read_text().splitlines()[0]
    assert first == f"* {name}, written by {generator} from the circuit model of kutsel"


# the commands of the Makefile that draw the committed sign-off fixtures
@pytest.mark.parametrize("name, arguments", [
    ("mim_8", "mim cap_mim_m3_1 --units 8"),
    ("mim_5p", "mim cap_mim_m3_1 --units 16 --w 12.35 --l 12.35 --no-dummies"),
    ("res_6", "res res_xhigh_po_0p35 --segments 6"),
    ("res_2meg", "res res_xhigh_po_0p35 --segments 16 --length 16.975"),
    ("pnp_1x8", "pnp pnp_05v5_W0p68L0p68 --ratio 1:8"),
])
def test_committed_array_views_rebuilt(tmp_path, name, arguments):
    print(f"kutsel {arguments} -o {name}.gds")
    result = kutsel(*arguments.split(), "-o", f"{name}.gds", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    committed = (Path(__file__).resolve().parents[1] / "views" / f"{name}.spice").read_text()
    assert committed.startswith(f"* {name}, written by kutsel {arguments.split()[0]} ")
    assert (tmp_path / f"{name}.spice").read_text() == committed


def test_res_two_runs_identical(tmp_path):
    assert_two_runs_identical(tmp_path, "r", "res", "res_xhigh_po_2p85", "--segments", "2", "--length", "1.5")


@pytest.mark.parametrize("arguments, message", [
    (["mim", "nokit", "--units", "4"], "device: unknown capacitor 'nokit'; accepted: cap_mim_m3_1"),
    (["res", "nokit", "--segments", "2"], "device: unknown resistor 'nokit'; accepted: res_xhigh_po_0p35, "),
    (["pnp", "nokit"], "device: unknown bipolar 'nokit'; accepted: pnp_05v5_W0p68L0p68, pnp_05v5_W3p40L3p40"),
    (["mim", "cap_mim_m3_1", "--units", "0"], "units must be a whole number of at least 1, not 0"),
    (["mim", "cap_mim_m3_1", "--units", "four"], "--units must be a whole number of at least 1, not 'four'"),
    (["mim", "cap_mim_m3_1"], "the following arguments are required: --units"),
    (["mim", "cap_mim_m3_1", "--units", "4", "--w", "40"], "w = 40.0 um is outside 2.0 to 30.0 um for cap_mim_m3_1"),
    (["mim", "cap_mim_m3_1", "--units", "4", "--l", "1.5"], "l = 1.5 um is outside 2.0 to 30.0 um"),
    (["mim", "cap_mim_m3_1", "--units", "4", "--w", "wide"], "--w must be a number in um, not 'wide'"),
    (["mim", "cap_mim_m3_1", "--units", "8", "--groups", "4,3"], "groups (4, 3) add up to 7, not to units = 8"),
    (["mim", "cap_mim_m3_1", "--units", "8", "--groups", "4:4"], "--groups must be whole numbers as A,B,..."),
    (["mim", "cap_mim_m3_1", "--units", "8", "--groups", "4,,4"], "--groups must be whole numbers"),
    (["mim", "cap_mim_m3_1", "--units", "8", "--groups", ""], "--groups must be whole numbers"),
    (["mim", "cap_mim_m3_1", "--units", "8", "--groups", "8,0"], "groups must be positive whole numbers"),
    (["mim", "cap_mim_m3_1", "--units", "9", "--groups", "3,3,3"], "groups: unit column 1 holds units of 3 groups"),
    (["res", "res_xhigh_po_0p35", "--segments", "0"], "segments must be a whole number of at least 1, not 0"),
    (["res", "res_xhigh_po_0p35", "--segments", "2.5"], "--segments must be a whole number of at least 1"),
    (["res", "res_xhigh_po_0p35", "--segments", "2", "--length", "0.5"],
     "length = 0.5 um is under the 0.51 um minimum of res_xhigh_po_0p35"),
    (["res", "res_xhigh_po_0p35", "--segments", "2", "--length", "2.002"], "length = 2.002 um is off the 5 nm grid"),
    (["res", "res_xhigh_po_0p35", "--segments", "2", "--connect", "ladder"],
     "connect: unknown connection 'ladder'; accepted: series, parallel"),
    (["res", "res_xhigh_po_0p35", "--segments", "2", "--length", "nan"], "length"),
    (["res", "res_xhigh_po_0p35", "--segments", "2", "--length", "inf"], "length"),
    (["mim", "cap_mim_m3_1", "--units", "4", "--w", "nan"], "w"),
    (["pnp", "pnp_05v5_W0p68L0p68", "--ratio", "1:3"], "ratio: no grid of 4 cells holds the centroids of (1, 3)"),
    (["pnp", "pnp_05v5_W0p68L0p68", "--ratio", "1:1"], "accepted: for example (1, 8), (2, 7) or (4, 4)"),
    (["pnp", "pnp_05v5_W0p68L0p68", "--ratio", "0:8"], "ratio must be two positive whole numbers"),
    (["pnp", "pnp_05v5_W0p68L0p68", "--ratio", "1-8"], "--ratio must be two positive whole numbers as A:B"),
    (["pnp", "pnp_05v5_W0p68L0p68", "--ratio", "1:8:1"], "--ratio must be two positive whole numbers as A:B"),
    (["pnp", "pnp_05v5_W0p68L0p68", "--ratio", "one:eight"], "--ratio must be two positive whole numbers"),
    (["pnp", "pnp_05v5_W0p68L0p68", "--centroid"], "unrecognized arguments: --centroid"),
    (["pnp", "pnp_05v5_W0p68L0p68", "-o", "out/pnp-1.gds"], "must be named after the top cell"),
    (["mim", "cap_mim_m3_1", "--units", "4", "-o", "out/1mim.gds"], "must be named after the top cell"),
    (["res", "res_xhigh_po_0p35", "--segments", "2", "-o", "out/res.x.gds"], "must be named after the top cell"),
    (["res", "res_xhigh_po_0p35", "--segments", "2", "-o", "out/res.oas"], "must end in .gds"),
])
def test_array_bad_option_writes_nothing(tmp_path, arguments, message):
    if "-o" not in arguments:
        arguments = arguments + ["-o", "out/x.gds"]
    print(" ".join(["kutsel", *arguments]))
    before = sorted(path.name for path in tmp_path.rglob("*"))
    result = kutsel(*arguments, cwd=tmp_path)
    assert result.returncode == 2, result.stderr
    assert message in result.stderr
    assert "error: " in result.stderr and "Traceback" not in result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*")) == before


# ramp gate netlist
def test_block_writes_netlist(tmp_path):
    result = kutsel("block", "rampgate", "-o", "build/rampgate.spice", cwd=tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "rampgate: C 5 pF (16 units of 12.35 um), R 2 Mohm (16 segments of 16.98 um)" in result.stdout
    assert "wrote build/rampgate.spice" in result.stdout
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["rampgate.spice"]
    netlist = (tmp_path / "build/rampgate.spice").read_text()
    assert netlist.startswith("* rampgate_cap, written by kutsel block rampgate --tau 10u --cap 5p from ")
    assert netlist == (Path(__file__).resolve().parents[1] / "views" / "rampgate.spice").read_text()


def without_generator(text):
    return [line for line in text.splitlines() if ", written by kutsel block rampgate " not in line]


@pytest.mark.parametrize("first, second", [
    (["--tau", "10u"], ["--tau", "1e-5"]),
    (["--cap", "5p"], ["--cap", "5e-12"]),
    (["--tau", "2.5U", "--cap", "1P"], ["--tau", "0.0000025", "--cap", "1e-12"]),
])
def test_block_suffix_or_plain_number(tmp_path, first, second):
    texts = []
    for folder, arguments in (("a", first), ("b", second)):
        print("kutsel block rampgate", " ".join(arguments))
        result = kutsel("block", "rampgate", *arguments, "-o", f"{folder}/rampgate.spice", cwd=tmp_path)
        assert result.returncode == 0, result.stderr
        texts.append((tmp_path / folder / "rampgate.spice").read_text())
    assert texts[0] != texts[1]
    assert without_generator(texts[0]) == without_generator(texts[1])


@pytest.mark.parametrize("arguments, message", [
    (["--tau", "0"], "tau = 0 s is outside 1.452e-07 to 4.005e-05 s"),
    (["--tau", "40.1u"], "tau = 4.01e-05 s is outside 1.452e-07 to 4.005e-05 s"),
    (["--tau", "0.14u"], "tau = 1.4e-07 s is outside"),
    (["--tau", "abc"], "--tau must be a number with an optional SPICE suffix, such as 10u or 5p, not 'abc'"),
    (["--tau", "10x"], "--tau must be a number with an optional SPICE suffix, such as 10u or 5p, not '10x'"),
    (["--tau", "nan"], "--tau must be a number with an optional SPICE suffix"),
    (["--tau=-10u"], "tau = -1e-05 s is outside"),
    (["--cap", "0"], "cap = 0 F is outside 1.479e-13 to 2.909e-11 F"),
    (["--cap", "30p"], "cap = 3e-11 F is outside 1.479e-13 to 2.909e-11 F"),
    (["--cap", "0.1p"], "cap = 1e-13 F is outside"),
    (["--cap", "five"], "--cap must be a number with an optional SPICE suffix, such as 10u or 5p, not 'five'"),
    (["--cap", "20p", "--tau", "1m"], "tau = 0.001 s is outside"),
])
def test_block_bad_value_writes_nothing(tmp_path, arguments, message):
    print(" ".join(["kutsel block rampgate", *arguments]))
    result = kutsel("block", "rampgate", *arguments, "-o", "out/rampgate.spice", cwd=tmp_path)
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name, output, message", [
    ("nokit", "out/nokit.spice", "unknown block 'nokit'; known blocks: rampgate"),
    ("rampgate", "out/x.spice", "output out/x.spice must be rampgate.spice in some folder"),
    ("rampgate", "out/rampgate.gds", "output out/rampgate.gds must be rampgate.spice in some folder"),
    ("rampgate", "out/rampgate.sp", "output out/rampgate.sp must be rampgate.spice in some folder"),
    ("rampgate", "out/rampgate", "output out/rampgate must be rampgate.spice in some folder"),
    ("rampgate", "file/rampgate.spice", "output folder file is not a folder"),
    ("rampgate", "/proc/rampgate.spice", "cannot write /proc/rampgate.spice"),
    ("rampgate", "/proc/none/rampgate.spice", "cannot write /proc/none/rampgate.spice"),
])
def test_block_bad_output_writes_nothing(tmp_path, name, output, message):
    (tmp_path / "file").write_text("")
    print(f"kutsel block {name} -o {output}")
    result = kutsel("block", name, "-o", output, cwd=tmp_path)
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert [path.name for path in tmp_path.rglob("*")] == ["file"]
    assert not Path("/proc/rampgate.spice").exists()
