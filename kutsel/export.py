"""GDS, SPICE and preview output."""

import os
from pathlib import Path

import klayout.db as db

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
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path = gds_path.with_suffix(".spice")
    png_path = gds_path.with_suffix(".png")
    write_gds(drawing.layout, gds_path)
    spice_path.write_text(netlist)
    write_png(drawing.cell, png_path)
    return [gds_path, spice_path, png_path]
