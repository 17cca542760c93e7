"""Circuit model tests."""

import pytest

from kutsel.circuit import Circuit, CircuitError


def test_unknown_device_refused():
    cell = Circuit("c", ["A"])
    with pytest.raises(CircuitError, match="unknown device 'nokit_nfet'"):
        cell.mosfet("M1", "nokit_nfet", "A", "A", "A", "A", 1.0, 0.15)


def test_width_limits():
    cell = Circuit("c", ["A"])
    cell.mosfet("M1", "nfet_01v8", "A", "A", "A", "A", 0.42, 0.15)
    with pytest.raises(CircuitError, match="outside 0.42 to 100.0 um"):
        cell.mosfet("M2", "nfet_01v8", "A", "A", "A", "A", 0.415, 0.15)


def test_length_under_minimum_refused():
    cell = Circuit("c", ["A"])
    with pytest.raises(CircuitError, match="l = 0.14 um is under 0.15 um"):
        cell.mosfet("M1", "pfet_01v8", "A", "A", "A", "A", 1.0, 0.14)


def test_duplicate_name_refused():
    cell = Circuit("c", ["A"])
    cell.mosfet("M1", "nfet_01v8", "A", "A", "A", "A", 1.0, 0.15)
    with pytest.raises(CircuitError, match="two devices named M1"):
        cell.mosfet("M1", "nfet_01v8", "A", "A", "A", "A", 1.0, 0.15)


def test_spice_lines():
    cell = Circuit("inv", ["A", "Y", "VDD", "VSS"])
    cell.mosfet("P", "pfet_01v8", "Y", "A", "VDD", "VDD", 0.84, 0.15)
    cell.mosfet("N", "nfet_01v8", "Y", "A", "VSS", "VSS", 0.42, 0.15)
    lines = cell.spice("test").splitlines()
    assert lines[1] == ".subckt inv A Y VDD VSS"
    assert lines[2] == "XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"
    assert lines[3] == "XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    assert lines[4] == ".ends inv"


# passive and bipolar devices
def test_passive_and_bipolar_lines():
    cell = Circuit("bias", ["R0", "R1", "TOP", "BOT", "E", "B", "C"])
    cell.resistor("R1", "res_xhigh_po_0p69", "R0", "R1", "B", 16.975)
    cell.capacitor("C1", "cap_mim_m3_1", "TOP", "BOT", 12.35, 4.0)
    cell.bipolar("Q1", "pnp_05v5_W3p40L3p40", "C", "B", "E")
    lines = cell.spice("test").splitlines()
    assert lines[2] == "XR1 R0 R1 B sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=16.975"
    assert lines[3] == "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=12.35 l=4"
    assert lines[4] == "XQ1 C B E sky130_fd_pr__pnp_05v5_W3p40L3p40"
    assert cell.nets() == ["R0", "R1", "TOP", "BOT", "E", "B", "C"]


@pytest.mark.parametrize("add, message", [
    (lambda cell: cell.resistor("R1", "nokit", "A", "A", "A", 10.0), "unknown resistor 'nokit'"),
    (lambda cell: cell.capacitor("C1", "nokit", "A", "A", 10.0, 10.0), "unknown capacitor 'nokit'"),
    (lambda cell: cell.bipolar("Q1", "nokit", "A", "A", "A"), "unknown bipolar 'nokit'"),
    (lambda cell: cell.resistor("R1", "res_xhigh_po_0p35", "A", "A", "A", 0.5),
     "R1: l = 0.5 um is under 0.51 um"),
])
def test_passive_and_bipolar_refused(add, message):
    with pytest.raises(CircuitError, match=message):
        add(Circuit("c", ["A"]))


@pytest.mark.parametrize("w, l, message", [(1.5, 10.0, "C1: w = 1.5 um is outside 2.0 to 30.0 um"),
                                           (10.0, 31.0, "C1: l = 31.0 um is outside 2.0 to 30.0 um")])
def test_capacitor_size_refusal_names_w_or_l(w, l, message):
    with pytest.raises(CircuitError, match=message):
        Circuit("c", ["A"]).capacitor("C1", "cap_mim_m3_1", "A", "A", w, l)


def test_long_resistor_keeps_its_length():
    # 1000.005 um has seven significant digits, one more than a bare :g writes
    cell = Circuit("c", ["A", "B"])
    cell.resistor("R1", "res_xhigh_po_0p35", "A", "B", "B", 1000.005)
    assert cell.spice("test").splitlines()[2].endswith(" l=1000.005")
