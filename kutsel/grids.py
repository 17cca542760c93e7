"""laygo2 grids and templates for SKY130."""

import klayout.db as db
import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Instance, Pin, Rect, Text
from laygo2.object.template import NativeInstanceTemplate

from kutsel import tech
from kutsel.draw import Drawing

LIBRARY = "kutsel"

# laygo2 layer names, as [name, purpose]
LAYERS = {
    ("nwell", "drawing"): tech.NWELL,
    ("poly", "drawing"): tech.POLY,
    ("npc", "drawing"): tech.NPC,
    ("urpm", "drawing"): tech.URPM,
    ("psdm", "drawing"): tech.PSDM,
    ("li1", "drawing"): tech.LI,
    ("met1", "drawing"): tech.MET1,
    ("met2", "drawing"): tech.MET2,
    ("met3", "drawing"): tech.MET3,
    ("met4", "drawing"): tech.MET4,
}
for _metal, _layer in tech.PINS.items():
    LAYERS[(_metal, "pin")] = _layer
for _metal, _layer in tech.LABELS.items():
    LAYERS[(_metal, "label")] = _layer

# cuts of the vias that the routing grids place, with the enclosures on the lower and upper metal
VIAS = {
    "via1": (tech.VIA, "via.1a", "via.2", tech.MET1, "via.5a", tech.MET2, "m2.5"),
    "via2": (tech.VIA2, "via2.1a", "via2.2", tech.MET2, "via2.5", tech.MET3, "via2.5"),
}


VIA_BETWEEN = {frozenset(("met1", "met2")): "via1", frozenset(("met2", "met3")): "via2"}


class GridError(ValueError):
    pass


class Library:
    """The templates that a design places, each with the function that draws its cell."""

    def __init__(self):
        self.templates = {}
        self.drawers = {}

    def add(self, name, bbox, draw):
        if name in self.templates:
            return self.templates[name]
        template = NativeInstanceTemplate(libname=LIBRARY, cellname=name, bbox=np.asarray(bbox), pins={})
        self.templates[name] = template
        self.drawers[name] = draw
        return template

    def wrap(self, drawing_function, width, height, name):
        """Wrap one of the project's own drawings as a template of the given pitch."""
        return self.add(name, [[0, 0], [width, height]], drawing_function)

    def via(self, kind, width, height):
        """A via of as many cuts as fit in width by height nm, with its landing pads."""
        cut_layer, size_rule, space_rule, lower, lower_rule, upper, upper_rule = VIAS[kind]
        size, space = tech.rule(size_rule), tech.rule(space_rule)
        enclosure = max(tech.rule(lower_rule), tech.rule(upper_rule))
        columns = max(1, (width - 2 * enclosure + space) // (size + space))
        rows = max(1, (height - 2 * enclosure + space) // (size + space))
        name = f"{kind}_{columns}x{rows}"

        def draw(layout):
            drawing = Drawing(name, layout)
            pitch = size + space
            x0 = -((columns - 1) * pitch) // 2 - size // 2
            y0 = -((rows - 1) * pitch) // 2 - size // 2
            for column in range(columns):
                for row in range(rows):
                    x, y = x0 + column * pitch, y0 + row * pitch
                    drawing.rect(cut_layer, x, y, x + size, y + size)
            x1 = x0 + (columns - 1) * pitch + size
            y1 = y0 + (rows - 1) * pitch + size
            for metal, rule in ((lower, lower_rule), (upper, upper_rule)):
                grow = tech.rule(rule)
                drawing.rect(metal, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
            return drawing

        for value in (columns, rows):
            if ((value - 1) * (size + space)) % (2 * tech.GRID_NM):
                raise GridError(f"{name} does not centre on the {tech.GRID_NM} nm grid")
        return self.add(name, [[0, 0], [0, 0]], draw)


def placement(name, pitch_x, pitch_y, offset_x=0, offset_y=0):
    """A placement grid whose points lie at offset + k * pitch."""
    for value in (pitch_x, pitch_y, offset_x, offset_y):
        if value % tech.GRID_NM:
            raise GridError(f"{name}: {value} nm is off the {tech.GRID_NM} nm grid")

    # laygo2 folds an offset into one period, which would move every point
    if not (0 <= offset_x < pitch_x and 0 <= offset_y < pitch_y):
        raise GridError(f"{name}: offset ({offset_x}, {offset_y}) nm must lie within one pitch")
    vertical = OneDimGrid(name=f"{name}_x", scope=[0, pitch_x], elements=[offset_x])
    horizontal = OneDimGrid(name=f"{name}_y", scope=[0, pitch_y], elements=[offset_y])
    return PlacementGrid(name=name, vgrid=vertical, hgrid=horizontal)


def _metal_width(metal, width):
    minimum = tech.rule({"met1": "m1.1", "met2": "m2.1", "met3": "m3.1"}[metal])
    if width < minimum:
        raise GridError(f"a {metal} track of {width} nm is under the {minimum} nm minimum width")
    return width


def routing(name, library, vertical, horizontal, extent, x_extension=0, y_extension=0):
    """A routing grid of vertical tracks on one metal and horizontal tracks on the next.

    vertical and horizontal are (metal, positions, widths), each track listed once over the extent of
    one design, so the grid does not repeat. A wire runs past its end track by the extension."""
    (x_metal, xs, x_widths), (y_metal, ys, y_widths) = vertical, horizontal
    kind = VIA_BETWEEN.get(frozenset((x_metal, y_metal)))
    if kind is None:
        raise GridError(f"no via joins {x_metal} and {y_metal}")
    for positions, widths in ((xs, x_widths), (ys, y_widths)):
        if list(positions) != sorted(set(positions)):
            raise GridError(f"{name}: tracks must be given in rising order, each once")
        if len(widths) != len(positions):
            raise GridError(f"{name}: {len(positions)} tracks but {len(widths)} widths")
    width, height = extent
    columns = OneDimGrid(name=f"{name}_x", scope=[0, width], elements=list(xs))
    rows = OneDimGrid(name=f"{name}_y", scope=[0, height], elements=list(ys))
    x_widths = [_metal_width(x_metal, value) for value in x_widths]
    y_widths = [_metal_width(y_metal, value) for value in y_widths]

    # one via template for each crossing size
    vias = [[library.via(kind, x_width, y_width) for y_width in y_widths] for x_width in x_widths]
    return RoutingGrid(
        name=name,
        vgrid=columns,
        hgrid=rows,
        vwidth=CircularMapping(x_widths),
        hwidth=CircularMapping(y_widths),
        vextension=CircularMapping([x_extension] * len(xs)),
        hextension=CircularMapping([y_extension] * len(ys)),
        vlayer=CircularMapping([[x_metal, "drawing"]] * len(xs), dtype=object),
        hlayer=CircularMapping([[y_metal, "drawing"]] * len(ys), dtype=object),
        pin_vlayer=CircularMapping([[x_metal, "pin"]] * len(xs), dtype=object),
        pin_hlayer=CircularMapping([[y_metal, "pin"]] * len(ys), dtype=object),
        viamap=CircularMappingArray(elements=np.array(vias, dtype=object), dtype=object),
        xcolor=CircularMapping([None] * len(xs), dtype=object),
        ycolor=CircularMapping([None] * len(ys), dtype=object),
        primary_grid="vertical",
        vextension0=CircularMapping([x_extension] * len(xs)),
        hextension0=CircularMapping([y_extension] * len(ys)),
    )


# laygo2 transforms as KLayout's fixpoint codes
TRANSFORMS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def _layer(layout, name):
    key = tuple(str(part) for part in name)
    if key not in LAYERS:
        raise GridError(f"laygo2 layer {list(key)} has no SKY130 layer")
    layer = LAYERS[key]
    return layout.layer(layer.number, layer.datatype)


def to_layout(design, library, layout=None):
    """Translate a laygo2 design into a klayout.db cell, drawing each template's cell once."""
    drawing = Drawing(design.cellname, layout)
    layout, top = drawing.layout, drawing.cell
    masters = {}

    def master(name):
        if name not in masters:
            if name not in library.drawers:
                raise GridError(f"{design.cellname} places {name}, which no template draws")
            masters[name] = library.drawers[name](layout).cell
        return masters[name]

    for element in design.elements.values():
        if isinstance(element, Instance):
            if element.transform not in TRANSFORMS:
                raise GridError(f"{element.name}: transform {element.transform} is not supported")
            if element.shape is not None and np.prod(element.shape) != 1:
                raise GridError(f"{element.name}: instance arrays are not supported")
            x, y = (int(value) for value in element.xy)
            turn = db.Trans(TRANSFORMS[element.transform], db.Vector(x, y))
            top.insert(db.CellInstArray(master(element.cellname).cell_index(), turn))
        elif isinstance(element, (Rect, Pin)):
            (x0, y0), (x1, y1) = element.bbox
            if isinstance(element, Rect):
                x0, x1 = x0 - element.hextension, x1 + element.hextension
                y0, y1 = y0 - element.vextension, y1 + element.vextension
            box = db.Box(int(x0), int(y0), int(x1), int(y1))
            if box.width() == 0 or box.height() == 0:
                raise GridError(f"{design.cellname}: empty shape {element.name} on {list(element.layer)}")
            top.shapes(_layer(layout, element.layer)).insert(box)
            if isinstance(element, Pin):
                metal = str(element.layer[0])
                text = db.Text(element.netname, db.Trans(box.center().x, box.center().y))
                top.shapes(_layer(layout, (metal, "label"))).insert(text)
        elif isinstance(element, Text):
            x, y = (int(value) for value in element.xy)
            top.shapes(_layer(layout, element.layer)).insert(db.Text(element.text, db.Trans(x, y)))
        else:
            raise GridError(f"{design.cellname}: cannot export {element.__class__.__name__} {element.name}")
    return drawing
