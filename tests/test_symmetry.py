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
