"""Tests of checks/implants.py on drawn cases and on the library's own cells."""

from pathlib import Path

import klayout.db as kdb
import pytest

from kutsel import arrays, export, prims, scripts
from kutsel.cells import puf6t

ROOT = Path(__file__).resolve().parents[1]
implants = scripts.load("implants_check", ROOT / "checks" / "implants.py")

DIFF, TAP, NSDM, PSDM = implants.DIFF, implants.TAP, implants.NSDM, implants.PSDM


def write_case(path, shapes, name="case"):
    """A GDS file with one top cell holding boxes in nm, given as {layer: [(x0, y0, x1, y1), ...]}."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def broken(path):
    _, dbu, regions = implants.read_cell(path)
    return sorted(implants.violations(regions, dbu))


def ptap(left=125, right=125, bottom=125, top=125):
    return {TAP: [(0, 0, 1000, 290)], PSDM: [(-left, -bottom, 1000 + right, 290 + top)]}


def ndiff(left=125, right=125, bottom=125, top=125):
    return {DIFF: [(0, 0, 1000, 500)], NSDM: [(-left, -bottom, 1000 + right, 500 + top)]}


def merged(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def shifted(part, dx):
    return {layer: [(x0 + dx, y0, x1 + dx, y1) for x0, y0, x1, y1 in boxes] for layer, boxes in part.items()}


# enclosure of tap and diff
def test_tap_enclosed_at_the_limit_is_clean(tmp_path):
    assert broken(write_case(tmp_path / "case.gds", ptap())) == []


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_tap_enclosure_just_short_fails(tmp_path, side):
    path = write_case(tmp_path / "case.gds", ptap(**{side: 120}))
    assert broken(path) == ["psd.5b"]


def test_tap_implant_grown_only_to_its_width_fails(tmp_path):
    # a 290 nm tap whose implant is grown to 380 nm across and ends flush with it
    path = write_case(tmp_path / "case.gds", {TAP: [(0, 0, 1000, 290)], PSDM: [(0, -45, 1000, 335)]})
    _, dbu, regions = implants.read_cell(path)
    found = implants.violations(regions, dbu)
    assert sorted(found) == ["psd.5b"]
    assert found["psd.5b"].count() == 4


def test_diff_enclosed_at_the_limit_is_clean(tmp_path):
    assert broken(write_case(tmp_path / "case.gds", ndiff())) == []


@pytest.mark.parametrize("side", ["left", "top"])
def test_diff_enclosure_just_short_fails(tmp_path, side):
    path = write_case(tmp_path / "case.gds", ndiff(**{side: 120}))
    assert broken(path) == ["nsd.5a"]


def test_ntap_and_pdiff_use_their_own_rule_names(tmp_path):
    shapes = {TAP: [(0, 0, 1000, 290)], NSDM: [(-125, -125, 1000, 415)],
              DIFF: [(3000, 0, 4000, 500)], PSDM: [(2875, -125, 4125, 620)]}
    assert broken(write_case(tmp_path / "case.gds", shapes)) == ["nsd.5b", "psd.5a"]


@pytest.mark.parametrize("case, rule", [
    ("clean", "psd.5b"), ("top_short", "psd.5b"), ("flush_ends", "psd.5b"), ("two_sides", "nsd.5a"),
])
def test_enclosure_agrees_with_klayouts_enclosing_check(tmp_path, case, rule):
    shapes = {"clean": ptap(), "top_short": ptap(top=120), "flush_ends": ptap(left=0, right=0, bottom=45, top=45),
              "two_sides": ndiff(left=100, top=0)}[case]
    _, dbu, regions = implants.read_cell(write_case(tmp_path / "case.gds", shapes))
    found = implants.violations(regions, dbu).get(rule, kdb.Region())
    implant = regions["psdm"] if rule.startswith("psd") else regions["nsdm"]
    inner = regions["tap"] if rule.endswith("b") else regions["diff"]
    pairs = implant.enclosing_check(inner, 125)
    assert found.count() == pairs.count()
    assert found.count() == {"clean": 0, "top_short": 1, "flush_ends": 4, "two_sides": 2}[case]


# butting edges
def test_butting_tap_needs_no_enclosure_across_the_junction(tmp_path):
    shapes = merged(ndiff(right=0), {TAP: [(1000, 0, 1500, 500)], PSDM: [(1000, -125, 1625, 625)]})
    assert broken(write_case(tmp_path / "case.gds", shapes)) == []


def test_part_of_an_edge_past_a_butting_tap_needs_its_enclosure(tmp_path):
    # the tap butts the lower half of the diffusion's right edge, and the implants meet on that line
    shapes = merged(ndiff(right=0), {TAP: [(1000, 0, 1800, 250)], PSDM: [(1000, -125, 1925, 375)]})
    path = write_case(tmp_path / "case.gds", shapes)
    _, dbu, regions = implants.read_cell(path)
    found = implants.violations(regions, dbu)
    assert sorted(found) == ["nsd.5a", "psd.7"]
    assert found["nsd.5a"].bbox() == kdb.Box(1000, 250, 1125, 500)
    assert found["psd.7"].bbox() == kdb.Box(1000, 250, 1130, 375)


# implant to the other type
def test_implant_at_the_spacing_from_the_other_type_is_clean(tmp_path):
    shapes = merged(ndiff(), {TAP: [(1400, 0, 2400, 290)], PSDM: [(1130, -125, 2525, 415)]})
    assert broken(write_case(tmp_path / "case.gds", shapes)) == []


@pytest.mark.parametrize("order", ["ndiff_left", "ndiff_right"])
def test_implant_just_too_near_the_other_type_fails(tmp_path, order):
    near = merged(ndiff(), {TAP: [(1400, 0, 2400, 290)], PSDM: [(1125, -125, 2525, 415)]})
    if order == "ndiff_right":
        near = {layer: [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in boxes] for layer, boxes in near.items()}
    assert broken(write_case(tmp_path / "case.gds", near)) == ["psd.7"]


def test_nsdm_just_too_near_a_ptap_fails(tmp_path):
    # the ptap ends at 1000 nm and its implant at 1125 nm, where the n diffusion's implant begins or not
    shapes = merged(ptap(), shifted(ndiff(), 1255))
    assert broken(write_case(tmp_path / "case.gds", shapes)) == []
    shapes = merged(ptap(), shifted(ndiff(left=130), 1255))
    assert broken(write_case(tmp_path / "case.gds", shapes)) == ["nsd.7"]


# both implants or none
def test_diff_under_both_implants_fails(tmp_path):
    shapes = merged(ndiff(), {PSDM: [(-125, -125, 1125, 625)]})
    assert broken(write_case(tmp_path / "case.gds", shapes)) == ["n/psd.8"]


def test_diff_without_implant_fails(tmp_path):
    assert broken(write_case(tmp_path / "case.gds", {DIFF: [(0, 0, 1000, 500)]})) == ["n/psd.9"]


# implant areas
@pytest.mark.parametrize("layer, rule, short, enough", [
    (NSDM, "nsd.10a", 529, 530),
    (PSDM, "psd.10b", 509, 510),
])
def test_implant_area_just_under_the_limit_fails(tmp_path, layer, rule, short, enough):
    for height, expected in ((short, [rule]), (enough, [])):
        shapes = merged(ndiff(), {layer: [(5000, 0, 5500, height)]})
        assert broken(write_case(tmp_path / f"case_{height}.gds", shapes)) == expected


# the command
def test_command_passes_clean_cell_and_fails_a_broken_one(tmp_path, capsys):
    write_case(tmp_path / "good.gds", ptap(), "good")
    write_case(tmp_path / "bad.gds", ptap(top=115), "bad")
    assert implants.main(["good", "--gds-dir", str(tmp_path)]) == 0
    assert "implants: PASS: 1 cell" in capsys.readouterr().out
    assert implants.main(["good", "bad", "--gds-dir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "implants: bad: psd.5b: 1 at (0.500, 0.410)" in out
    assert "FAIL: bad (psd.5b)" in out


def test_cell_without_diff_or_tap_is_said_to_have_nothing_to_judge(tmp_path, capsys):
    write_case(tmp_path / "mim.gds", {(70, 20): [(0, 0, 5000, 5000)]}, "mim")
    assert implants.main(["mim", "--gds-dir", str(tmp_path)]) == 0
    assert "implants: mim: no diff or tap, nothing to judge" in capsys.readouterr().out


def test_missing_garbled_or_empty_input_fails(tmp_path, capsys):
    (tmp_path / "garbled.gds").write_bytes(b"not a layout\n" * 4)
    layout = kdb.Layout()
    layout.create_cell("one").shapes(layout.layer(*DIFF)).insert(kdb.Box(0, 0, 100, 100))
    layout.create_cell("two").shapes(layout.layer(*DIFF)).insert(kdb.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "two_tops.gds"))
    empty = kdb.Layout()
    empty.create_cell("empty")
    empty.write(str(tmp_path / "empty.gds"))
    for cell in ("missing", "garbled", "two_tops", "empty"):
        assert implants.main([cell, "--gds-dir", str(tmp_path)]) == 2, cell
        assert f"cannot judge {cell}" in capsys.readouterr().out


# the library's own cells
def _written(tmp_path, drawing):
    path = tmp_path / f"{drawing.cell.name}.gds"
    drawing.layout.write(str(path))
    return path


def _variants():
    pair_n = prims.pair("nfet_01v8", w=0.84, l=0.15, name="pair_n")
    pair_p = prims.pair("pfet_01v8", w=0.84, l=0.15, fingers=4, style="common_centroid", name="pair_p_cc")
    mirror_p = prims.mirror("pfet_01v8", w=0.84, l=0.5, ratio=(1, 4), name="mirror_p")
    cases = {
        "pair_n": pair_n,
        "pair_n_ptap": prims.guard_ring(pair_n, kind="ptap", name="pair_n_ptap"),
        "pair_n_ntap": prims.guard_ring(pair_n, kind="ntap", name="pair_n_ntap"),
        "pair_p_cc_ptap": prims.guard_ring(pair_p, kind="ptap", name="pair_p_cc_ptap"),
        "pair_p_cc_ntap": prims.guard_ring(pair_p, kind="ntap", name="pair_p_cc_ntap"),
        "mirror_n_2x3": prims.mirror("nfet_01v8", w=0.84, l=0.5, ratio=(2, 3), name="mirror_n_2x3"),
        "mirror_p_both": prims.guard_ring(prims.guard_ring(mirror_p, kind="ntap", name="mirror_p_ntap"),
                                          kind="ptap", name="mirror_p_both"),
        "pair_p_nodummies": prims.pair("pfet_01v8", w=0.84, l=0.15, dummies=False, name="pair_p_nodummies"),
        "pnp_1x8": prims.pnp_array("pnp_05v5_W0p68L0p68", name="pnp_1x8"),
        "pnp_large": prims.pnp_array("pnp_05v5_W3p40L3p40", ratio=(1, 3), centroid=False, name="pnp_large"),
    }
    for device in sorted(prims.tech.RESISTORS):
        name = f"res_{device[-4:]}"
        cases[name] = prims.res_array(device, segments=3, name=name)
    cases["res_0p35_parallel"] = prims.res_array("res_xhigh_po_0p35", segments=4, connect="parallel",
                                                 dummies=False, name="res_0p35_parallel")
    return cases


VARIANTS = _variants()


@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_library_primitives_keep_the_implant_rules(tmp_path, name):
    assert broken(_written(tmp_path, VARIANTS[name].layout())) == []


def test_bitcell_and_dummy_keep_the_implant_rules(tmp_path):
    assert broken(_written(tmp_path, puf6t.layout())) == []
    assert broken(_written(tmp_path, puf6t.dummy_layout())) == []


@pytest.mark.parametrize("rows, cols", [(1, 1), (2, 3), (8, 8)])
def test_arrays_keep_the_implant_rules(tmp_path, rows, cols):
    assert broken(_written(tmp_path, export.to_layout(*arrays.design(rows, cols)))) == []
