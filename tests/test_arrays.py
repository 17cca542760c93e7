"""Array generator tests."""

import re

import klayout.db as db
import pytest

from kutsel import arrays, export, grids, prims, tech
from kutsel.cells import puf6t
from kutsel.draw import LayoutError
from kutsel.fingerprint import states


def storage_labels(drawing):
    """Storage-net labels of the top cell only, as name -> point."""
    layer = drawing.layout.layer(tech.LABELS["met1"].number, tech.LABELS["met1"].datatype)
    found = {}
    for shape in drawing.cell.shapes(layer).each():
        if shape.is_text() and re.fullmatch(r"qb?_\d+_\d+", shape.text.string):
            assert shape.text.string not in found, f"{shape.text.string} is labelled twice"
            found[shape.text.string] = (shape.text.x, shape.text.y)
    return found


@pytest.fixture(scope="module")
def array_2x3():
    design, library = arrays.design(2, 3)
    return export.to_layout(design, library)


def test_bit_map_at_16_columns():
    # bit 8r + c would give (0, 8) and (1, 0) the same index
    bits = {arrays.bit_index(row, col, 16): (row, col) for row in range(16) for col in range(16)}
    assert len(bits) == 256
    assert sorted(bits) == list(range(256))
    assert bits[8] == (0, 8) and bits[16] == (1, 0)
    assert arrays.bit_index(15, 15, 16) == 255


def test_bit_map_agrees_with_the_benches():
    sizes = range(1, arrays.MAX_SIZE + 1)
    for rows in sizes:
        for cols in sizes:
            for row in range(rows):
                for col in range(cols):
                    assert arrays.bit_index(row, col, cols) == states.bit_index(row, col, cols)
                    assert arrays.storage_nets(row, col) == states.storage_nets(row, col)


def test_bit_map_follows_the_layout():
    # each cell's storage label lies in the cell of its row and column, so bit r * cols + c is that cell
    cols = 16
    plan = arrays.Floorplan(2, cols)
    design, library = arrays.design(2, cols)
    labels = storage_labels(export.to_layout(design, library))
    for row in range(2):
        for col in range(cols):
            x, y = labels[f"q_{row}_{col}"]
            x0, y0 = plan.origin(row + 1, col + 1)
            assert x0 < x < x0 + puf6t.WIDTH and y0 < y < y0 + puf6t.HEIGHT
            bit = arrays.bit_index(row, col, cols)
            assert (bit // cols, bit % cols) == (row, col)


def test_storage_nets_labelled_in_top_cell(array_2x3):
    labels = storage_labels(array_2x3)
    expected = {name for row in range(2) for col in range(3) for name in arrays.storage_nets(row, col)}
    assert set(labels) == expected

    # every label sits on the met1 pad of its node, which the cell's own label marks
    q, qb = labels["q_1_2"], labels["qb_1_2"]
    plan = arrays.Floorplan(2, 3)
    assert q == plan.to_array(2, 3, *arrays.STORAGE_LABELS["Q"])
    assert qb == plan.to_array(2, 3, *arrays.STORAGE_LABELS["QB"])


def test_subcells_carry_no_labels(array_2x3):
    # flattened labels of subcells would give many nets one name
    for cell in array_2x3.cell.each_child_cell():
        child = array_2x3.layout.cell(cell)
        for index in array_2x3.layout.layer_indexes():
            assert not any(shape.is_text() for shape in child.shapes(index).each()), child.name


def test_pins_on_the_edge(array_2x3):
    box = array_2x3.bbox()
    found = {}
    for metal in ("met2", "met3"):
        layer = array_2x3.layout.layer(tech.LABELS[metal].number, tech.LABELS[metal].datatype)
        for shape in array_2x3.cell.shapes(layer).each():
            if shape.is_text() and not shape.text.string.startswith("q"):
                found[shape.text.string] = (shape.text.x, shape.text.y)
    assert set(found) == set(arrays.ports(2, 3))
    for name, (x, y) in found.items():
        near = min(x - box.left, box.right - x, y - box.bottom, box.top - y)
        assert near <= arrays.PIN_LENGTH, f"pin {name} is {near} nm inside the edge"


def test_circuit_has_ring_and_storage_nets():
    top = arrays.circuit(8, 8)
    active = [item for item in top.instances if item.cell == puf6t.NAME]
    dummies = [item for item in top.instances if item.cell == puf6t.DUMMY]
    assert len(active) == 64 and len(dummies) == 36
    cell = next(item for item in active if item.name == "c_3_5")
    assert cell.nets == ["BL5", "BLB5", "WL3", "VDDA", "VSS", "q_3_5", "qb_3_5"]
    assert top.ports[:8] == [f"WL{row}" for row in range(8)]
    assert top.ports[-2:] == ["VDDA", "VSS"]


def test_netlist_defines_every_subcircuit():
    text = arrays.netlist(2, 2, "test")
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.MULTILINE))
    # device lines end in a size, instance lines in a subcircuit name
    used = {line.split()[-1] for line in text.splitlines() if line.startswith("X") and "=" not in line.split()[-1]}
    assert used == {puf6t.NAME, puf6t.DUMMY, prims.TAP_ROW}
    assert used <= defined


def test_dummy_has_nothing_that_switches():
    dummy = puf6t.dummy_circuit()
    for device in dummy.devices:
        if device.name.startswith("PG"):
            assert device.gate == "VSS"
        if device.name.startswith("PU"):
            assert device.source == "VSS" and device.body == "VDDA"


@pytest.mark.parametrize("rows, cols, message", [
    (0, 8, "--rows must be from 1 to 16, not 0"),
    (8, 17, "--cols must be from 1 to 16, not 17"),
    (-1, 8, "--rows must be from 1 to 16, not -1"),
    (2.5, 8, "--rows must be a whole number"),
    (True, 8, "--rows must be a whole number"),
])
def test_bad_size(rows, cols, message):
    with pytest.raises(arrays.ArrayError, match=re.escape(message)):
        arrays.design(rows, cols)


def test_sizes_at_the_limits():
    for rows, cols in ((1, 1), (16, 16)):
        design, _ = arrays.design(rows, cols)
        assert design.cellname == f"puf{rows}x{cols}"


def test_tap_row_refuses_bad_stacks():
    with pytest.raises(LayoutError, match="outside the tap row"):
        prims.tap_row(5000, [10])
    with pytest.raises(LayoutError, match="at least one via stack"):
        prims.tap_row(5000, [])
    with pytest.raises(LayoutError, match="too narrow or off the grid"):
        prims.tap_row(5003, [2500])


def test_routing_grid_refuses_bad_tracks():
    library = grids.Library()
    with pytest.raises(grids.GridError, match="no via joins"):
        grids.routing("bad", library, ("met1", [0], [200]), ("met3", [0], [400]), (1000, 1000))
    with pytest.raises(grids.GridError, match="rising order"):
        grids.routing("bad", library, ("met2", [500, 100], [200, 200]), ("met3", [0], [400]), (1000, 1000))
    with pytest.raises(grids.GridError, match="under the 300 nm minimum width"):
        grids.routing("bad", library, ("met2", [100], [200]), ("met3", [0], [250]), (1000, 1000))


def test_export_refuses_unknown_layer():
    from laygo2.object.database import Design
    from laygo2.object.physical import Rect

    design = Design(name="bad", libname=grids.LIBRARY)
    design.append(Rect(xy=[[0, 0], [100, 100]], layer=["met9", "drawing"]))
    with pytest.raises(grids.GridError, match="met9"):
        grids.to_layout(design, grids.Library())


def test_export_keeps_mirrors():
    # a cell placed with each laygo2 transform lands where KLayout puts it
    design, library = arrays.design(1, 1)
    drawing = export.to_layout(design, library)
    transforms = set()
    for instance in drawing.cell.each_inst():
        if instance.cell.name in (puf6t.NAME, puf6t.DUMMY):
            box = instance.bbox()
            transforms.add(instance.trans.to_s().split()[0])
            assert box.width() == puf6t.WIDTH and box.height() == puf6t.HEIGHT
            assert (box.left - arrays.EDGE) % puf6t.WIDTH == 0
            assert (box.bottom - prims.TAP_PLAN.height) % puf6t.HEIGHT == 0
    assert transforms == {"r0", "m0", "m90", "r180"}
    assert drawing.bbox() == db.Box(0, 0, arrays.Floorplan(1, 1).width, arrays.Floorplan(1, 1).height)


def test_placement_offset_within_one_pitch():
    grid = grids.placement("ok", 2330, 3620, 2325, 0)
    assert list(grid[1, 0]) == [2325 + 2330, 0]
    with pytest.raises(grids.GridError, match="within one pitch"):
        grids.placement("bad", 2330, 3620, 2330, 0)
    with pytest.raises(grids.GridError, match="within one pitch"):
        grids.placement("bad", 2330, 3620, 0, -5)
    with pytest.raises(grids.GridError, match="off the 5 nm grid"):
        grids.placement("bad", 2330, 3620, 3, 0)
