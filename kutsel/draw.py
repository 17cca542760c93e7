"""Drawing of SKY130 layout shapes."""

import klayout.db as db

from kutsel import tech


class LayoutError(ValueError):
    pass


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

    def merge(self):
        for index in self.layout.layer_indexes():
            region = db.Region(self.cell.shapes(index))
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region.merged())

    def bbox(self):
        return self.cell.bbox()


# contacts and vias, each with its landing pads
def licon_diff(drawing, x, y, li_along="y"):
    size = tech.rule("licon.1")
    drawing.square(tech.LICON, x, y, size)
    return li_pad(drawing, x, y, li_along)


def li_pad(drawing, x, y, along):
    half = tech.rule("licon.1") // 2
    extra = half + tech.rule("li.5")
    if along == "x":
        return drawing.around(tech.LI, x, y, extra, half)
    return drawing.around(tech.LI, x, y, half, extra)


def licon_poly(drawing, x, y, pad_along="y", li_along="y"):
    size = tech.rule("licon.1")
    half = size // 2
    drawing.square(tech.LICON, x, y, size)
    wide = half + tech.rule("licon.8a")
    narrow = half + tech.rule("licon.8")
    if pad_along == "y":
        drawing.around(tech.POLY, x, y, narrow, wide)
    else:
        drawing.around(tech.POLY, x, y, wide, narrow)
    npc = half + tech.rule("licon.15")
    drawing.around(tech.NPC, x, y, npc, npc)
    return li_pad(drawing, x, y, li_along)


def mcon(drawing, x, y, met1_along="y"):
    size = tech.rule("ct.1")
    half = size // 2
    drawing.square(tech.MCON, x, y, size)
    wide = half + tech.rule("m1.5")
    narrow = half + tech.rule("m1.4")
    if met1_along == "y":
        return drawing.around(tech.MET1, x, y, narrow, wide)
    return drawing.around(tech.MET1, x, y, wide, narrow)


def via1(drawing, x, y):
    size = tech.rule("via.1a")
    half = size // 2
    drawing.square(tech.VIA, x, y, size)
    drawing.around(tech.MET1, x, y, half + tech.rule("via.5a"), half + tech.rule("via.5a"))
    drawing.around(tech.MET2, x, y, half + tech.rule("m2.5"), half + tech.rule("m2.5"))


def via2(drawing, x, y):
    size = tech.rule("via2.1a")
    half = size // 2
    drawing.square(tech.VIA2, x, y, size)
    drawing.around(tech.MET2, x, y, half + tech.rule("m2.5"), half + tech.rule("m2.5"))
    drawing.around(tech.MET3, x, y, half + tech.rule("via2.5"), half + tech.rule("via2.5"))
