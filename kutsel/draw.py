"""Drawing of SKY130 layout shapes."""

from dataclasses import dataclass

import klayout.db as db

from kutsel import tech


class LayoutError(ValueError):
    pass


def snap(value):
    return value // tech.GRID_NM * tech.GRID_NM


def snap_up(value):
    return -(-value // tech.GRID_NM) * tech.GRID_NM


def _box(x0, y0, x1, y1):
    left, right = sorted((x0, x1))
    bottom, top = sorted((y0, y1))
    for value in (left, right, bottom, top):
        if value % tech.GRID_NM:
            raise LayoutError(f"coordinate {value} nm is off the {tech.GRID_NM} nm grid")
    if right - left <= 0 or top - bottom <= 0:
        raise LayoutError(f"empty box ({x0}, {y0}, {x1}, {y1})")
    return db.Box(left, bottom, right, top)


class Drawing:
    """A cell under construction, in nm."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.shapes = []

    def layer(self, layer):
        return self.layout.layer(layer.number, layer.datatype)

    def rect(self, layer, x0, y0, x1, y1):
        box = _box(x0, y0, x1, y1)
        self.shapes.append((layer, box))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def square(self, layer, x, y, size):
        half = size // 2
        return self.rect(layer, x - half, y - half, x + half, y + half)

    def around(self, layer, x, y, half_x, half_y):
        return self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(tech.LABELS[metal])).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, metal, text, x0, y0, x1, y1):
        self.rect(tech.PINS[metal], x0, y0, x1, y1)
        self.label(metal, text, (x0 + x1) // 2, (y0 + y1) // 2)

    def symmetrize(self, width, height):
        """Add the image of every shape under rotation by 180 degrees about the centre of the pitch."""
        turn = db.Trans(db.Trans.R180, db.Vector(width, height))
        for index in self.layout.layer_indexes():
            region = db.Region(self.cell.shapes(index))
            self.cell.shapes(index).insert(region.transformed(turn))

    def merge(self):
        for index in self.layout.layer_indexes():
            region = db.Region(self.cell.shapes(index))
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region.merged())

    def bbox(self):
        return self.cell.bbox()


# contacts and vias, each with its landing pads
def landing(drawing, layer, x, y, cut, narrow, wide, along):
    """A pad around a square cut, with the wider enclosure on the two sides that face along."""
    half = cut // 2
    if along == "x":
        return drawing.around(layer, x, y, half + wide, half + narrow)
    return drawing.around(layer, x, y, half + narrow, half + wide)


def li_pad(drawing, x, y, along):
    return landing(drawing, tech.LI, x, y, tech.rule("licon.1"), 0, tech.rule("li.5"), along)


def licon_diff(drawing, x, y, li_along="y"):
    drawing.square(tech.LICON, x, y, tech.rule("licon.1"))
    return li_pad(drawing, x, y, li_along)


def licon_poly(drawing, x, y, pad_along="y", li_along="y"):
    size = tech.rule("licon.1")
    drawing.square(tech.LICON, x, y, size)
    landing(drawing, tech.POLY, x, y, size, tech.rule("licon.8"), tech.rule("licon.8a"), pad_along)
    landing(drawing, tech.NPC, x, y, size, tech.rule("licon.15"), tech.rule("licon.15"), pad_along)
    return li_pad(drawing, x, y, li_along)


def mcon(drawing, x, y, met1_along="y"):
    size = tech.rule("ct.1")
    drawing.square(tech.MCON, x, y, size)
    return landing(drawing, tech.MET1, x, y, size, tech.rule("m1.4"), tech.rule("m1.5"), met1_along)


def via1(drawing, x, y):
    size = tech.rule("via.1a")
    drawing.square(tech.VIA, x, y, size)
    landing(drawing, tech.MET1, x, y, size, tech.rule("via.5a"), tech.rule("via.5a"), "y")
    landing(drawing, tech.MET2, x, y, size, tech.rule("m2.5"), tech.rule("m2.5"), "y")


def via2(drawing, x, y):
    size = tech.rule("via2.1a")
    drawing.square(tech.VIA2, x, y, size)
    landing(drawing, tech.MET2, x, y, size, tech.rule("m2.5"), tech.rule("m2.5"), "y")
    landing(drawing, tech.MET3, x, y, size, tech.rule("via2.5"), tech.rule("via2.5"), "y")


# ties
def tap(drawing, kind, x0, y0, x1, y1, contacts=None):
    """A ptap or ntap with its implant; an ntap also gets its n-well enclosure."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"unknown tap kind {kind!r}; known: ptap, ntap")
    size = tech.rule("licon.1")
    wide, narrow = tech.rule("licon.7"), tech.rule("licon.5a")
    width, height = x1 - x0, y1 - y0
    along_x = width >= height
    if min(width, height) < size + 2 * narrow or max(width, height) < size + 2 * wide:
        raise LayoutError(f"{kind} of {width} x {height} nm cannot hold a contact")
    drawing.rect(tech.TAP, x0, y0, x1, y1)

    # implant round the tap by its enclosure on every side, and at least one rule width across
    implant = tech.NSDM if kind == "ntap" else tech.PSDM
    enclosure = tech.rule("nsd.5b")
    grow_x = max(enclosure, snap_up(-(-max(0, tech.rule("nsdm.2") - width) // 2)))
    grow_y = max(enclosure, snap_up(-(-max(0, tech.rule("nsdm.2") - height) // 2)))
    drawing.rect(implant, x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)

    # contacts spread along the long side
    length = width if along_x else height
    pitch = size + tech.rule("licon.2")
    count = contacts or max(1, (length - 2 * wide - size) // pitch + 1)
    span = (count - 1) * pitch
    middle_x, middle_y = snap((x0 + x1) // 2), snap((y0 + y1) // 2)
    start = snap((middle_x if along_x else middle_y) - span // 2)
    centres = []
    for index in range(count):
        if along_x:
            centres.append((start + index * pitch, middle_y))
        else:
            centres.append((middle_x, start + index * pitch))
    for x, y in centres:
        drawing.square(tech.LICON, x, y, size)
        li_pad(drawing, x, y, "x" if along_x else "y")
    (first_x, first_y), (last_x, last_y) = centres[0], centres[-1]
    drawing.rect(tech.LI, first_x - size // 2, first_y - size // 2, last_x + size // 2, last_y + size // 2)

    if kind == "ntap":
        well = tech.rule("difftap.10")
        drawing.rect(tech.NWELL, x0 - well, y0 - well, x1 + well, y1 + well)
    return centres


# transistors
def mosfet(drawing, device, x, y, w, l, fingers=1):
    """A transistor with vertical gates, its source and drain contacted, from the lower left corner of its diffusion.

    Returns the centres of the source and drain contact columns, left to right."""
    limits = tech.DEVICES.get(device)
    if limits is None:
        raise LayoutError(f"unknown device {device!r}; known: {', '.join(sorted(tech.DEVICES))}")
    if not limits.min_w <= w / 1000 <= limits.max_w or l / 1000 < limits.min_l:
        raise LayoutError(f"{device} w = {w / 1000} um, l = {l / 1000} um is outside the device limits")
    if fingers < 1:
        raise LayoutError(f"{device} needs at least one finger, not {fingers}")
    size = tech.rule("licon.1")
    to_gate = tech.rule("licon.11")
    end = tech.rule("licon.5a")
    column = size + 2 * to_gate
    width = fingers * l + (fingers + 1) * column - 2 * to_gate + 2 * end
    drawing.rect(tech.DIFF, x, y, x + width, y + w)

    # implant and well
    implant = tech.PSDM if limits.kind == "pmos" else tech.NSDM
    margin = tech.rule("nsd.5a")
    drawing.rect(implant, x - margin, y - margin, x + width + margin, y + w + margin)
    if limits.kind == "pmos":
        well = tech.rule("difftap.8")
        drawing.rect(tech.NWELL, x - well, y - well, x + width + well, y + w + well)

    # gates and contact columns
    overhang = tech.rule("poly.8")
    columns = []
    left = x + end
    for index in range(fingers + 1):
        centre = left + size // 2
        columns.append(centre)
        pitch = size + tech.rule("licon.2")
        count = max(1, (w - 2 * tech.rule("licon.5c") - size) // pitch + 1)
        span = (count - 1) * pitch
        bottom = snap(y + w // 2 - span // 2)
        for row in range(count):
            drawing.square(tech.LICON, centre, bottom + row * pitch, size)
        drawing.rect(tech.LI, centre - size // 2, bottom - size // 2 - tech.rule("li.5"),
                     centre + size // 2, bottom + span + size // 2 + tech.rule("li.5"))
        if index < fingers:
            gate = left + size + to_gate
            drawing.rect(tech.POLY, gate, y - overhang, gate + l, y + w + overhang)
            left = gate + l + to_gate
    return columns


# transistor fingers for the primitives
def column_contacts(drawing, x, w):
    """A contact column across a diffusion of height w at x: licons, li, mcons and their met1.

    Returns the y range of the met1."""
    size = tech.rule("licon.1")
    pitch = size + tech.rule("licon.2")
    count = max(1, (w - 2 * tech.rule("licon.5c") - size) // pitch + 1)
    span = (count - 1) * pitch
    bottom = snap(w // 2 - span // 2)
    for row in range(count):
        drawing.square(tech.LICON, x, bottom + row * pitch, size)
    li_low = bottom - size // 2 - tech.rule("li.5")
    li_high = bottom + span + size // 2 + tech.rule("li.5")
    drawing.rect(tech.LI, x - size // 2, li_low, x + size // 2, li_high)

    # mcons along the li, with met1 long enough for its minimum area
    size = tech.rule("ct.1")
    pitch = size + tech.rule("ct.2")
    count = max(1, (li_high - li_low - size) // pitch + 1)
    span = (count - 1) * pitch
    bottom = snap((li_low + li_high) // 2 - span // 2)
    for row in range(count):
        drawing.square(tech.MCON, x, bottom + row * pitch, size)
    half = size // 2 + tech.rule("m1.4")
    low, high = bottom - size // 2 - tech.rule("m1.5"), bottom + span + size // 2 + tech.rule("m1.5")
    grow = -(-tech.rule("m1.6") // (2 * half)) - (high - low)
    if grow > 0:
        low, high = low - snap_up(-(-grow // 2)), high + snap_up(-(-grow // 2))
    drawing.rect(tech.MET1, x - half, low, x + half, high)
    return low, high


def finger_pitch(l):
    """Distance between neighbouring contact columns of a finger row, in nm."""
    return l + 2 * tech.rule("licon.11") + tech.rule("licon.1")


def finger(drawing, device, w, l, gate_low, gate_high):
    """One finger with both its contact columns, the left one at x = 0, and the diffusion from y = 0 to w.

    The gate runs from gate_low to gate_high, which lie beyond the diffusion where the gate is contacted.
    Neighbouring fingers overlap by one contact column, whose shapes are drawn alike in both."""
    limits = tech.DEVICES[device]
    pitch = finger_pitch(l)
    end = tech.rule("licon.1") // 2 + tech.rule("licon.5a")
    drawing.rect(tech.DIFF, -end, 0, pitch + end, w)
    margin = tech.rule("nsd.5a")
    implant = tech.PSDM if limits.kind == "pmos" else tech.NSDM
    drawing.rect(implant, -end - margin, -margin, pitch + end + margin, w + margin)
    if limits.kind == "pmos":
        well(drawing, -end, 0, pitch + end, w, tech.rule("difftap.8"))
    gate = tech.rule("licon.1") // 2 + tech.rule("licon.11")
    overhang = tech.rule("poly.8")
    drawing.rect(tech.POLY, gate, min(gate_low, -overhang), gate + l, max(gate_high, w + overhang))
    for x in (0, pitch):
        column_contacts(drawing, x, w)


def well(drawing, x0, y0, x1, y1, enclosure):
    """An n-well round a box, grown to the minimum well width."""
    minimum = tech.rule("nwell.1")
    grow_x = max(enclosure, snap_up(-(-(minimum - (x1 - x0)) // 2)))
    grow_y = max(enclosure, snap_up(-(-(minimum - (y1 - y0)) // 2)))
    return drawing.rect(tech.NWELL, x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


def poly_contact(drawing, x, y, npc=True):
    """A poly pad with its licon and li pad at x, y; the li pad runs along x."""
    size = tech.rule("licon.1")
    drawing.square(tech.LICON, x, y, size)
    landing(drawing, tech.POLY, x, y, size, tech.rule("licon.8"), tech.rule("licon.8a"), "y")
    if npc:
        landing(drawing, tech.NPC, x, y, size, tech.rule("licon.15"), tech.rule("licon.15"), "y")
    return li_pad(drawing, x, y, "x")


# passive and bipolar devices
def cut_grid(drawing, layer, size, space, x0, y0, x1, y1):
    """As many square cuts as fit in the box at the given spacing, centred in it; returns their bounding box."""
    pitch = size + space
    columns = max(1, (x1 - x0 - size) // pitch + 1)
    rows = max(1, (y1 - y0 - size) // pitch + 1)
    left = snap((x0 + x1) // 2 - ((columns - 1) * pitch + size) // 2)
    bottom = snap((y0 + y1) // 2 - ((rows - 1) * pitch + size) // 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            drawing.rect(layer, x, y, x + size, y + size)
    return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size


def res_xhigh_po(drawing, w, length, x=0, y=0, implants=True):
    """A p+ poly resistor body of w by length nm from its lower left corner at x, y, with a contacted head
    beyond each end.

    implants=False leaves out the urpm, psdm and npc, which an array draws once over all its segments.
    Returns the met1 boxes of the lower and upper heads."""
    head = tech.rule("rpm.head")
    drawing.rect(tech.POLY, x, y - head, x + w, y + length + head)
    drawing.rect(tech.POLYRES, x, y, x + w, y + length)
    if implants:
        res_implants(drawing, x, y - head, x + w, y + length + head)

    # long licons across each head, li and met1 over them
    size, long = tech.rule("licon.1b"), tech.rule("licon.1c")
    pitch = tech.rule("rpm.licon")
    count = max(1, (w + 20) // pitch)
    centre = x + w // 2
    first = snap(centre - (count - 1) * pitch // 2)
    heads = []
    for low, high in ((y - long, y), (y + length, y + length + long)):
        for index in range(count):
            left = snap(first + index * pitch - size // 2)
            drawing.rect(tech.LICON, left, low, left + size, high)
        reach = tech.rule("li.5")
        drawing.rect(tech.LI, x, low - reach, x + w, high + reach)
        box = cut_grid(drawing, tech.MCON, tech.rule("ct.1"), tech.rule("ct.2"), x, low, x + w, high)
        grow = tech.rule("m1.5")
        heads.append(drawing.rect(tech.MET1, box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow))
    return heads


def res_implants(drawing, x0, y0, x1, y1):
    """urpm, psdm and npc over resistor poly that spans the box, head ends included."""
    grow = tech.rule("rpm.3")
    side = max(grow, snap_up(-(-(tech.rule("urpm.1a") - (x1 - x0)) // 2)))
    drawing.rect(tech.URPM, x0 - side, y0 - grow, x1 + side, y1 + grow)
    for layer, rule_name in ((tech.PSDM, "rpm.psdm"), (tech.NPC, "rpm.npc")):
        grow = tech.rule(rule_name)
        drawing.rect(layer, x0 - grow, y0 - grow, x1 + grow, y1 + grow)


def cap_mim_m3_1(drawing, w, l, x=0, y=0, plate=True):
    """A MiM capacitor of w by l nm from its lower left corner at x, y: capm over its met3 bottom plate, with
    via3 cuts and met4 over them as the top plate's contact.

    plate=False leaves out the met3, which an array draws as one sheet. Returns the met4 box."""
    drawing.rect(tech.CAPM, x, y, x + w, y + l)
    if plate:
        grow = tech.rule("capm.3")
        drawing.rect(tech.MET3, x - grow, y - grow, x + w + grow, y + l + grow)
    inset = MIM_VIA_INSET
    box = cut_grid(drawing, tech.VIA3, tech.rule("via3.1"), tech.rule("via3.2"),
                   x + inset, y + inset, x + w - inset, y + l - inset)
    grow = tech.rule("m4.3") + 35
    return drawing.rect(tech.MET4, box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)


MIM_VIA_INSET = 200     # capm beyond its via3 cuts, above capm.4


@dataclass(frozen=True)
class PnpPlan:
    """Rings of a vertical pnp round an emitter of side emitter nm, as distances from its centre."""

    emitter: int

    @property
    def half(self):
        return self.emitter // 2

    @property
    def base_inner(self):
        return self.half + 345

    @property
    def base_outer(self):
        return self.base_inner + 360

    @property
    def well(self):
        return self.base_outer + tech.rule("difftap.10")

    @property
    def collector_inner(self):
        return self.well + tech.rule("difftap.11")

    @property
    def collector_outer(self):
        return self.collector_inner + 505

    @property
    def base_middle(self):
        return snap((self.base_inner + self.base_outer) // 2)

    @property
    def collector_middle(self):
        return snap((self.collector_inner + self.collector_outer) // 2)

    @property
    def pitch(self):
        """Unit pitch where neighbours share their collector ring."""
        return 2 * self.collector_outer


def pnp_05v5(drawing, emitter, x=0, y=0, collector=True):
    """A vertical pnp centred on x, y: a p+ emitter of side emitter nm in an n-well base with its n+ tap
    ring, the pnp marker, and a p+ tap ring round it that ties the substrate, the collector.

    Each ring carries licons along its centre line and li over them; the emitter carries licons, li, mcons
    and met1. Returns the met1 box of the emitter."""
    plan = PnpPlan(emitter)
    half = plan.half
    implant = tech.rule("nsd.5a") + 5

    # emitter
    drawing.rect(tech.DIFF, x - half, y - half, x + half, y + half)
    drawing.around(tech.PSDM, x, y, half + implant, half + implant)
    inset = tech.rule("licon.5c")
    box = cut_grid(drawing, tech.LICON, tech.rule("licon.1"), tech.rule("licon.2"),
                   x - half + inset, y - half + inset, x + half - inset, y + half - inset)
    reach = tech.rule("li.5")
    drawing.rect(tech.LI, box[0] - reach, box[1] - reach, box[2] + reach, box[3] + reach)
    box = cut_grid(drawing, tech.MCON, tech.rule("ct.1"), tech.rule("ct.2"), box[0], box[1], box[2], box[3])
    grow = tech.rule("m1.5")
    emitter_met1 = drawing.rect(tech.MET1, box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)

    # base ring in its well, and the marker over the well
    _tap_ring(drawing, tech.NSDM, x, y, plan.base_inner, plan.base_outer, implant)
    drawing.around(tech.NWELL, x, y, plan.well, plan.well)
    marker = plan.well + tech.rule("difftap.11")
    drawing.around(tech.PNPID, x, y, marker, marker)

    # collector ring
    if collector:
        _tap_ring(drawing, tech.PSDM, x, y, plan.collector_inner, plan.collector_outer, implant,
                  inner_implant=plan.well)
    return emitter_met1


def _tap_ring(drawing, implant, x, y, inner, outer, grow, inner_implant=None):
    """A square tap ring between the half sizes inner and outer about x, y, with its implant, licons along
    its centre line clear of the corners, and an li ring over them."""
    inner_implant = inner - grow if inner_implant is None else inner_implant
    for layer, low, high in ((tech.TAP, inner, outer), (implant, inner_implant, outer + grow)):
        drawing.rect(layer, x - high, y - high, x + high, y - low)
        drawing.rect(layer, x - high, y + low, x + high, y + high)
        drawing.rect(layer, x - high, y - low, x - low, y + low)
        drawing.rect(layer, x + low, y - low, x + high, y + low)
    middle = snap((inner + outer) // 2)
    size = tech.rule("licon.1")
    pitch = size + tech.rule("licon.2") + tech.GRID_NM

    # licons on the centre line, short of the corners, where neither the tap nor the li would reach far
    # enough past them along one axis; those of the sides stop a pitch shorter still
    reach = middle - size // 2 - tech.rule("li.5")
    count = 2 * reach // pitch + 1
    offsets = [snap(-(count - 1) * pitch // 2) + index * pitch for index in range(count)]
    for offset in offsets:
        drawing.square(tech.LICON, x + offset, y - middle, size)
        drawing.square(tech.LICON, x + offset, y + middle, size)
    for offset in offsets:
        if abs(offset) <= reach - pitch:
            drawing.square(tech.LICON, x - middle, y + offset, size)
            drawing.square(tech.LICON, x + middle, y + offset, size)
    half = size // 2
    low, high = middle - half, middle + half
    drawing.rect(tech.LI, x - high, y - high, x + high, y - low)
    drawing.rect(tech.LI, x - high, y + low, x + high, y + high)
    drawing.rect(tech.LI, x - high, y - low, x - low, y + low)
    drawing.rect(tech.LI, x + low, y - low, x + high, y + low)
    return middle
