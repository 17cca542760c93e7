"""Primitives built from the kit devices."""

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
    implant = tech.rule("nsd.5a")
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
        margin = tech.rule("nsd.5a")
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
    margin = max(tech.rule("nsd.5a"), ring_well(kind))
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
