"""Ramp gate sizing and netlist tests."""

import math
import re

import pytest

from kutsel import spice
from kutsel.blocks import rampgate
from kutsel.circuit import Circuit

PARTS = ("rampgate_cap", "rampgate_res", "rampgate_timer")
NON_NUMBERS = ["10u", None, True, math.nan, math.inf]

# ends of the ranges
CAP_LOW, CAP_HIGH = rampgate.cap_range()
RES_LOW, RES_HIGH = rampgate.res_range()
FIVE_PF = 5e-12


def cells(text):
    # Split a netlist into its subcircuits as {name: (ports, element fields)}
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = found.setdefault(fields[1], (fields[2:], []))
        elif fields[0].lower() == ".ends":
            current = None
        else:
            assert current is not None, f"element outside a subcircuit: {line!r}"
            current[1].append(fields)
    return found


def keys(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def default_netlist():
    return rampgate.build().netlist("test_rampgate")


def assert_refused(tau, cap, name, accepted):
    with pytest.raises(rampgate.RampgateError) as error:
        rampgate.size(tau, cap)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{name} = ")
    assert accepted in message


# tau at 5 pF, just inside and just past each end
@pytest.mark.parametrize("end, factor, inside, sizes", [
    ("least", 1 + 1e-6, True, (2, 2.0)),
    ("least", 1 - 1e-6, False, None),
    ("greatest", 1 - 1e-6, True, (64, 17.0)),
    ("greatest", 1 + 1e-6, False, None),
])
def test_tau_ends(end, factor, inside, sizes):
    limit = (RES_LOW if end == "least" else RES_HIGH) * FIVE_PF
    tau = limit * factor
    print(f"tau = {tau:.6g} s at 5 pF, {end} {limit:.6g} s")
    if inside:
        sizing = rampgate.size(tau, FIVE_PF)
        assert (sizing.segments, sizing.length) == sizes
        return
    assert_refused(tau, FIVE_PF, "tau", f"{RES_LOW * FIVE_PF:.4g} to {RES_HIGH * FIVE_PF:.4g} s")


# cap at 10 us where the resistor reaches, else at 1 us
@pytest.mark.parametrize("cap, tau, inside, unit", [
    (CAP_LOW * (1 + 1e-6), 1e-6, True, 2.0),
    (CAP_LOW * (1 - 1e-6), 1e-6, False, None),
    (CAP_HIGH * (1 - 1e-6), 10e-6, True, 30.0),
    (CAP_HIGH * (1 + 1e-6), 10e-6, False, None),
])
def test_cap_ends(cap, tau, inside, unit):
    print(f"cap = {cap:.6g} F at tau = {tau:g} s, range {CAP_LOW:.6g} to {CAP_HIGH:.6g} F")
    if inside:
        sizing = rampgate.size(tau, cap)
        assert sizing.unit == unit
        assert sizing.resistance == pytest.approx(tau / sizing.capacitance, rel=1e-3)
    else:
        assert_refused(tau, cap, "cap", f"{CAP_LOW:.4g} to {CAP_HIGH:.4g} F")


def test_ten_us_is_out_of_reach_at_the_least_cap():
    # the test above sizes the least cap at 1 us for this reason
    assert 10e-6 > RES_HIGH * CAP_LOW
    assert RES_LOW * CAP_LOW < 1e-6 < RES_HIGH * CAP_LOW


@pytest.mark.parametrize("name", ["tau", "cap"])
@pytest.mark.parametrize("value", NON_NUMBERS, ids=repr)
def test_non_numbers_refused(name, value):
    print(f"size({name}={value!r})")
    with pytest.raises(rampgate.RampgateError) as error:
        rampgate.size(**{name: value})
    print(error.value)
    assert str(error.value).startswith(f"{name} ")
    assert repr(value) in str(error.value)


@pytest.mark.parametrize("name, accepted", [
    ("tau", f"{RES_LOW * FIVE_PF:.4g} to {RES_HIGH * FIVE_PF:.4g} s"),
    ("cap", f"{CAP_LOW:.4g} to {CAP_HIGH:.4g} F"),
])
def test_non_number_message_names_the_range(name, accepted):
    with pytest.raises(rampgate.RampgateError) as error:
        rampgate.size(**{name: "abc"})
    print(error.value)
    assert accepted in str(error.value)


# the default build
def test_default_ports_in_order():
    block = rampgate.build()
    assert block.circuit.ports == ["VDD", "VSS", "PWR_EN", "VDDA", "RST", "READY", "ERASE"]
    ports, _ = cells(default_netlist())["rampgate"]
    assert ports == ["VDD", "VSS", "PWR_EN", "VDDA", "RST", "READY", "ERASE"]


def test_default_resistance_from_sizing():
    sizing = rampgate.size()
    print(f"{sizing.segments} segments of {sizing.length} um, {sizing.resistance:.1f} ohm")
    assert sizing.resistance == pytest.approx(2.0e6, rel=1e-3)
    assert sizing.resistance == pytest.approx(sizing.tau / sizing.capacitance, rel=1e-3)


def test_default_resistance_from_netlist():
    found = cells(default_netlist())
    assert ["XR", "gate", "VSS", "VSS", "rampgate_res"] in found["rampgate"][1]

    # sum the segments between distinct nodes, leaving out the dummies
    total, count = 0.0, 0
    for fields in found["rampgate_res"][1]:
        assert fields[4] == "sky130_fd_pr__res_xhigh_po_0p35"
        if fields[1] != fields[2]:
            total += rampgate.RES_SLOPE * float(keys(fields)["l"]) + rampgate.RES_OFFSET
            count += 1
    print(f"{count} segments, {total:.1f} ohm")
    assert count == 16
    assert total == pytest.approx(2.0e6, rel=1e-3)


def test_default_capacitor_units():
    found = cells(default_netlist())
    assert ["XC", "gate", "VDDA", "rampgate_cap"] in found["rampgate"][1]
    units = found["rampgate_cap"][1]
    assert len(units) == 16
    total = 0.0
    for fields in units:
        assert fields[3] == "sky130_fd_pr__cap_mim_m3_1"
        w, l = float(keys(fields)["w"]), float(keys(fields)["l"])
        assert (w, l) == (12.35, 12.35)
        total += rampgate.CAP_AREA * (w + rampgate.CAP_GROW) * (l + rampgate.CAP_GROW)
    print(f"16 units of 12.35 um, {total * 1e12:.4f} pF")
    assert round(total * 1e12, 3) == 5.000


def kick_lines(netlist):
    return [fields for fields in cells(netlist)["rampgate"][1] if re.fullmatch(r"XKICK\d*", fields[0])]


def test_kick_at_5_pf():
    sizing = rampgate.size()
    assert sizing.kick == (rampgate.KICK[0], rampgate.KICK[1], 1)
    assert sizing.hold == rampgate.HOLD
    assert [fields[:4] for fields in kick_lines(default_netlist())] == [["XKICK", "gate", "kick", "VSS"]]


def test_kick_stack_at_2_pf():
    block = rampgate.build(tau=4e-6, cap=2e-12)
    sizing = block.sizing
    ratio = sizing.capacitance / FIVE_PF
    w, l, count = sizing.kick
    print(f"2 pF: ratio {ratio:.5f}, kick {count} x {w} / {l} um, total l {count * l:.3f} um")
    assert ratio < 1
    assert w == rampgate.KICK[0]
    assert count == math.ceil(rampgate.KICK[1] / ratio / rampgate.KICK_LENGTH)
    assert l <= rampgate.KICK_LENGTH
    assert count * l == pytest.approx(rampgate.KICK[1] / ratio, abs=count * rampgate.GRID / 2)

    # one series stack from the gate to VSS
    lines = kick_lines(block.netlist("test_rampgate"))
    assert len(lines) == count
    chain = ["gate"] + [f"kick_{index}" for index in range(1, count)] + ["VSS"]
    for index, fields in enumerate(lines):
        assert fields[1:5] == [chain[index], "kick", chain[index + 1], "VSS"]
        assert keys(fields) == {"w": f"{w:g}", "l": f"{l:g}"}
    assert sizing.hold == rampgate.HOLD


def test_kick_widened_at_20_pf():
    block = rampgate.build(tau=20e-6, cap=20e-12)
    sizing = block.sizing
    ratio = sizing.capacitance / FIVE_PF
    print(f"20 pF: ratio {ratio:.5f}, kick {sizing.kick}, hold {sizing.hold}")
    assert ratio == pytest.approx(4.0)
    assert sizing.kick == (pytest.approx(0.42 * ratio, abs=rampgate.GRID / 2), rampgate.KICK[1], 1)
    lines = kick_lines(block.netlist("test_rampgate"))
    assert len(lines) == 1
    assert keys(lines[0]) == {"w": "1.68", "l": "8"}


@pytest.mark.parametrize("cap, width", [(2e-12, 2.0), (5e-12, 2.0), (10e-12, 4.0), (20e-12, 8.0)])
def test_hold_width(cap, width):
    block = rampgate.build(tau=cap * 2e6, cap=cap)
    print(f"{cap * 1e12:g} pF: hold {block.sizing.hold}")
    assert block.sizing.hold == (pytest.approx(width, abs=rampgate.GRID), rampgate.HOLD[1])
    hold = [fields for fields in cells(block.netlist("t"))["rampgate"][1] if fields[0] == "XHOLD"]
    assert len(hold) == 1
    assert float(keys(hold[0])["w"]) == pytest.approx(width, abs=rampgate.GRID)


def test_no_ideal_element():
    text = default_netlist()
    found = cells(text)
    assert sorted(found) == sorted(PARTS + ("rampgate",))
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        assert fields[0][0] in "xX", f"not a subcircuit call: {line!r}"
        model = [field for field in fields if "=" not in field][-1]
        assert model.startswith("sky130_fd_pr__") or model in PARTS, line


def test_every_device_is_a_kit_model():
    models = set()
    for name, (_, elements) in cells(default_netlist()).items():
        for fields in elements:
            model = [field for field in fields if "=" not in field][-1]
            if model not in PARTS:
                models.add(model)
    print("models:", ", ".join(sorted(models)))
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
                      "sky130_fd_pr__res_xhigh_po_0p35"}


def test_no_multiplier():
    for line in default_netlist().splitlines():
        assert not re.search(r"(?i)(^|\s)m\s*=", line), line


# the timer: charger and discharge behind a Schmitt inverter on the enable, done from another
def devices_of_the_gate():
    _, elements = cells(default_netlist())["rampgate"]
    return {fields[0]: fields for fields in elements}


def test_timer_charger_and_discharge_follow_the_enable_through_a_schmitt_inverter():
    found = devices_of_the_gate()
    assert found["XTCH"][:5] == ["XTCH", "t", "tcb", "VDD", "VDD"]
    assert found["XTDS"][:5] == ["XTDS", "tdis", "tcb", "VSS", "VSS"]
    assert [name for name, fields in found.items() if "t" in (fields[1], fields[3])] == ["XTCH", "XRT"]
    assert not [name for name, fields in found.items() if name.startswith("XT") and fields[2] == "ERASE"]


@pytest.mark.parametrize("stem, a, y, sizes", [("S", "gate", "released", rampgate.SCHMITT),
                                               ("TG", "en", "tcb", rampgate.TIMER_SCHMITT),
                                               ("TS", "t", "done", rampgate.TIMER_SCHMITT)])
def test_schmitt_inverters(stem, a, y, sizes):
    found = devices_of_the_gate()
    low, high = f"{stem.lower()}n", f"{stem.lower()}p"
    stack_n, stack_p, feedback_n, feedback_p = sizes
    expected = {
        f"X{stem}N1": ([low, a, "VSS", "VSS", "sky130_fd_pr__nfet_01v8"], stack_n),
        f"X{stem}N2": ([y, a, low, "VSS", "sky130_fd_pr__nfet_01v8"], stack_n),
        f"X{stem}NF": (["VDD", y, low, "VSS", "sky130_fd_pr__nfet_01v8"], feedback_n),
        f"X{stem}P1": ([high, a, "VDD", "VDD", "sky130_fd_pr__pfet_01v8"], stack_p),
        f"X{stem}P2": ([y, a, high, "VDD", "sky130_fd_pr__pfet_01v8"], stack_p),
        f"X{stem}PF": (["VSS", y, high, "VDD", "sky130_fd_pr__pfet_01v8"], feedback_p),
    }
    for name, (nets, (w, l)) in expected.items():
        assert found[name][1:6] == nets, name
        assert keys(found[name]) == {"w": f"{w:g}", "l": f"{l:g}"}, name
    drivers = [name for name, fields in found.items() if y in (fields[1], fields[3]) and fields[2] != y]
    assert sorted(drivers) == [f"X{stem}N2", f"X{stem}P2"]


# thresholds of the timer's gate inverter and Schmitt inverter, swept at tt
def test_timer_thresholds_at_tt(tmp_path):
    probe = Circuit("timer_probe", ["VDD", "VSS", "en", "tcb", "t", "done"])
    gates = rampgate._Gates(probe)
    gates.schmitt("TG", "en", "tcb", rampgate.TIMER_SCHMITT)
    gates.schmitt("TS", "t", "done", rampgate.TIMER_SCHMITT)
    corner = spice.corners()["tt"]
    vdd = corner.vdd
    lines = spice.header("rampgate test: timer thresholds at tt", corner)
    lines += [probe.spice("test_rampgate"),
              "Xprobe vdd 0 en tcb t done timer_probe",
              f"Vdd vdd 0 {vdd:g}",
              f"Ven en 0 pwl(0 0 10u {vdd:g})",
              f"Vt t 0 pwl(0 0 10u {vdd:g} 20u 0)",
              ".control",
              "tran 5n 20u 0 5n",
              f"meas tran gate_threshold find v(en) when v(tcb)={vdd / 2:g} fall=1",
              f"meas tran schmitt_high find v(t) when v(done)={vdd / 2:g} fall=1",
              f"meas tran schmitt_low find v(t) when v(done)={vdd / 2:g} rise=1 td=10u",
              ".endc",
              ".end"]
    found = spice.figures(spice.run("\n".join(lines), tmp_path, timeout=300))
    threshold, high, low = (found[name][0] for name in ("gate_threshold", "schmitt_high", "schmitt_low"))
    print(f"tt: TG switches at {threshold:.3f} V rising, TS at {high:.3f} V rising and {low:.3f} V falling")
    # tcb stays high until the enable is past 0.6 VDD, and done rises only once t is under 0.4 VDD
    assert threshold > 0.6 * vdd
    assert low < 0.4 * vdd < high - 0.2 * vdd


# the resistor model behind RES_SLOPE and RES_OFFSET
def test_resistor_model_against_ngspice(tmp_path):
    corner = spice.corners()["tt"]
    assert (corner.process, corner.temp) == ("tt", 27)
    lines = spice.header("rampgate test: res_xhigh_po_0p35 segments of 10 and 100 um at 1 V", corner)
    lines += [
        "Xshort a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10",
        "Vshort a 0 dc 1",
        "Xlong b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100",
        "Vlong b 0 dc 1",
        ".control",
        "op",
        "let r_short = -1/i(vshort)",
        "let r_long = -1/i(vlong)",
        "print r_short r_long",
        ".endc",
        ".end",
    ]
    print("running ngspice in", tmp_path)
    found = spice.figures(spice.run("\n".join(lines), tmp_path, timeout=300))
    short, long = found["r_short"][0], found["r_long"][0]
    slope = (long - short) / 90
    offset = short - 10 * slope
    print(f"ngspice: {short:.1f} ohm at 10 um, {long:.1f} ohm at 100 um, slope {slope:.2f} ohm/um, "
          f"offset {offset:.2f} ohm")
    assert slope == pytest.approx(rampgate.RES_SLOPE, rel=1e-3)
    assert offset == pytest.approx(rampgate.RES_OFFSET, abs=5)
