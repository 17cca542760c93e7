"""Primitives built from the kit devices."""

import math
import re
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin as LaygoPin
from laygo2.object.physical import Rect

from kutsel import draw, grids, tech
from kutsel.circuit import Circuit, Instance
from kutsel.draw import Drawing, LayoutError, mcon, tap, via1, via2

TAP_ROW = "tap_row"
TAP_ROW_PORTS = ["VDDA", "VSS"]


@dataclass(frozen=True)
class TapRowPlan:
    """Heights of a tap row in nm, measured from its outer edge; the inner edge abuts the cell rows."""

    height: int = 1800
    well_bottom: int = 700
    ntap: tuple = (1150, 1400)
    ptap: tuple = (320, 570)
    vdda_rail: tuple = (1090, 1460)
    vss_rail: tuple = (260, 630)
    vdda_met1: tuple = (1160, 1390)
    vss_met1: tuple = (330, 560)

    @property
    def vdda_y(self):
        return sum(self.vdda_rail) // 2

    @property
    def vss_y(self):
        return sum(self.vss_rail) // 2


TAP_PLAN = TapRowPlan()


def tap_row_circuit(name=TAP_ROW):
    # The ties are wires to LVS, so the row holds no device
    return Circuit(name, list(TAP_ROW_PORTS))


def tap_row(width, stacks, name=TAP_ROW, layout=None, plan=TAP_PLAN):
    """A row of n-well and substrate ties with VDDA and VSS rails on met1 and met3.

    The row abuts the n-well band along the edge of a bitcell row at its upper edge. stacks lists
    the x positions of the via stacks from each tie up to its met3 rail, which must lie clear of
    any met2 that crosses the row."""
    margin = tech.rule("difftap.10")
    if width % tech.GRID_NM or width < 2 * margin + 2 * tech.rule("licon.7") + tech.rule("licon.1"):
        raise LayoutError(f"a tap row of {width} nm is too narrow or off the grid")
    if not stacks:
        raise LayoutError("a tap row needs at least one via stack")
    pad = tech.rule("via2.1a") // 2 + tech.rule("via2.5")
    for x in stacks:
        if not pad <= x <= width - pad:
            raise LayoutError(f"via stack at {x} nm lies outside the tap row of {width} nm")

    drawing = Drawing(name, layout)
    top = plan.height

    # n-well from the abutting band down past the well tie
    drawing.rect(tech.NWELL, 0, plan.well_bottom, width, top)
    tap(drawing, "ntap", margin, plan.ntap[0], width - margin, plan.ntap[1])
    tap(drawing, "ptap", margin, plan.ptap[0], width - margin, plan.ptap[1])

    # rails
    drawing.rect(tech.MET1, 0, plan.vdda_met1[0], width, plan.vdda_met1[1])
    drawing.rect(tech.MET1, 0, plan.vss_met1[0], width, plan.vss_met1[1])
    drawing.rect(tech.MET3, 0, plan.vdda_rail[0], width, plan.vdda_rail[1])
    drawing.rect(tech.MET3, 0, plan.vss_rail[0], width, plan.vss_rail[1])

    # via stacks from each tie to its met3 rail
    for x in stacks:
        for y in (sum(plan.ntap) // 2, sum(plan.ptap) // 2):
            mcon(drawing, x, y, "x")
            via1(drawing, x, y)
            via2(drawing, x, y)
    drawing.merge()
    return drawing


# Matched devices and guard rings
#
# A pair or mirror is one row of fingers (two for common centroid), each finger a laygo2 instance of a
# one-finger drawing with both its contact columns. Neighbours overlap by one column, drawn alike in both.
# Sources and drains go down on met1 to horizontal met2 tracks below the row, gates up to met2 tracks above it.

STYLES = ("interdigitated", "common_centroid")
RING_KINDS = ("ptap", "ntap")
DUMMY = "dummy"

# track widths and pitches, nm
TRACK = 230
TRACK_PITCH = 500
GATE_ROW = 400          # first gate row above the diffusion, dummy ties below it
GATE_PITCH = 600        # between gate rows, for the poly of a strap beside the next row's pads
CONNECTOR_PITCH = 480   # vertical met1 connectors beside a row
ROW_GAP = 650           # between the last gate rows of two facing rows, for their nitride cuts
RING_TAP = 290          # width of a guard ring's tap
STRAP = 330             # poly strap joining the gates of a run, as tall as a contact's pad


class PrimError(ValueError):
    pass


@dataclass(frozen=True)
class PinBox:
    net: str
    metal: str
    box: tuple


@dataclass
class Primitive:
    """A primitive or block: its circuit, the subcircuits that it instantiates, and a function that draws it.

    The drawing has its lower left corner at the origin. ties names, for each ring kind, the net that a
    ring of that kind would tie (the body), or None where such a ring needs a port of its own."""

    name: str
    circuit: Circuit
    parts: list
    width: int
    height: int
    pins: list
    ties: dict
    build: object = field(repr=False)

    def layout(self, layout=None, labels=True):
        """Draw into a klayout.db layout; a cell already drawn there under the same name is reused."""
        if layout is not None and layout.has_cell(self.name):
            return _Existing(layout.cell(self.name))
        design, library = self.build(labels)
        return grids.to_layout(design, library, layout)

    def netlist(self, generator):
        """The subcircuit with every subcircuit that it instantiates ahead of it."""
        written, parts = set(), []
        for circuit in self.parts + [self.circuit]:
            if circuit.name not in written:
                written.add(circuit.name)
                parts.append(circuit.spice(generator))
        return "\n".join(parts)

    def template(self, library):
        """A laygo2 template of this primitive without labels, for placing it in a larger design."""
        return library.add(self.name, [[0, 0], [self.width, self.height]],
                           lambda layout: self.layout(layout, labels=False))

    def write(self, path, generator=None):
        """Write NAME.gds, NAME.spice and NAME.png, all three or none."""
        # File output lies below the generators in the library's layers, so a primitive that is written on
        # its own imports it here, and one that is placed in a larger design never does.
        from kutsel import export

        path = export.check_writable(path)
        if path.stem != self.name:
            raise export.ExportError(f"output {path} must be named after the cell, {self.name}.gds")
        drawing = self.layout()
        return export.write_cell(drawing, self.netlist(generator or f"kutsel.prims {self.name}"), path)


@dataclass
class _Existing:
    cell: object


def _leaf(name, draw_cell):
    """A template drawer that draws the cell once in a layout and reuses it after that."""
    def drawer(layout):
        if layout.has_cell(name):
            return _Existing(layout.cell(name))
        drawing = draw.Drawing(name, layout)
        draw_cell(drawing)
        return drawing
    return drawer


# checks of the arguments, before anything is drawn
def _um_to_nm(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PrimError(f"{name} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise PrimError(f"{name} must be a finite number in um, not {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % tech.GRID_NM:
        raise PrimError(f"{name} = {value} um is off the {tech.GRID_NM} nm grid")
    return nm


def _check_device(device, w, l):
    limits = tech.DEVICES.get(device) if isinstance(device, str) else None
    if limits is None:
        raise PrimError(f"device: unknown device {device!r}; accepted: {', '.join(sorted(tech.DEVICES))}")
    w_nm, l_nm = _um_to_nm("w", w), _um_to_nm("l", l)
    if not limits.min_w <= w <= limits.max_w:
        raise PrimError(f"w = {w} um is outside {limits.min_w} to {limits.max_w} um for {device}")
    if l < limits.min_l:
        raise PrimError(f"l = {l} um is under the {limits.min_l} um minimum of {device}")
    return limits, w_nm, l_nm


def _check_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise PrimError(f"name must be letters, digits and underscores, not {name!r}")
    return name


# columns of a finger row
@dataclass(frozen=True)
class Role:
    drain: str
    gate: str


def column_nets(sequence, roles, source):
    """The net of every contact column of a row of fingers, left to right.

    sequence lists each finger's role name, or DUMMY. Neighbouring fingers of different roles share a
    source; every finger of a role has one source and one drain column. A dummy's outer column is the
    source, and its other column is whatever its neighbour puts there."""
    count = len(sequence)
    nets = [None] * (count + 1)
    active = [index for index, label in enumerate(sequence) if label != DUMMY]
    for index in active:
        if index + 1 in active and sequence[index + 1] != sequence[index]:
            nets[index + 1] = source

    def settle():
        changed = True
        while changed:
            changed = False
            for index in active:
                drain = roles[sequence[index]].drain
                pair = [index, index + 1]
                known = [nets[column] for column in pair]
                if known.count(source) == 2 or known.count(drain) == 2:
                    raise PrimError(f"finger {index} of {sequence} has no drain or no source")
                for this, other in ((0, 1), (1, 0)):
                    if known[this] is not None and known[other] is None:
                        nets[pair[other]] = drain if known[this] == source else source
                        changed = True
                for value in known:
                    if value not in (None, source, drain):
                        raise PrimError(f"finger {index} of {sequence} meets the drain {value}")

    settle()
    for index in active:
        if nets[index] is None and nets[index + 1] is None:
            nets[index] = source
            settle()
    if sequence[0] == DUMMY:
        nets[0] = source
    if sequence[-1] == DUMMY:
        nets[count] = source
    return nets


@dataclass(frozen=True)
class RowPlan:
    """One row of fingers: each finger's role, each column's net, and the gate row of each gate net."""

    sequence: tuple
    columns: tuple
    gate_rows: dict
    tracks: tuple


def plan_row(sequence, roles, source, track_order, gate_order):
    columns = column_nets(sequence, roles, source)
    gate_rows = {net: row + 1 for row, net in enumerate(gate_order)}
    return RowPlan(tuple(sequence), tuple(columns), gate_rows, tuple(track_order))


def gate_runs(plan, roles):
    """Runs of neighbouring active fingers on one gate net, as (net, first, last)."""
    runs = []
    for index, label in enumerate(plan.sequence):
        if label == DUMMY:
            continue
        net = roles[label].gate
        if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
            runs[-1] = (net, runs[-1][1], index)
        else:
            runs.append((net, index, index))
    return runs


# the drawn row
@dataclass(frozen=True)
class FingerGeometry:
    device: str
    w: int
    l: int

    @property
    def pitch(self):
        return draw.finger_pitch(self.l)

    @property
    def gate_left(self):
        return tech.rule("licon.1") // 2 + tech.rule("licon.11")

    def gate_centre(self, index):
        return index * self.pitch + draw.snap(self.gate_left + self.l // 2)

    def gate_row_y(self, row):
        return self.w + GATE_ROW + (row - 1) * GATE_PITCH

    @property
    def tie_y(self):
        return -GATE_ROW

    def track_y(self, index):
        return -GATE_ROW - index * TRACK_PITCH

    def prefix(self):
        return f"{self.device}_w{self.w}_l{self.l}"


def _finger_drawer(geometry, row):
    """A finger whose gate runs up to gate row row."""
    top = geometry.gate_row_y(row)
    return _leaf(f"{geometry.prefix()}_g{row}",
                 lambda drawing: draw.finger(drawing, geometry.device, geometry.w, geometry.l, 0, top))


def _dummy_drawer(geometry, shorted):
    """A dummy finger whose gate is tied on li to its left column, the row's outer end.

    A shorted dummy, whose other column is the source as well, has both columns joined on li, because
    two vias a finger apart on one track would stand too close."""
    def cell(drawing):
        y = geometry.tie_y
        draw.finger(drawing, geometry.device, geometry.w, geometry.l, y, 0)
        x = geometry.gate_centre(0)
        draw.poly_contact(drawing, x, y)
        half = tech.rule("licon.1") // 2
        right = geometry.pitch + half if shorted else x + half + tech.rule("li.5")
        drawing.rect(tech.LI, -half, y - half, right, y + half)
        for column in ((0, geometry.pitch) if shorted else (0,)):
            drawing.rect(tech.LI, column - half, y - half, column + half, geometry.w // 2)
    return _leaf(f"{geometry.prefix()}_dummy" + ("_shorted" if shorted else ""), cell)


def _gate_contact_drawer():
    def cell(drawing):
        draw.poly_contact(drawing, 0, 0)
        size = tech.rule("ct.1")
        drawing.square(tech.MCON, 0, 0, size)
        # met1 square of the minimum area
        half = 145
        drawing.rect(tech.MET1, -half, -half, half, half)
    return _leaf("gate_contact", cell)


def _tap_drawer(kind, length):
    """A body tap strip centred on y = 0 from x = 0 to length, with li, mcons and met1 along it."""
    def cell(drawing):
        half = RING_TAP // 2
        draw.tap(drawing, kind, 0, -half, length, half)
        li = tech.rule("li.1") // 2
        drawing.rect(tech.LI, 0, -li, length, li)
        _contact_line(drawing, tech.MCON, tech.rule("ct.1"), tech.rule("ct.2"), 0, length, 0, "x")
        drawing.rect(tech.MET1, 0, -half, length, half)
    return _leaf(f"{kind}_strip_{length}", cell)


def _contact_line(drawing, layer, size, space, start, stop, at, along, margin=None):
    """Square cuts on a line from start to stop, at least margin from either end."""
    margin = size // 2 + 60 if margin is None else margin
    pitch = size + space + tech.GRID_NM
    count = max(1, (stop - start - 2 * margin) // pitch + 1)
    first = draw.snap((start + stop) // 2 - (count - 1) * pitch // 2)
    centres = [first + index * pitch for index in range(count)]
    for centre in centres:
        x, y = (centre, at) if along == "x" else (at, centre)
        drawing.square(layer, x, y, size)
    return centres


@dataclass
class _Wiring:
    """Points and wires of a design, collected before its routing grid is made."""

    xs: set = field(default_factory=set)
    ys: set = field(default_factory=set)
    vertical: list = field(default_factory=list)     # (x, y0, y1)
    horizontal: list = field(default_factory=list)   # (y, x0, x1, net)
    vias: list = field(default_factory=list)         # (x, y)

    def wire_v(self, x, y0, y1):
        self.xs.add(x)
        self.ys.update((y0, y1))
        self.vertical.append((x, min(y0, y1), max(y0, y1)))

    def wire_h(self, y, x0, x1, net):
        self.ys.add(y)
        self.xs.update((x0, x1))
        self.horizontal.append((y, min(x0, x1), max(x0, x1), net))

    def via(self, x, y):
        self.xs.add(x)
        self.ys.add(y)
        self.vias.append((x, y))


def _place(design, template, name, x, y, transform="R0"):
    grid = grids.placement(f"at_{name}", tech.GRID_NM, tech.GRID_NM)
    instance = template.generate(name=name, transform=transform)
    design.place(instance, grid, mn=[x // tech.GRID_NM, y // tech.GRID_NM])
    return instance


def _draw_row(design, library, wiring, geometry, plan, roles, x0, y0, mirrored, tag):
    """Place the fingers, gate contacts and straps of one row with its diffusion at y0 (from y0 down when
    mirrored); record its wires. Returns (net, y) of every track and gate row."""
    pitch = geometry.pitch
    sign = -1 if mirrored else 1
    flip = {False: "R0", True: "MX"}[mirrored]
    turned = {False: "MY", True: "R180"}[mirrored]

    def at(y):
        return y0 + sign * y

    # fingers on the finger grid
    fingers = grids.placement(f"fingers_{tag}", pitch, tech.GRID_NM, x0 % pitch, 0)
    base = x0 // pitch
    skipped = set()
    for index, label in enumerate(plan.sequence):
        if label == DUMMY:
            left = index == 0
            shorted = plan.columns[index] == plan.columns[index + 1]
            if shorted:
                skipped.add(index if left else index + 1)
            drawer = _dummy_drawer(geometry, shorted)
            template = library.add(f"{geometry.prefix()}_dummy" + ("_shorted" if shorted else ""),
                                   [[0, 0], [pitch, geometry.w]], drawer)
            transform = flip if left else turned
            column = index if left else index + 1
        else:
            row = plan.gate_rows[roles[label].gate]
            template = library.add(f"{geometry.prefix()}_g{row}", [[0, 0], [pitch, geometry.w]],
                                   _finger_drawer(geometry, row))
            transform, column = flip, index
        instance = template.generate(name=f"{tag}_f{index}", transform=transform)
        design.place(instance, fingers, mn=[base + column, y0 // tech.GRID_NM])

    # gate runs: a strap across each run and a contact at its centre
    contact = library.add("gate_contact", [[0, 0], [0, 0]], _gate_contact_drawer())
    found = []
    for net, first, last in gate_runs(plan, roles):
        y = at(geometry.gate_row_y(plan.gate_rows[net]))
        if (net, y) not in found:
            found.append((net, y))
        left = geometry.gate_centre(first)
        right = geometry.gate_centre(last)
        centre = x0 + draw.snap((left + right) // 2)
        if last > first:
            x_left = x0 + first * pitch + geometry.gate_left
            x_right = x0 + last * pitch + geometry.gate_left + geometry.l
            design.append(Rect(xy=np.array([[x_left, y - STRAP // 2], [x_right, y + STRAP // 2]]),
                               layer=["poly", "drawing"], name=f"{tag}_strap_{first}"))
        _place(design, contact, f"{tag}_gc_{first}", centre, y)
        wiring.via(centre, y)

    # one nitride cut over every gate contact of the row
    if plan.gate_rows:
        rows = sorted(plan.gate_rows.values())
        margin = tech.rule("licon.1") // 2 + tech.rule("licon.15")
        low, high = at(geometry.gate_row_y(rows[0])), at(geometry.gate_row_y(rows[-1]))
        runs = gate_runs(plan, roles)
        xs = [x0 + draw.snap((geometry.gate_centre(first) + geometry.gate_centre(last)) // 2)
              for _, first, last in runs]
        design.append(Rect(xy=np.array([[min(xs) - margin, min(low, high) - margin],
                                        [max(xs) + margin, max(low, high) + margin]]),
                           layer=["npc", "drawing"], name=f"{tag}_npc"))

    # sources and drains down to their tracks
    tracks = {net: at(geometry.track_y(index)) for index, net in enumerate(plan.tracks)}
    found += list(tracks.items())
    for column, net in enumerate(plan.columns):
        if column in skipped:
            continue
        x = x0 + column * pitch
        wiring.wire_v(x, at(geometry.w // 2), tracks[net])
        wiring.via(x, tracks[net])
    return found


def _span(count, geometry):
    """x range of a row's diffusion, from its first column."""
    end = tech.rule("licon.1") // 2 + tech.rule("licon.5a")
    return -end, count * geometry.pitch + end


def _assemble(name, geometry, rows, roles, body_net, kind, connectors, pin_nets, labels, origin=(0, 0)):
    """Draw a primitive of one or two rows with its body tap below; returns the design and its library.

    rows lists (plan, mirrored) from the bottom. connectors lists (net, side) of the vertical met1 wires
    that join the tracks of a net across rows, or its gate track to its drain track."""
    library = grids.Library()
    design = Design(name=name, libname=grids.LIBRARY)
    wiring = _Wiring()
    ox, oy = origin
    count = len(rows[0][0].sequence)
    low, high = _span(count, geometry)

    # rows from the bottom; a mirrored row faces the row below it
    tracks_below = max(len(plan.tracks) for plan, _ in rows)
    tap_y = geometry.track_y(tracks_below)
    gate_rows = max(max(plan.gate_rows.values()) for plan, _ in rows)
    top_of_gates = geometry.gate_row_y(gate_rows)
    row_ys = [0]
    if len(rows) == 2:
        row_ys.append(2 * top_of_gates + ROW_GAP)
    nets = {}
    for index, ((plan, mirrored), y) in enumerate(zip(rows, row_ys)):
        found = _draw_row(design, library, wiring, geometry, plan, roles, ox, oy + y, mirrored, f"r{index}")
        for net, value in found:
            nets.setdefault(net, []).append(value)

    # connectors beside the rows
    sides = {"left": [], "right": []}
    for net, side in connectors:
        sides[side].append(net)
    x_min, x_max = ox + low, ox + high
    for side, listed in sides.items():
        for position, net in enumerate(listed):
            step = (position + 1) * CONNECTOR_PITCH
            x = ox - step if side == "left" else ox + count * geometry.pitch + step
            x_min, x_max = min(x_min, x - CONNECTOR_PITCH // 2), max(x_max, x + CONNECTOR_PITCH // 2)
            values = nets[net]
            wiring.wire_v(x, min(values), max(values))
            for y in values:
                wiring.via(x, y)

    # horizontal tracks across the whole width
    for net, values in nets.items():
        for y in values:
            wiring.wire_h(y, x_min + TRACK // 2, x_max - TRACK // 2, net)

    # body tap below the lowest tracks, its met2 track over it
    tap_at = oy + tap_y
    tap = library.add(f"{kind}_strip_{x_max - x_min}", [[0, 0], [x_max - x_min, 0]],
                      _tap_drawer(kind, x_max - x_min))
    _place(design, tap, "body_tap", x_min, tap_at)
    wiring.wire_h(tap_at, x_min + TRACK // 2, x_max - TRACK // 2, body_net)
    nets[body_net] = [tap_at]
    for column in range(0, count + 1, 2):
        wiring.via(ox + column * geometry.pitch, tap_at)

    # one well round every pfet and the tap
    if tech.DEVICES[geometry.device].kind == "pmos":
        top = max(oy + y + (geometry.w if not mirrored else 0) for (plan, mirrored), y in zip(rows, row_ys))
        margin = tech.rule("difftap.8")
        design.append(Rect(xy=np.array([[x_min - margin, tap_at - RING_TAP // 2 - margin],
                                        [x_max + margin, top + margin]]),
                           layer=["nwell", "drawing"], name="well"))

    _route(design, library, wiring)

    # pins on the first track of every port
    pins = []
    for net in pin_nets:
        y = min(nets[net])
        box = (x_min + TRACK // 2, y - TRACK // 2, x_max - TRACK // 2, y + TRACK // 2)
        pins.append(PinBox(net, "met2", box))
        if labels:
            design.append(LaygoPin(xy=np.array([box[:2], box[2:]]), layer=["met2", "pin"], netname=net,
                                   name=f"pin_{net}"))
    return design, library, pins


def _route(design, library, wiring):
    xs, ys = sorted(wiring.xs), sorted(wiring.ys)
    extent = (max(xs) + CONNECTOR_PITCH, max(ys) + CONNECTOR_PITCH)
    grid = grids.routing("wires", library, ("met1", xs, [TRACK] * len(xs)), ("met2", ys, [TRACK] * len(ys)),
                         extent, x_extension=TRACK // 2 + 45, y_extension=TRACK // 2)
    for x, y0, y1 in wiring.vertical:
        m = xs.index(x)
        design.append(grid.route(mn=[[m, ys.index(y0)], [m, ys.index(y1)]]))
    for y, x0, x1, _ in wiring.horizontal:
        n = ys.index(y)
        design.append(grid.route(mn=[[xs.index(x0), n], [xs.index(x1), n]]))
    for x, y in sorted(set(wiring.vias)):
        design.append(grid.via(mn=[xs.index(x), ys.index(y)]))


def _normalised(build):
    """Run a drawing's build with its lower left corner moved to the origin; returns the build and size."""
    start = (100000, 100000)
    design, library, _ = build(start, False)
    box = grids.to_layout(design, library).bbox()
    origin = (start[0] - box.left, start[1] - box.bottom)
    return (lambda labels: build(origin, labels)), box.width(), box.height(), build(origin, False)[2]


def _body_ties(device, body):
    kind = tech.DEVICES[device].kind
    return {"ptap": body if kind == "nmos" else None, "ntap": body if kind == "pmos" else None}


# the primitives
def pair(device, w, l, fingers=2, style="interdigitated", dummies=True, name=None):
    """Two matched devices A and B with joined sources; ports DA, DB, GA, GB, S, B.

    w is the width of one finger and fingers the count of each device."""
    _, w_nm, l_nm = _check_device(device, w, l)
    if style not in STYLES:
        raise PrimError(f"style: unknown style {style!r}; accepted: {', '.join(STYLES)}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        reason = "ABBA repeated" if style == "interdigitated" else "half in each row"
        raise PrimError(f"fingers must be an even whole number of at least 2 for style {style!r} ({reason}), "
                        f"not {fingers!r}")
    if not isinstance(dummies, bool):
        raise PrimError(f"dummies must be True or False, not {dummies!r}")
    name = _check_name(name or f"pair_{device}_{style}_w{w_nm}_l{l_nm}_f{fingers}" + ("_d" if dummies else ""))

    roles = {"A": Role("DA", "GA"), "B": Role("DB", "GB")}
    ends = [DUMMY] if dummies else []
    if style == "interdigitated":
        sequence = ["A", "B", "B", "A"] * (fingers // 2)
        rows = [(plan_row(ends + sequence + ends, roles, "S", ("S", "DA", "DB"), ("GB", "GA")), False)]
        connectors = []
    else:
        half = fingers // 2
        lower = ["A"] * half + ["B"] * half
        upper = ["B"] * half + ["A"] * half
        rows = [(plan_row(ends + lower + ends, roles, "S", ("S", "DA", "DB"), ("GA", "GB")), False),
                (plan_row(ends + upper + ends, roles, "S", ("S", "DA", "DB"), ("GB", "GA")), True)]
        connectors = [("S", "left"), ("DA", "left"), ("GA", "left"), ("S", "right"), ("DB", "right"),
                      ("GB", "right")]
    return _matched(name, FingerGeometry(device, w_nm, l_nm), w, l, rows, roles, connectors,
                    ["DA", "DB", "GA", "GB", "S", "B"])


def mirror(device, w, l, ratio=(1, 4), dummies=True, name=None):
    """A diode-connected reference and an output of ratio units, centroids together; ports REF, OUT, S, B.

    A unit is two fingers of width w around one drain contact, so every drain is an inner column."""
    _, w_nm, l_nm = _check_device(device, w, l)
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or any(isinstance(value, bool) or not isinstance(value, int) or value < 1 for value in ratio)):
        raise PrimError(f"ratio must be two positive whole numbers (reference, output), not {ratio!r}")
    if not isinstance(dummies, bool):
        raise PrimError(f"dummies must be True or False, not {dummies!r}")
    reference, output = ratio
    name = _check_name(name or f"mirror_{device}_w{w_nm}_l{l_nm}_{reference}x{output}" + ("_d" if dummies else ""))

    roles = {"R": Role("REF", "REF"), "O": Role("OUT", "REF")}
    ends = [DUMMY] if dummies else []
    units = centred_units(reference, output)
    rows = [(plan_row(ends + _fingers(row) + ends, roles, "S", ("S", "REF", "OUT"), ("REF",)), index == 1)
            for index, row in enumerate(units)]
    connectors = [("REF", "left"), ("REF", "right")]
    if len(rows) == 2:
        connectors += [("S", "left"), ("OUT", "right")]
    return _matched(name, FingerGeometry(device, w_nm, l_nm), w, l, rows, roles, connectors,
                    ["REF", "OUT", "S", "B"])


def _matched(name, geometry, w, l, rows, roles, connectors, ports):
    """The primitive of rows of fingers with joined sources S and body B."""
    circuit = _circuit(name, ports, rows, roles, geometry, w, l, "S", "B")
    kind = "ptap" if tech.DEVICES[geometry.device].kind == "nmos" else "ntap"

    def build(origin, labels):
        return _assemble(name, geometry, rows, roles, "B", kind, connectors, ports, labels, origin)

    build, width, height, pins = _normalised(build)
    return Primitive(name, circuit, [], width, height, pins, _body_ties(geometry.device, "B"),
                     lambda labels: build(labels)[:2])


def _fingers(units):
    return [label for unit in units for label in (unit, unit)]


def centred_units(reference, output):
    """Rows of reference (R) and output (O) units whose centroids coincide.

    Where a count is even, one row is a palindrome with the odd count, if any, in the middle. Where both
    are odd, no row can be, so there are two rows, the second the reverse of the first, and each count
    doubles."""
    if reference % 2 and output % 2:
        row = _spread(reference, output)
        return [row, row[::-1]]
    middle = ["R"] if reference % 2 else ["O"] if output % 2 else []
    half = _spread(reference // 2, output // 2)
    return [half + middle + half[::-1]]


def _spread(reference, output):
    """reference R and output O units spread evenly along a line."""
    total = reference + output
    placed = []
    for index in range(total):
        due = round((index + 1) * reference / total)
        placed.append("R" if due > placed.count("R") else "O")
    return placed


def _circuit(name, ports, rows, roles, geometry, w, l, source, body):
    circuit = Circuit(name, list(ports))
    counts = {}
    for plan, _ in rows:
        for index, label in enumerate(plan.sequence):
            left, right = plan.columns[index], plan.columns[index + 1]
            if label == DUMMY:
                drain = right if left == source else left
                gate = source
                prefix = "DUM"
            else:
                drain, gate = roles[label].drain, roles[label].gate
                prefix = label
            counts[prefix] = counts.get(prefix, 0) + 1
            circuit.mosfet(f"{prefix}{counts[prefix]}", geometry.device, drain, gate, source, body, w, l)
    return circuit


# guard rings
RING_PORT = "RING"


def _layer_boxes(drawing):
    """Bounding box of each drawn layer of a cell, with its subcells, by (number, datatype)."""
    layout, cell = drawing.layout, drawing.cell
    boxes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        box = cell.bbox(index)
        if not box.empty():
            boxes[(info.layer, info.datatype)] = box
    return boxes


def ring_clearance(boxes, width, height, kind, joined):
    """Distance in nm from a cell's bounding box to the inner edge of a ring's tap, the largest that any
    of the kit's spacings asks for on any side."""
    implant = tech.rule("nsd.5b")
    well = ring_well(kind)
    needs = []

    def keep(layer, spacing, reach=0):
        box = boxes.get((layer.number, layer.datatype))
        if box is None:
            return
        inset = min(box.left, box.bottom, width - box.right, height - box.top)
        needs.append(spacing + reach - inset)

    keep(tech.DIFF, tech.rule("difftap.3"))
    keep(tech.TAP, tech.rule("difftap.3"))
    keep(tech.POLY, tech.rule("poly.5"))
    keep(tech.LI, tech.rule("li.3"))
    keep(tech.MET1, tech.rule("m1.2"))
    # implants of either type stay an implant space from the ring's own
    keep(tech.NSDM, tech.rule("nsdm.2"), implant)
    keep(tech.PSDM, tech.rule("nsdm.2"), implant)
    if kind == "ptap":
        keep(tech.NWELL, tech.rule("difftap.11"))
    elif not joined:
        keep(tech.DIFF, tech.rule("difftap.9"), well)
        keep(tech.TAP, tech.rule("difftap.11"), well)
        keep(tech.NWELL, tech.rule("nwell.2a"), well)
    return draw.snap_up(max([0] + needs))


def ring_well(kind):
    """How far a ring's own n-well reaches past its tap, so that the well ring is of the minimum width."""
    if kind != "ntap":
        return 0
    return max(tech.rule("difftap.10"), draw.snap_up(-(-(tech.rule("nwell.1") - RING_TAP) // 2)))


def _ring_drawer(name, kind, outer_x, outer_y, filled):
    """A closed ring of ties whose tap's outer edge spans outer_x by outer_y nm from the origin.

    Licons, li, mcons and met1 run all round; the licons and mcons keep clear of the corners, where
    the tap would not enclose them far enough on either side."""
    def cell(drawing):
        tap = RING_TAP
        sides = [(0, 0, outer_x, tap), (0, outer_y - tap, outer_x, outer_y),
                 (0, tap, tap, outer_y - tap), (outer_x - tap, tap, outer_x, outer_y - tap)]
        for box in sides:
            drawing.rect(tech.TAP, *box)
        margin = tech.rule("nsd.5b")
        implant = tech.PSDM if kind == "ptap" else tech.NSDM
        _frame(drawing, implant, -margin, -margin, outer_x + margin, outer_y + margin, tap + 2 * margin)
        if kind == "ntap":
            reach = ring_well(kind)
            if filled:
                drawing.rect(tech.NWELL, -reach, -reach, outer_x + reach, outer_y + reach)
            else:
                _frame(drawing, tech.NWELL, -reach, -reach, outer_x + reach, outer_y + reach, tap + 2 * reach)

        # cuts along the centre line of each side, clear of the corners
        middle = tap // 2
        lines = [("x", middle), ("x", outer_y - middle), ("y", middle), ("y", outer_x - middle)]
        for layer, size, space in ((tech.LICON, tech.rule("licon.1"), tech.rule("licon.2")),
                                   (tech.MCON, tech.rule("ct.1"), tech.rule("ct.2"))):
            for along, at in lines:
                stop = outer_x if along == "x" else outer_y
                _contact_line(drawing, layer, size, space, tap, stop - tap, at, along, margin=size // 2 + 80)
        li = tech.rule("licon.1") // 2
        _frame(drawing, tech.LI, middle - li, middle - li, outer_x - middle + li, outer_y - middle + li, 2 * li)
        _frame(drawing, tech.MET1, 0, 0, outer_x, outer_y, tap)
    return _leaf(name, cell)


def _frame(drawing, layer, x0, y0, x1, y1, width):
    """A closed frame of the given width inside the box."""
    drawing.rect(layer, x0, y0, x1, y0 + width)
    drawing.rect(layer, x0, y1 - width, x1, y1)
    drawing.rect(layer, x0, y0 + width, x0 + width, y1 - width)
    drawing.rect(layer, x1 - width, y0 + width, x1, y1 - width)


def guard_ring(cell, kind="ptap", port=None, name=None):
    """Enclose a primitive or block in a closed ring of substrate ties (ptap) or n-well ties (ntap).

    A ring of the type of the enclosed cell's body ties that body and takes its net. A ring of the
    other type has a port of its own, named port (RING unless given)."""
    if not isinstance(cell, Primitive):
        raise PrimError(f"cell must be a primitive or block of kutsel.prims, not {type(cell).__name__}")
    if kind not in RING_KINDS:
        raise PrimError(f"kind: unknown ring kind {kind!r}; accepted: {', '.join(RING_KINDS)}")
    if cell.width % tech.GRID_NM or cell.height % tech.GRID_NM:
        raise PrimError(f"{cell.name} of {cell.width} x {cell.height} nm is off the {tech.GRID_NM} nm grid")
    body = cell.ties.get(kind)
    joined = body is not None
    if joined and port not in (None, body):
        raise PrimError(f"port: a {kind} ring round {cell.name} ties its body {body}, so it takes no port "
                        f"{port!r} of its own")
    net = body if joined else _check_name(port or RING_PORT)
    if not joined and net in cell.circuit.ports:
        raise PrimError(f"port: {net} is already a port of {cell.name}; name the ring's port with port=")
    name = _check_name(name or f"{cell.name}_{kind}")

    # ring size from the enclosed cell's layers
    inner = cell.layout(labels=False)
    boxes = _layer_boxes(inner)
    gap = ring_clearance(boxes, cell.width, cell.height, kind, joined)
    margin = max(tech.rule("nsd.5b"), ring_well(kind))
    inset = margin + RING_TAP + gap
    outer_x, outer_y = cell.width + 2 * (RING_TAP + gap), cell.height + 2 * (RING_TAP + gap)
    width, height = outer_x + 2 * margin, outer_y + 2 * margin
    filled = kind == "ntap" and joined

    circuit = Circuit(name, list(cell.circuit.ports) + ([] if joined else [net]))
    circuit.instances.append(Instance("inner", cell.name, list(cell.circuit.ports)))
    pins = [PinBox(pin.net, pin.metal, (pin.box[0] + inset, pin.box[1] + inset, pin.box[2] + inset,
                                         pin.box[3] + inset)) for pin in cell.pins]
    ring_pin = PinBox(net, "met1", (margin, margin, margin + RING_TAP, margin + RING_TAP))
    if not joined:
        pins.append(ring_pin)

    def build(labels):
        library = grids.Library()
        design = Design(name=name, libname=grids.LIBRARY)
        ring = library.add(f"{name}_ring", [[0, 0], [outer_x, outer_y]],
                           _ring_drawer(f"{name}_ring", kind, outer_x, outer_y, filled))
        _place(design, ring, "ring", margin, margin)
        _place(design, cell.template(library), "inner", inset, inset)
        if labels:
            for pin in pins + ([] if not joined else [ring_pin]):
                design.append(LaygoPin(xy=np.array([pin.box[:2], pin.box[2:]]), layer=[pin.metal, "pin"],
                                       netname=pin.net, name=f"pin_{pin.net}_{pin.metal}"))
        return design, library

    ties = dict(cell.ties)
    ties[kind] = net
    return Primitive(name, circuit, cell.parts + [cell.circuit], width, height, pins, ties, build)


# common-centroid grids
def centroid_grid(counts, exact):
    """A grid of sum(counts) cells and the group of each cell, as rows of group indexes from the bottom.

    Cells that mirror each other through the grid's centre go to one group, so every group's centroid lies
    at the centre. That needs at most one group of odd count, and a centre cell for it. Where the counts do
    not allow it, exact=True stops, and exact=False splits the innermost pairs between the odd groups."""
    total = sum(counts)
    shapes = sorted(((rows, total // rows) for rows in range(1, total + 1)
                     if total % rows == 0 and rows <= total // rows),
                    key=lambda shape: shape[1] - shape[0])
    odd = [group for group, count in enumerate(counts) if count % 2]

    def fits(shape):
        centre = shape[0] % 2 and shape[1] % 2
        return not odd or (len(odd) == 1 and centre)

    fitting = [shape for shape in shapes if fits(shape)]
    if not fitting and exact:
        raise PrimError(f"no grid of {total} cells holds the centroids of {tuple(counts)} together: at most "
                        "one count may be odd, and then the grid needs a centre cell")
    rows, columns = (fitting or shapes)[0]

    # cells paired through the centre, the innermost first
    def key(cell):
        row, column = cell
        y, x = 2 * row - (rows - 1), 2 * column - (columns - 1)
        return (x * x + y * y, -y, -x)

    cells = sorted(((row, column) for row in range(rows) for column in range(columns)), key=key)
    centre = None
    pairs, seen = [], set()
    for cell in cells:
        image = (rows - 1 - cell[0], columns - 1 - cell[1])
        if image == cell:
            centre = cell
        elif cell not in seen:
            seen.update((cell, image))
            pairs.append((cell, image))

    grid = [[None] * columns for _ in range(rows)]
    left = list(counts)
    singles = list(odd)
    if centre is not None:
        group = singles.pop(0)
        grid[centre[0]][centre[1]] = group
        left[group] -= 1
    while singles:
        (first, second), pairs = pairs[0], pairs[1:]
        for cell, group in ((first, singles.pop(0)), (second, singles.pop(0))):
            grid[cell[0]][cell[1]] = group
            left[group] -= 1

    # the remaining pairs, each to the group furthest behind its share
    wanted = [count // 2 for count in left]
    given = [0] * len(counts)
    for cell, image in pairs:
        group = max(range(len(counts)),
                    key=lambda index: ((wanted[index] - given[index]) / wanted[index] if wanted[index] else -1,
                                       -index))
        given[group] += 1
        for row, column in (cell, image):
            grid[row][column] = group
    return grid


def reading_grid(counts):
    """The most nearly square grid of sum(counts) cells, filled group after group from the lower left."""
    total = sum(counts)
    rows = max(rows for rows in range(1, total + 1) if total % rows == 0 and rows <= total // rows)
    order = [group for group, count in enumerate(counts) for _ in range(count)]
    columns = total // rows
    return [order[row * columns:(row + 1) * columns] for row in range(rows)]


def _with_ring(grid):
    """The grid inside a ring of dummy cells."""
    columns = len(grid[0]) + 2
    return [[DUMMY] * columns] + [[DUMMY] + list(row) + [DUMMY] for row in grid] + [[DUMMY] * columns]


def _grid_devices(grid, prefix):
    """The device name and group of every cell of a grid, row by row from the bottom: DUM1, DUM2, ... for
    the dummies, and prefix(group) with a count of its own for the rest."""
    numbers = {}
    for row in grid:
        for group in row:
            label = "DUM" if group == DUMMY else prefix(group)
            numbers[label] = numbers.get(label, 0) + 1
            yield f"{label}{numbers[label]}", group


def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise PrimError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return value


def _flag(name, value):
    if not isinstance(value, bool):
        raise PrimError(f"{name} must be True or False, not {value!r}")
    return value


class _Shapes:
    """Rectangles of a laygo2 design, each named once."""

    def __init__(self, design):
        self.design = design
        self.count = 0

    def rect(self, layer, x0, y0, x1, y1):
        self.count += 1
        self.design.append(Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
                                layer=[layer, "drawing"], name=f"shape{self.count}"))

    def pin(self, metal, net, box, labels):
        if labels:
            self.count += 1
            self.design.append(LaygoPin(xy=np.array([box[:2], box[2:]]), layer=[metal, "pin"], netname=net,
                                        name=f"pin_{net}_{self.count}"))


# MiM capacitor arrays
#
# Units stand in a grid on one met3 sheet, their common bottom plate. A unit's met4 top plate reaches by a
# stub into the channel beside it, where one met4 wire of its group runs up past the sheet to that group's
# met3 bus. A channel carries at most two wires, one for each neighbouring column.

MIM_CHANNEL = 1800      # capm spacing between columns, for two met4 wires
MIM_ROW_GAP = 1000      # capm spacing between rows
MIM_WIRE = 400          # met4 wire width
MIM_BUS = 500           # met3 bus height
MIM_TAB = 1000          # sheet below the lowest units, for the bottom plate's pin
MIM_STUB = 1000         # height of a stub into a channel


def _check_capacitor(device, w, l):
    limits = tech.CAPACITORS.get(device) if isinstance(device, str) else None
    if limits is None:
        raise PrimError(f"device: unknown capacitor {device!r}; accepted: {', '.join(sorted(tech.CAPACITORS))}")
    sizes = []
    for label, value in (("w", w), ("l", l)):
        nm = _um_to_nm(label, value)
        if not limits.min_w <= value <= limits.max_w:
            raise PrimError(f"{label} = {value} um is outside {limits.min_w} to {limits.max_w} um for {device}")
        sizes.append(nm)
    return sizes


def _group_names(prefix, groups):
    if len(groups) == 1:
        return [prefix]
    return [f"{prefix}{chr(ord('A') + index)}" for index in range(len(groups))]


def mim_array(device, units, centroid=True, groups=None, dummies=True, w=10.0, l=10.0, name=None):
    """Equal MiM units of w by l um on one bottom plate, joined as one capacitor or as the groups given.

    Ports TOP and BOT, or TOPA, TOPB, ... and BOT for groups. With centroid=True the units of every group
    share one centroid where the counts allow it; dummies=True adds a ring of units whose plates are both
    on BOT."""
    w_nm, l_nm = _check_capacitor(device, w, l)
    units = _count("units", units)
    if groups is None:
        groups = (units,)
    if (not isinstance(groups, (tuple, list)) or not groups
            or any(isinstance(count, bool) or not isinstance(count, int) or count < 1 for count in groups)):
        raise PrimError(f"groups must be positive whole numbers that add up to units, not {groups!r}")
    if sum(groups) != units:
        raise PrimError(f"groups {tuple(groups)} add up to {sum(groups)}, not to units = {units}")
    if len(groups) > 26:
        raise PrimError(f"groups: at most 26 groups, not {len(groups)}")
    _flag("centroid", centroid)
    _flag("dummies", dummies)
    name = _check_name(name or f"mim_{device}_{units}u_w{w_nm}_l{l_nm}" + ("_d" if dummies else ""))

    grid = centroid_grid(groups, exact=False) if centroid else reading_grid(groups)
    if dummies:
        grid = _with_ring(grid)
    tops = _group_names("TOP", groups)
    sides = _mim_sides(grid, len(groups))

    circuit = Circuit(name, tops + ["BOT"])
    for unit, group in _grid_devices(grid, lambda group: f"C{tops[group][3:]}"):
        circuit.capacitor(unit, device, "BOT" if group == DUMMY else tops[group], "BOT", w, l)

    def build(origin, labels):
        return _mim_layout(name, grid, sides, tops, w_nm, l_nm, origin, labels)

    build, width, height, pins = _normalised(build)
    return Primitive(name, circuit, [], width, height, pins, {"ptap": None, "ntap": None},
                     lambda labels: build(labels)[:2])


def _mim_sides(grid, count):
    """The side, left or right, on which each group's units of each column reach their channel."""
    sides = []
    first = 1 if all(row[0] == DUMMY for row in grid) else 0
    for column in range(len(grid[0])):
        present = sorted({row[column] for row in grid if row[column] != DUMMY})
        if len(present) > 2:
            raise PrimError(f"groups: unit column {column - first + 1} holds units of {len(present)} groups, "
                            "and a column reaches only two channels; accepted: groups that leave at most two "
                            "groups in every column of the grid")
        sides.append({group: ("left", "right")[index] for index, group in enumerate(present)})
    return sides


def _mim_layout(name, grid, sides, tops, w, l, origin, labels):
    library = grids.Library()
    design = Design(name=name, libname=grids.LIBRARY)
    shapes = _Shapes(design)
    ox, oy = origin
    rows, columns = len(grid), len(grid[0])
    pitch_x, pitch_y = w + MIM_CHANNEL, l + MIM_ROW_GAP

    # units on their grid
    unit = library.add(f"mim_unit_w{w}_l{l}", [[0, 0], [w, l]],
                       _leaf(f"mim_unit_w{w}_l{l}", lambda drawing: draw.cap_mim_m3_1(drawing, w, l, plate=False)))
    places = grids.placement(f"mim_{w}_{l}", pitch_x, pitch_y, ox % pitch_x, oy % pitch_y)
    for row in range(rows):
        for column in range(columns):
            instance = unit.generate(name=f"u{row}_{column}")
            design.place(instance, places, mn=[ox // pitch_x + column, oy // pitch_y + row])
    probe = draw.Drawing("probe")
    met4 = draw.cap_mim_m3_1(probe, w, l, plate=False)
    inset_left, inset_right = met4.left, w - met4.right
    inset_bottom, inset_top = met4.bottom, l - met4.top

    def unit_x(column):
        return ox + column * pitch_x

    def unit_y(row):
        return oy + row * pitch_y

    # the bottom plate
    grow = tech.rule("capm.3")
    right, top = unit_x(columns - 1) + w, unit_y(rows - 1) + l
    shapes.rect("met3", ox - grow, oy - grow - MIM_TAB, right + grow, top + grow)
    bottom_pin = (ox - grow, oy - grow - MIM_TAB, right + grow, oy - grow)

    # dummies: top plate down to the sheet in the gap above, or below in the top row
    via = library.add("via3_mim", [[0, 0], [0, 0]], _leaf("via3_mim", _via3_cell))
    half = MIM_WIRE // 2
    for row in range(rows):
        for column in range(columns):
            if grid[row][column] != DUMMY:
                continue
            x = unit_x(column) + w // 2
            if row < rows - 1:
                y = unit_y(row) + l + MIM_ROW_GAP // 2
                shapes.rect("met4", x - half, unit_y(row) + l - inset_top - MIM_WIRE, x + half, y + half)
            else:
                y = unit_y(row) - MIM_ROW_GAP // 2
                shapes.rect("met4", x - half, y - half, x + half, unit_y(row) + inset_bottom + MIM_WIRE)
            _place(design, via, f"dummy_via_{row}_{column}", x, y)

    # stubs and channel wires
    space = tech.rule("m4.5b")
    wires = {}
    for column in range(columns):
        for row in range(rows):
            group = grid[row][column]
            if group == DUMMY:
                continue
            side = sides[column][group]
            y = unit_y(row) + l // 2
            if side == "left":
                inner = unit_x(column) + inset_left
                wire = inner - space - MIM_WIRE
                shapes.rect("met4", wire, y - MIM_STUB // 2, inner + MIM_WIRE, y + MIM_STUB // 2)
            else:
                inner = unit_x(column) + w - inset_right
                wire = inner + space
                shapes.rect("met4", inner - MIM_WIRE, y - MIM_STUB // 2, wire + MIM_WIRE, y + MIM_STUB // 2)
            low = wires.get((wire, group), y - MIM_STUB // 2)
            wires[(wire, group)] = min(low, y - MIM_STUB // 2)

    # buses above the sheet, clear of the capm by the spacing that Magic holds
    bus_y = [top + tech.rule("capm.11") + index * (MIM_BUS + tech.rule("m3.2")) for index in range(len(tops))]
    spans = {}
    for (wire, group), low in sorted(wires.items()):
        centre = wire + half
        y = bus_y[group] + MIM_BUS // 2
        shapes.rect("met4", wire, low, wire + MIM_WIRE, y + half)
        _place(design, via, f"bus_via_{wire}_{group}", centre, y)
        spans.setdefault(group, []).append(centre)
    pins = [PinBox("BOT", "met3", bottom_pin)]
    for group, net in enumerate(tops):
        xs = spans[group]
        box = (min(xs) - MIM_BUS // 2, bus_y[group], max(xs) + MIM_BUS // 2, bus_y[group] + MIM_BUS)
        shapes.rect("met3", *box)
        pins.append(PinBox(net, "met3", box))
    for pin in pins:
        shapes.pin(pin.metal, pin.net, pin.box, labels)
    return design, library, pins


def _via3_cell(drawing):
    size = tech.rule("via3.1")
    drawing.square(tech.VIA3, 0, 0, size)
    landing = size // 2 + 100
    drawing.around(tech.MET3, 0, 0, landing, landing)
    drawing.around(tech.MET4, 0, 0, landing, landing)


# resistor arrays
#
# Segments stand side by side, their heads joined on met1, with a substrate tap below them.

CONNECTIONS = ("series", "parallel")
RES_LENGTH = 10.0       # default segment length, um


def _check_resistor(device, length):
    limits = tech.RESISTORS.get(device) if isinstance(device, str) else None
    if limits is None:
        raise PrimError(f"device: unknown resistor {device!r}; accepted: {', '.join(sorted(tech.RESISTORS))}")
    nm = _um_to_nm("length", length)
    if length < limits.min_l:
        raise PrimError(f"length = {length} um is under the {limits.min_l} um minimum of {device}")
    return limits, nm


def res_array(device, segments, length=None, connect="series", dummies=True, name=None):
    """segments equal resistor segments of length um side by side, in series (a serpentine) or in
    parallel; ports R0 and R1, the two ends, and B, the substrate below.

    With dummies=True a shorted dummy segment stands at each end, tied to the end terminal beside it."""
    length = RES_LENGTH if length is None else length
    limits, length_nm = _check_resistor(device, length)
    segments = _count("segments", segments)
    if connect not in CONNECTIONS:
        raise PrimError(f"connect: unknown connection {connect!r}; accepted: {', '.join(CONNECTIONS)}")
    _flag("dummies", dummies)
    name = _check_name(name or f"res_{device}_{segments}s_l{length_nm}_{connect}" + ("_d" if dummies else ""))

    # each segment's nets at its lower and upper heads
    ends = []
    for index in range(segments):
        if connect == "parallel":
            ends.append(("R0", "R1"))
            continue
        below = "R0" if index == 0 else f"N{index}"
        above = "R1" if index == segments - 1 else f"N{index + 1}"
        ends.append((below, above) if index % 2 == 0 else (above, below))
    columns = list(ends)
    if dummies:
        right = "R1" if connect == "series" else "R0"
        columns = [("R0", "R0")] + columns + [(right, right)]

    circuit = Circuit(name, ["R0", "R1", "B"])
    count = 0
    for index, (low, high) in enumerate(columns):
        dummy = dummies and index in (0, len(columns) - 1)
        if dummy:
            count += 1
            circuit.resistor(f"DUM{count}", device, low, high, "B", length)
        else:
            circuit.resistor(f"R{index + (0 if dummies else 1)}", device, low, high, "B", length)
    width_nm = round(limits.w * 1000)

    def build(origin, labels):
        return _res_layout(name, columns, dummies, width_nm, length_nm, origin, labels)

    build, width, height, pins = _normalised(build)
    return Primitive(name, circuit, [], width, height, pins, {"ptap": "B", "ntap": None},
                     lambda labels: build(labels)[:2])


def _res_layout(name, columns, dummies, w, length, origin, labels):
    library = grids.Library()
    design = Design(name=name, libname=grids.LIBRARY)
    shapes = _Shapes(design)
    ox, oy = origin
    pitch = w + tech.rule("poly.9")
    head = tech.rule("rpm.head")

    # segments on their grid, one implant sheet over them
    segment = library.add(f"res_segment_w{w}_l{length}", [[0, 0], [w, length]],
                          _leaf(f"res_segment_w{w}_l{length}",
                                lambda drawing: draw.res_xhigh_po(drawing, w, length, implants=False)))
    places = grids.placement(f"res_{w}", pitch, tech.GRID_NM, ox % pitch, 0)
    for index in range(len(columns)):
        design.place(segment.generate(name=f"s{index}"), places, mn=[ox // pitch + index, oy // tech.GRID_NM])
    probe = draw.Drawing("probe")
    lower, upper = draw.res_xhigh_po(probe, w, length, implants=False)
    right = ox + (len(columns) - 1) * pitch + w
    sheet = draw.Drawing("sheet")
    draw.res_implants(sheet, ox, oy - head, right, oy + length + head)
    tap_y = oy - head - tech.rule("poly.9") - RING_TAP // 2
    for layer, box in sheet.shapes:
        # the psdm reaches down over the tap's own, which would stand too close below it
        bottom = tap_y if layer == tech.PSDM else box.bottom
        shapes.rect({tech.URPM: "urpm", tech.PSDM: "psdm", tech.NPC: "npc"}[layer], box.left, bottom,
                    box.right, box.top)

    def heads(index):
        x = ox + index * pitch
        return [(x + box.left, oy + box.bottom, x + box.right, oy + box.top) for box in (lower, upper)]

    # straps between neighbouring heads on one net, and a dummy's heads joined over its body
    for index, nets in enumerate(columns):
        for end in (0, 1):
            if index + 1 < len(columns) and columns[index + 1][end] == nets[end]:
                here, there = heads(index)[end], heads(index + 1)[end]
                shapes.rect("met1", here[0], here[1], there[2], here[3])
        if nets[0] == nets[1]:
            low, high = heads(index)
            shapes.rect("met1", low[0], low[1], low[2], high[3])

    # the substrate tap below, clear of the heads by the resistor's spacing to diffusion
    left_edge, right_edge = ox - tech.rule("rpm.3"), right + tech.rule("rpm.3")
    strip = library.add(f"ptap_strip_{right_edge - left_edge}", [[0, 0], [right_edge - left_edge, 0]],
                        _tap_drawer("ptap", right_edge - left_edge))
    _place(design, strip, "body_tap", left_edge, tap_y)

    # pins on the end heads and the tap
    first = 1 if dummies else 0
    last = len(columns) - (2 if dummies else 1)
    r0 = heads(first)[0]
    r1 = heads(last)[1 if columns[last][1] == "R1" else 0]
    pins = [PinBox("R0", "met1", r0), PinBox("R1", "met1", r1),
            PinBox("B", "met1", (left_edge, tap_y - RING_TAP // 2, right_edge, tap_y + RING_TAP // 2))]
    for pin in pins:
        shapes.pin(pin.metal, pin.net, pin.box, labels)
    return design, library, pins


# pnp arrays
#
# Units share their collector rings. Each unit's emitter and base go up on met1 to met2 tracks over the
# collector ring above its row, and the tracks of a net meet in a met1 connector beside the array.

PNP_TRACK_PITCH = 500


def pnp_array(device, ratio=(1, 8), centroid=True, dummies=True, name=None):
    """Two groups of vertical pnp units in ratio, with common collector and base; ports EA and EB, the
    emitters of the two groups, B and C.

    With centroid=True both groups' centroids lie at the centre of their grid (1 + 8 in a 3 by 3 grid with
    the single unit at the centre); dummies=True adds a ring of units with the emitter tied to the base."""
    limits = tech.BIPOLARS.get(device) if isinstance(device, str) else None
    if limits is None:
        raise PrimError(f"device: unknown bipolar {device!r}; accepted: {', '.join(sorted(tech.BIPOLARS))}")
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or any(isinstance(value, bool) or not isinstance(value, int) or value < 1 for value in ratio)):
        raise PrimError(f"ratio must be two positive whole numbers, not {ratio!r}")
    _flag("centroid", centroid)
    _flag("dummies", dummies)
    name = _check_name(name or f"pnp_{device}_{ratio[0]}x{ratio[1]}" + ("_d" if dummies else ""))
    if centroid:
        try:
            grid = centroid_grid(ratio, exact=True)
        except PrimError as error:
            raise PrimError(f"ratio: {error}; accepted: for example (1, 8), (2, 7) or (4, 4)") from None
    else:
        grid = reading_grid(ratio)
    if dummies:
        grid = _with_ring(grid)

    emitters = ["EA", "EB"]
    circuit = Circuit(name, emitters + ["B", "C"])
    for unit, group in _grid_devices(grid, lambda group: f"Q{emitters[group][1]}"):
        circuit.bipolar(unit, device, "C", "B", "B" if group == DUMMY else emitters[group])
    emitter_nm = round(limits.emitter * 1000)

    def build(origin, labels):
        return _pnp_layout(name, grid, emitters, emitter_nm, origin, labels)

    build, width, height, pins = _normalised(build)
    return Primitive(name, circuit, [], width, height, pins, {"ptap": "C", "ntap": None},
                     lambda labels: build(labels)[:2])


def _pnp_unit(emitter, dummy):
    plan = draw.PnpPlan(emitter)

    def cell(drawing):
        draw.pnp_05v5(drawing, emitter)
        mcon(drawing, -plan.base_middle, 0)
        if dummy:
            half = tech.rule("licon.1") // 2
            drawing.rect(tech.LI, -plan.base_middle, -half, 0, half)
    return _leaf(f"pnp_{emitter}" + ("_dummy" if dummy else ""), cell)


def _pnp_layout(name, grid, emitters, emitter, origin, labels):
    library = grids.Library()
    design = Design(name=name, libname=grids.LIBRARY)
    shapes = _Shapes(design)
    wiring = _Wiring()
    ox, oy = origin
    plan = draw.PnpPlan(emitter)
    pitch = plan.pitch
    rows, columns = len(grid), len(grid[0])

    # units, centred on their grid points
    places = grids.placement(f"pnp_{emitter}", pitch, pitch, ox % pitch, oy % pitch)
    for row in range(rows):
        for column in range(columns):
            dummy = grid[row][column] == DUMMY
            unit = library.add(f"pnp_{emitter}" + ("_dummy" if dummy else ""), [[0, 0], [0, 0]],
                               _pnp_unit(emitter, dummy))
            design.place(unit.generate(name=f"q{row}_{column}"), places,
                         mn=[ox // pitch + column, oy // pitch + row])

    # tracks over the collector ring above each row: the base, then the emitters of the row
    nets = {}
    for row in range(rows):
        present = ["B"] + [emitters[group] for group in (0, 1) if group in grid[row]]
        middle = oy + row * pitch + pitch // 2
        for index, net in enumerate(present):
            y = middle + draw.snap((2 * index - (len(present) - 1)) * PNP_TRACK_PITCH // 2)
            nets.setdefault(net, []).append(y)
        for column in range(columns):
            x, y = ox + column * pitch, oy + row * pitch
            group = grid[row][column]
            track = nets["B"][-1]
            wiring.wire_v(x - plan.base_middle, y, track)
            wiring.via(x - plan.base_middle, track)
            if group != DUMMY:
                track = nets[emitters[group]][-1]
                wiring.wire_v(x, y, track)
                wiring.via(x, track)

    # connectors beside the array, and the tracks across to them
    edge = plan.collector_outer + tech.rule("nsd.5a") + 5
    left, right = ox - edge, ox + (columns - 1) * pitch + edge
    sides = {"B": left - CONNECTOR_PITCH, "EA": left - 2 * CONNECTOR_PITCH, "EB": right + CONNECTOR_PITCH}
    for net, values in nets.items():
        x = sides[net]
        wiring.wire_v(x, min(values), max(values))
        for y in values:
            wiring.via(x, y)
    x_min, x_max = min(sides.values()), max(sides.values())
    for net, values in nets.items():
        for y in values:
            wiring.wire_h(y, x_min, x_max, net)
    _route(design, library, wiring)

    # collector tie along the lowest collector ring
    tie_y = oy - plan.collector_middle
    tie = library.add(f"pnp_collector_tie_{right - left}", [[0, 0], [right - left, 0]],
                      _leaf(f"pnp_collector_tie_{right - left}", lambda drawing: _collector_tie(drawing, right - left)))
    _place(design, tie, "collector_tie", left, tie_y)

    # pins on the first track of each net and on the collector tie
    pins = []
    for net in emitters + ["B"]:
        y = min(nets[net])
        pins.append(PinBox(net, "met2", (x_min, y - TRACK // 2, x_max, y + TRACK // 2)))
    pins.append(PinBox("C", "met1", (left, tie_y - RING_TAP // 2, right, tie_y + RING_TAP // 2)))
    for pin in pins:
        shapes.pin(pin.metal, pin.net, pin.box, labels)
    return design, library, pins


def _collector_tie(drawing, length):
    """li, mcons and met1 along a collector ring from x = 0 to length, centred on y = 0."""
    half = tech.rule("licon.1") // 2
    drawing.rect(tech.LI, 0, -half, length, half)
    _contact_line(drawing, tech.MCON, tech.rule("ct.1"), tech.rule("ct.2"), 0, length, 0, "x")
    drawing.rect(tech.MET1, 0, -RING_TAP // 2, length, RING_TAP // 2)
