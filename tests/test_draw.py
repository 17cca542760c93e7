"""Device and tie drawing tests."""

import klayout.db as db
import pytest

from kutsel import tech
from kutsel.draw import (Drawing, LayoutError, PnpPlan, cap_mim_m3_1, cut_grid, mosfet, pnp_05v5, res_xhigh_po,
                         tap)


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


# passive and bipolar devices
def boxes(region):
    return sorted((polygon.bbox().width(), polygon.bbox().height()) for polygon in region.each())


def test_cut_grid_is_centred_and_spaced():
    drawing = Drawing("test")
    bounds = cut_grid(drawing, tech.MCON, 170, 190, 0, 0, 1000, 530)
    cuts = shapes(drawing, tech.MCON)
    assert boxes(cuts) == [(170, 170)] * 6
    assert bounds == (55, 0, 945, 530)
    assert cuts.bbox() == db.Box(*bounds)
    assert cuts.space_check(190).is_empty()


@pytest.mark.parametrize("width", [350, 690, 1410, 2850, 5730])
def test_resistor_body_and_heads(width):
    drawing = Drawing("test")
    lower, upper = res_xhigh_po(drawing, width, 2500, 1000, 4000)
    body = shapes(drawing, tech.POLYRES)
    assert body.count() == 1 and body.bbox() == db.Box(1000, 4000, 1000 + width, 6500)
    poly = shapes(drawing, tech.POLY)
    assert poly.count() == 1 and poly.bbox().width() == width
    assert poly.bbox().bottom == 4000 - tech.rule("rpm.head") and poly.bbox().top == 6500 + tech.rule("rpm.head")

    # contacts on the heads only, met1 over each head
    licons = shapes(drawing, tech.LICON)
    assert (licons - poly).is_empty() and (licons & body).is_empty()
    assert lower.top <= 4000 + tech.rule("m1.5") and upper.bottom >= 6500 - tech.rule("m1.5")

    # implants round the whole poly
    implant = shapes(drawing, tech.URPM)
    assert (poly - implant.sized(-tech.rule("rpm.3"))).is_empty()
    assert implant.bbox().width() >= tech.rule("urpm.1a")
    for layer in (tech.PSDM, tech.NPC):
        assert (poly - shapes(drawing, layer)).is_empty(), layer.name


def test_resistor_without_implants():
    drawing = Drawing("test")
    res_xhigh_po(drawing, 350, 510, implants=False)
    for layer in (tech.URPM, tech.PSDM, tech.NPC):
        assert shapes(drawing, layer).is_empty(), layer.name
    assert boxes(shapes(drawing, tech.POLYRES)) == [(350, 510)]


@pytest.mark.parametrize("w, l", [(2000, 2000), (10000, 10000), (4500, 30000)])
def test_mim_plates_and_top_contact(w, l):
    drawing = Drawing("test")
    met4 = cap_mim_m3_1(drawing, w, l, 500, 700)
    capm = shapes(drawing, tech.CAPM)
    assert capm.count() == 1 and capm.bbox() == db.Box(500, 700, 500 + w, 700 + l)
    assert shapes(drawing, tech.MET3).bbox() == capm.bbox().enlarged(tech.rule("capm.3"), tech.rule("capm.3"))
    vias = shapes(drawing, tech.VIA3)
    assert not vias.is_empty()
    assert (vias - capm.sized(-tech.rule("capm.4"))).is_empty()
    assert (db.Region(met4) - capm).is_empty()
    assert (vias - db.Region(met4).sized(-tech.rule("m4.3"))).is_empty()


def test_mim_without_plate():
    drawing = Drawing("test")
    cap_mim_m3_1(drawing, 3000, 5000, plate=False)
    assert shapes(drawing, tech.MET3).is_empty()
    assert boxes(shapes(drawing, tech.CAPM)) == [(3000, 5000)]


@pytest.mark.parametrize("emitter, area", [(680, 0.4624), (3400, 11.56)])
def test_pnp_emitter_wells_and_rings(emitter, area):
    plan = PnpPlan(emitter)
    drawing = Drawing("test")
    met1 = pnp_05v5(drawing, emitter, 10000, 10000)
    diff = shapes(drawing, tech.DIFF)
    assert diff.count() == 1 and diff.area() == round(area / tech.DBU_UM ** 2)
    assert diff.bbox().center() == db.Point(10000, 10000)
    assert met1.contains(db.Point(10000, 10000))

    # marker over the well, base ring inside it, collector ring outside
    well, marker = shapes(drawing, tech.NWELL), shapes(drawing, tech.PNPID)
    assert well.count() == 1 and (well - marker).is_empty()
    rings = sorted(shapes(drawing, tech.TAP).each(), key=lambda polygon: polygon.bbox().width())
    assert len(rings) == 2 and all(ring.holes() == 1 for ring in rings)
    base, collector = (db.Region(ring) for ring in rings)
    assert (base - well.sized(-tech.rule("difftap.10"))).is_empty()
    assert (collector & well.sized(tech.rule("difftap.11") - 5)).is_empty()
    assert collector.bbox().width() == plan.pitch == 2 * plan.collector_outer


def test_pnp_without_collector():
    drawing = Drawing("test")
    pnp_05v5(drawing, 680, collector=False)
    assert shapes(drawing, tech.TAP).count() == 1
    assert shapes(drawing, tech.PSDM).count() == 1
