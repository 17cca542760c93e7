# GDS input of the project's own checks

from pathlib import Path

import klayout.db as kdb


def read(path, error):
    """The layout in a GDS file; a missing or unreadable file raises error with the reason."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path}: cannot read the GDS ({reason})") from None
    return layout
