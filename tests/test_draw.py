"""Device and tie drawing tests."""

import klayout.db as db
import pytest

from kutsel import tech
from kutsel.draw import Drawing, LayoutError, mosfet, tap


def shapes(drawing, layer):
    return db.Region(drawing.cell.shapes(drawing.layer(layer))).merged()


def test_mosfet_fingers_and_sizes():
    drawing = Drawing("test")
    columns = mosfet(drawing, "nfet_01v8", 0, 0, 840, 150, fingers=3)
    assert len(columns) == 4
    gates = shapes(drawing, tech.POLY) & shapes(drawing, tech.DIFF)
    boxes = sorted(polygon.bbox() for polygon in gates.each())
    assert [(box.width(), box.height()) for box in boxes] == [(150, 840)] * 3
    contacts = shapes(drawing, tech.LICON)
    assert contacts.count() == 4 * 2
    assert shapes(drawing, tech.NWELL).is_empty()
    assert not shapes(drawing, tech.NSDM).is_empty()


def test_pfet_in_well():
    drawing = Drawing("test")
    mosfet(drawing, "pfet_01v8", 0, 0, 420, 150)
    well = shapes(drawing, tech.NWELL)
    diff = shapes(drawing, tech.DIFF)
    assert (diff - well.sized(-tech.rule("difftap.8"))).is_empty()
    assert not shapes(drawing, tech.PSDM).is_empty()


@pytest.mark.parametrize("arguments, message", [
    (("nokit_nfet", 0, 0, 420, 150), "unknown device 'nokit_nfet'"),
    (("nfet_01v8", 0, 0, 415, 150), "outside the device limits"),
    (("pfet_01v8", 0, 0, 420, 140), "outside the device limits"),
    (("nfet_01v8", 0, 0, 420, 150, 0), "at least one finger"),
])
def test_mosfet_refuses(arguments, message):
    with pytest.raises(LayoutError, match=message):
        mosfet(Drawing("test"), *arguments)


def test_tap_contacts_and_implant():
    drawing = Drawing("test")
    centres = tap(drawing, "ptap", 0, 0, 1500, 250)
    assert len(centres) == 4
    implant = shapes(drawing, tech.PSDM)
    assert implant.bbox().height() >= tech.rule("nsdm.2")
    assert shapes(drawing, tech.LI).count() == 1


def test_ntap_in_well():
    drawing = Drawing("test")
    tap(drawing, "ntap", 0, 0, 250, 410)
    assert (shapes(drawing, tech.TAP) - shapes(drawing, tech.NWELL).sized(-tech.rule("difftap.10"))).is_empty()


@pytest.mark.parametrize("arguments, message", [
    (("nokit_tap", 0, 0, 500, 250), "unknown tap kind 'nokit_tap'"),
    (("ptap", 0, 0, 405, 250), "cannot hold a contact"),
    (("ntap", 0, 0, 500, 245), "cannot hold a contact"),
])
def test_tap_refuses(arguments, message):
    with pytest.raises(LayoutError, match=message):
        tap(Drawing("test"), *arguments)


def test_off_grid_refused():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Drawing("test").rect(tech.MET1, 0, 0, 142, 300)


@pytest.mark.parametrize("height", [250, 255, 375, 380, 410])
def test_tap_implant_on_grid_and_wide_enough(height):
    drawing = Drawing("test")
    tap(drawing, "ptap", 0, 0, 500, height)
    box = shapes(drawing, tech.PSDM).bbox()
    assert box.height() >= tech.rule("nsdm.2")
    assert box.bottom % tech.GRID_NM == 0 and box.top % tech.GRID_NM == 0
