"""Primitive tests: pair, mirror and guard_ring."""

import hashlib
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design

from kutsel import export, grids, prims, tech

ROOT = Path(__file__).resolve().parents[1]


def layer_region(drawing, layer, recursive=True):
    index = drawing.layout.layer(layer.number, layer.datatype)
    shapes = drawing.cell.begin_shapes_rec(index) if recursive else drawing.cell.shapes(index)
    return db.Region(shapes).merged()


def centroid(positions):
    return sum(positions) / len(positions)


def gate_positions(plan, label):
    return [index for index, name in enumerate(plan.sequence) if name == label]


@pytest.fixture(scope="module")
def example():
    return prims.pair("nfet_01v8", w=0.84, l=0.15, style="interdigitated", dummies=True)


# pair
def test_example_pair_ports_and_devices(example):
    circuit = example.circuit
    assert circuit.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    found = {(device.name, device.drain, device.gate, device.source, device.body) for device in circuit.devices}
    assert found == {
        ("DUM1", "DA", "S", "S", "B"), ("A1", "DA", "GA", "S", "B"), ("B1", "DB", "GB", "S", "B"),
        ("B2", "DB", "GB", "S", "B"), ("A2", "DA", "GA", "S", "B"), ("DUM2", "DA", "S", "S", "B"),
    }
    assert {(device.w, device.l, device.model) for device in circuit.devices} == {
        (0.84, 0.15, "sky130_fd_pr__nfet_01v8")}
    assert example.ties == {"ptap": "B", "ntap": None}


def test_interdigitated_columns():
    roles = {"A": prims.Role("DA", "GA"), "B": prims.Role("DB", "GB")}
    sequence = ["A", "B", "B", "A"] * 2
    nets = prims.column_nets(sequence, roles, "S")
    # ABBAABBA: A's drains at both ends and in the middle, B's between
    assert nets == ["DA", "S", "DB", "S", "DA", "S", "DB", "S", "DA"]
    for label in "AB":
        assert centroid(gate_positions(prims.RowPlan(tuple(sequence), (), {}, ()), label)) == 3.5


def test_dummy_takes_its_neighbours_column():
    roles = {"A": prims.Role("DA", "GA"), "B": prims.Role("DB", "GB")}
    nets = prims.column_nets([prims.DUMMY, "A", "B", "B", "A", prims.DUMMY], roles, "S")
    assert nets == ["S", "DA", "S", "DB", "S", "DA", "S"]


def test_common_centroid_rows_are_crossed():
    pair = prims.pair("pfet_01v8", w=0.84, l=0.15, fingers=4, style="common_centroid")
    names = [device.name for device in pair.circuit.devices]
    assert names.count("DUM1") == 1 and len([name for name in names if name.startswith("DUM")]) == 4
    assert len([name for name in names if name.startswith("A")]) == 4
    assert pair.ties == {"ptap": None, "ntap": "B"}

    # each device has half its fingers in each row, mirrored left to right
    roles = {"A": prims.Role("DA", "GA"), "B": prims.Role("DB", "GB")}
    lower = prims.plan_row(["A", "A", "B", "B"], roles, "S", ("S", "DA", "DB"), ("GA", "GB"))
    upper = prims.plan_row(["B", "B", "A", "A"], roles, "S", ("S", "DA", "DB"), ("GB", "GA"))
    for label in "AB":
        assert centroid(gate_positions(lower, label) + gate_positions(upper, label)) == 1.5
    assert lower.columns == ("S", "DA", "S", "DB", "S")


def test_pair_without_dummies():
    pair = prims.pair("nfet_01v8", w=0.5, l=0.2, fingers=4, dummies=False)
    assert not [device for device in pair.circuit.devices if device.name.startswith("DUM")]
    assert len(pair.circuit.devices) == 8


def test_pair_holds_its_body_tap_on_metal(example):
    drawing = example.layout()
    assert {pin.net for pin in example.pins} == {"DA", "DB", "GA", "GB", "S", "B"}
    body = next(pin for pin in example.pins if pin.net == "B")
    taps = layer_region(drawing, tech.TAP)
    assert not (taps & db.Region(db.Box(*body.box))).is_empty()
    assert not layer_region(drawing, tech.PSDM).is_empty()


# mirror
@pytest.mark.parametrize("reference, output", [(1, 4), (2, 4), (1, 2), (3, 2), (1, 3), (3, 5), (1, 1), (4, 6)])
def test_mirror_units_share_a_centroid(reference, output):
    rows = prims.centred_units(reference, output)
    counts = {"R": 0, "O": 0}
    sums = {"R": 0.0, "O": 0.0}
    for row in rows:
        assert len(row) == len(rows[0])
        for index, unit in enumerate(row):
            counts[unit] += 1
            sums[unit] += index
    scale = 2 if len(rows) == 2 else 1
    assert (counts["R"], counts["O"]) == (scale * reference, scale * output)
    assert sums["R"] / counts["R"] == pytest.approx(sums["O"] / counts["O"])
    assert len(rows) == (2 if reference % 2 and output % 2 else 1)


def test_mirror_1_to_4():
    mirror = prims.mirror("nfet_01v8", w=0.84, l=0.5, ratio=(1, 4))
    assert mirror.circuit.ports == ["REF", "OUT", "S", "B"]
    reference = [device for device in mirror.circuit.devices if device.name.startswith("R")]
    output = [device for device in mirror.circuit.devices if device.name.startswith("O")]
    assert len(reference) == 2 and len(output) == 8
    assert all((device.drain, device.gate) == ("REF", "REF") for device in reference)
    assert all((device.drain, device.gate) == ("OUT", "REF") for device in output)

    # no m= on any device line
    assert " m=" not in mirror.netlist("test")


# guard ring
def ring_regions(ring):
    """The ring's own shapes, without the enclosed cell."""
    drawing = ring.layout()
    placed = next(instance for instance in drawing.cell.each_inst() if instance.cell.name == f"{ring.name}_ring")
    result = {}
    for layer in (tech.TAP, tech.LI, tech.MET1, tech.LICON, tech.MCON, tech.NWELL):
        index = drawing.layout.layer(layer.number, layer.datatype)
        result[layer.name] = db.Region(placed.cell.shapes(index)).merged().transformed(placed.trans)
    return drawing, result


@pytest.mark.parametrize("device, kind, joined", [
    ("nfet_01v8", "ptap", True), ("pfet_01v8", "ntap", True),
    ("nfet_01v8", "ntap", False), ("pfet_01v8", "ptap", False),
])
def test_ring_is_closed_on_tap_li_and_met1(device, kind, joined):
    pair = prims.pair(device, w=0.84, l=0.15)
    ring = prims.guard_ring(pair, kind=kind)
    drawing, regions = ring_regions(ring)
    inner = next(instance for instance in drawing.cell.each_inst() if instance.cell.name == pair.name)

    # one loop on each layer, round the whole enclosed cell
    for name in ("tap", "li1", "met1"):
        region = regions[name]
        assert region.count() == 1, name
        polygon = next(region.each())
        assert polygon.holes() == 1, f"{name} is not a closed loop"
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        assert (hole & inner.bbox()) == inner.bbox(), name

    # contacted on every side
    box = regions["tap"].bbox()
    for cut in ("licon1", "mcon"):
        cuts = regions[cut]
        sides = [db.Box(box.left, box.bottom, box.right, box.bottom + prims.RING_TAP),
                 db.Box(box.left, box.top - prims.RING_TAP, box.right, box.top),
                 db.Box(box.left, box.bottom, box.left + prims.RING_TAP, box.top),
                 db.Box(box.right - prims.RING_TAP, box.bottom, box.right, box.top)]
        for side in sides:
            assert (cuts & db.Region(side)).count() >= 2, cut

    # an ntap ring of the body's type fills its inside with well; of the other type, only a frame
    if kind == "ntap":
        well = next(regions["nwell"].each())
        assert well.holes() == (0 if joined else 1)


@pytest.mark.parametrize("device, kind, ports", [
    ("nfet_01v8", "ptap", ["DA", "DB", "GA", "GB", "S", "B"]),
    ("nfet_01v8", "ntap", ["DA", "DB", "GA", "GB", "S", "B", "RING"]),
    ("pfet_01v8", "ntap", ["DA", "DB", "GA", "GB", "S", "B"]),
    ("pfet_01v8", "ptap", ["DA", "DB", "GA", "GB", "S", "B", "RING"]),
])
def test_ring_takes_the_body_or_a_port_of_its_own(device, kind, ports):
    pair = prims.pair(device, w=0.84, l=0.15)
    ring = prims.guard_ring(pair, kind=kind)
    assert ring.circuit.ports == ports
    assert ring.circuit.instances[0].nets == pair.circuit.ports
    assert ring.ties[kind] == ("B" if ports[-1] == "B" else "RING")
    netlist = ring.netlist("test")
    assert netlist.index(f".subckt {pair.name} ") < netlist.index(f".subckt {ring.name} ")


def test_ring_port_named_and_refused():
    pair = prims.pair("nfet_01v8", w=0.84, l=0.15)
    assert prims.guard_ring(pair, "ntap", port="VPWR").circuit.ports[-1] == "VPWR"
    with pytest.raises(prims.PrimError, match="port: S is already a port"):
        prims.guard_ring(pair, "ntap", port="S")
    with pytest.raises(prims.PrimError, match="ties its body B"):
        prims.guard_ring(pair, "ptap", port="VSUB")


def test_ring_round_a_ring():
    pair = prims.pair("nfet_01v8", w=0.84, l=0.15)
    inner = prims.guard_ring(pair, "ntap")
    outer = prims.guard_ring(inner, "ptap")
    assert outer.circuit.ports == inner.circuit.ports
    assert outer.ties == {"ptap": "B", "ntap": "RING"}
    drawing = outer.layout()
    names = [drawing.layout.cell(index).name for index in drawing.layout.each_cell_top_down()]
    assert len(names) == len(set(names))


def test_ring_refuses_a_cell_off_the_grid(example):
    shifted = prims.Primitive("odd", example.circuit, [], example.width + 3, example.height, [], example.ties,
                              example.build)
    with pytest.raises(prims.PrimError, match="off the 5 nm grid"):
        prims.guard_ring(shifted, "ptap")
    with pytest.raises(prims.PrimError, match="cell must be a primitive"):
        prims.guard_ring("pair_n", "ptap")


def test_ring_keeps_its_spacing_from_any_cell(example):
    # a ring's tap clears the enclosed cell's layers by the kit's spacing on every side
    ring = prims.guard_ring(example, "ntap")
    drawing = ring.layout()
    regions = ring_regions(ring)[1]
    inner = db.Region()
    inner_cell = drawing.layout.cell(example.name)
    instance = next(drawing.cell.each_inst())
    for layer, spacing in ((tech.DIFF, tech.rule("difftap.9") + prims.ring_well("ntap")),
                           (tech.LI, tech.rule("li.3")), (tech.MET1, tech.rule("m1.2"))):
        index = drawing.layout.layer(layer.number, layer.datatype)
        inner = db.Region(inner_cell.begin_shapes_rec(index)).transformed(instance.trans)
        name = {"diff": "tap", "li1": "li1", "met1": "met1"}[layer.name]
        assert regions[name].separation_check(inner, spacing).is_empty(), layer.name


# placing a primitive in a larger design
def test_template_places_twice_without_labels(example):
    library = grids.Library()
    design = Design(name="two_pairs", libname=grids.LIBRARY)
    template = example.template(library)
    spot = grids.placement("spot", tech.GRID_NM, tech.GRID_NM)
    design.place(template.generate(name="left", transform="R0"), spot, mn=[0, 0])
    design.place(template.generate(name="right", transform="MY"), spot, mn=[2 * example.width // 5, 0])
    drawing = export.to_layout(design, library)
    child = drawing.layout.cell(example.name)
    for index in drawing.layout.layer_indexes():
        assert not any(shape.is_text() for shape in child.shapes(index).each())
    assert drawing.bbox().width() == 2 * example.width


# writing
def test_write_gives_identical_gds(tmp_path, example):
    first = example.write(tmp_path / "a" / f"{example.name}.gds")
    second = prims.pair("nfet_01v8", w=0.84, l=0.15, style="interdigitated", dummies=True).write(
        tmp_path / "b" / f"{example.name}.gds")
    assert [path.suffix for path in first] == [".gds", ".spice", ".png"]
    assert hashlib.sha256(first[0].read_bytes()).digest() == hashlib.sha256(second[0].read_bytes()).digest()
    assert first[1].read_text() == example.netlist(f"kutsel.prims {example.name}")


def test_write_refuses_another_name(tmp_path, example):
    with pytest.raises(export.ExportError, match="must be named after the cell"):
        example.write(tmp_path / "other.gds")
    assert not list(tmp_path.iterdir())


# bad calls
@pytest.mark.parametrize("call, message", [
    (lambda: prims.pair("nokit", 0.84, 0.15), "device: unknown device 'nokit'; accepted: nfet_01v8, pfet_01v8"),
    (lambda: prims.pair("nfet_01v8", 0.41, 0.15), "w = 0.41 um is outside 0.42 to 100.0 um"),
    (lambda: prims.pair("nfet_01v8", 0.84, 0.145), "l = 0.145 um is under the 0.15 um minimum"),
    (lambda: prims.pair("nfet_01v8", 0.842, 0.15), "w = 0.842 um is off the 5 nm grid"),
    (lambda: prims.pair("nfet_01v8", "wide", 0.15), "w must be a number in um"),
    (lambda: prims.pair("nfet_01v8", 0.84, 0.15, fingers=0), "fingers must be an even whole number of at least 2"),
    (lambda: prims.pair("nfet_01v8", 0.84, 0.15, fingers=3), "fingers must be an even whole number"),
    (lambda: prims.pair("nfet_01v8", 0.84, 0.15, fingers=3, style="common_centroid"), "half in each row"),
    (lambda: prims.pair("nfet_01v8", 0.84, 0.15, fingers=2.0), "not 2.0"),
    (lambda: prims.pair("nfet_01v8", 0.84, 0.15, style="zigzag"),
     "style: unknown style 'zigzag'; accepted: interdigitated, common_centroid"),
    (lambda: prims.pair("nfet_01v8", 0.84, 0.15, dummies="yes"), "dummies must be True or False"),
    (lambda: prims.pair("nfet_01v8", 0.84, 0.15, name="pair-n"), "name must be letters"),
    (lambda: prims.mirror("nokit", 0.84, 0.5), "unknown device 'nokit'"),
    (lambda: prims.mirror("nfet_01v8", 0.84, 0.5, ratio=(1, 0)), "ratio must be two positive whole numbers"),
    (lambda: prims.mirror("nfet_01v8", 0.84, 0.5, ratio=(1.5, 2)), "ratio must be two positive whole numbers"),
    (lambda: prims.mirror("nfet_01v8", 0.84, 0.5, ratio=(1, 2, 3)), "ratio must be two positive whole numbers"),
    (lambda: prims.mirror("nfet_01v8", 0.84, 0.5, ratio="1:4"), "ratio must be two positive whole numbers"),
    (lambda: prims.mirror("nfet_01v8", 0.84, 0.5, ratio=(True, 4)), "ratio must be two positive whole numbers"),
    (lambda: prims.guard_ring(prims.pair("nfet_01v8", 0.84, 0.15), kind="deep"),
     "kind: unknown ring kind 'deep'; accepted: ptap, ntap"),
])
def test_bad_call_names_the_argument(call, message):
    with pytest.raises(prims.PrimError, match=message.replace("(", r"\(").replace(")", r"\)")):
        call()


# sign-off fixtures
def test_committed_fixture_views_name_their_generator():
    for name in ("pair_n", "pair_n_ptap", "pair_p_cc_ntap", "mirror_n_1x4_ptap"):
        text = (ROOT / "views" / f"{name}.spice").read_text()
        assert text.startswith("* ") and "written by kutsel " in text.splitlines()[0], name
        assert f".subckt {name} " in text


@pytest.mark.skipif(shutil.which("signoff") is None, reason="signoff is not installed")
def test_rings_of_the_other_type_pass_drc_and_lvs(tmp_path):
    """The fixtures hold rings of the body's type; rings of the other type and a ring round a ring are
    signed off here in a scratch project."""
    cells = {
        "pair_n_ntap": prims.guard_ring(prims.pair("nfet_01v8", 0.84, 0.15, name="pair_n_core"), "ntap",
                                        name="pair_n_ntap"),
        "pair_p_ptap": prims.guard_ring(prims.pair("pfet_01v8", 0.42, 0.3, fingers=4, name="pair_p_core"),
                                        "ptap", name="pair_p_ptap"),
        "mirror_p_both": prims.guard_ring(
            prims.guard_ring(prims.mirror("pfet_01v8", 0.42, 0.15, ratio=(1, 3), name="mirror_p_core"), "ntap"),
            "ptap", name="mirror_p_both"),
    }
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/puf.limits.toml", tmp_path / "signoff/puf.limits.toml")
    lines = ['include = "signoff/puf.limits.toml"', 'name = "rings"', "[library]",
             f"cells = [{', '.join(repr(name) for name in cells)}]".replace("'", '"'),
             'layout = "build/{cell}.gds"', 'schematic = "build/{cell}.spice"']
    for name, cell in cells.items():
        cell.write(tmp_path / "build" / f"{name}.gds", "test_prims")
        lines += ["[[cell]]", f'name = "{name}"', f'ports = "{" ".join(cell.circuit.ports)}"']
    (tmp_path / "signoff/rings.toml").write_text("\n".join(lines) + "\n")
    print("signoff run signoff/rings.toml --only drc,lvs in a scratch project")
    result = subprocess.run(["signoff", "run", "signoff/rings.toml", "--only", "drc,lvs"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.stdout.splitlines()[-1].startswith("SIGNOFF PARTIAL"), result.stdout + result.stderr
    assert "PASS  drc" in result.stdout and "PASS  lvs" in result.stdout
