# Matching check tests

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kutsel import spice, tech

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "checks" / "matching.py"
CASES = ROOT / "tests" / "cases" / "matching"
BUILD = ROOT / "build"
FIXTURES = ["pair_n", "pair_n_ptap", "pair_p_cc_ntap", "mirror_n_1x4_ptap"]

spec = importlib.util.spec_from_file_location("matching", SCRIPT)
matching = importlib.util.module_from_spec(spec)
sys.modules["matching"] = matching
spec.loader.exec_module(matching)


def run_check(capsys, *arguments):
    arguments = [str(argument) for argument in arguments]
    print("running matching.py", " ".join(arguments))
    code = matching.main(arguments)
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out, output.err


def figure_line(output, cell, name):
    prefix = f"matching: {cell}: {name} "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    assert len(lines) == 1, f"no single line for {name} of {cell}"
    return lines[0]


def edit(text, device, values=None, delete=False):
    # Change key=value fields on one device line, or drop the line
    lines = []
    for line in text.splitlines():
        if line.split()[:1] == [device]:
            if delete:
                continue
            for key, value in (values or {}).items():
                line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
                assert count == 1
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_netlist(folder, cell, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(text)
    return folder


def base(cell="pair_n"):
    return (CASES / f"{cell}.spice").read_text()


def failing(output, cell):
    prefix = f"matching: {cell}: "
    return {line[len(prefix):].split("  ")[0].strip() for line in output.splitlines()
            if line.startswith(prefix) and line.endswith(": FAIL") and " worst " not in line}


def assert_verdict(code, output, cell, figure, verdict):
    # A change to one finger moves the spread of the fingers twice as far as a sum of two
    assert figure_line(output, cell, figure).endswith(f": {verdict}")
    if verdict == "FAIL":
        assert code == 1
    else:
        assert failing(output, cell) <= {"finger areas", "finger perimeters"}


# Fixtures of make layouts extracted
def test_fixtures_pass():
    command = [sys.executable, str(SCRIPT), *FIXTURES]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "matching: PASS: 4 cells" in result.stdout
    assert "A:B 2.0000, pattern 2 : 1, off 0.000 %" in figure_line(result.stdout, "pair_n", "drain net area")
    assert "A:B 1.0000, pattern 1 : 1, off 0.000 %" in figure_line(result.stdout, "pair_n", "drain area")
    assert "REF 2  OUT 8  (gates in the GDS 2 and 8)" in figure_line(result.stdout, "mirror_n_1x4_ptap", "fingers")
    for cell in FIXTURES:
        assert figure_line(result.stdout, cell, "worst").endswith(": pass")


@pytest.mark.parametrize("cell", ["pair_n", "mirror_n_1x4_ptap"])
def test_hand_written_netlists_pass(capsys, tmp_path, cell):
    folder = write_netlist(tmp_path, cell, base(cell))
    code, output, _ = run_check(capsys, cell, "--netlist-dir", folder)
    assert code == 0
    assert "matching: PASS: 1 cell" in output


# Area and perimeter sums just inside and just past 1 %. X4 is a finger of A
# and X2 one of B, and X0 is the dummy that shares a DA column.
RATIO_CASES = [
    ("drain area", "X4", "ad", "0.1200", "FAIL"),
    ("drain area", "X4", "ad", "0.1190", "pass"),
    ("drain area", "X2", "ad", "0.1200", "FAIL"),
    ("drain area", "X2", "ad", "0.1190", "pass"),
    ("drain perimeter", "X4", "pd", "1.145", "FAIL"),
    ("drain perimeter", "X4", "pd", "1.135", "pass"),
    ("drain perimeter", "X2", "pd", "1.145", "FAIL"),
    ("drain perimeter", "X2", "pd", "1.135", "pass"),
    ("source area", "X4", "as", "0.1200", "FAIL"),
    ("source area", "X4", "as", "0.1190", "pass"),
    ("source area", "X2", "as", "0.1200", "FAIL"),
    ("source area", "X2", "as", "0.1190", "pass"),
    ("source perimeter", "X4", "ps", "1.145", "FAIL"),
    ("source perimeter", "X4", "ps", "1.135", "pass"),
    ("source perimeter", "X2", "ps", "1.145", "FAIL"),
    ("source perimeter", "X2", "ps", "1.135", "pass"),
    ("drain net area", "X0", "as", "0.1224", "FAIL"),
    ("drain net area", "X0", "as", "0.1216", "pass"),
    ("drain net area", "X0", "as", "0.1128", "FAIL"),
    ("drain net area", "X0", "as", "0.1136", "pass"),
    ("drain net perimeter", "X0", "ps", "1.166", "FAIL"),
    ("drain net perimeter", "X0", "ps", "1.158", "pass"),
    ("drain net perimeter", "X0", "ps", "1.074", "FAIL"),
    ("drain net perimeter", "X0", "ps", "1.082", "pass"),
]


@pytest.mark.parametrize("figure, device, key, value, verdict", RATIO_CASES)
def test_pair_sums_at_the_limit(capsys, tmp_path, figure, device, key, value, verdict):
    folder = write_netlist(tmp_path, "pair_n", edit(base(), device, {key: value}))
    code, output, _ = run_check(capsys, "pair_n", "--netlist-dir", folder)
    assert_verdict(code, output, "pair_n", figure, verdict)


# X1 is a finger of the first output unit and X5 one of the reference
@pytest.mark.parametrize("device, value, verdict", [
    ("X1", "0.1272", "FAIL"),
    ("X1", "0.1256", "pass"),
    ("X5", "0.1200", "FAIL"),
    ("X5", "0.1196", "pass"),
])
def test_mirror_sums_per_unit(capsys, tmp_path, device, value, verdict):
    folder = write_netlist(tmp_path, "mirror_n_1x4_ptap", edit(base("mirror_n_1x4_ptap"), device, {"ad": value}))
    code, output, _ = run_check(capsys, "mirror_n_1x4_ptap", "--netlist-dir", folder)
    assert_verdict(code, output, "mirror_n_1x4_ptap", "drain area", verdict)


# One output unit larger and another smaller keep the mean per unit but not the spread of the fingers
@pytest.mark.parametrize("changes, figure, verdict", [
    ({"X1": {"ad": "0.1188"}}, "finger areas", "FAIL"),
    ({"X1": {"ad": "0.1187"}}, "finger areas", "pass"),
    ({"X1": {"ad": "0.1164"}}, "finger areas", "FAIL"),
    ({"X1": {"ad": "0.1165"}}, "finger areas", "pass"),
    ({"X6": {"as": "0.1188"}}, "finger areas", "FAIL"),
    ({"X1": {"ad": "0.1200"}, "X3": {"ad": "0.1152"}}, "finger areas", "FAIL"),
    ({"X1": {"pd": "1.132"}}, "finger perimeters", "FAIL"),
    ({"X1": {"pd": "1.131"}}, "finger perimeters", "pass"),
    ({"X5": {"ps": "1.108"}}, "finger perimeters", "FAIL"),
    ({"X5": {"ps": "1.109"}}, "finger perimeters", "pass"),
])
def test_each_unit_of_the_mirror(capsys, tmp_path, changes, figure, verdict):
    text = base("mirror_n_1x4_ptap")
    for device, values in changes.items():
        text = edit(text, device, values)
    folder = write_netlist(tmp_path, "mirror_n_1x4_ptap", text)
    code, output, _ = run_check(capsys, "mirror_n_1x4_ptap", "--netlist-dir", folder)
    assert figure_line(output, "mirror_n_1x4_ptap", figure).endswith(f": {verdict}")
    if len(changes) == 2:
        assert figure_line(output, "mirror_n_1x4_ptap", "drain area").endswith(": pass")
    assert code == (1 if verdict == "FAIL" else 0)


def test_zero_sum_fails(capsys, tmp_path):
    text = edit(edit(base(), "X2", {"ad": "0"}), "X3", {"as": "0"})
    folder = write_netlist(tmp_path, "pair_n", text)
    code, output, _ = run_check(capsys, "pair_n", "--netlist-dir", folder)
    assert code == 1
    assert "A:B none" in figure_line(output, "pair_n", "drain area")
    assert figure_line(output, "pair_n", "drain area").endswith(": FAIL")


# W and L just inside and just past half a grid step
@pytest.mark.parametrize("figure, key", [("W", "w"), ("L", "l")])
@pytest.mark.parametrize("device", ["X4", "X2"])
@pytest.mark.parametrize("step, verdict", [(0.003, "FAIL"), (0.002, "pass")])
def test_sizes_at_the_limit(capsys, tmp_path, figure, key, device, step, verdict):
    drawn = {"w": 0.84, "l": 0.15}[key]
    folder = write_netlist(tmp_path, "pair_n", edit(base(), device, {key: f"{drawn + step:.3f}"}))
    code, output, _ = run_check(capsys, "pair_n", "--netlist-dir", folder)
    line = figure_line(output, "pair_n", figure)
    assert f"spread {step * 1000:.1f} nm" in line
    assert line.endswith(f": {verdict}")
    assert code == (1 if verdict == "FAIL" else 0)


# The worst figure is the one furthest past its own limit, whichever it is
@pytest.mark.parametrize("area, worst", [("0.1190", "W"), ("0.1210", "finger areas")])
def test_worst_figure(capsys, tmp_path, area, worst):
    folder = write_netlist(tmp_path, "pair_n", edit(base(), "X4", {"ad": area, "w": "0.843"}))
    code, output, _ = run_check(capsys, "pair_n", "--netlist-dir", folder)
    assert code == 1
    assert figure_line(output, "pair_n", "worst") == figure_line(output, "pair_n", worst).replace(
        f"pair_n: {worst} ", f"pair_n: worst {worst} ")


# Finger counts
EXTRA_A = "X6 S GA DA B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15"
EXTRA_B = "X6 DB GB S B sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15"


@pytest.mark.parametrize("extra, shown", [(EXTRA_A, "A 3  B 2"), (EXTRA_B, "A 2  B 3")])
def test_extra_finger_fails(capsys, tmp_path, extra, shown):
    folder = write_netlist(tmp_path, "pair_n", base().replace(".ends", extra + "\n.ends"))
    code, output, _ = run_check(capsys, "pair_n", "--netlist-dir", folder)
    assert code == 1
    line = figure_line(output, "pair_n", "fingers")
    assert shown in line
    assert line.endswith(": FAIL")


@pytest.mark.parametrize("cell, device, shown", [
    ("pair_n", "X4", "A 1  B 2"),
    ("pair_n", "X3", "A 2  B 1"),
    ("mirror_n_1x4_ptap", "X10", "REF 2  OUT 7"),
    ("mirror_n_1x4_ptap", "X6", "REF 1  OUT 8"),
])
def test_missing_device_fails(capsys, tmp_path, cell, device, shown):
    folder = write_netlist(tmp_path, cell, edit(base(cell), device, delete=True))
    code, output, _ = run_check(capsys, cell, "--netlist-dir", folder)
    assert code == 1
    line = figure_line(output, cell, "fingers")
    assert shown in line
    assert line.endswith(": FAIL")
    assert "matching: FAIL" in output


def test_gate_count_in_the_gds_fails():
    expected = matching.expected_shares("pair_n", matching.CELLS["pair_n"])
    area = 0.84 * 0.15
    devices = [["X4", "X5"], ["X2", "X3"]]
    figure = matching.finger_figure(matching.PAIR, devices, [[(0, 0, area)] * 2, [(0, 0, area)] * 2], expected)
    assert figure.passed
    figure = matching.finger_figure(matching.PAIR, devices, [[(0, 0, area)], [(0, 0, area)] * 2], expected)
    print(figure.line())
    assert not figure.passed
    assert "(gates in the GDS 1 and 2)" in figure.text


# Centroids of synthetic gates: A at 0.5 and 2.5 um, B at 1.0 and 2.0 um
def gates(shift_a=(0.0, 0.0), shift_b=(0.0, 0.0)):
    area = 0.84 * 0.15
    first = [(0.5 + shift_a[0], 1.0 + shift_a[1], area), (2.5, 1.0, area)]
    second = [(1.0 + shift_b[0], 1.0 + shift_b[1], area), (2.0, 1.0, area)]
    return [first, second]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("moved", ["A", "B"])
@pytest.mark.parametrize("shift, passed", [(0.011, False), (0.009, True), (-0.011, False), (-0.009, True)])
def test_centroid_at_the_limit(axis, moved, shift, passed):
    offset = (shift, 0.0) if axis == "x" else (0.0, shift)
    found = gates(shift_a=offset) if moved == "A" else gates(shift_b=offset)
    figures = {figure.name: figure for figure in matching.centroid_figures(matching.PAIR, found)}
    print(figures[f"centroid {axis}"].line())
    assert figures[f"centroid {axis}"].passed is passed
    assert f"difference {abs(shift) * 500:.1f} nm" in figures[f"centroid {axis}"].text
    other = "y" if axis == "x" else "x"
    assert figures[f"centroid {other}"].usage == 0


def test_centroid_weighs_gate_area():
    area = 0.84 * 0.15
    found = [[(0.0, 0.0, area), (1.0, 0.0, 3 * area)], [(0.75, 0.0, area)]]
    figures = matching.centroid_figures(matching.PAIR, found)
    assert figures[0].usage == pytest.approx(0.0, abs=1e-9)


def gds_copy(folder, cell="pair_n", finger=None, shift=0, drop_label=None):
    # Flatten a copy of the built cell, then move one poly finger or drop a label
    layout = kdb.Layout()
    layout.read(str(BUILD / f"{cell}.gds"))
    top = layout.cell(cell)
    top.flatten(True)
    if finger is not None:
        diff = kdb.Region(top.shapes(layout.layer(tech.DIFF.number, tech.DIFF.datatype)))
        poly = top.shapes(layout.layer(tech.POLY.number, tech.POLY.datatype))
        fingers = sorted((shape for shape in poly.each() if not (diff & kdb.Region(shape.polygon)).is_empty()),
                         key=lambda shape: shape.bbox().center().x)
        fingers[finger].transform(kdb.Trans(shift, 0))
    if drop_label is not None:
        label = tech.LABELS["met2"]
        texts = top.shapes(layout.layer(label.number, label.datatype))
        dropped = [shape for shape in texts.each() if shape.is_text() and shape.text_string == drop_label]
        assert dropped
        for shape in dropped:
            texts.erase(shape)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))
    return folder


# One poly finger of pair_n moved in x: fingers 1 and 4 are A's, 2 and 3 B's
@pytest.mark.parametrize("finger, shift, shown, verdict", [
    (1, 11, "difference 5.5 nm", "FAIL"),
    (1, 9, "difference 4.5 nm", "pass"),
    (2, 11, "difference 5.5 nm", "FAIL"),
    (2, 9, "difference 4.5 nm", "pass"),
])
def test_moved_gate(capsys, tmp_path, finger, shift, shown, verdict):
    folder = gds_copy(tmp_path, finger=finger, shift=shift)
    code, output, _ = run_check(capsys, "pair_n", "--gds-dir", folder)
    line = figure_line(output, "pair_n", "centroid x")
    assert shown in line
    assert line.endswith(f": {verdict}")
    assert figure_line(output, "pair_n", "centroid y").endswith(": pass")
    assert code == (1 if verdict == "FAIL" else 0)


# Inputs that cannot be judged
@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("as=0.2226", "as=0.22.26"), "cannot read '0.22.26'"),
    (lambda text: text.replace("sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.2226",
                               "ad=0.1176 pd=1.12 as=0.2226"), "needs four nets and a model"),
    (lambda text: edit(text, "X4", {"l": "0.15 m=2"}), "unknown parameter 'm=2'"),
    (lambda text: text.replace(" l=0.15\nX5", "\nX5"), "device X4 has no l"),
    (lambda text: text.replace("Cw1 B DB 4.472e-16", "Cw1 B DB"), "Cw1 has 3 fields"),
    (lambda text: text.replace("Cw1 B DB 4.472e-16", "Cw1 B DB 4.4x2e-16"), "cannot read '4.4x2e-16'"),
    (lambda text: text.replace("Cw1 B DB 4.472e-16", "Q1 B DB S npn"), "cannot read 'Q1 B DB S npn'"),
    (lambda text: text.replace(".ends pair_n", ""), "has no .ends"),
    (lambda text: text.replace(".subckt pair_n", ".subckt pair_m").replace(".ends pair_n", ".ends"),
     "no subcircuit pair_n"),
    (lambda text: edit(text, "X4", {"ad": "-0.1176"}), "device X4 has a negative or zero size"),
    (lambda text: text.replace("X4 DA GA S B", "X4 DA GB S B"), "device X4 (DA GB S) fits no role"),
    (lambda text: text.replace("X4 DA GA S B", "X4 DA GA S S"), "has its bulk on S"),
    (lambda text: text.replace("X4 DA GA S B sky130_fd_pr__nfet_01v8", "X4 DA GA S B sky130_fd_pr__pfet_01v8"),
     "is a sky130_fd_pr__pfet_01v8"),
    (lambda text: text.replace("X5 S GA DA B", "X4 S GA DA B"), "device X4 appears twice"),
    (lambda text: edit(edit(text, "X4", delete=True), "X5", delete=True), "no finger of A"),
])
def test_unreadable_netlist(capsys, tmp_path, change, message):
    folder = write_netlist(tmp_path, "pair_n", change(base()))
    code, output, errors = run_check(capsys, "pair_n", "--netlist-dir", folder)
    assert code == 2
    assert message in errors
    assert "PASS" not in output


def test_garbled_case_file(capsys, tmp_path):
    folder = write_netlist(tmp_path, "pair_n", (CASES / "pair_n_garbled.spice").read_text())
    code, output, errors = run_check(capsys, "pair_n", "--netlist-dir", folder)
    assert code == 2
    assert "pair_n.spice:6: device X3: cannot read '0.11.76'" in errors


def test_missing_netlist(capsys, tmp_path):
    code, output, errors = run_check(capsys, "pair_n", "--netlist-dir", tmp_path)
    assert code == 2
    assert "no such netlist" in errors
    assert "PASS" not in output


def test_missing_gds(capsys, tmp_path):
    code, output, errors = run_check(capsys, "pair_n", "--gds-dir", tmp_path)
    assert code == 2
    assert "no such GDS" in errors


def test_garbled_gds(capsys, tmp_path):
    (tmp_path / "pair_n.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    code, output, errors = run_check(capsys, "pair_n", "--gds-dir", tmp_path)
    assert code == 2
    assert "cannot read the GDS" in errors


def test_gds_without_transistors(capsys, tmp_path):
    layout = kdb.Layout()
    layout.read(str(BUILD / "pair_n.gds"))
    top = layout.cell("pair_n")
    top.flatten(True)
    top.shapes(layout.layer(tech.POLY.number, tech.POLY.datatype)).clear()
    layout.write(str(tmp_path / "pair_n.gds"))
    code, output, errors = run_check(capsys, "pair_n", "--gds-dir", tmp_path)
    assert code == 2
    assert "no transistor in cell pair_n" in errors


@pytest.mark.parametrize("cell, label", [("pair_n", "DA"), ("mirror_n_1x4_ptap", "REF")])
def test_missing_label(capsys, tmp_path, cell, label):
    folder = gds_copy(tmp_path, cell=cell, drop_label=label)
    code, output, errors = run_check(capsys, cell, "--gds-dir", folder)
    assert code == 2
    assert f"no label {label} in cell {cell}" in errors


def test_unknown_cell_fails_and_others_still_run(capsys):
    code, output, errors = run_check(capsys, "pair_n", "pair_q")
    assert code == 2
    assert "unknown cell pair_q" in errors
    assert figure_line(output, "pair_n", "worst").endswith(": pass")
    assert "matching: FAIL: cannot judge pair_q" in output


# The table of the check itself
def test_pattern_shares():
    shares = matching.expected_shares("pair_n", matching.CELLS["pair_n"])
    assert [(item.fingers, item.drain, item.source, item.drain_net) for item in shares] == [(2, 1, 1, 2), (2, 1, 1, 1)]
    shares = matching.expected_shares("mirror_n_1x4_ptap", matching.CELLS["mirror_n_1x4_ptap"])
    assert [(item.fingers, item.drain, item.drain_net) for item in shares] == [(2, 1, 1), (8, 4, 4)]


@pytest.mark.parametrize("row, message", [
    ("S x DA A S B DB B S A DA x", "must alternate"),
    ("S x DA A S B DB B S A DB x S", "finger 4 .* lies between S and DB"),
    ("DA A S B DB B S A DA", "has a row end"),
    ("S x DA A S C DB B S A DA x S", "unknown finger 'C'"),
])
def test_bad_pattern_is_refused(row, message):
    cell = matching.Cell("pair", "sky130_fd_pr__nfet_01v8", "NMOS", (row,), matching.PAIR)
    with pytest.raises(ValueError, match=message):
        matching.expected_shares("bad", cell)


# Drain junction capacitance of one extracted device against the kit's model.
# models_fet.spice in libs.tech/combined/continuous gives nfet_01v8 at W 0.84
# and L 0.15 the bin nshort_model.40 (BSIM4, capmod 2): cjs = sw_nsd_pw_cj,
# 1.35e-3 F/m2 at tt, cjsws = 3.67354204e-11 F/m and cjswgs = 2.38232788e-10
# F/m, with the drain values taken from the source ones. permod = 1 means that
# PD includes the gate edge, which the model takes out and charges with cjswg
# instead. dwc = 0 and no dwj, so that edge is the drawn W.
CJ = 1.35e-3
CJSW = 3.67354204e-11
CJSWG = 2.38232788e-10
# the model's tnom, so no temperature scaling enters
TNOM = 30.0


def test_drain_junction_capacitance(tmp_path):
    devices = matching.read_netlist(BUILD / "extracted" / "pair_n.spice", "pair_n")

    # Pick a device whose drain and source differ, so a swap would show
    device = next(device for device in devices if device.values["ad"] != device.values["as"])
    values = device.values
    print(f"{device.name}: " + " ".join(f"{key}={value:g}" for key, value in values.items()))

    width = values["w"] * 1e-6
    hand = CJ * values["ad"] * 1e-12 + CJSW * (values["pd"] * 1e-6 - width) + CJSWG * width

    # Run one op point of the device with every terminal at 0 V
    corner = spice.Corner("tt", "tt", 1.8, TNOM)
    instance = " ".join(f"{key}={values[key]:g}" for key in matching.DEVICE_PARAMETERS)
    lines = spice.header("drain junction of one pair_n device", corner, seed=1)
    lines += [f"X1 d g s b {device.model} {instance}",
              "Vd d 0 0", "Vg g 0 0", "Vs s 0 0", "Vb b 0 0",
              ".control", "op", f"let cbd = @m.x1.m{device.model}[capbd]", "print cbd", ".endc", ".end"]
    found = spice.figures(spice.run("\n".join(lines), tmp_path, timeout=120))
    simulated = found["cbd"][0]
    print(f"drain junction of {device.name}: hand {hand * 1e18:.2f} aF, ngspice capbd {simulated * 1e18:.2f} aF")

    # A factor of 2, or ad and as swapped, lies far outside 1 %
    swapped = CJ * values["as"] * 1e-12 + CJSW * (values["ps"] * 1e-6 - width) + CJSWG * width
    assert abs(swapped / hand - 1) > 0.1
    assert simulated == pytest.approx(hand, rel=0.01)


def test_extracted_areas_against_the_drawing():
    # An inner contact column spans the finger pitch less one gate length, 0.43 - 0.15 um, across w = 0.84 um.
    # Magic gives each of its two fingers half of it, and a perimeter of the half's two ends and its gate edge.
    column = 0.430 - 0.150
    half_area = column * 0.84 / 2
    half_perimeter = 2 * column / 2 + 0.84
    devices = matching.read_netlist(BUILD / "extracted" / "pair_n.spice", "pair_n")
    inner = [device for device in devices if device.gate in ("GA", "GB")]
    print(f"hand: {half_area:.4f} um2, {half_perimeter:.4f} um a finger's terminal")
    for device in inner:
        print(device.name, device.values)
        for area, perimeter in (("ad", "pd"), ("as", "ps")):
            assert device.values[area] == pytest.approx(half_area, rel=1e-3)
            assert device.values[perimeter] == pytest.approx(half_perimeter, rel=1e-3)
