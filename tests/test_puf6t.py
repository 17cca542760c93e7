"""Bitcell puf6t tests."""

import klayout.db as db
import pytest

from kutsel import tech
from kutsel.cells import puf6t
from kutsel.circuit import CircuitError

DRAWN = [tech.NWELL, tech.DIFF, tech.TAP, tech.POLY, tech.LICON, tech.NPC, tech.NSDM, tech.PSDM,
         tech.LI, tech.MCON, tech.MET1, tech.VIA, tech.MET2, tech.VIA2, tech.MET3]


@pytest.fixture(scope="module")
def drawing():
    return puf6t.layout()


def region(drawing, layer):
    return db.Region(drawing.cell.shapes(drawing.layer(layer))).merged()


def rotated(shapes):
    turn = db.Trans(db.Trans.R180, db.Vector(puf6t.WIDTH, puf6t.HEIGHT))
    return shapes.transformed(turn).merged()


@pytest.mark.parametrize("layer", DRAWN, ids=[layer.name for layer in DRAWN])
def test_point_symmetric(drawing, layer):
    shapes = region(drawing, layer)
    assert not shapes.is_empty(), f"{layer.name} is empty"
    assert (shapes ^ rotated(shapes)).is_empty(), f"{layer.name} is not symmetric under rotation by 180 degrees"


def test_symmetry_test_sees_a_change(drawing):
    shapes = region(drawing, tech.MET1) + db.Region(db.Box(300, 300, 500, 500))
    assert not (shapes.merged() ^ rotated(shapes)).is_empty()


def test_shapes_stay_in_pitch(drawing):
    box = drawing.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, puf6t.WIDTH, puf6t.HEIGHT)


def test_ports_labelled_on_metal(drawing):
    labels = {}
    for metal, layer in tech.LABELS.items():
        for shape in drawing.cell.shapes(drawing.layer(layer)).each():
            labels[shape.text.string] = metal
    assert sorted(labels) == sorted(puf6t.PORTS)
    assert "li1" not in labels.values()


def test_circuit_devices():
    cell = puf6t.circuit()
    assert cell.ports == puf6t.PORTS
    sizes = {device.name: (device.model, device.w, device.l) for device in cell.devices}
    assert sizes == {
        "PU1": ("sky130_fd_pr__pfet_01v8", 0.42, 0.15),
        "PU2": ("sky130_fd_pr__pfet_01v8", 0.42, 0.15),
        "PD1": ("sky130_fd_pr__nfet_01v8", 0.64, 0.15),
        "PD2": ("sky130_fd_pr__nfet_01v8", 0.64, 0.15),
        "PG1": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
        "PG2": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
    }


def test_circuit_cross_coupled():
    cell = puf6t.circuit()
    gates = {device.name: (device.drain, device.gate) for device in cell.devices}
    assert gates["PU1"] == gates["PD1"] == ("Q", "QB")
    assert gates["PU2"] == gates["PD2"] == ("QB", "Q")


def test_spice_has_no_multiplier():
    text = puf6t.circuit().spice("test")
    assert ".subckt puf6t BL BLB WL VDDA VSS Q QB" in text
    assert " m=" not in text.lower()


def test_width_under_minimum_refused():
    sizes = dict(puf6t.SIZES, access=(0.30, 0.15))
    with pytest.raises(CircuitError, match="PG1: w = 0.3 um is outside"):
        puf6t.circuit(sizes)
