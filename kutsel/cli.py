"""The kutsel command."""

import argparse
import sys

from kutsel import export
from kutsel.cells import CELLS


class CommandError(Exception):
    pass


def _parser():
    parser = argparse.ArgumentParser(prog="kutsel", description="Draw SKY130 cells and write their GDS and SPICE.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    cell = commands.add_parser("cell", help="draw one cell")
    cell.add_argument("name", help=f"cell name ({', '.join(sorted(CELLS))})")
    cell.add_argument("-o", "--output", required=True, help="GDS file to write; the SPICE and PNG go beside it")
    return parser


def _cell(options):
    module = CELLS.get(options.name)
    if module is None:
        raise CommandError(f"unknown cell {options.name!r}; known cells: {', '.join(sorted(CELLS))}")
    try:
        path = export.check_writable(options.output)
    except export.ExportError as error:
        raise CommandError(str(error)) from error

    # draw everything before the first file is written
    drawing = module.layout()
    netlist = module.circuit().spice(f"kutsel cell {options.name}")
    try:
        written = export.write_cell(drawing, netlist, path)
    except OSError as error:
        raise CommandError(f"cannot write {path}: {error}") from error
    box = drawing.bbox()
    print(f"{options.name}: {box.width() / 1000:g} um x {box.height() / 1000:g} um, "
          f"{box.width() * box.height() / 1e6:.4f} um2")
    for item in written:
        print(f"wrote {item}")


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        if options.command == "cell":
            _cell(options)
    except CommandError as error:
        print(f"kutsel: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
