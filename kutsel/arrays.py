"""Bitcell arrays with a dummy ring, tap rows and edge straps."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text

from kutsel import grids, prims
from kutsel.circuit import Circuit, Instance
from kutsel.cells import puf6t

MAX_SIZE = 16

# edge strip on each side, nm; the VDDA strap lies outside the VSS strap
EDGE = 2200
STRAP = 600
STRAPS = {"VDDA": 600, "VSS": 1500}

# met3 rails of one row, from its lower edge; a mirrored row has the same set
ROW_RAILS = [(430, "VDDA"), (1110, "VSS"), (1810, "WL"), (2510, "VSS"), (3190, "VDDA")]
RAIL = 370

# features of the bitcell in its own frame
BITLINES = {"BL": (190, 330), "BLB": (2000, 2140)}
STORAGE_LABELS = {"Q": (690, 1590), "QB": (puf6t.WIDTH - 690, puf6t.HEIGHT - 1590)}
PIN_LENGTH = 400

TRANSFORMS = {(False, False): "R0", (True, False): "MX", (False, True): "MY", (True, True): "R180"}


class ArrayError(ValueError):
    pass


def bit_index(row, col, cols):
    """The fingerprint bit of the cell at row, col."""
    return row * cols + col


def storage_nets(row, col):
    """The storage nets of the cell at row, col in the array's circuit and labels."""
    return f"q_{row}_{col}", f"qb_{row}_{col}"


def check_size(rows, cols):
    for name, value in (("rows", rows), ("cols", cols)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ArrayError(f"--{name} must be a whole number from 1 to {MAX_SIZE}, not {value!r}")
        if not 1 <= value <= MAX_SIZE:
            raise ArrayError(f"--{name} must be from 1 to {MAX_SIZE}, not {value}")


@dataclass(frozen=True)
class Floorplan:
    rows: int
    cols: int

    @property
    def width(self):
        return 2 * EDGE + (self.cols + 2) * puf6t.WIDTH

    @property
    def height(self):
        return 2 * prims.TAP_PLAN.height + (self.rows + 2) * puf6t.HEIGHT

    def origin(self, i, j):
        """Lower left corner of ring position i (row), j (column); 0 and rows + 1 are the dummy rows."""
        return EDGE + j * puf6t.WIDTH, prims.TAP_PLAN.height + i * puf6t.HEIGHT

    def active(self, i, j):
        return 1 <= i <= self.rows and 1 <= j <= self.cols

    def transform(self, i, j):
        return TRANSFORMS[(i % 2 == 1, j % 2 == 1)]

    def to_array(self, i, j, x, y):
        """A point of the bitcell frame at ring position i, j, in the array frame."""
        x0, y0 = self.origin(i, j)
        if j % 2:
            x = puf6t.WIDTH - x
        if i % 2:
            y = puf6t.HEIGHT - y
        return x0 + x, y0 + y

    def bitline_span(self, j, port):
        low, high = BITLINES[port]
        if j % 2:
            low, high = puf6t.WIDTH - high, puf6t.WIDTH - low
        x0 = self.origin(0, j)[0]
        return x0 + low, x0 + high

    def rails(self):
        """Every met3 rail as (y, net, ring row), the tap rows' rails with ring row None."""
        plan = prims.TAP_PLAN
        found = [(plan.vss_y, "VSS", None), (plan.vdda_y, "VDDA", None)]
        for i in range(self.rows + 2):
            y0 = self.origin(i, 0)[1]
            for y, net in ROW_RAILS:
                found.append((y0 + y, net, i))
        found += [(self.height - plan.vdda_y, "VDDA", None), (self.height - plan.vss_y, "VSS", None)]
        return sorted(found)


def rail_net(plan, net, ring_row):
    if net != "WL":
        return net
    if ring_row in (0, plan.rows + 1):
        return "VSS"
    return f"WL{ring_row - 1}"


def ports(rows, cols):
    names = [f"WL{row}" for row in range(rows)]
    for col in range(cols):
        names += [f"BL{col}", f"BLB{col}"]
    return names + ["VDDA", "VSS"]


def cell_name(rows, cols):
    return f"puf{rows}x{cols}"


def circuit(rows, cols, name=None):
    check_size(rows, cols)
    plan = Floorplan(rows, cols)
    top = Circuit(name or cell_name(rows, cols), ports(rows, cols))
    for i in range(rows + 2):
        for j in range(cols + 2):
            if plan.active(i, j):
                row, col = i - 1, j - 1
                q, qb = storage_nets(row, col)
                nets = [f"BL{col}", f"BLB{col}", f"WL{row}", "VDDA", "VSS", q, qb]
                top.instances.append(Instance(f"c_{row}_{col}", puf6t.NAME, nets))
                continue
            col = j - 1
            if 1 <= j <= cols:
                nets = [f"BL{col}", f"BLB{col}", "VDDA", "VSS"]
            else:
                nets = ["VSS", "VSS", "VDDA", "VSS"]
            top.instances.append(Instance(f"d_{i}_{j}", puf6t.DUMMY, nets))
    for side in ("bottom", "top"):
        top.instances.append(Instance(f"tap_{side}", prims.TAP_ROW, ["VDDA", "VSS"]))
    return top


def netlist(rows, cols, generator, name=None):
    """The array subcircuit with the subcircuits of its cells ahead of it."""
    parts = [
        puf6t.circuit().spice(generator),
        puf6t.dummy_circuit().spice(generator),
        prims.tap_row_circuit().spice(generator),
        circuit(rows, cols, name).spice(generator),
    ]
    return "\n".join(parts)


def design(rows, cols, name=None):
    """Place and route the array on laygo2 grids; returns the design and the library of its templates."""
    check_size(rows, cols)
    plan = Floorplan(rows, cols)
    library = grids.Library()
    top = Design(name=name or cell_name(rows, cols), libname=grids.LIBRARY)

    # templates of the project's own drawings
    bitcell = library.wrap(lambda layout: puf6t.layout(layout, labels=False), puf6t.WIDTH, puf6t.HEIGHT, puf6t.NAME)
    dummy = library.wrap(puf6t.dummy_layout, puf6t.WIDTH, puf6t.HEIGHT, puf6t.DUMMY)
    stacks = [EDGE + j * puf6t.WIDTH + puf6t.WIDTH // 2 for j in range(cols + 2)]
    taps = library.wrap(lambda layout: prims.tap_row(plan.width, stacks, layout=layout), plan.width,
                        prims.TAP_PLAN.height, prims.TAP_ROW)

    # cells on a grid of the bitcell pitch, mirrored every other row and column
    cells = grids.placement("cells", puf6t.WIDTH, puf6t.HEIGHT, EDGE, prims.TAP_PLAN.height)
    for i in range(rows + 2):
        for j in range(cols + 2):
            transform = plan.transform(i, j)
            template = bitcell if plan.active(i, j) else dummy
            instance = template.generate(name=f"X{i}_{j}", transform=transform)
            top.place(instance, cells, mn=[j + (j % 2), i + (i % 2)])

    # tap rows along the bottom and top, facing the cell rows
    rows_grid = grids.placement("rows", plan.width, plan.height)
    top.place(taps.generate(name="tap_bottom", transform="R0"), rows_grid, mn=[0, 0])
    top.place(taps.generate(name="tap_top", transform="MX"), rows_grid, mn=[0, 1])

    # met3 rails across the edge strips, joined to the met2 straps of their net
    rails = plan.rails()
    strap_x = sorted([STRAPS["VDDA"], STRAPS["VSS"], plan.width - STRAPS["VSS"], plan.width - STRAPS["VDDA"]])
    strap_nets = ["VDDA", "VSS", "VSS", "VDDA"]
    power = grids.routing("power", library, ("met2", strap_x, [STRAP] * 4),
                          ("met3", [y for y, _, _ in rails], [RAIL] * len(rails)),
                          (plan.width, plan.height), x_extension=RAIL // 2, y_extension=STRAP)
    last = len(rails) - 1
    for m in range(len(strap_x)):
        top.append(power.route(mn=[[m, 0], [m, last]]))
    for n, (y, net, ring_row) in enumerate(rails):
        top.append(power.route(mn=[[0, n], [len(strap_x) - 1, n]]))
        joined = rail_net(plan, net, ring_row)
        for m, strap_net in enumerate(strap_nets):
            if joined == strap_net:
                top.append(power.via(mn=[m, n]))

    # bitlines through the tap rows to the edge; the dummy columns' tied to VSS
    tap_height = prims.TAP_PLAN.height
    spans = []
    for j in range(cols + 2):
        for port in ("BL", "BLB"):
            spans.append((plan.bitline_span(j, port), j, port))
    spans.sort()
    ys = [0, prims.TAP_PLAN.vss_y, tap_height, plan.height - tap_height, plan.height - prims.TAP_PLAN.vss_y,
          plan.height]
    met1_rail = prims.TAP_PLAN.vss_met1[1] - prims.TAP_PLAN.vss_met1[0]
    bitlines = grids.routing("bitlines", library, ("met2", [(a + b) // 2 for (a, b), _, _ in spans],
                                                   [b - a for (a, b), _, _ in spans]),
                             ("met1", ys, [met1_rail] * len(ys)), (plan.width, plan.height))
    for m, ((low, high), j, port) in enumerate(spans):
        top.append(bitlines.route(mn=[[m, 0], [m, 2]]))
        top.append(bitlines.route(mn=[[m, 3], [m, 5]]))
        if not 1 <= j <= cols:
            top.append(bitlines.via(mn=[m, 1]))
            top.append(bitlines.via(mn=[m, 4]))
            continue
        net = f"{port}{j - 1}"
        top.append(Pin(xy=np.array([[low, 0], [high, PIN_LENGTH]]), layer=["met2", "pin"], netname=net, name=net))

    # pins on the left edge: wordlines, then one each for VDDA and VSS
    named = set()
    for y, net, ring_row in rails:
        joined = rail_net(plan, net, ring_row)
        if joined in named or (net == "WL" and joined == "VSS"):
            continue
        named.add(joined)
        box = np.array([[0, y - RAIL // 2], [PIN_LENGTH, y + RAIL // 2]])
        top.append(Pin(xy=box, layer=["met3", "pin"], netname=joined, name=joined))

    # storage nets labelled on the met1 pads of every active cell
    for i in range(1, rows + 1):
        for j in range(1, cols + 1):
            for port, net in zip(("Q", "QB"), storage_nets(i - 1, j - 1)):
                x, y = plan.to_array(i, j, *STORAGE_LABELS[port])
                top.append(Text(xy=np.array([x, y]), layer=["met1", "label"], text=net, name=net))
    return top, library
