import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "checks" / "verdict.py"
spec = importlib.util.spec_from_file_location("verdict", SCRIPT)
verdict = importlib.util.module_from_spec(spec)
spec.loader.exec_module(verdict)


def test_every_cell_judged_and_passed_gives_0(capsys):
    assert verdict.finish("passives", 2, [], []) == 0
    assert capsys.readouterr().out == "passives: PASS: 2 cells\n"


def test_one_cell_is_named_in_the_singular(capsys):
    assert verdict.finish("matching", 1, [], []) == 0
    assert capsys.readouterr().out == "matching: PASS: 1 cell\n"


def test_a_failed_cell_gives_1_and_is_named(capsys):
    assert verdict.finish("passives", 2, [], ["res_6", "mim_8"]) == 1
    assert capsys.readouterr().out == "passives: FAIL: res_6; mim_8\n"


def test_a_cell_that_cannot_be_judged_gives_2_and_is_named(capsys):
    assert verdict.finish("passives", 2, ["mim_8"], []) == 2
    assert capsys.readouterr().out == "passives: FAIL: cannot judge mim_8\n"


def test_a_cell_that_cannot_be_judged_outweighs_a_failed_one(capsys):
    assert verdict.finish("matching", 2, ["pair_q"], ["pair_n"]) == 2
    out = capsys.readouterr().out
    assert "matching: FAIL: cannot judge pair_q\n" in out
    assert "matching: FAIL: pair_n\n" in out
    assert "PASS" not in out
