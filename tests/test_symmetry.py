# Symmetry check tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "checks" / "symmetry.py"
CASES = ROOT / "tests" / "cases"


def run_check(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result


# Pass within the limit
@pytest.mark.parametrize("case", ["symmetry_equal", "symmetry_under", "symmetry_pieces"])
def test_pass(case):
    result = run_check(CASES / f"{case}.spice")
    assert result.returncode == 0
    assert "PASS" in result.stdout


def test_equal_values():
    result = run_check(CASES / "symmetry_equal.spice")
    assert "C(Q) = 1.0000 fF, C(QB) = 1.0000 fF, difference 0.000 %" in result.stdout
    assert "C(BL) = 2.0000 fF, C(BLB) = 2.0000 fF, difference 0.000 %" in result.stdout


# Fail just past the limit, either net larger
@pytest.mark.parametrize("case", ["symmetry_q_over", "symmetry_qb_over"])
def test_storage_nodes_past_limit(case):
    result = run_check(CASES / f"{case}.spice")
    assert result.returncode == 1
    assert "difference 1.010 %" in result.stdout
    assert "FAIL: Q/QB over 1 %" in result.stdout


def test_bit_lines_past_limit():
    result = run_check(CASES / "symmetry_bitline.spice")
    assert result.returncode == 1
    assert "Q/QB: C(Q) = 1.0000 fF, C(QB) = 1.0000 fF, difference 0.000 % (limit 1 %): pass" in result.stdout
    assert "FAIL: BL/BLB over 1 %" in result.stdout


def test_pair_and_limit_options():
    result = run_check(CASES / "symmetry_bitline.spice", "--pair", "bl", "blb", "--limit-pct", "1.1")
    assert result.returncode == 0
    assert "PASS: 1 pair within 1.1 %" in result.stdout


# Refuse inputs that cannot be judged
@pytest.mark.parametrize("case, message", [
    ("symmetry_missing_net", "net QB does not appear"),
    ("symmetry_no_capacitor", "net QB has no capacitor"),
    ("symmetry_garbled", "capacitor C2: cannot read '1.0.2f'"),
    ("symmetry_short_line", "capacitor C2 has 3 fields"),
    ("symmetry_no_subcircuit", "no subcircuit"),
    ("symmetry_zero", "net Q has zero total capacitance"),
])
def test_unreadable_input(case, message):
    result = run_check(CASES / f"{case}.spice")
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


def test_missing_file(tmp_path):
    result = run_check(tmp_path / "puf6t.spice")
    assert result.returncode == 2
    assert "no such netlist" in result.stderr


def test_unended_subcircuit():
    result = run_check(CASES / "symmetry_no_ends.spice")
    assert result.returncode == 2
    assert "missing .END or .ENDS" in result.stderr


# Array of cells

def run_array(case, rows=2, cols=2, *options):
    return run_check(CASES / f"{case}.spice", "--rows", rows, "--cols", cols, *options)


@pytest.mark.parametrize("case, rows, cols, count", [
    ("symmetry_array_equal", 8, 8, 64),
    ("symmetry_array_pieces", 2, 2, 4),
])
def test_array_pass(case, rows, cols, count):
    result = run_array(case, rows, cols)
    assert result.returncode == 0
    assert f"{count} cells read, {rows} by {cols}" in result.stdout
    assert "C(q_0_0) = 1.0000 fF, C(qb_0_0) = 1.0000 fF, difference 0.000 %" in result.stdout
    assert f"PASS: {count} cells" in result.stdout


def test_array_pair_past_limit():
    result = run_array("symmetry_array_pair_over")
    assert result.returncode == 1
    assert "worst q/qb, cell 1,0: C(q_1_0) = 1.0000 fF, C(qb_1_0) = 1.0102 fF, difference 1.010 %" in result.stdout
    assert "FAIL: q/qb of cell 1,0 over 1 %" in result.stdout


def test_array_pair_within_limit():
    result = run_array("symmetry_array_pair_under")
    assert result.returncode == 0
    assert "worst q/qb, cell 1,0: C(q_1_0) = 1.0100 fF, C(qb_1_0) = 1.0000 fF, difference 0.990 %" in result.stdout


def test_array_spread_past_limit():
    result = run_array("symmetry_array_spread_over", 2, 3)
    assert result.returncode == 1
    assert "worst spread, cell 0,0: C(q_0_0) = 1.0201 fF, mean C(q) = 1.0000 fF, difference 2.010 %" in result.stdout
    assert "FAIL: spread of cell 0,0 over 2 %" in result.stdout
    assert "q/qb of cell" not in result.stdout


def test_array_spread_within_limit():
    result = run_array("symmetry_array_spread_under", 2, 3)
    assert result.returncode == 0
    assert "worst spread, cell 0,0: C(q_0_0) = 1.0199 fF, mean C(q) = 1.0000 fF, difference 1.990 %" in result.stdout


def test_array_limit_options():
    result = run_array("symmetry_array_spread_over", 2, 3, "--spread-pct", "2.1")
    assert result.returncode == 0
    assert "spread within 2.1 %" in result.stdout
    result = run_array("symmetry_array_pair_over", 2, 2, "--limit-pct", "1.1")
    assert result.returncode == 0


# Find the worst cell wherever it is written
@pytest.mark.parametrize("case, pair_cell, spread_cell", [
    ("symmetry_array_order_first", "1,1", "0,0"),
    ("symmetry_array_order_second", "0,0", "1,1"),
])
def test_array_worst_cell(case, pair_cell, spread_cell):
    result = run_array(case)
    assert result.returncode == 1
    q, qb = f"q_{pair_cell.replace(',', '_')}", f"qb_{pair_cell.replace(',', '_')}"
    assert f"worst q/qb, cell {pair_cell}: C({q}) = 0.9700 fF, C({qb}) = 1.0000 fF, difference 3.000 %" in result.stdout
    q = f"q_{spread_cell.replace(',', '_')}"
    assert (f"worst spread, cell {spread_cell}: C({q}) = 1.0500 fF, mean C(q) = 1.0050 fF, "
            f"difference 4.478 %") in result.stdout
    assert f"FAIL: q/qb of cell {pair_cell} over 1 %; spread of cell {spread_cell} over 2 %" in result.stdout


# Refuse arrays whose cells do not match the size given
@pytest.mark.parametrize("case, rows, cols, message", [
    ("symmetry_array_missing_q", 2, 2, "no net q_1_0 in subcircuit puf2x2"),
    ("symmetry_array_missing_qb", 2, 2, "no net qb_0_1 in subcircuit puf2x2"),
    ("symmetry_array_equal", 8, 9, "no net q_0_8, qb_0_8, q_1_8, qb_1_8, q_2_8, qb_2_8, q_3_8, qb_3_8 and 8 more"),
    ("symmetry_array_pair_over", 1, 2, "q_1_0, q_1_1, qb_1_0, qb_1_1 outside the 1 by 2 array"),
    ("symmetry_array_pair_over", 2, 1, "q_0_1, q_1_1, qb_0_1, qb_1_1 outside the 2 by 1 array"),
])
def test_array_size_mismatch(case, rows, cols, message):
    result = run_array(case, rows, cols)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


# Refuse lines that cannot be read
@pytest.mark.parametrize("case, message", [
    ("symmetry_array_garbled", "capacitor Cw2: cannot read '1.2e-16zz'"),
    ("symmetry_array_unknown_value", "capacitor Cw2: cannot read 'cwire'"),
    ("symmetry_array_extra_field", "capacitor Cw2: cannot read '10a'"),
    ("symmetry_array_negative", "capacitor Cw2 is negative (-3.6e-16)"),
    ("symmetry_array_no_value", "capacitor Cw24 has 3 fields, needs 4"),
    ("symmetry_array_one_node", "cannot read the line 'Cw24 qb_1_0'"),
    ("symmetry_array_twice", "Cw2 appears twice in subcircuit puf2x2"),
])
def test_array_unreadable_line(case, message):
    result = run_array(case)
    assert result.returncode == 2
    assert message in result.stderr
    assert "PASS" not in result.stdout


@pytest.mark.parametrize("array", [False, True], ids=["cell", "array"])
def test_empty_file(array):
    options = ["--rows", 8, "--cols", 8] if array else []
    result = run_check(CASES / "symmetry_empty.spice", *options)
    assert result.returncode == 2
    assert "empty netlist" in result.stderr


def test_array_missing_file(tmp_path):
    result = run_check(tmp_path / "puf8x8.spice", "--rows", 8, "--cols", 8)
    assert result.returncode == 2
    assert "no such netlist" in result.stderr


@pytest.mark.parametrize("options", [["--rows", 8], ["--cols", 8], ["--rows", 0, "--cols", 8],
                                     ["--rows", 2, "--cols", 2, "--pair", "Q", "QB"]])
def test_array_bad_options(options):
    result = run_check(CASES / "symmetry_array_pieces.spice", *options)
    assert result.returncode == 2
    assert "PASS" not in result.stdout


def test_array_cases_are_current(tmp_path):
    generator = CASES / "symmetry_array.py"
    written = subprocess.run([sys.executable, str(generator), str(tmp_path)],
                             capture_output=True, text=True, timeout=60, check=True)
    print(written.stdout)
    for path in sorted(tmp_path.glob("*.spice")):
        print("comparing", path.name)
        assert path.read_text() == (CASES / path.name).read_text(), f"{path.name} differs from a fresh run"
