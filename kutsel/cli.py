"""The kutsel command."""

import argparse
import re
import sys

from kutsel import arrays, export
from kutsel.cells import CELLS

# bitcells that the array generator tiles
ARRAY_CELLS = ("puf6t",)


class CommandError(Exception):
    pass


def _parser():
    parser = argparse.ArgumentParser(prog="kutsel", description="Draw SKY130 cells and write their GDS and SPICE.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    cell = commands.add_parser("cell", help="draw one cell")
    cell.add_argument("name", help=f"cell name ({', '.join(sorted(CELLS))})")
    cell.add_argument("-o", "--output", required=True, help="GDS file to write; the SPICE and PNG go beside it")
    array = commands.add_parser("array", help="tile a bitcell into an array with a dummy ring and tap rows")
    array.add_argument("name", help=f"bitcell name ({', '.join(ARRAY_CELLS)})")
    array.add_argument("--rows", required=True, help=f"rows of active cells, 1 to {arrays.MAX_SIZE}")
    array.add_argument("--cols", required=True, help=f"columns of active cells, 1 to {arrays.MAX_SIZE}")
    array.add_argument("-o", "--output", required=True,
                       help="GDS file to write, named after the array's cell; the SPICE and PNG go beside it")
    return parser


def _output(options):
    try:
        return export.check_writable(options.output)
    except export.ExportError as error:
        raise CommandError(str(error)) from error


def _write(drawing, netlist, path):
    try:
        written = export.write_cell(drawing, netlist, path)
    except OSError as error:
        raise CommandError(f"cannot write {path}: {error}") from error
    box = drawing.bbox()
    print(f"{drawing.cell.name}: {box.width() / 1000:g} um x {box.height() / 1000:g} um, "
          f"{box.width() * box.height() / 1e6:.4f} um2")
    for item in written:
        print(f"wrote {item}")


def _size(name, text):
    if not re.fullmatch(r"[+-]?\d+", text.strip()):
        raise CommandError(f"--{name} must be a whole number from 1 to {arrays.MAX_SIZE}, not {text!r}")
    return int(text)


def _cell(options):
    module = CELLS.get(options.name)
    if module is None:
        raise CommandError(f"unknown cell {options.name!r}; known cells: {', '.join(sorted(CELLS))}")
    path = _output(options)

    # draw everything before the first file is written
    drawing = module.layout()
    netlist = module.circuit().spice(f"kutsel cell {options.name}")
    _write(drawing, netlist, path)


def _array(options):
    if options.name not in ARRAY_CELLS:
        raise CommandError(f"unknown bitcell {options.name!r} for an array; known: {', '.join(ARRAY_CELLS)}")
    rows, cols = _size("rows", options.rows), _size("cols", options.cols)
    try:
        arrays.check_size(rows, cols)
    except arrays.ArrayError as error:
        raise CommandError(str(error)) from error
    path = _output(options)
    name = path.stem
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise CommandError(f"output {path} must be named after the array's cell, in letters, digits and underscores")

    # draw everything before the first file is written
    generator = f"kutsel array {options.name} --rows {rows} --cols {cols}"
    design, library = arrays.design(rows, cols, name)
    drawing = export.to_layout(design, library)
    _write(drawing, arrays.netlist(rows, cols, generator, name), path)


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        if options.command == "cell":
            _cell(options)
        elif options.command == "array":
            _array(options)
    except CommandError as error:
        print(f"kutsel: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
