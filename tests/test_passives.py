# Passive value check tests

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kutsel import spice

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "checks" / "passives.py"
CASES = ROOT / "tests" / "cases" / "passives"
FIXTURES = ["mim_8", "mim_5p", "res_6", "res_2meg", "pnp_1x8"]

spec = importlib.util.spec_from_file_location("passives", SCRIPT)
passives = importlib.util.module_from_spec(spec)
sys.modules["passives"] = passives
spec.loader.exec_module(passives)


def edit(text, device, key, value):
    # Change one key=value field on one device line
    lines = []
    for line in text.splitlines():
        if line.split()[:1] == [device]:
            line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
            assert count == 1
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_cases(folder, cases):
    # Copy each case under its cell's name, changed where a change is given
    netlists = folder / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    for cell, (case, change) in cases.items():
        text = (CASES / f"{case}.spice").read_text()
        (netlists / f"{cell}.spice").write_text(change(text) if change else text)
    return netlists


def stub(factors=None, missing=()):
    # Stand in for ngspice with the hand value of each cell times its factor
    def simulate(cells, folder):
        print(f"stub simulation of {', '.join(cells)}")
        return {cell.figure: [cell.hand * (factors or {}).get(name, 1.0)] for name, cell in cells.items()
                if name not in missing}
    return simulate


def run_check(capsys, folder, *cells):
    arguments = [*cells, "--netlist-dir", str(folder / "netlists"), "--out", str(folder / "run")]
    print("running passives.py", " ".join(arguments))
    code = passives.main(arguments)
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out, output.err


def cell_line(output, cell):
    lines = [line for line in output.splitlines() if line.startswith(f"passives: {cell}: design ")]
    assert len(lines) == 1, f"no single verdict line for {cell}"
    return lines[0]


# Model formulas
def test_formulas_against_ngspice(tmp_path):
    resistance = passives.segment_resistance(0.35, 10)
    capacitance = passives.unit_capacitance(10, 10)
    print(f"hand: segment 0.35 x 10 um {resistance:.2f} ohm, unit 10 x 10 um {capacitance * 1e15:.4f} fF")
    assert [value * 1e15 for value in passives.unit_parts(10, 10)] == pytest.approx([200.0, 6.0, 0.045])

    corner = spice.corners()["tt"]
    lines = spice.header("passives test: one segment and one unit of the kit models", corner)
    lines += [
        "Xseg r1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10",
        "Iseg 0 r1 dc 100n",
        "Xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "Vunit top 0 dc 0 ac 1",
        ".control",
        "op",
        "let segment = v(r1)/100n",
        "print segment",
        "ac lin 1 1meg 1meg",
        "let unit = -imag(i(vunit))/(2*pi*1meg)",
        "print unit",
        ".endc",
        ".end",
    ]
    print("running ngspice in", tmp_path)
    found = spice.figures(spice.run("\n".join(lines), tmp_path, timeout=300))
    print(f"ngspice: segment {found['segment'][0]:.2f} ohm, unit {found['unit'][0] * 1e15:.4f} fF")
    assert found["segment"][0] == pytest.approx(resistance, rel=1e-3)
    assert found["unit"][0] == pytest.approx(capacitance, rel=1e-3)


def test_design_values():
    parallel = passives.Fixture("resistor", "sky130_fd_pr__res_xhigh_po_0p35", 0.35, 10.0, 4, "parallel",
                                ("R0", "R1", "B"))
    segment = passives.segment_resistance(0.35, 10)
    print(f"4 segments of {segment:.1f} ohm in parallel")
    assert passives.design_value(parallel) == pytest.approx(segment / 4)
    assert passives.design_value(passives.FIXTURES["res_6"]) == pytest.approx(6 * segment)
    assert passives.design_value(passives.FIXTURES["mim_5p"]) == pytest.approx(5.0e-12)


# Networks of unequal segments, solved by hand with the series and parallel rules
@pytest.mark.parametrize("cell", ["series", "parallel", "mixed"])
def test_network(cell):
    short, long = passives.segment_resistance(0.35, 10), passives.segment_resistance(0.35, 20)
    wide = passives.segment_resistance(0.69, 30)
    expected = {
        "series": short + long,
        "parallel": 1 / (1 / short + 1 / long + 1 / wide),
        "mixed": 1 / (1 / (short + long) + 1 / wide),
    }[cell]
    netlist = passives.read_netlist(CASES / "network.spice", cell)
    devices, hand = passives.hand_values(CASES / "network.spice", passives.FIXTURES["res_6"], netlist)
    print(f"{cell}: nodal {devices:.3f} ohm, by hand {expected:.3f} ohm")
    assert devices == pytest.approx(expected, rel=1e-9)
    assert hand == devices


def test_open_network():
    branches = [("R0", "left", 1e3), ("R1", "right", 1e3), ("R1", "R1", 1e3)]
    assert passives.network_resistance(branches, "R1", {"R0", "0"}) == math.inf


def test_scale_letters(tmp_path):
    assert passives.parse_value("103.09f") == pytest.approx(1.0309e-13)
    assert passives.parse_value("1m") == pytest.approx(1e-3)
    assert passives.parse_value("2MEG") == pytest.approx(2e6)
    assert passives.parse_value("1.0.3") is None

    # Read mim_8 with its coupling written in fF, which must not change its hand value
    fixture = passives.FIXTURES["mim_8"]
    plain = passives.hand_values(CASES / "mim_8.spice", fixture, passives.read_netlist(CASES / "mim_8.spice", "mim_8"))
    netlists = write_cases(tmp_path, {"mim_8": ("mim_8", lambda text: text.replace("1.0309e-13", "103.09f"))})
    scaled = passives.hand_values(netlists / "mim_8.spice", fixture,
                                  passives.read_netlist(netlists / "mim_8.spice", "mim_8"))
    print(f"devices and total {plain} F, coupling written in fF {scaled} F")
    assert scaled == pytest.approx(plain)
    assert plain[1] - plain[0] == pytest.approx(1.0309e-13 + 2.87031e-15)


# factors just inside and just past the 2 % limit, with the deviation that the check prints
AROUND_THE_LIMIT = [
    (1.0199, "+1.990 %", "PASS"),
    (1.0201, "+2.010 %", "FAIL"),
    (0.9801, "-1.990 %", "PASS"),
    (0.9799, "-2.010 %", "FAIL"),
]


# Hand value of the devices just inside and just past 2 % of the design, with the sizes as in the table
@pytest.mark.parametrize("cell", ["res_6", "mim_8"])
@pytest.mark.parametrize("factor, shown, verdict", AROUND_THE_LIMIT)
def test_devices_against_design(tmp_path, cell, factor, shown, verdict):
    write_cases(tmp_path, {cell: (cell, None)})
    found = passives.read_cell(cell, tmp_path / "netlists")
    found.devices = found.design * factor
    line, passed = passives.judge(found, found.hand)
    print(line)
    assert f"devices/design {shown}" in line
    assert line.endswith(f": {verdict}")
    assert passed == (verdict == "PASS")


# A unit or segment off its size fails, even where the value stays within 2 %. One um on X1 of res_6 moves
# its 441.28 kohm by 7.376 kohm, and one um on X3 of mim_8 moves its 1648.36 fF by 20.3 fF.
@pytest.mark.parametrize("cell, device, key, value, shown, fault", [
    ("res_6", "X1", "l", "11.19", "+1.989 %", "X1 is 0.35 x 11.19 um"),
    ("res_6", "X1", "l", "8.79", "-2.023 %", "X1 is 0.35 x 8.79 um"),
    ("res_6", "X1", "l", "10.005", "+0.008 %", "X1 is 0.35 x 10.005 um"),
    ("mim_8", "X3", "l", "11.61", "+1.983 %", "X3 is 10 x 11.61 um"),
    ("mim_8", "X3", "l", "8.36", "-2.020 %", "X3 is 10 x 8.36 um"),
    ("mim_8", "X3", "w", "10.005", "+0.006 %", "X3 is 10.005 x 10 um"),
])
def test_sizes_against_table(capsys, monkeypatch, tmp_path, cell, device, key, value, shown, fault):
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {cell: (cell, lambda text: edit(text, device, key, value))})
    code, output, _ = run_check(capsys, tmp_path, cell)
    line = cell_line(output, cell)
    assert f"devices/design {shown}" in line
    assert f"sizes: {fault}" in line
    assert line.endswith(": FAIL")
    assert code == 1


def test_unit_of_another_shape_fails(capsys, monkeypatch, tmp_path):
    # w=5 l=20 has the area of a 10 um unit, which signoff's LVS passes
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {"mim_8": ("mim_8", lambda text: edit(edit(text, "X3", "w", "5"), "X3", "l", "20"))})
    code, output, _ = run_check(capsys, tmp_path, "mim_8")
    line = cell_line(output, "mim_8")
    assert "sizes: X3 is 5 x 20 um, table 10 x 10 um" in line
    assert code == 1


def test_missing_unit_fails(capsys, monkeypatch, tmp_path):
    # X3's top plate moved to BOT: seven active units
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {"mim_8": ("mim_8", lambda text: text.replace("X3 TOP BOT", "X3 BOT BOT"))})
    code, output, _ = run_check(capsys, tmp_path, "mim_8")
    assert "sizes: 7 active devices, table 8" in cell_line(output, "mim_8")
    assert code == 1


# Simulated value just inside and just past 2 % of the hand value
@pytest.mark.parametrize("cell", ["res_6", "mim_8"])
@pytest.mark.parametrize("factor, shown, verdict", AROUND_THE_LIMIT)
def test_simulated_against_hand(capsys, monkeypatch, tmp_path, cell, factor, shown, verdict):
    monkeypatch.setattr(passives, "simulate", stub({cell: factor}))
    write_cases(tmp_path, {cell: (cell, None)})
    code, output, _ = run_check(capsys, tmp_path, cell)
    line = cell_line(output, cell)
    assert f"simulated/hand {shown}" in line
    assert "devices/design +0.000 %" in line
    assert line.endswith(f": {verdict}")
    assert code == (1 if verdict == "FAIL" else 0)


# The pnp's difference of VEB just inside and just past 5 % of nf kT/q ln 8
@pytest.mark.parametrize("factor, shown, verdict", [
    (1.0499, "+4.990 %", "PASS"),
    (1.0501, "+5.010 %", "FAIL"),
    (0.9501, "-4.990 %", "PASS"),
    (0.9499, "-5.010 %", "FAIL"),
    (-1.0, "-200.000 %", "FAIL"),
])
def test_emitter_difference_against_hand(capsys, monkeypatch, tmp_path, factor, shown, verdict):
    monkeypatch.setattr(passives, "simulate", stub({"pnp_1x8": factor}))
    write_cases(tmp_path, {"pnp_1x8": ("pnp_1x8", None)})
    code, output, _ = run_check(capsys, tmp_path, "pnp_1x8")
    line = cell_line(output, "pnp_1x8")
    assert "design 55.291 mV" in line
    assert f"simulated/hand {shown}" in line
    assert line.endswith(f": {verdict}")
    assert code == (1 if verdict == "FAIL" else 0)


def test_pnp_groups_from_the_netlist(capsys, monkeypatch, tmp_path):
    # One EB unit moved to EA: 2:7 gives nf kT/q ln 3.5
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {"pnp_1x8": ("pnp_1x8", lambda text: text.replace("X3 C B EB", "X3 C B EA"))})
    code, output, _ = run_check(capsys, tmp_path, "pnp_1x8")
    line = cell_line(output, "pnp_1x8")
    assert "devices 33.310" in line
    assert "devices/design -39.755 %" in line
    assert code == 1


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X14 C B EA", "X14 C B B"), "an emitter has no unit (0 on EA, 8 on EB)"),
    (lambda text: text.replace("X14 C B EA", "X14 B C EA"), "X14 joins B C EA"),
])
def test_pnp_unreadable(capsys, monkeypatch, tmp_path, change, message):
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {"pnp_1x8": ("pnp_1x8", change)})
    code, _, error = run_check(capsys, tmp_path, "pnp_1x8")
    assert message in error
    assert code == 2


def test_pnp_swapped_emitters_fail(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {"pnp_1x8": ("pnp_1x8", lambda text: text.replace(".subckt pnp_1x8 EA EB B C",
                                                                              ".subckt pnp_1x8 EB EA B C"))})
    code, output, _ = run_check(capsys, tmp_path, "pnp_1x8")
    assert "ports EB EA B C, table EA EB B C" in cell_line(output, "pnp_1x8")
    assert code == 1


@pytest.mark.parametrize("order", [["res_6", "mim_8"], ["mim_8", "res_6"]])
def test_one_cell_fails(capsys, monkeypatch, tmp_path, order):
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {"res_6": ("res_6", None), "mim_8": ("mim_8", lambda text: edit(text, "X3", "l", "12"))})
    code, output, _ = run_check(capsys, tmp_path, *order)
    assert code == 1
    assert cell_line(output, "res_6").endswith(": PASS")
    assert cell_line(output, "mim_8").endswith(": FAIL")
    assert "passives: FAIL: mim_8" in output
    assert "PASS: " not in output


@pytest.mark.parametrize("cell, shown", [("mim_8", "ports BOT TOP, table TOP BOT"),
                                         ("res_6", "ports R1 R0 B, table R0 R1 B")])
def test_swapped_ports_fail(capsys, monkeypatch, tmp_path, cell, shown):
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {cell: (f"{cell}_swapped", None)})
    code, output, _ = run_check(capsys, tmp_path, cell)
    assert code == 1
    line = cell_line(output, cell)
    assert shown in line
    assert line.endswith(": FAIL")


# Inputs that cannot be judged
@pytest.mark.parametrize("case, message", [
    ("res_6_unparsed", "res_6.spice:11: cannot read 'D0 B R0 sky130_fd_pr__diode_pw2nd_05v5 area=0.1'"),
    ("res_6_no_length", "res_6.spice:6: device X3 has no l"),
])
def test_garbled_netlist(capsys, monkeypatch, tmp_path, case, message):
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {"res_6": (case, None), "mim_8": ("mim_8", None)})
    code, output, errors = run_check(capsys, tmp_path, "mim_8", "res_6")
    assert code == 2
    assert message in errors
    assert cell_line(output, "mim_8").endswith(": PASS")
    assert "passives: FAIL: cannot judge res_6" in output


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X4 net_1_03_12_815 R0 B sky130_fd_pr__res_xhigh_po_0p35",
                               "X4 net_1_03_12_815 R0 B sky130_fd_pr__res_high_po_0p35"),
     "device X4: unknown model sky130_fd_pr__res_high_po_0p35"),
    (lambda text: edit(text, "X1", "l", "10 m=2"), "device X1: unknown parameter 'm=2'"),
    (lambda text: edit(text, "X1", "l", "1.0.3"), "device X1: cannot read '1.0.3'"),
    (lambda text: text.replace("Cw7 R0 R1 7.559e-17", "Cw7 R0 R1"), "Cw7 has 3 fields"),
    (lambda text: text.replace(".ends res_6", ""), "subcircuit res_6 has no .ends"),
    (lambda text: text.replace("X4 net_1_03_12_815", "X2 net_1_03_12_815"), "X2 appears twice"),
    (lambda text: text.replace("X7 net_4_35_12_815 net_3_52_0_815 B sky130_fd_pr__res_xhigh_po_0p35 l=10",
                               "X7 net_4_35_12_815 B sky130_fd_pr__cap_mim_m3_1 l=10 w=10"),
     "device X7 is a capacitor (sky130_fd_pr__cap_mim_m3_1) in a resistor array"),
])
def test_unreadable_netlist(capsys, monkeypatch, tmp_path, change, message):
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {"res_6": ("res_6", change)})
    code, output, errors = run_check(capsys, tmp_path, "res_6")
    assert code == 2
    assert message in errors
    assert "PASS" not in output


def test_missing_netlist(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(passives, "simulate", stub())
    write_cases(tmp_path, {"mim_8": ("mim_8", None)})
    code, output, errors = run_check(capsys, tmp_path, "mim_8", "res_6")
    assert code == 2
    assert "res_6: " in errors and "res_6.spice: no such netlist" in errors
    assert "passives: FAIL: cannot judge res_6" in output


def test_unknown_cell(capsys, tmp_path):
    code, output, errors = run_check(capsys, tmp_path, "res_7")
    assert code == 2
    assert "unknown cell res_7" in errors


def test_missing_figure(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(passives, "simulate", stub(missing=("mim_8",)))
    write_cases(tmp_path, {"res_6": ("res_6", None), "mim_8": ("mim_8", None)})
    code, output, errors = run_check(capsys, tmp_path, "res_6", "mim_8")
    assert code == 2
    assert "mim_8: 0 values of c_mim_8 in the ngspice log" in errors
    assert "passives: FAIL: cannot judge mim_8" in output


# Neither case starts ngspice: the kit or the tool is missing before it would
@pytest.mark.parametrize("variable, message", [
    ("PATH", "ngspice is not on PATH"),
    ("PDK_ROOT", "nokit/sky130A/libs.tech/combined/sky130.lib.spice is missing"),
])
def test_missing_tool_or_kit(capsys, monkeypatch, tmp_path, variable, message):
    monkeypatch.setenv(variable, str(tmp_path / "nokit"))
    write_cases(tmp_path, {"res_6": ("res_6", None), "mim_8": ("mim_8", None)})
    code, output, errors = run_check(capsys, tmp_path, "res_6", "mim_8")
    assert code == 2
    for cell in ("res_6", "mim_8"):
        assert f"passives: ERROR: {cell}: no simulated value" in errors
    assert message in errors
    assert "PASS" not in output


# Fixtures of make layouts extracted, in one ngspice run
def test_fixtures_pass(tmp_path):
    command = [sys.executable, str(SCRIPT), *FIXTURES, "--out", str(tmp_path)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "passives: PASS: 5 cells" in result.stdout
    assert "design 55.291 mV" in cell_line(result.stdout, "pnp_1x8")
    assert "design 5000.000 fF" in cell_line(result.stdout, "mim_5p")
    assert "devices 1648.360" in cell_line(result.stdout, "mim_8")
    assert "design 1999.900 kohm" in cell_line(result.stdout, "res_2meg")
    for cell in FIXTURES:
        assert cell_line(result.stdout, cell).endswith(": PASS")
