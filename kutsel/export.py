"""GDS, SPICE and preview output."""

import os
import tempfile
from pathlib import Path

import klayout.db as db

# the translation of laygo2 designs lives with the grids, and is kept here under its old name
from kutsel.grids import to_layout  # noqa: F401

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
