"""Ramp check tests."""

import math
import re
from pathlib import Path

import pytest

from kutsel import spice
from kutsel.scripts import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ramp"
NETLIST = ROOT / "build" / "rampgate.spice"
ARRAY = ROOT / "build" / "extracted" / "puf8x8.spice"

ramp = load("ramp_check", ROOT / "checks" / "ramp.py")
CASE = {case.name: case for case in ramp.cases()}

# res_xhigh_po body in the kit: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C
KIT_RS = {"typ": 2000.0, "low": 1700.0, "high": 2300.0}


def read_log(name):
    return spice.figures((CASES / f"{name}.log").read_text(errors="replace"))


def run_check(capsys, *arguments):
    print("running ramp.py", " ".join(str(argument) for argument in arguments))
    code = ramp.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out, output.err


# cases and limits
def test_cases_and_their_passives():
    found = {name: (case.corner.process, case.corner.vdd, case.corner.temp, case.corner.passives, case.kind)
             for name, case in CASE.items()}
    assert found == {
        "tt": ("tt", 1.8, 27.0, "typ", "ramp"),
        "ss": ("ss", 1.62, 125.0, "high", "ramp"),
        "ff": ("ff", 1.98, -40.0, "low", "ramp"),
        "ss_cold": ("ss", 1.62, -40.0, "high", "ramp"),
        "ff_hot_1v62": ("ff", 1.62, 125.0, "low", "ramp"),
        "ff_rc_high": ("ff", 1.98, -40.0, "high", "ramp"),
        "ss_rc_low": ("ss", 1.62, 125.0, "low", "ramp"),
        "pulse_tt": ("tt", 1.8, 27.0, "typ", "pulse"),
        "pulse_ff_hot_highv": ("ff", 1.98, 125.0, "low", "pulse"),
    }


def test_limits():
    assert ramp.RAMP_LIMITS == {"ramp_us": (2.0, 40.0), "release_after_us": (0.0, None),
                                "vdda_min_v": (-0.1, None), "release_step_v": (None, 0.30)}
    assert ramp.PULSE_LIMITS == {"ready_before_pulse_us": (0.0, None), "erase_delay_ns": (None, 100.0),
                                 "erase_high_us": (10.0, None), "enable_low_us": (10.0, None),
                                 "ramp_us": (2.0, 40.0), "release_after_us": (0.0, None), "vdda_min_v": (-0.1, None),
                                 "enable_rises": (1, 1), "erase_falls": (1, 1), "resets": (1, 1), "releases": (1, 1),
                                 "largest_step_ns": (None, 0.5)}


# resistor scaling with temperature
@pytest.mark.parametrize("passives", ["typ", "low", "high"])
def test_kit_coefficients(passives):
    found = ramp.kit_coefficients(passives)
    print(f"{passives}: {found}")
    assert found.tc1 == pytest.approx(-1.47e-3 - 5e-7 * KIT_RS[passives], rel=1e-12)
    assert (found.tc2, found.tnom) == (2.7e-6, 25.0)


def test_scale_at_125_c_high_by_hand():
    # tc1 = -1.47e-3 - 5e-7 * 2300 = -2.62e-3, dT = 100: 1 - 0.262 + 2.7e-6 * 1e4 = 0.765
    assert ramp.kit_coefficients("high").scale(125.0) == pytest.approx(0.765, rel=1e-12)


# 1 + tc1 dT + tc2 dT^2 with tc1 at rs of 2000, 1700 and 2300
@pytest.mark.parametrize("passives, temp, factor", [
    ("typ", -40.0, 1.1719575),
    ("typ", 27.0, 0.9950708),
    ("typ", 125.0, 0.78),
    ("low", -40.0, 1.1622075),
    ("low", 27.0, 0.9953708),
    ("low", 125.0, 0.795),
    ("high", -40.0, 1.1817075),
    ("high", 27.0, 0.9947708),
    ("high", 125.0, 0.765),
])
def test_scale_at_the_passive_corners(passives, temp, factor):
    found = ramp.kit_coefficients(passives).scale(temp)
    print(f"{passives} at {temp:g} C: {found:.7f}")
    assert found == pytest.approx(factor, rel=1e-12)


LIBRARY = """\
.lib tt
.param corner_factor=1
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_resistors.spice
.endl tt
"""
RESBODY = ".model resbody r tc1 = {-1.0e-3-2e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 3e-6 tnom = 30\n"
SHEET = ".param sw_sky130_fd_pr__res_xhigh_po_rs = {{1000.0+corner_factor*{step}}} + process_mc_factor*0\n"


def fake_kit(folder, library=LIBRARY, models=RESBODY, sheet=SHEET, corners=("nom", "high", "low")):
    # Lay out a kit with its own resistor numbers
    kit = folder / "kit"
    (kit / "continuous").mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text(library)
    (kit / "continuous" / "models_resistors.spice").write_text(models)
    for corner in corners:
        step = {"nom": "0.0", "high": "100.0", "low": "-100.0"}[corner]
        (kit / "continuous" / f"parameters_res_{corner}.spice").write_text(sheet.format(step=step))
    return kit / "sky130.lib.spice"


@pytest.mark.parametrize("passives, rs", [("typ", 1000.0), ("high", 1100.0), ("low", 900.0)])
def test_coefficients_of_another_kit(tmp_path, passives, rs):
    found = ramp.kit_coefficients(passives, fake_kit(tmp_path))
    assert found.tc1 == pytest.approx(-1.0e-3 - 2e-7 * rs, rel=1e-12)
    assert (found.tc2, found.tnom) == (3e-6, 30.0)


@pytest.mark.parametrize("change, message", [
    ({"models": "* no body model\n"}, "cannot read the res_xhigh_po body coefficients (tc)"),
    ({"models": RESBODY.replace(" tc2 = 3e-6", "")}, "cannot read the res_xhigh_po body coefficients (tc)"),
    ({"sheet": ".param sw_sky130_fd_pr__res_xhigh_po_rs = 1000\n"},
     "cannot read the res_xhigh_po body coefficients (sheet)"),
    ({"corners": ("nom", "low")}, "cannot find the kit's resistor models for the high corner"),
    ({"library": LIBRARY.replace(".include continuous/models_resistors.spice\n", "")},
     "cannot find the kit's resistor models"),
    ({"library": LIBRARY.replace(".endl", ".param corner_factor=2\n.endl")}, "section tt gives corner_factor 2 times"),
])
def test_unreadable_kit_coefficients(tmp_path, change, message):
    with pytest.raises(ramp.CheckError) as error:
        ramp.kit_coefficients("high", fake_kit(tmp_path, **change))
    print(error.value)
    assert message in str(error.value)


# resistor lengths
def test_scale_lengths_of_the_ramp_gate():
    text = NETLIST.read_text()
    scaled, count = ramp.scale_lengths(text, 0.765)
    print(f"{count} resistor lines scaled")
    assert count == 18 + 34
    before, after = text.splitlines(), scaled.splitlines()
    assert len(after) == len(before)
    for old, new in zip(before, after):
        if "sky130_fd_pr__res_xhigh_po" in old:
            assert new == old.replace(" l=16.98", " l=12.9897")
        else:
            assert new == old


def test_scale_lengths_leaves_other_devices():
    text = "\n".join([
        ".subckt mixed a b",
        "XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35",
        "XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 L=10",
        "XR2 b 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4 w=1.41",
        ".ends mixed",
    ])
    scaled, count = ramp.scale_lengths(text, 1.5)
    assert count == 2
    assert scaled.splitlines() == [
        ".subckt mixed a b",
        "XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35",
        "XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=15",
        "XR2 b 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=6 w=1.41",
        ".ends mixed",
    ]


@pytest.mark.parametrize("line, message", [
    ("XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35", "line 2: cannot read the length"),
    ("XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10 l=12", "line 2: cannot read the length"),
    ("XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l={10}", "line 2: cannot read the length"),
    ("XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10\n+ l=12", "line 3: a continued resistor line"),
    ("XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15", "no sky130_fd_pr__res_xhigh_po element to scale"),
])
def test_scale_lengths_fails(line, message):
    with pytest.raises(ramp.CheckError) as error:
        ramp.scale_lengths(f".subckt one a b\n{line}\n.ends one\n", 0.8)
    print(error.value)
    assert message in str(error.value)


def test_deck_at_ss(tmp_path):
    text = ramp.deck(CASE["ss"], tmp_path / "rampgate.spice", ARRAY)
    lines = text.splitlines()
    assert lines[0] == "ramp ss"
    assert f".include {spice.kit_library().parent}/continuous/parameters_res_high.spice" in lines
    assert ".temp 125" in lines and ".param vdd=1.62" in lines
    assert f".include {tmp_path / 'rampgate.spice'}" in lines and f".include {ARRAY}" in lines
    assert "Xgate vdd 0 pwr_en vdda rst ready erase rampgate" in lines


@pytest.mark.parametrize("seed", [None, 7])
def test_deck_with_mismatch_under_a_seed(tmp_path, seed):
    lines = ramp.deck(CASE["pulse_ff_hot_highv"], tmp_path / "rampgate.spice", ARRAY, seed).splitlines()
    assert (".param MC_MM_SWITCH=1" in lines) == (seed is not None)
    assert (".param MC_MM_SWITCH=0" in lines) == (seed is None)
    assert [line for line in lines if line.startswith(".option seed")] == ([f".option seed={seed}"] if seed else [])


def test_pulse_deck_loads_vdda_with_a_capacitor(tmp_path):
    text = ramp.deck(CASE["pulse_ff_hot_highv"], tmp_path / "rampgate.spice", ARRAY)
    lines = text.splitlines()
    assert lines[0] == "ramp_pulse pulse_ff_hot_highv"
    assert ".temp 125" in lines and ".param vdd=1.98" in lines
    assert f".include {tmp_path / 'rampgate.spice'}" in lines and f".include {ARRAY}" not in lines
    assert "Cload vdda 0 0.54p" in lines
    assert "alter @vfine[pulse] = [ 0 1 $fine_at 0.8n 0.8n 0.8n 3.2n 563 ]" in lines


# judging the logs
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_recorded_ramp_log_passes(name):
    values, failures = ramp.judge(CASE[name], read_log(name))
    print(name, values)
    assert failures == []
    assert set(values) == set(ramp.RAMP_LIMITS) | {"dead_time_us", "gate_plateau_v"}


def test_recorded_pulse_log_passes():
    values, failures = ramp.judge(CASE["pulse_tt"], read_log("pulse_tt"))
    print(values)
    assert failures == []
    assert values["erase_delay_ns"] == 0.75
    assert values["enable_low_us"] == pytest.approx(20.88959)
    assert values["largest_step_ns"] == pytest.approx(0.40626179489)


def test_recorded_pulse_log_at_ff_hot_highv_passes():
    values, failures = ramp.judge(CASE["pulse_ff_hot_highv"], read_log("pulse_ff_hot_highv"))
    print(values)
    assert failures == []
    assert values["enable_low_us"] == pytest.approx(15.35659)
    assert values["largest_step_ns"] == pytest.approx(0.40626179489)


def test_recorded_half_set_log_fails():
    values, failures = ramp.judge(CASE["pulse_ff_hot_highv"], read_log("pulse_ff_hot_highv_half_set"))
    print(values, failures)
    assert failures == ["pulse_ff_hot_highv: enable_rises = 22, over 1", "pulse_ff_hot_highv: erase_falls = 2, over 1",
                        "pulse_ff_hot_highv: largest_step_ns = 20, over 0.5"]


@pytest.mark.parametrize("name, failure", [
    ("tt_ramp_us_at_2", None),
    ("tt_ramp_us_under_2", "tt: ramp_us = 1.999, under 2"),
    ("tt_ramp_us_at_40", None),
    ("tt_ramp_us_over_40", "tt: ramp_us = 40.01, over 40"),
    ("tt_release_after_us_at_0", None),
    ("tt_release_after_us_under_0", "tt: release_after_us = -0.001, under 0"),
    ("tt_vdda_min_v_at_limit", None),
    ("tt_vdda_min_v_under_limit", "tt: vdda_min_v = -0.1001, under -0.1"),
    ("tt_release_step_v_at_limit", None),
    ("tt_release_step_v_over_limit", "tt: release_step_v = 0.3001, over 0.3"),
    ("pulse_tt_erase_delay_ns_at_100", None),
    ("pulse_tt_erase_delay_ns_over_100", "pulse_tt: erase_delay_ns = 100.1, over 100"),
    ("pulse_tt_enable_low_us_at_10", None),
    ("pulse_tt_enable_low_us_under_10", "pulse_tt: enable_low_us = 9.999, under 10"),
    ("pulse_tt_erase_high_us_at_10", None),
    ("pulse_tt_erase_high_us_under_10", "pulse_tt: erase_high_us = 9.999, under 10"),
    ("pulse_tt_ready_before_pulse_us_at_0", None),
    ("pulse_tt_ready_before_pulse_us_under_0", "pulse_tt: ready_before_pulse_us = -0.001, under 0"),
    ("pulse_tt_enable_rises_under_1", "pulse_tt: enable_rises = 0, under 1"),
    ("pulse_tt_enable_rises_over_1", "pulse_tt: enable_rises = 2, over 1"),
    ("pulse_tt_erase_falls_under_1", "pulse_tt: erase_falls = 0, under 1"),
    ("pulse_tt_erase_falls_over_1", "pulse_tt: erase_falls = 2, over 1"),
    ("pulse_tt_resets_under_1", "pulse_tt: resets = 0, under 1"),
    ("pulse_tt_resets_over_1", "pulse_tt: resets = 2, over 1"),
    ("pulse_tt_releases_under_1", "pulse_tt: releases = 0, under 1"),
    ("pulse_tt_releases_over_1", "pulse_tt: releases = 2, over 1"),
    ("pulse_tt_largest_step_ns_at_limit", None),
    ("pulse_tt_largest_step_ns_over_limit", "pulse_tt: largest_step_ns = 0.5001, over 0.5"),
])
def test_limit_edges(name, failure):
    case = CASE["pulse_tt" if name.startswith("pulse_tt") else "tt"]
    _, failures = ramp.judge(case, read_log(name))
    print(name, failures)
    assert failures == ([failure] if failure else [])


@pytest.mark.parametrize("name, case, message", [
    ("tt_missing_release_step_v", "tt", "tt: 0 values of release_step_v in the log, needs 1"),
    ("tt_ramp_us_twice", "tt", "tt: 2 values of ramp_us in the log, needs 1"),
    ("tt_truncated", "tt", "tt: 0 values of release_after_us in the log, needs 1"),
    ("tt_binary_junk", "tt", "tt: 0 values of ramp_us in the log, needs 1"),
    ("tt", "pulse_tt", "pulse_tt: 0 values of ready_before_pulse_us in the log, needs 1"),
])
def test_log_that_cannot_be_judged(name, case, message):
    with pytest.raises(ramp.CheckError) as error:
        ramp.judge(CASE[case], read_log(name))
    print(error.value)
    assert str(error.value) == message


# worst case of each figure
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(order):
    values = {"a": {"ramp_us": 3.0, "vdda_min_v": -0.02}, "b": {"ramp_us": 5.0, "vdda_min_v": -0.01}}
    results = {name: values[name] for name in order}
    assert ramp.worst(results, "ramp_us", -1) == ("a", 3.0)
    assert ramp.worst(results, "ramp_us", 1) == ("b", 5.0)
    assert ramp.worst(results, "vdda_min_v", -1) == ("a", -0.02)
    assert ramp.worst(results, "vdda_min_v", 1) == ("b", -0.01)


def test_pulse_copies_are_the_generator_output():
    generator = load("make_pulse_copies", CASES / "make_pulse_copies.py")
    for name, (figure, value) in generator.COPIES.items():
        copy = read_log(name)
        base = read_log("pulse_tt")
        assert copy[figure] == [value]
        assert {key: found for key, found in copy.items() if key != figure} == \
            {key: found for key, found in base.items() if key != figure}


def test_worst_of_the_recorded_logs():
    results = {name: ramp.judge(CASE[name], read_log(name))[0] for name in ("tt", "ss", "ff", "pulse_tt")}
    assert ramp.worst(results, "ramp_us", -1) == ("ss", pytest.approx(10.720351))
    assert ramp.worst(results, "ramp_us", 1) == ("tt", pytest.approx(12.285266))
    assert ramp.worst(results, "release_step_v", 1) == ("ff", pytest.approx(0.15270797))
    with pytest.raises(ramp.CheckError, match="no case has erase_low_us"):
        ramp.worst(results, "erase_low_us", -1)


# the command
@pytest.mark.parametrize("missing", ["netlist", "array"])
def test_missing_input_cannot_be_judged(capsys, tmp_path, missing):
    paths = {"netlist": NETLIST, "array": ARRAY, missing: tmp_path / "none.spice"}
    code, output, errors = run_check(capsys, "--netlist", paths["netlist"], "--array", paths["array"],
                                     "--cases", "tt", "--out", tmp_path / "run")
    assert code == 2
    assert f"ramp: ERROR: {tmp_path / 'none.spice'} is missing" in errors
    assert "ramp: FAIL: cannot judge" in output
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("cases, message", [
    ("nokit", "unknown case nokit; known: tt, ss, ff, "),
    ("tt,nokit", "unknown case nokit"),
])
def test_unknown_case_is_a_usage_error(capsys, tmp_path, cases, message):
    with pytest.raises(SystemExit) as exit:
        ramp.main(["--cases", cases, "--out", str(tmp_path / "run")])
    errors = capsys.readouterr().err
    print(errors)
    assert exit.value.code == 2
    assert message in errors
    assert not (tmp_path / "run").exists()


# hand calculation
def test_hand_ramp_at_a_known_point():
    # I_R = 1.2 V / 2 Mohm = 0.6 uA, and 0.8 * 1.8 V * 5 pF / 0.6 uA = 12 us
    assert ramp.hand_ramp_us(1.8, 5e-12, 2e6, 1.2) == pytest.approx(12.0, rel=1e-12)


def test_passive_values_of_the_build():
    capacitance, resistance = ramp.passive_values(NETLIST)
    print(f"C {capacitance * 1e12:.4f} pF, R {resistance / 1e6:.5f} Mohm")
    assert round(capacitance * 1e12, 3) == 5.000
    assert resistance == pytest.approx(16 * ramp.segment_resistance(0.35, 16.98), rel=1e-12)
    assert resistance == pytest.approx(2.0e6, rel=1e-3)


def stub_run(log):
    # Stand in for ngspice with a recorded log and the kit's scale at the case
    def run_case(case, netlist_text, array, folder):
        print(f"stub run of {case.name}")
        return ramp.kit_coefficients(case.corner.passives).scale(case.corner.temp), log, 0.0
    return run_case


def tt_hand_us():
    capacitance, resistance = ramp.passive_values(NETLIST)
    factor = ramp.kit_coefficients("typ").scale(27.0)
    return ramp.hand_ramp_us(1.8, capacitance, resistance * factor, read_log("tt")["gate_plateau_v"][0])


@pytest.mark.parametrize("ratio, passed", [(None, True), (0.74, False), (0.76, True), (1.24, True), (1.26, False),
                                           (2.0, False)])
def test_ramp_against_hand(capsys, monkeypatch, tmp_path, ratio, passed):
    log = (CASES / "tt.log").read_text()
    hand = tt_hand_us()
    if ratio is not None:
        log, count = re.subn(r"^ramp_us = \S+", f"ramp_us = {ratio * hand:.10e}", log, flags=re.M)
        assert count == 1
    monkeypatch.setattr(ramp, "run_case", stub_run(log))
    code, output, errors = run_check(capsys, "--netlist", NETLIST, "--array", ARRAY, "--cases", "tt", "--jobs", 1,
                                     "--out", tmp_path / "run")
    assert f"against 0.8 VDD C / I_R = {hand:.3f} us" in output
    if passed:
        assert code == 0
        assert "ramp: PASS: 1 case" in output
    else:
        assert code == 1
        assert f"ramp: FAIL: tt: ramp {ratio * hand:.3g} us is {ratio:.3f} times the hand value" in output


# listed misses
MISS_ROW = "kutsel:miss:pulse_tt  the enable rises twice after the pulse\n"


@pytest.mark.parametrize("text, names", [
    ("", set()),
    ("# a comment\nkutsel:miss:*   a test case that fails and stays in\n", set()),
    ("kutsel:cell:puf  not built\n" + MISS_ROW, {"pulse_tt"}),
    (MISS_ROW + "kutsel:miss:ss_cold  too slow\n", {"pulse_tt", "ss_cold"}),
])
def test_listed_misses(tmp_path, text, names):
    path = tmp_path / "pending"
    path.write_text(text)
    assert ramp.listed_misses(path) == names


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the open items"),
    (b"kutsel:miss:pulse_tt \xff\xfe reason\n", "cannot read the open items"),
    ("kutsel:miss:pulse_tt\n", "pending:1: cannot read the row 'kutsel:miss:pulse_tt'"),
    ("\nkutsel:miss:pulse-tt  a reason\n", "pending:2: cannot read the row"),
    ("kutsel:miss:  a reason\n", "pending:1: cannot read the row"),
])
def test_listed_misses_unreadable(tmp_path, text, message):
    path = tmp_path / "pending"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(ramp.CheckError) as error:
        ramp.listed_misses(path)
    print(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("log, listed, code, line", [
    ("pulse_tt_enable_rises_over_1", True, 0,
     "ramp: listed miss kutsel:miss:pulse_tt: pulse_tt: enable_rises = 2, over 1"),
    ("pulse_tt", True, 1, "ramp: FAIL: pulse_tt passes, so its row kutsel:miss:pulse_tt must leave pending"),
    ("pulse_tt_enable_rises_over_1", False, 1, "ramp: FAIL: pulse_tt: enable_rises = 2, over 1"),
    ("pulse_tt", False, 0, "ramp: PASS: 1 case"),
])
def test_listed_miss_of_a_case(capsys, monkeypatch, tmp_path, log, listed, code, line):
    pending = tmp_path / "pending"
    pending.write_text("kutsel:miss:*  a test case that fails and stays in\n" + (MISS_ROW if listed else ""))
    monkeypatch.setattr(ramp, "run_case", stub_run((CASES / f"{log}.log").read_text()))
    found, output, errors = run_check(capsys, "--netlist", NETLIST, "--array", ARRAY, "--cases", "pulse_tt",
                                      "--jobs", 1, "--pending", pending, "--out", tmp_path / "run")
    assert found == code
    assert line in output.splitlines()


def test_unreadable_open_items_cannot_be_judged(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(ramp, "run_case", stub_run((CASES / "pulse_tt.log").read_text()))
    code, output, errors = run_check(capsys, "--netlist", NETLIST, "--array", ARRAY, "--cases", "pulse_tt",
                                     "--pending", tmp_path / "none", "--out", tmp_path / "run")
    assert code == 2
    assert "ramp: ERROR: cannot read the open items" in errors
    assert "ramp: FAIL: cannot judge the listed misses" in output


# a slew capacitor a tenth of its size, simulated at tt
def test_planted_small_capacitor_fails(capsys, tmp_path):
    side = round(12.35 / math.sqrt(10), 3)
    text, count = re.subn(r"sky130_fd_pr__cap_mim_m3_1 w=12\.35 l=12\.35",
                          f"sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}", NETLIST.read_text())
    assert count == 16
    copy = tmp_path / "rampgate.spice"
    copy.write_text("* Deliberate test bug, for the ramp check's tests only: every MiM unit of the slew\n"
                    f"* capacitor is cut from 12.35 um to {side:g} um square, a tenth of its area.\n" + text)
    code, output, errors = run_check(capsys, "--netlist", copy, "--cases", "tt", "--jobs", 1,
                                     "--out", tmp_path / "run")
    assert code == 1
    found = re.search(r"^ramp: FAIL: .*tt: ramp_us = (\S+), under 2", output, re.M)
    assert found, "ramp_us under 2 us is not named"
    assert float(found[1]) < 2.0


# the timer of the ramp gate with a plain inverter on t and the charger on ERASE, simulated at ff, 1.98 V, 125 C
def test_planted_plain_timer_inverter_fails(capsys, tmp_path):
    lines, removed = [], []
    for line in NETLIST.read_text().splitlines():
        name = (line.split() or [""])[0]
        if re.fullmatch(r"XT[GS][NP][12F]", name):
            removed.append(name)
            if name == "XTSN1":
                lines += ["XTDN done t VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                          "XTDP done t VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1"]
            continue
        lines.append(re.sub(r"^(XTCH t|XTDS tdis) tcb ", r"\1 ERASE ", line))
    text = "\n".join(lines) + "\n"
    assert len(removed) == 12
    assert "XTCH t ERASE VDD VDD" in text and "XTDS tdis ERASE VSS VSS" in text and "tcb" not in text
    copy = tmp_path / "rampgate.spice"
    copy.write_text("* Deliberate test bug, for the ramp check's tests only: the timer's Schmitt inverter is replaced\n"
                    "* by a plain inverter (nfet 1/0.15, pfet 0.42/1), and ERASE drives the timer's charger and\n"
                    "* discharge in place of the Schmitt inverter on the enable.\n" + text)
    pending = tmp_path / "pending"
    pending.write_text("kutsel:miss:*  a test case that fails and stays in\n")
    code, output, errors = run_check(capsys, "--netlist", copy, "--cases", "pulse_ff_hot_highv", "--jobs", 1,
                                     "--pending", pending, "--out", tmp_path / "run")
    assert code == 1
    assert re.search(r"^ramp: FAIL: pulse_ff_hot_highv: \w+ = ", output, re.M), "no figure of the case is named"
