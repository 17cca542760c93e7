"""The kutsel command."""

import argparse
import math
import re
import sys
from pathlib import Path

from kutsel import arrays, export, prims
from kutsel.blocks import rampgate
from kutsel.cells import CELLS

# blocks, with the default arguments of their generators
BLOCKS = {"rampgate": rampgate}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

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
    pair = commands.add_parser("pair", help="draw two matched devices A and B with joined sources")
    _device_options(pair)
    pair.add_argument("--fingers", default="2", help="fingers of each device, an even whole number")
    pair.add_argument("--style", default="interdigitated", help=f"finger pattern ({', '.join(prims.STYLES)})")
    _ring_options(pair)
    mirror = commands.add_parser("mirror", help="draw a current mirror with its centroids together")
    _device_options(mirror)
    mirror.add_argument("--ratio", default="1:4", help="reference and output units, as R:O")
    _ring_options(mirror)
    mim = commands.add_parser("mim", help="draw an array of MiM capacitor units on one bottom plate")
    mim.add_argument("device", help=f"kit capacitor ({', '.join(sorted(prims.tech.CAPACITORS))})")
    mim.add_argument("--units", required=True, help="units, a whole number")
    mim.add_argument("--groups", help="units of each group, as A,B,...; one group unless given")
    mim.add_argument("--w", default="10", help="width of one unit, um")
    mim.add_argument("--l", default="10", help="length of one unit, um")
    mim.add_argument("--no-centroid", action="store_true", help="fill the grid group after group")
    _array_options(mim, "leave out the ring of dummy units")
    res = commands.add_parser("res", help="draw resistor segments in series or in parallel")
    res.add_argument("device", help=f"kit resistor ({', '.join(sorted(prims.tech.RESISTORS))})")
    res.add_argument("--segments", required=True, help="segments, a whole number")
    res.add_argument("--length", default=str(prims.RES_LENGTH), help="length of one segment, um")
    res.add_argument("--connect", default="series", help=f"connection ({', '.join(prims.CONNECTIONS)})")
    _array_options(res, "leave out the dummy segment at each end")
    pnp = commands.add_parser("pnp", help="draw two groups of pnp units with their centroids together")
    pnp.add_argument("device", help=f"kit bipolar ({', '.join(sorted(prims.tech.BIPOLARS))})")
    pnp.add_argument("--ratio", default="1:8", help="units of the two groups, as A:B")
    pnp.add_argument("--no-centroid", action="store_true", help="fill the grid group after group")
    _array_options(pnp, "leave out the ring of dummy units")
    block = commands.add_parser("block", help="build a block from the primitives")
    block.add_argument("name", help=f"block name ({', '.join(sorted(BLOCKS))})")
    block.add_argument("--tau", default="10u", help="time constant R C of the ramp gate, s (SPICE suffixes allowed)")
    block.add_argument("--cap", default="5p", help="slew capacitor of the ramp gate, F (SPICE suffixes allowed)")
    block.add_argument("-o", "--output", required=True,
                       help="SPICE file to write, named after the block; its layout is not drawn yet")
    return parser


def _array_options(command, dummies):
    command.add_argument("--no-dummies", action="store_true", help=dummies)
    command.add_argument("-o", "--output", required=True,
                         help="GDS file to write, named after the top cell; the SPICE and PNG go beside it")


def _device_options(command):
    command.add_argument("device", help=f"kit device ({', '.join(sorted(prims.tech.DEVICES))})")
    command.add_argument("--w", required=True, help="width of one finger, um")
    command.add_argument("--l", required=True, help="gate length, um")
    command.add_argument("--no-dummies", action="store_true", help="leave out the dummy finger at each end")


def _ring_options(command):
    command.add_argument("--ring", help=f"enclose it in a guard ring ({', '.join(prims.RING_KINDS)})")
    command.add_argument("-o", "--output", required=True,
                         help="GDS file to write, named after the top cell; the SPICE and PNG go beside it")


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


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise CommandError(f"--{name} must be a number in um, not {text!r}") from None
    if not math.isfinite(value):
        raise CommandError(f"--{name} must be a finite number in um, not {text!r}")
    return value


def _whole(name, text, accepted):
    if not re.fullmatch(r"[+-]?\d+", text.strip()):
        raise CommandError(f"--{name} must be {accepted}, not {text!r}")
    return int(text)


def _ratio(text, accepted="two positive whole numbers as R:O, such as 1:4"):
    parts = text.split(":")
    if len(parts) != 2 or not all(re.fullmatch(r"\d+", part.strip()) for part in parts):
        raise CommandError(f"--ratio must be {accepted}, not {text!r}")
    return tuple(int(part) for part in parts)


def _groups(text):
    parts = text.split(",")
    if not all(re.fullmatch(r"\s*\d+\s*", part) for part in parts):
        raise CommandError(f"--groups must be whole numbers as A,B,..., such as 4,4, not {text!r}")
    return tuple(int(part) for part in parts)


def _named_output(options):
    path = _output(options)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", path.stem):
        raise CommandError(f"output {path} must be named after the top cell, in letters, digits and underscores")
    return path


def _array_primitive(options):
    path = _named_output(options)
    dummies = not options.no_dummies
    words = [options.command, options.device]

    # build the whole circuit and check every argument before the first file is written
    try:
        if options.command == "mim":
            units = _whole("units", options.units, "a whole number of at least 1")
            groups = None if options.groups is None else _groups(options.groups)
            w, l = _number("w", options.w), _number("l", options.l)
            cell = prims.mim_array(options.device, units, centroid=not options.no_centroid, groups=groups,
                                   dummies=dummies, w=w, l=l, name=path.stem)
            words += ["--units", options.units] + (["--groups", options.groups] if groups else [])
            words += ["--w", options.w, "--l", options.l]
        elif options.command == "res":
            segments = _whole("segments", options.segments, "a whole number of at least 1")
            length = _number("length", options.length)
            cell = prims.res_array(options.device, segments, length=length, connect=options.connect,
                                   dummies=dummies, name=path.stem)
            words += ["--segments", options.segments, "--length", options.length, "--connect", options.connect]
        else:
            ratio = _ratio(options.ratio, "two positive whole numbers as A:B, such as 1:8")
            cell = prims.pnp_array(options.device, ratio=ratio, centroid=not options.no_centroid,
                                   dummies=dummies, name=path.stem)
            words += ["--ratio", options.ratio]
    except prims.PrimError as error:
        raise CommandError(str(error)) from error
    if getattr(options, "no_centroid", False):
        words.append("--no-centroid")
    if options.no_dummies:
        words.append("--no-dummies")
    _write(cell.layout(), cell.netlist("kutsel " + " ".join(words)), path)


def _primitive(options):
    path = _output(options)
    name = path.stem
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise CommandError(f"output {path} must be named after the top cell, in letters, digits and underscores")
    w, l = _number("w", options.w), _number("l", options.l)
    dummies = not options.no_dummies
    words = [options.command, options.device, "--w", options.w, "--l", options.l]
    if options.no_dummies:
        words.append("--no-dummies")

    # build the whole circuit and check every argument before the first file is written
    try:
        inner = None if options.ring is None else f"{name}_core"
        if options.command == "pair":
            fingers = _whole("fingers", options.fingers, "an even whole number of at least 2")
            cell = prims.pair(options.device, w, l, fingers=fingers, style=options.style, dummies=dummies,
                              name=inner or name)
            words += ["--fingers", options.fingers, "--style", options.style]
        else:
            cell = prims.mirror(options.device, w, l, ratio=_ratio(options.ratio), dummies=dummies,
                                name=inner or name)
            words += ["--ratio", options.ratio]
        if options.ring is not None:
            cell = prims.guard_ring(cell, kind=options.ring, name=name)
            words += ["--ring", options.ring]
    except prims.PrimError as error:
        raise CommandError(str(error)) from error
    generator = "kutsel " + " ".join(words)
    _write(cell.layout(), cell.netlist(generator), path)


def _si(name, text):
    """A number with an optional SPICE suffix, such as 10u or 5p."""
    found = re.fullmatch(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?\s*", text, re.I)
    if found is None:
        raise CommandError(f"--{name} must be a number with an optional SPICE suffix, such as 10u or 5p, "
                           f"not {text!r}")
    value = float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise CommandError(f"--{name} must be finite, not {text!r}")
    return value


def _block(options):
    module = BLOCKS.get(options.name)
    if module is None:
        raise CommandError(f"unknown block {options.name!r}; known blocks: {', '.join(sorted(BLOCKS))}")
    path = Path(options.output)
    if path.suffix != ".spice" or path.stem != options.name:
        raise CommandError(f"output {path} must be {options.name}.spice in some folder; the block has no layout yet")
    try:
        export.check_writable(path.with_suffix(".gds"))
    except export.ExportError as error:
        raise CommandError(str(error).replace(".gds", ".spice")) from error

    # size the whole block before the file is written
    tau, cap = _si("tau", options.tau), _si("cap", options.cap)
    try:
        block = module.build(tau=tau, cap=cap)
    except module.RampgateError as error:
        raise CommandError(str(error)) from error
    netlist = block.netlist(f"kutsel block {options.name} --tau {options.tau} --cap {options.cap}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist)
    except OSError as error:
        raise CommandError(f"cannot write {path}: {error}") from error
    sizing = block.sizing
    print(f"{options.name}: C {sizing.capacitance * 1e12:.4g} pF ({rampgate.CAP_UNITS} units of {sizing.unit:g} um), "
          f"R {sizing.resistance / 1e6:.4g} Mohm ({sizing.segments} segments of {sizing.length:g} um)")
    print(f"wrote {path}")


def main(argv=None):
    options = _parser().parse_args(argv)
    try:
        if options.command == "block":
            _block(options)
        elif options.command == "cell":
            _cell(options)
        elif options.command == "array":
            _array(options)
        elif options.command in ("pair", "mirror"):
            _primitive(options)
        else:
            _array_primitive(options)
    except CommandError as error:
        print(f"kutsel: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
