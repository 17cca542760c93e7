"""Primitive tests: pair, mirror, guard_ring and the device arrays."""

import hashlib
import re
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


def scratch_signoff(tmp_path, name, cells):
    """Write the cells into a scratch project and run signoff's DRC and LVS on them there."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/puf.limits.toml", tmp_path / "signoff/puf.limits.toml")
    lines = ['include = "signoff/puf.limits.toml"', f'name = "{name}"', "[library]",
             f"cells = [{', '.join(repr(cell) for cell in cells)}]".replace("'", '"'),
             'layout = "build/{cell}.gds"', 'schematic = "build/{cell}.spice"']
    for cell_name, cell in cells.items():
        cell.write(tmp_path / "build" / f"{cell_name}.gds", "test_prims")
        lines += ["[[cell]]", f'name = "{cell_name}"', f'ports = "{" ".join(cell.circuit.ports)}"']
    (tmp_path / f"signoff/{name}.toml").write_text("\n".join(lines) + "\n")
    print(f"signoff run signoff/{name}.toml --only drc,lvs in a scratch project, {len(cells)} cells")
    return subprocess.run(["signoff", "run", f"signoff/{name}.toml", "--only", "drc,lvs"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=600)


def test_rings_of_the_other_type_pass_drc_and_lvs(tmp_path):
    """The fixtures hold rings of the body's type; rings of the other type and a ring round a ring are
    signed off here in a scratch project."""
    assert shutil.which("signoff") is not None, "signoff is not on PATH"
    cells = {
        "pair_n_ntap": prims.guard_ring(prims.pair("nfet_01v8", 0.84, 0.15, name="pair_n_core"), "ntap",
                                        name="pair_n_ntap"),
        "pair_p_ptap": prims.guard_ring(prims.pair("pfet_01v8", 0.42, 0.3, fingers=4, name="pair_p_core"),
                                        "ptap", name="pair_p_ptap"),
        "mirror_p_both": prims.guard_ring(
            prims.guard_ring(prims.mirror("pfet_01v8", 0.42, 0.15, ratio=(1, 3), name="mirror_p_core"), "ntap"),
            "ptap", name="mirror_p_both"),
    }
    result = scratch_signoff(tmp_path, "rings", cells)
    print(result.stdout)
    assert result.stdout.splitlines()[-1].startswith("SIGNOFF PARTIAL"), result.stdout + result.stderr
    assert "PASS  drc" in result.stdout and "PASS  lvs" in result.stdout


# common-centroid grids
def group_centroids(grid):
    cells = {}
    for row, groups in enumerate(grid):
        for column, group in enumerate(groups):
            cells.setdefault(group, []).append((row, column))
    return {group: (centroid([row for row, _ in places]), centroid([column for _, column in places]))
            for group, places in cells.items()}


def group_counts(grid):
    counts = {}
    for row in grid:
        for group in row:
            counts[group] = counts.get(group, 0) + 1
    return counts


def test_single_unit_of_1_to_8_sits_at_the_centre():
    assert prims.centroid_grid((1, 8), exact=True) == [[1, 1, 1], [1, 0, 1], [1, 1, 1]]


@pytest.mark.parametrize("counts", [(1, 8), (4, 4), (2, 7), (2, 2, 4), (8,), (3, 6), (1, 24)])
def test_every_group_centroid_at_the_grid_centre(counts):
    grid = prims.centroid_grid(counts, exact=True)
    rows, columns = len(grid), len(grid[0])
    print(f"centroid_grid{counts}: {rows} x {columns}")
    assert all(len(row) == columns for row in grid)
    assert rows * columns == sum(counts)
    assert group_counts(grid) == dict(enumerate(counts))
    for group, place in group_centroids(grid).items():
        assert place == ((rows - 1) / 2, (columns - 1) / 2), group


def test_1_to_7_has_no_exact_grid():
    grid = prims.centroid_grid((1, 7), exact=False)
    assert (len(grid), len(grid[0])) == (2, 4)
    assert group_counts(grid) == {0: 1, 1: 7}
    with pytest.raises(prims.PrimError, match=r"no grid of 8 cells holds the centroids of \(1, 7\) together"):
        prims.centroid_grid((1, 7), exact=True)


def test_reading_grid_fills_group_after_group_from_the_bottom():
    assert prims.reading_grid((2, 7)) == [[0, 0, 1], [1, 1, 1], [1, 1, 1]]
    assert prims.reading_grid((3, 3, 3)) == [[0, 0, 0], [1, 1, 1], [2, 2, 2]]
    assert prims.reading_grid((4, 4)) == [[0, 0, 0, 0], [1, 1, 1, 1]]
    assert prims.reading_grid((5,)) == [[0, 0, 0, 0, 0]]


# MiM capacitor arrays
def devices_named(circuit, prefix):
    return [device for device in circuit.devices if device.name.rstrip("0123456789") == prefix]


def test_mim_array_of_8_with_its_dummy_ring():
    array = prims.mim_array("cap_mim_m3_1", 8)
    circuit = array.circuit
    assert circuit.ports == ["TOP", "BOT"]
    assert len(circuit.devices) == 24
    units, dummies = devices_named(circuit, "C"), devices_named(circuit, "DUM")
    assert len(units) == 8 and len(dummies) == 16
    assert {(device.top, device.bottom) for device in units} == {("TOP", "BOT")}
    assert {(device.top, device.bottom) for device in dummies} == {("BOT", "BOT")}
    assert array.ties == {"ptap": None, "ntap": None}
    assert "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in array.netlist("test").splitlines()


def test_mim_array_groups_have_a_top_port_each():
    array = prims.mim_array("cap_mim_m3_1", 8, groups=(4, 4), w=4.5, l=3.0)
    circuit = array.circuit
    assert circuit.ports == ["TOPA", "TOPB", "BOT"]
    for prefix, top in (("CA", "TOPA"), ("CB", "TOPB")):
        group = devices_named(circuit, prefix)
        assert len(group) == 4 and {(device.top, device.bottom) for device in group} == {(top, "BOT")}
    assert len(devices_named(circuit, "DUM")) == 16
    lines = array.netlist("test").splitlines()
    assert "XCA1 TOPA BOT sky130_fd_pr__cap_mim_m3_1 w=4.5 l=3" in lines


def test_mim_array_without_dummies():
    circuit = prims.mim_array("cap_mim_m3_1", 8, groups=(1, 7), dummies=False, w=3.0, l=5.0).circuit
    assert [device.name for device in circuit.devices if device.name.startswith("DUM")] == []
    assert len(devices_named(circuit, "CA")) == 1 and len(devices_named(circuit, "CB")) == 7


# resistor arrays
def test_series_segments_chain_r0_to_r1():
    array = prims.res_array("res_xhigh_po_0p35", 6)
    circuit = array.circuit
    assert circuit.ports == ["R0", "R1", "B"]
    active = devices_named(circuit, "R")
    assert [device.name for device in active] == [f"R{index}" for index in range(1, 7)]

    # walk the serpentine from R0, one segment at a time
    node = "R0"
    for index, device in enumerate(active):
        assert node in (device.a, device.b), device.name
        node = device.b if device.a == node else device.a
        if index < len(active) - 1:
            assert node not in circuit.ports, device.name
    assert node == "R1"

    dummies = devices_named(circuit, "DUM")
    assert [(device.a, device.b) for device in dummies] == [("R0", "R0"), ("R1", "R1")]
    assert {device.body for device in circuit.devices} == {"B"}
    assert array.ties == {"ptap": "B", "ntap": None}


def test_parallel_segments_all_span_r0_to_r1():
    circuit = prims.res_array("res_xhigh_po_1p41", 3, length=2.5, connect="parallel").circuit
    assert {(device.a, device.b) for device in devices_named(circuit, "R")} == {("R0", "R1")}
    assert len(devices_named(circuit, "R")) == 3
    assert [(device.a, device.b) for device in devices_named(circuit, "DUM")] == [("R0", "R0"), ("R0", "R0")]


def test_resistor_array_without_dummies():
    circuit = prims.res_array("res_xhigh_po_0p35", 4, dummies=False).circuit
    assert [device.name for device in circuit.devices] == ["R1", "R2", "R3", "R4"]


@pytest.mark.parametrize("device, width", [("res_xhigh_po_0p35", "0.35"), ("res_xhigh_po_1p41", "1.41"),
                                           ("res_xhigh_po_5p73", "5.73")])
def test_resistor_lines_carry_the_model_width_and_length(device, width):
    netlist = prims.res_array(device, 2, length=16.975, dummies=False).netlist("test")
    assert f"XR1 R0 N1 B sky130_fd_pr__{device} w={width} l=16.975" in netlist.splitlines()


# pnp arrays
def test_pnp_1_to_8_with_dummies():
    array = prims.pnp_array("pnp_05v5_W0p68L0p68", ratio=(1, 8))
    circuit = array.circuit
    assert circuit.ports == ["EA", "EB", "B", "C"]
    for prefix, count, emitter in (("QA", 1, "EA"), ("QB", 8, "EB"), ("DUM", 16, "B")):
        group = devices_named(circuit, prefix)
        assert len(group) == count, prefix
        assert {(device.collector, device.base, device.emitter) for device in group} == {("C", "B", emitter)}
    assert array.ties == {"ptap": "C", "ntap": None}

    # a pnp line carries the model and no size
    lines = array.netlist("test").splitlines()
    assert "XQA1 C B EA sky130_fd_pr__pnp_05v5_W0p68L0p68" in lines
    assert not any(" w=" in line or " l=" in line for line in lines)


def test_pnp_without_centroid_or_dummies():
    circuit = prims.pnp_array("pnp_05v5_W3p40L3p40", ratio=(2, 7), centroid=False, dummies=False).circuit
    assert len(devices_named(circuit, "QA")) == 2 and len(devices_named(circuit, "QB")) == 7
    assert not devices_named(circuit, "DUM")


# drawings of the arrays
def boxes(region):
    return sorted((polygon.bbox().width(), polygon.bbox().height()) for polygon in region.each())


@pytest.mark.parametrize("device, width", [("res_xhigh_po_0p35", 350), ("res_xhigh_po_0p69", 690),
                                           ("res_xhigh_po_1p41", 1410), ("res_xhigh_po_2p85", 2850),
                                           ("res_xhigh_po_5p73", 5730)])
def test_resistor_body_is_the_device_width_and_segment_length(device, width):
    drawing = prims.res_array(device, 3, length=2.5).layout()
    assert boxes(layer_region(drawing, tech.POLYRES)) == [(width, 2500)] * 5
    assert {size[0] for size in boxes(layer_region(drawing, tech.POLY))} == {width}
    assert layer_region(drawing, tech.POLY).count() == 5


@pytest.mark.parametrize("dummies, count", [(True, 24), (False, 8)])
def test_capm_of_every_unit_is_w_by_l(dummies, count):
    drawing = prims.mim_array("cap_mim_m3_1", 8, groups=(4, 4), dummies=dummies, w=4.5, l=3.0).layout()
    assert boxes(layer_region(drawing, tech.CAPM)) == [(4500, 3000)] * count


@pytest.mark.parametrize("device, area", [("pnp_05v5_W0p68L0p68", 0.4624), ("pnp_05v5_W3p40L3p40", 11.56)])
def test_pnp_emitters_and_markers(device, area):
    drawing = prims.pnp_array(device, ratio=(1, 8)).layout()
    emitters = layer_region(drawing, tech.DIFF)
    assert emitters.count() == 25
    assert {polygon.area() for polygon in emitters.each()} == {round(area / tech.DBU_UM ** 2)}
    wells, markers = layer_region(drawing, tech.NWELL), layer_region(drawing, tech.PNPID)
    assert wells.count() == 25 and markers.count() == 25
    assert (wells - markers).is_empty()
    for polygon in emitters.each():
        assert not wells.interacting(db.Region(polygon)).is_empty()


METALS = {"met1": tech.MET1, "met2": tech.MET2, "met3": tech.MET3, "met4": tech.MET4}


def pin_labels(drawing):
    found = {}
    for metal, layer in tech.LABELS.items():
        index = drawing.layout.layer(layer.number, layer.datatype)
        for shape in drawing.cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((metal, shape.text_pos.x, shape.text_pos.y))
    return found


ARRAYS = {
    "mim": lambda: prims.mim_array("cap_mim_m3_1", 8),
    "mim_groups": lambda: prims.mim_array("cap_mim_m3_1", 8, groups=(2, 2, 4), w=4.0, l=4.0),
    "res_series": lambda: prims.res_array("res_xhigh_po_0p35", 5, dummies=False),
    "res_parallel": lambda: prims.res_array("res_xhigh_po_1p41", 3, connect="parallel"),
    "pnp": lambda: prims.pnp_array("pnp_05v5_W0p68L0p68"),
    "pnp_large": lambda: prims.pnp_array("pnp_05v5_W3p40L3p40", ratio=(4, 4), dummies=False),
}


@pytest.mark.parametrize("kind", sorted(ARRAYS))
def test_array_pins_on_metal_at_its_ports(kind):
    array = ARRAYS[kind]()
    drawing = array.layout()
    labels = pin_labels(drawing)
    assert sorted(pin.net for pin in array.pins) == sorted(array.circuit.ports)
    for pin in array.pins:
        box = db.Region(db.Box(*pin.box))
        shape = layer_region(drawing, tech.PINS[pin.metal], recursive=False)
        assert (box - shape).is_empty(), pin.net
        assert (box - layer_region(drawing, METALS[pin.metal])).is_empty(), pin.net
        centre = db.Box(*pin.box).center()
        assert labels[pin.net] == [(pin.metal, centre.x, centre.y)], pin.net
    assert drawing.bbox() == db.Box(0, 0, array.width, array.height)


@pytest.mark.parametrize("kind", sorted(ARRAYS))
def test_array_written_twice_is_identical(tmp_path, kind):
    first, second = ARRAYS[kind](), ARRAYS[kind]()
    written = [cell.write(tmp_path / folder / f"{cell.name}.gds") for cell, folder in ((first, "a"), (second, "b"))]
    assert [path.suffix for path in written[0]] == [".gds", ".spice", ".png"]
    assert written[0][0].read_bytes() == written[1][0].read_bytes()
    assert written[0][1].read_text() == written[1][1].read_text()


# bad calls of the arrays
@pytest.mark.parametrize("call, message", [
    (lambda: prims.mim_array("nokit", 8), "device: unknown capacitor 'nokit'; accepted: cap_mim_m3_1"),
    (lambda: prims.res_array("nokit", 4),
     "device: unknown resistor 'nokit'; accepted: res_xhigh_po_0p35, res_xhigh_po_0p69, res_xhigh_po_1p41, "
     "res_xhigh_po_2p85, res_xhigh_po_5p73"),
    (lambda: prims.pnp_array("nokit"),
     "device: unknown bipolar 'nokit'; accepted: pnp_05v5_W0p68L0p68, pnp_05v5_W3p40L3p40"),
    (lambda: prims.mim_array("cap_mim_m3_1", 0), "units must be a whole number of at least 1, not 0"),
    (lambda: prims.mim_array("cap_mim_m3_1", 4.0), "units must be a whole number of at least 1, not 4.0"),
    (lambda: prims.res_array("res_xhigh_po_0p35", 0), "segments must be a whole number of at least 1, not 0"),
    (lambda: prims.res_array("res_xhigh_po_0p35", True), "segments must be a whole number of at least 1"),
    (lambda: prims.res_array("res_xhigh_po_0p35", 2, length=0.5),
     "length = 0.5 um is under the 0.51 um minimum of res_xhigh_po_0p35"),
    (lambda: prims.res_array("res_xhigh_po_2p85", 2, length=2.002), "length = 2.002 um is off the 5 nm grid"),
    (lambda: prims.res_array("res_xhigh_po_0p35", 2, length="long"), "length must be a number in um"),
    (lambda: prims.mim_array("cap_mim_m3_1", 4, w=1.5), "w = 1.5 um is outside 2.0 to 30.0 um for cap_mim_m3_1"),
    (lambda: prims.mim_array("cap_mim_m3_1", 4, w=31), "w = 31 um is outside 2.0 to 30.0 um"),
    (lambda: prims.mim_array("cap_mim_m3_1", 4, l=30.5), "l = 30.5 um is outside 2.0 to 30.0 um"),
    (lambda: prims.mim_array("cap_mim_m3_1", 4, w=10.002), "w = 10.002 um is off the 5 nm grid"),
    (lambda: prims.mim_array("cap_mim_m3_1", 8, groups=(4, 3)), "groups (4, 3) add up to 7, not to units = 8"),
    (lambda: prims.mim_array("cap_mim_m3_1", 8, groups=(8, 0)), "groups must be positive whole numbers"),
    (lambda: prims.mim_array("cap_mim_m3_1", 8, groups="4,4"), "groups must be positive whole numbers"),
    (lambda: prims.mim_array("cap_mim_m3_1", 9, groups=(3, 3, 3)), "groups: unit column 1 holds units of 3 groups"),
    (lambda: prims.res_array("res_xhigh_po_0p35", 2, connect="ladder"),
     "connect: unknown connection 'ladder'; accepted: series, parallel"),
    (lambda: prims.pnp_array("pnp_05v5_W0p68L0p68", ratio=(1, 3)),
     "ratio: no grid of 4 cells holds the centroids of (1, 3) together"),
    (lambda: prims.pnp_array("pnp_05v5_W0p68L0p68", ratio=(1, 1)),
     "ratio: no grid of 2 cells holds the centroids of (1, 1) together"),
    (lambda: prims.pnp_array("pnp_05v5_W0p68L0p68", ratio=(1, 3)), "accepted: for example (1, 8), (2, 7) or (4, 4)"),
    (lambda: prims.pnp_array("pnp_05v5_W0p68L0p68", ratio=(0, 8)), "ratio must be two positive whole numbers"),
    (lambda: prims.mim_array("cap_mim_m3_1", 4, dummies="yes"), "dummies must be True or False, not 'yes'"),
    (lambda: prims.res_array("res_xhigh_po_0p35", 2, dummies=1), "dummies must be True or False, not 1"),
    (lambda: prims.pnp_array("pnp_05v5_W0p68L0p68", dummies=None), "dummies must be True or False, not None"),
    (lambda: prims.mim_array("cap_mim_m3_1", 4, centroid="no"), "centroid must be True or False, not 'no'"),
    (lambda: prims.pnp_array("pnp_05v5_W0p68L0p68", centroid=0), "centroid must be True or False, not 0"),
    (lambda: prims.pnp_array("pnp_05v5_W0p68L0p68", name="pnp-1"), "name must be letters"),
])
def test_bad_array_call_names_the_argument(call, message):
    with pytest.raises(prims.PrimError, match=re.escape(message)):
        call()


def test_three_groups_in_a_column_without_centroid():
    # the reading order puts three groups in each column, so centroid=False is no way out here
    with pytest.raises(prims.PrimError, match="holds units of 3 groups") as refusal:
        prims.mim_array("cap_mim_m3_1", 9, groups=(3, 3, 3), centroid=False)
    assert "centroid=False" not in str(refusal.value)


@pytest.mark.parametrize("call, argument", [
    (lambda: prims.res_array("res_xhigh_po_0p35", 2, length=float("nan")), "length"),
    (lambda: prims.res_array("res_xhigh_po_0p35", 2, length=float("inf")), "length"),
    (lambda: prims.mim_array("cap_mim_m3_1", 4, w=float("nan")), "w"),
    (lambda: prims.mim_array("cap_mim_m3_1", 4, l=float("inf")), "l"),
])
def test_size_that_is_not_finite_is_refused(call, argument):
    with pytest.raises(prims.PrimError, match=rf"^{argument}\b"):
        call()


# sign-off of the array variants that the fixtures leave out
def test_array_variants_pass_drc_and_lvs(tmp_path):
    assert shutil.which("signoff") is not None, "signoff is not on PATH"
    cells = {
        "res_0p69": prims.res_array("res_xhigh_po_0p69", 2, length=2.0, name="res_0p69"),
        "res_1p41": prims.res_array("res_xhigh_po_1p41", 3, length=2.0, name="res_1p41"),
        "res_2p85": prims.res_array("res_xhigh_po_2p85", 2, length=2.5, name="res_2p85"),
        "res_5p73": prims.res_array("res_xhigh_po_5p73", 2, length=3.0, name="res_5p73"),
        "res_parallel": prims.res_array("res_xhigh_po_0p35", 3, length=2.0, connect="parallel",
                                        name="res_parallel"),
        "res_bare": prims.res_array("res_xhigh_po_0p35", 3, length=2.0, dummies=False, name="res_bare"),
        "mim_4x4": prims.mim_array("cap_mim_m3_1", 8, groups=(4, 4), w=4.0, l=4.0, name="mim_4x4"),
        "mim_1x7": prims.mim_array("cap_mim_m3_1", 8, groups=(1, 7), dummies=False, w=3.0, l=5.0,
                                   name="mim_1x7"),
        "pnp_large_4x4": prims.pnp_array("pnp_05v5_W3p40L3p40", ratio=(4, 4), dummies=False,
                                         name="pnp_large_4x4"),
        "pnp_2x7_rows": prims.pnp_array("pnp_05v5_W0p68L0p68", ratio=(2, 7), centroid=False,
                                        name="pnp_2x7_rows"),
    }
    result = scratch_signoff(tmp_path, "arrays", cells)
    print(result.stdout)
    assert result.stdout.splitlines()[-1].startswith("SIGNOFF PARTIAL"), result.stdout + result.stderr
    assert "PASS  drc" in result.stdout and "PASS  lvs" in result.stdout
    assert f"{len(cells)} of {len(cells)} items passed" in result.stdout
