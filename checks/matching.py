#!/usr/bin/env python3
# Device matching of the primitives

import argparse
import math
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from checks import gds  # noqa: E402
from checks.verdict import finish  # noqa: E402
from kutsel import spice, tech  # noqa: E402

CENTROID_LIMIT_NM = tech.GRID_NM
# Drawn sizes lie on the grid, so two widths that differ at all differ by at
# least a whole step. Half a step separates equal from unequal.
SIZE_LIMIT_NM = tech.GRID_NM / 2
RATIO_LIMIT_PCT = 1.0

DUMMY = "x"
DEVICE_PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
# Magic writes the values of parasitic elements with SPICE scale letters
VALUE = re.compile(NUMBER.pattern + r"(?:meg|mil|[tgkmunpfa])?", re.IGNORECASE)


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Role:
    name: str
    mark: str
    drain: str
    gate: str
    source: str
    units: int = 1


@dataclass(frozen=True)
class Cell:
    kind: str
    model: str
    polarity: str
    rows: tuple
    roles: tuple
    dummy_gate: str = "S"
    bulk: str = "B"


# Each row lists its diffusion columns by net, with the finger between each
# two columns marked by its role (A, B, R for the reference, O for an output)
# or x for a dummy.
PAIR = (Role("A", "A", "DA", "GA", "S"), Role("B", "B", "DB", "GB", "S"))
ABBA = ("S x DA A S B DB B S A DA x S",)
CELLS = {
    "pair_n": Cell("pair interdigitated", "sky130_fd_pr__nfet_01v8", "NMOS", ABBA, PAIR),
    "pair_n_ptap": Cell("pair interdigitated", "sky130_fd_pr__nfet_01v8", "NMOS", ABBA, PAIR),
    "pair_p_cc_ntap": Cell("pair common centroid", "sky130_fd_pr__pfet_01v8", "PMOS",
                           ("S x S A DA A S B DB B S x S",
                            "S x S B DB B S A DA A S x S"), PAIR),
    "mirror_n_1x4_ptap": Cell("mirror 1:4", "sky130_fd_pr__nfet_01v8", "NMOS",
                              ("S x S O OUT O S O OUT O S R REF R S O OUT O S O OUT O S x S",),
                              (Role("REF", "R", "REF", "REF", "S"), Role("OUT", "O", "OUT", "REF", "S", units=4))),
}


@dataclass
class Expected:
    fingers: int
    drain: Fraction
    source: Fraction
    drain_net: int


def expected_shares(name, cell):
    """Count each role's fingers and column shares in the cell's pattern.

    Magic gives every finger half of a diffusion column that it shares with
    the next finger and the whole of a column at the end of a row. Every
    drain or source column of a role in these patterns is an inner contact
    column of one width, so each counts as one unit of area and one of
    perimeter (gate edges included), and a finger takes half a unit from
    each of its two columns. In ABBA (S x DA A S B DB B S A DA x S) the two
    A fingers each take half of a DA column and the two B fingers half of
    the one DB column, so the fingers' own drain sums are 1 : 1. The DA net
    holds both DA columns whole, the halves of the dummies included, against
    the one DB column, so the drain net totals are 2 : 1.
    """
    found = {role.mark: Expected(0, Fraction(0), Fraction(0), 0) for role in cell.roles}
    roles = {role.mark: role for role in cell.roles}
    for row in cell.rows:
        tokens = row.split()
        columns, fingers = tokens[0::2], tokens[1::2]
        if len(tokens) % 2 == 0 or not fingers:
            raise ValueError(f"{name}: row {row!r} must alternate columns and fingers")
        for role in cell.roles:
            found[role.mark].drain_net += columns.count(role.drain)
        for index, mark in enumerate(fingers):
            if mark == DUMMY:
                continue
            if mark not in roles:
                raise ValueError(f"{name}: unknown finger {mark!r} in row {row!r}")
            role = roles[mark]
            left, right = columns[index], columns[index + 1]
            if {left, right} != {role.drain, role.source}:
                raise ValueError(f"{name}: finger {index} of row {row!r} lies between {left} and {right}")
            if index == 0 or index == len(fingers) - 1:
                raise ValueError(f"{name}: finger {index} of row {row!r} has a row end as a column")
            found[mark].fingers += 1
            found[mark].drain += Fraction(1, 2)
            found[mark].source += Fraction(1, 2)
    return [found[role.mark] for role in cell.roles]


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict


def parse_number(path, number, device, text):
    if NUMBER.fullmatch(text) is None:
        raise InputError(f"{path}:{number}: device {device}: cannot read {text!r}")
    return float(text)


def read_netlist(path, cell_name):
    try:
        _, elements = spice.subcircuit(path, cell_name)
    except spice.NetlistError as error:
        raise InputError(str(error)) from None

    devices = []
    for number, fields in elements:
        if fields[0][0] in "xX":
            devices.append(read_device(path, number, fields))
        elif len(fields) != 4:
            raise InputError(f"{path}:{number}: {fields[0]} has {len(fields)} fields, needs 4")
        elif VALUE.fullmatch(fields[3]) is None:
            raise InputError(f"{path}:{number}: {fields[0]}: cannot read {fields[3]!r}")

    seen = set()
    for device in devices:
        if device.name.lower() in seen:
            raise InputError(f"{path}: device {device.name} appears twice")
        seen.add(device.name.lower())
    return devices


def read_device(path, number, fields):
    name = fields[0]
    positional = [field for field in fields[1:] if "=" not in field]
    if len(positional) != 5 or any("=" in field for field in fields[1:6]):
        raise InputError(f"{path}:{number}: device {name} needs four nets and a model, "
                         f"found {' '.join(positional)!r}")
    drain, gate, source, bulk, model = positional
    try:
        texts = spice.parameters(f"{path}:{number}: device {name}", fields[6:], DEVICE_PARAMETERS)
    except spice.NetlistError as error:
        raise InputError(str(error)) from None
    values = {key: parse_number(path, number, name, text) for key, text in texts.items()}
    if values["w"] <= 0 or values["l"] <= 0 or min(values.values()) < 0:
        raise InputError(f"{path}:{number}: device {name} has a negative or zero size")
    return Device(name, drain.upper(), gate.upper(), source.upper(), bulk.upper(), model, values)


def assign_devices(path, cell, devices):
    found = {role.name: [] for role in cell.roles}
    for device in devices:
        if device.model.lower() != cell.model.lower():
            raise InputError(f"{path}: device {device.name} is a {device.model}, not a {cell.model}")
        if device.gate == cell.dummy_gate:
            continue
        for role in cell.roles:
            if device.gate == role.gate and {device.drain, device.source} == {role.drain, role.source}:
                if device.bulk != cell.bulk:
                    raise InputError(f"{path}: device {device.name} of {role.name} has its bulk on "
                                     f"{device.bulk}, not {cell.bulk}")
                found[role.name].append(device)
                break
        else:
            raise InputError(f"{path}: device {device.name} ({device.drain} {device.gate} {device.source}) "
                             f"fits no role")
    for role in cell.roles:
        if not found[role.name]:
            raise InputError(f"{path}: no finger of {role.name} (gate {role.gate}, "
                             f"drain {role.drain}) in the netlist")
    return [found[role.name] for role in cell.roles]


def terminal_sums(role, devices):
    # Take the terminal on the role's drain net, which Magic may call either end
    sums = {"drain area": 0.0, "drain perimeter": 0.0, "source area": 0.0, "source perimeter": 0.0}
    for device in devices:
        ends = {"drain": ("ad", "pd"), "source": ("as", "ps")}
        if device.drain != role.drain:
            ends = {"drain": ("as", "ps"), "source": ("ad", "pd")}
        for end, (area, perimeter) in ends.items():
            sums[f"{end} area"] += device.values[area]
            sums[f"{end} perimeter"] += device.values[perimeter]
    return sums


def net_sums(net, devices):
    area = perimeter = 0.0
    for device in devices:
        if device.drain == net:
            area += device.values["ad"]
            perimeter += device.values["pd"]
        if device.source == net:
            area += device.values["as"]
            perimeter += device.values["ps"]
    return {"drain net area": area, "drain net perimeter": perimeter}


def polygon_centroid(polygon):
    # Shoelace over the hull less the holes, in database units
    def contour(points):
        area = moment_x = moment_y = 0.0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            area += cross
            moment_x += (first.x + second.x) * cross
            moment_y += (first.y + second.y) * cross
        if area == 0:
            return 0.0, 0.0, 0.0
        return abs(area) / 2, moment_x / (3 * area), moment_y / (3 * area)

    area, x, y = contour(list(polygon.each_point_hull()))
    moment_x, moment_y = area * x, area * y
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = contour(list(polygon.each_point_hole(hole)))
        area -= hole_area
        moment_x -= hole_area * hole_x
        moment_y -= hole_area * hole_y
    return area, moment_x / area, moment_y / area


def terminal_net(device, terminal):
    net = device.net_for_terminal(device.device_class().terminal_id(terminal))
    return net.expanded_name().upper() if net is not None else "?"


def read_gates(path, cell_name, cell):
    layout = gds.read(path, InputError)
    if not layout.has_cell(cell_name):
        raise InputError(f"{path}: no cell {cell_name}")
    top = layout.cell(cell_name)

    # Find the labels of the role nets in the top cell
    labels = set()
    for layer in tech.LABELS.values():
        index = layout.find_layer(layer.number, layer.datatype)
        if index is not None:
            labels.update(shape.text_string.upper() for shape in top.shapes(index).each() if shape.is_text())
    needed = {cell.dummy_gate} | {net for role in cell.roles for net in (role.drain, role.gate, role.source)}
    missing = sorted(needed - labels)
    if missing:
        raise InputError(f"{path}: no label {', '.join(missing)} in cell {cell_name}")

    # Extract the transistors of the flat cell
    top.flatten(True)
    netlister = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def drawn(layer):
        return netlister.make_layer(layout.layer(layer.number, layer.datatype), layer.name)

    nwell, diff, poly, licon = drawn(tech.NWELL), drawn(tech.DIFF), drawn(tech.POLY), drawn(tech.LICON)
    metals = [drawn(layer) for layer in (tech.LI, tech.MCON, tech.MET1, tech.VIA, tech.MET2, tech.VIA2, tech.MET3)]
    gate = diff & poly
    diffusion = diff - gate
    netlister.register(gate, "gate")
    netlister.register(diffusion, "diffusion")
    for polarity, region in (("NMOS", gate - nwell), ("PMOS", gate & nwell)):
        netlister.register(region, f"gate_{polarity}")
        netlister.extract_devices(kdb.DeviceExtractorMOS3Transistor(polarity),
                                  {"SD": diffusion, "G": region, "P": poly})

    # Connect the layers up to met3, with the labels
    stack = [diffusion, licon, *metals]
    for layer in [poly, *stack]:
        netlister.connect(layer)
    netlister.connect(poly, licon)
    for lower, upper in zip(stack, stack[1:]):
        netlister.connect(lower, upper)
    for metal, key in ((metals[0], "li1"), (metals[2], "met1"), (metals[4], "met2"), (metals[6], "met3")):
        label = tech.LABELS[key]
        netlister.connect(metal, netlister.make_text_layer(layout.layer(label.number, label.datatype), f"{key}_label"))
    netlister.extract_netlist()
    errors = [entry.message for entry in netlister.each_log_entry()
              if entry.severity in (kdb.Severity.Error, kdb.Severity.Warning)]
    if errors:
        raise InputError(f"{path}: extraction reported {errors[0]!r}" + (f" and {len(errors) - 1} more"
                                                                           if len(errors) > 1 else ""))
    circuit = netlister.netlist().circuit_by_name(cell_name)
    devices = list(circuit.each_device()) if circuit is not None else []
    if not devices:
        raise InputError(f"{path}: no transistor in cell {cell_name}")

    # Place every gate at its device by the device's position
    dbu = layout.dbu
    polygons = [(polygon, polygon_centroid(polygon)) for polygon in gate.each()]
    gates = {role.name: [] for role in cell.roles}
    used = set()
    for device in devices:
        drain, gate_net, source = (terminal_net(device, terminal) for terminal in ("D", "G", "S"))
        position = device.trans.disp
        point = kdb.Point(round(position.x / dbu), round(position.y / dbu))
        owners = [index for index, (polygon, _) in enumerate(polygons) if polygon.bbox().contains(point)]
        if len(owners) != 1 or owners[0] in used:
            raise InputError(f"{path}: cannot place the gate at ({position.x:.3f}, {position.y:.3f}) um")
        used.add(owners[0])
        if gate_net == cell.dummy_gate:
            continue
        for role in cell.roles:
            if gate_net == role.gate and {drain, source} == {role.drain, role.source}:
                if device.device_class().name != cell.polarity:
                    raise InputError(f"{path}: the gate of {role.name} at ({position.x:.3f}, {position.y:.3f}) um "
                                     f"is {device.device_class().name}, not {cell.polarity}")
                area, x, y = polygons[owners[0]][1]
                gates[role.name].append((x * dbu, y * dbu, area * dbu * dbu))
                break
        else:
            raise InputError(f"{path}: the gate at ({position.x:.3f}, {position.y:.3f}) um "
                             f"({drain} {gate_net} {source}) fits no role")
    if len(used) != len(polygons):
        raise InputError(f"{path}: {len(polygons) - len(used)} gate shapes form no device")
    for role in cell.roles:
        if not gates[role.name]:
            raise InputError(f"{path}: no gate of {role.name} in the GDS")
    return [gates[role.name] for role in cell.roles]


@dataclass
class Figure:
    name: str
    text: str
    usage: float
    graded: bool = True

    @property
    def passed(self):
        return self.usage <= 1.0

    def line(self):
        return f"{self.name:<20} {self.text}: {'pass' if self.passed else 'FAIL'}"


def centroid_figures(roles, gates):
    figures = []
    centres = []
    for found in gates:
        area = sum(item[2] for item in found)
        centres.append((sum(item[0] * item[2] for item in found) / area,
                        sum(item[1] * item[2] for item in found) / area))
    for axis, index in (("x", 0), ("y", 1)):
        first, second = centres[0][index], centres[1][index]
        difference = abs(first - second) * 1000
        figures.append(Figure(f"centroid {axis}", f"{roles[0].name} {first:.4f} um  {roles[1].name} {second:.4f} um  "
                              f"difference {difference:.1f} nm (limit {CENTROID_LIMIT_NM:g} nm)",
                              difference / CENTROID_LIMIT_NM))
    return figures


def size_figure(name, roles, devices, key):
    def shown(values):
        low, high = min(values), max(values)
        return f"{low:.4f}" if low == high else f"{low:.4f}..{high:.4f}"

    values = [[device.values[key] for device in found] for found in devices]
    every = values[0] + values[1]
    spread = (max(every) - min(every)) * 1000
    return Figure(name, f"{roles[0].name} {shown(values[0])} um  {roles[1].name} {shown(values[1])} um  "
                  f"spread {spread:.1f} nm (limit {SIZE_LIMIT_NM:g} nm)", spread / SIZE_LIMIT_NM)


def finger_figure(roles, devices, gates, expected):
    counts = [len(found) for found in devices]
    placed = [len(found) for found in gates]
    drawn = [item.fingers for item in expected]
    usage = 0.0 if counts == drawn and placed == drawn else math.inf
    return Figure("fingers", f"{roles[0].name} {counts[0]}  {roles[1].name} {counts[1]}  "
                  f"(gates in the GDS {placed[0]} and {placed[1]}), pattern {drawn[0]} : {drawn[1]}", usage,
                  graded=False)


def finger_spread_figure(name, unit, roles, devices, keys):
    # Every finger takes half an inner column on each side, so each unit, not only their mean, must agree
    values = []
    for role, found in zip(roles, devices):
        for device in found:
            drain, source = keys if device.drain == role.drain else keys[::-1]
            values.append((device.values[drain], f"{role.name} {device.name} drain"))
            values.append((device.values[source], f"{role.name} {device.name} source"))
    low, high = min(values), max(values)
    if low[0] > 0:
        off = (high[0] / low[0] - 1) * 100
    else:
        off = math.inf
    return Figure(name, f"least {low[0]:.4f} {unit} ({low[1]})  greatest {high[0]:.4f} {unit} ({high[1]})  "
                  f"spread {off:.3f} % (limit {RATIO_LIMIT_PCT:g} %)", off / RATIO_LIMIT_PCT)


def ratio_figure(name, unit, roles, values, shares):
    # Divide by each role's units, so a mirror's output is compared unit by unit with the reference
    per_unit = [value / role.units for value, role in zip(values, roles)]
    wanted = [share / role.units for share, role in zip(shares, roles)]
    target = float(wanted[0] / wanted[1])
    if per_unit[1] > 0 and per_unit[0] > 0:
        ratio = per_unit[0] / per_unit[1]
        off = abs(ratio / target - 1) * 100
        shown = f"{ratio:.4f}"
    else:
        off = math.inf
        shown = "none"
    texts = []
    for value, role in zip(values, roles):
        texts.append(f"{role.name} {value:.4f} {unit}" + (f" ({value / role.units:.4f} a unit)" if role.units > 1
                                                          else ""))
    label = f"{roles[0].name}:{roles[1].name}" + (" per unit" if any(role.units > 1 for role in roles) else "")
    return Figure(name, f"{texts[0]}  {texts[1]}  {label} {shown}, pattern {float(wanted[0]):g} : "
                  f"{float(wanted[1]):g}, off {off:.3f} % (limit {RATIO_LIMIT_PCT:g} %)", off / RATIO_LIMIT_PCT)


def check_cell(name, gds_dir, netlist_dir):
    if name not in CELLS:
        raise InputError(f"unknown cell {name}; the check knows {', '.join(CELLS)}")
    cell = CELLS[name]
    roles = cell.roles
    expected = expected_shares(name, cell)

    netlist = netlist_dir / f"{name}.spice"
    print(f"matching: {name}: reading {netlist}", flush=True)
    every_device = read_netlist(netlist, name)
    devices = assign_devices(netlist, cell, every_device)

    gds = gds_dir / f"{name}.gds"
    print(f"matching: {name}: extracting the gates of {gds}", flush=True)
    gates = read_gates(gds, name, cell)

    # Compare the roles figure by figure
    figures = [finger_figure(roles, devices, gates, expected),
               size_figure("W", roles, devices, "w"),
               size_figure("L", roles, devices, "l"),
               *centroid_figures(roles, gates)]
    own = [terminal_sums(role, found) for role, found in zip(roles, devices)]
    nets = [net_sums(role.drain, every_device) for role in roles]
    for key, unit in (("drain area", "um2"), ("drain perimeter", "um"), ("source area", "um2"),
                      ("source perimeter", "um")):
        shares = [item.drain if key.startswith("drain") else item.source for item in expected]
        figures.append(ratio_figure(key, unit, roles, [sums[key] for sums in own], shares))
    figures.append(finger_spread_figure("finger areas", "um2", roles, devices, ("ad", "as")))
    figures.append(finger_spread_figure("finger perimeters", "um", roles, devices, ("pd", "ps")))
    for key, unit in (("drain net area", "um2"), ("drain net perimeter", "um")):
        figures.append(ratio_figure(key, unit, roles, [sums[key] for sums in nets],
                                    [item.drain_net for item in expected]))
    return cell, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the matched devices of the primitives.")
    parser.add_argument("cells", nargs="+", help="cells to check, such as pair_n")
    parser.add_argument("--gds-dir", type=Path, default=ROOT / "build", help="folder of CELL.gds (default build)")
    parser.add_argument("--netlist-dir", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the extracted CELL.spice (default build/extracted)")
    arguments = parser.parse_args(argv)

    failed = []
    broken = []
    for name in arguments.cells:
        try:
            cell, figures = check_cell(name, arguments.gds_dir, arguments.netlist_dir)
        except (InputError, OSError, UnicodeDecodeError) as error:
            print(f"matching: ERROR: {name}: {error}", file=sys.stderr, flush=True)
            broken.append(name)
            continue

        print(f"matching: {name}: {cell.kind}, {cell.model}", flush=True)
        for figure in figures:
            print(f"matching: {name}: {figure.line()}", flush=True)
        # Name a graded figure as the worst unless a count fails
        worst = max(figures, key=lambda figure: (figure.usage, figure.graded))
        print(f"matching: {name}: worst {worst.line()}", flush=True)
        bad = [figure.name for figure in figures if not figure.passed]
        if bad:
            failed.append(f"{name} ({', '.join(bad)})")

    return finish("matching", len(arguments.cells), broken, failed)


if __name__ == "__main__":
    sys.exit(main())
