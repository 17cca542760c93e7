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
