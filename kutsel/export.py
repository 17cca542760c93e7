"""GDS, SPICE and preview output."""

import os
import tempfile
from pathlib import Path

import klayout.db as db
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text

from kutsel import tech
from kutsel.draw import Drawing
from kutsel.grids import LAYERS

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


class ExportError(OSError):
    pass


def check_writable(path):
    """Refuse an output path before anything is drawn."""
    path = Path(path)
    if path.suffix != ".gds":
        raise ExportError(f"output {path} must end in .gds")
    folder = path.parent if str(path.parent) else Path(".")
    if folder.exists() and not folder.is_dir():
        raise ExportError(f"output folder {folder} is not a folder")
    probe = folder
    while not probe.exists():
        probe = probe.parent
    if not os.access(probe, os.W_OK):
        raise ExportError(f"output folder {folder} cannot be written")
    return path


# laygo2 transforms as KLayout's fixpoint codes
TRANSFORMS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def _layer(layout, name):
    key = tuple(str(part) for part in name)
    if key not in LAYERS:
        raise ExportError(f"laygo2 layer {list(key)} has no SKY130 layer")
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
                raise ExportError(f"{design.cellname} places {name}, which no template draws")
            masters[name] = library.drawers[name](layout).cell
        return masters[name]

    for element in design.elements.values():
        if isinstance(element, Instance):
            if element.transform not in TRANSFORMS:
                raise ExportError(f"{element.name}: transform {element.transform} is not supported")
            if element.shape is not None and np.prod(element.shape) != 1:
                raise ExportError(f"{element.name}: instance arrays are not supported")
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
                raise ExportError(f"{design.cellname}: empty shape {element.name} on {list(element.layer)}")
            top.shapes(_layer(layout, element.layer)).insert(box)
            if isinstance(element, Pin):
                metal = str(element.layer[0])
                text = db.Text(element.netname, db.Trans(box.center().x, box.center().y))
                top.shapes(_layer(layout, (metal, "label"))).insert(text)
        elif isinstance(element, Text):
            x, y = (int(value) for value in element.xy)
            top.shapes(_layer(layout, element.layer)).insert(db.Text(element.text, db.Trans(x, y)))
        else:
            raise ExportError(f"{design.cellname}: cannot export {element.__class__.__name__} {element.name}")
    return drawing


def write_gds(layout, path):
    # fixed timestamps keep two runs byte-identical
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def write_png(cell, path, width=800):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(path.with_suffix(".gds")), True)
    if LYP.exists():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(path), width, height)


def write_cell(drawing, netlist, gds_path):
    """Write the GDS, SPICE and PNG of a drawing, all three or none.

    Each file is written in a scratch folder beside the target and then moved into place, so a write
    that fails part way leaves neither a partial file nor a folder that the call created."""
    gds_path = Path(gds_path)
    targets = [gds_path, gds_path.with_suffix(".spice"), gds_path.with_suffix(".png")]
    created = []
    folder = gds_path.parent
    while not folder.exists():
        created.append(folder)
        folder = folder.parent
    moved = []
    try:
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix=".kutsel-", dir=gds_path.parent) as scratch:
            scratch = Path(scratch)
            staged = [scratch / target.name for target in targets]
            write_gds(drawing.layout, staged[0])
            staged[1].write_text(netlist)
            write_png(drawing.cell, staged[2])
            for source, target in zip(staged, targets):
                os.replace(source, target)
                moved.append(target)
    except OSError:
        for target in moved:
            target.unlink(missing_ok=True)
        for folder in created:
            try:
                folder.rmdir()
            except OSError:
                pass
        raise
    return targets
