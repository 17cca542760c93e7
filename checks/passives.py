#!/usr/bin/env python3
# Values of the capacitor, resistor and pnp arrays

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from checks.verdict import finish  # noqa: E402
from kutsel import spice  # noqa: E402

LIMIT_PCT = 2.0
# The pnp's hand value leaves out its emitter resistance and high injection, about 2.5 % of it at 1 uA
BIPOLAR_LIMIT_PCT = 5.0
# signoff's LVS holds a MiM unit by its area alone, so each unit's w and l are held here, to half a grid step
SIZE_LIMIT_UM = 0.0025
CORNER = "tt"
PROBE_CURRENT = 100e-9
PROBE_FREQUENCY = 1e6
EMITTER_CURRENT = 1e-6
# Magic ties its substrate node to ground through Rsubstrate (1 milliohm). A
# resistor of up to 1 ohm to an AC-ground net puts its other net at AC ground too.
TIE_OHM = 1.0

# Resistor model, subckt sky130_fd_pr__res_xhigh_po, with the nominal values
# of parameters_res_nom and parameters_fet_tt (section tt of the combined library).
# Temperature is left out. ngspice gives the voltage-dependent body no
# temperature coefficient, and the heads of a segment move by 3 ppm of it
# from 25 to 27 degC.
SHEET_OHM = 2000.0  # sw_sky130_fd_pr__res_xhigh_po_rs
HEAD_FACTOR = 1.0  # sw_poly_head_res
POLY_CD_UM = 0.0  # sw_polycd
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
HEAD_OHM_UM = 188.2
HEAD_OFFSET_UM = 1.41
# current crowding narrows a resistor below 0.69 um
CROWDING = 0.0672
CROWDING_WIDTH_UM = 0.69

# Capacitor model, subckt sky130_fd_pr__cap_mim_m3_1, with the nominal values of parameters_cap_nom
MIM_AREA_F_UM2 = 2.0e-15  # sw_cap_mim_ca
MIM_GROWTH_UM = 0.15  # sw_cap_mim_dw

# the kit's fixed-width wrappers of sky130_fd_pr__res_xhigh_po
RESISTOR_WIDTHS = {
    "sky130_fd_pr__res_xhigh_po_0p35": 0.35,
    "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
    "sky130_fd_pr__res_xhigh_po_1p41": 1.41,
    "sky130_fd_pr__res_xhigh_po_2p85": 2.85,
    "sky130_fd_pr__res_xhigh_po_5p73": 5.73,
}
CAPACITOR_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)

# Bipolar model, subckt sky130_fd_pr__pnp_05v5_W0p68L0p68 and W3p40L3p40: emitter side in um and nf
BIPOLARS = {"sky130_fd_pr__pnp_05v5_w0p68l0p68": (0.68, 1.028), "sky130_fd_pr__pnp_05v5_w3p40l3p40": (3.40, 1.028)}
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

DEVICE_FORMS = {"resistor": (3, ("l",)), "capacitor": (2, ("w", "l")), "bipolar": (3, ())}

# The port that the testbench drives for each kind. Every other port is held at 0 V; a pnp array's two
# emitters are both driven.
DRIVEN = {"resistor": "R1", "capacitor": "TOP", "bipolar": "EA"}
DISPLAY = {"resistor": ("kohm", 1e-3), "capacitor": ("fF", 1e15), "bipolar": ("mV", 1e3)}
LIMITS = {"resistor": LIMIT_PCT, "capacitor": LIMIT_PCT, "bipolar": BIPOLAR_LIMIT_PCT}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Fixture:
    kind: str
    model: str
    width: float
    length: float
    count: int
    connection: str
    ports: tuple
    ratio: tuple = ()


# Widths and lengths in um: w and l of a capacitor unit, width and length of a resistor segment
FIXTURES = {
    "mim_8": Fixture("capacitor", "sky130_fd_pr__cap_mim_m3_1", 10.0, 10.0, 8, "parallel", ("TOP", "BOT")),
    "mim_5p": Fixture("capacitor", "sky130_fd_pr__cap_mim_m3_1", 12.35, 12.35, 16, "parallel", ("TOP", "BOT")),
    "res_6": Fixture("resistor", "sky130_fd_pr__res_xhigh_po_0p35", 0.35, 10.0, 6, "series", ("R0", "R1", "B")),
    "res_2meg": Fixture("resistor", "sky130_fd_pr__res_xhigh_po_0p35", 0.35, 16.975, 16, "series",
                        ("R0", "R1", "B")),
    "pnp_1x8": Fixture("bipolar", "sky130_fd_pr__pnp_05v5_w0p68l0p68", 0.68, 0.68, 9, "ratio",
                       ("EA", "EB", "B", "C"), (1, 8)),
}


# Model values
def effective_width(width):
    return width - WIDTH_LOSS_UM + 2 * POLY_CD_UM - CROWDING * max(CROWDING_WIDTH_UM - width, 0.0)


def segment_parts(width, length):
    """Return the head and body resistance of one xhigh_po segment in ohm."""
    narrowed = effective_width(width)
    head = HEAD_FACTOR * HEAD_OHM_UM / (narrowed + HEAD_OFFSET_UM)
    body = SHEET_OHM * (length - LENGTH_LOSS_UM) / narrowed
    return head, body


def segment_resistance(width, length):
    head, body = segment_parts(width, length)
    return 2 * head + body


def unit_parts(width, length):
    """Return the area, perimeter and corner terms of one MiM unit in F."""
    area = MIM_AREA_F_UM2 * width * length
    perimeter = MIM_AREA_F_UM2 * MIM_GROWTH_UM * (width + length)
    corner = MIM_AREA_F_UM2 * MIM_GROWTH_UM ** 2
    return area, perimeter, corner


def unit_capacitance(width, length):
    return sum(unit_parts(width, length))


def emitter_difference(model, ratio):
    """Return VEB of one EA unit less that of one EB unit, in V, with equal emitter currents in both groups."""
    temperature = spice.corners()[CORNER].temp + KELVIN
    _, ideality = BIPOLARS[model]
    return ideality * BOLTZMANN * temperature / CHARGE * math.log(ratio[1] / ratio[0])


def design_value(fixture):
    if fixture.kind == "bipolar":
        return emitter_difference(fixture.model, fixture.ratio)
    if fixture.kind == "capacitor":
        return fixture.count * unit_capacitance(fixture.width, fixture.length)
    single = segment_resistance(fixture.width, fixture.length)
    if fixture.connection == "series":
        return fixture.count * single
    if fixture.connection == "parallel":
        return single / fixture.count
    raise ValueError(f"unknown connection {fixture.connection!r}")


def model_line(fixture):
    if fixture.kind == "bipolar":
        _, ideality = BIPOLARS[fixture.model]
        return (f"units {fixture.ratio[0]}:{fixture.ratio[1]}, nf {ideality:g}, {EMITTER_CURRENT * 1e6:g} uA "
                f"in each emitter: nf kT/q ln({fixture.ratio[1]}/{fixture.ratio[0]}) = "
                f"{design_value(fixture) * 1e3:.3f} mV")
    if fixture.kind == "capacitor":
        area, perimeter, corner = (value * 1e15 for value in unit_parts(fixture.width, fixture.length))
        return (f"unit {fixture.width:g} x {fixture.length:g} um: {area:.3f} fF area + {perimeter:.3f} fF perimeter"
                f" + {corner:.3f} fF corner = {area + perimeter + corner:.3f} fF, {fixture.count} in "
                f"{fixture.connection}")
    head, body = segment_parts(fixture.width, fixture.length)
    return (f"segment {fixture.width:g} x {fixture.length:g} um: 2 x {head:.3f} ohm head + {body:.1f} ohm body"
            f" = {2 * head + body:.1f} ohm, {fixture.count} in {fixture.connection}")


# Netlist
@dataclass
class Device:
    name: str
    kind: str
    model: str
    nets: tuple
    values: dict


@dataclass
class Element:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Netlist:
    ports: tuple
    devices: list
    capacitors: list
    resistors: list


def parse_value(text):
    """Read a SPICE number with an optional scale letter, or return None."""
    match = VALUE.fullmatch(text)
    if match is None:
        return None
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def device_kind(model):
    if model in BIPOLARS:
        return "bipolar"
    if model in RESISTOR_WIDTHS:
        return "resistor"
    if model in CAPACITOR_MODELS:
        return "capacitor"
    return None


def read_device(path, number, fields):
    name = fields[0]
    positional = [field for field in fields[1:] if "=" not in field]
    if not positional or any("=" in field for field in fields[1:len(positional) + 1]):
        raise InputError(f"{path}:{number}: device {name} needs its nets and a model before its parameters")
    model = positional[-1].lower()
    kind = device_kind(model)
    if kind is None:
        raise InputError(f"{path}:{number}: device {name}: unknown model {positional[-1]}")
    count, keys = DEVICE_FORMS[kind]
    if len(positional) != count + 1:
        raise InputError(f"{path}:{number}: device {name} is a {kind}, which needs {count} nets, "
                         f"found {len(positional) - 1}")

    try:
        texts = spice.parameters(f"{path}:{number}: device {name}", fields[len(positional) + 1:], keys)
    except spice.NetlistError as error:
        raise InputError(str(error)) from None
    values = {}
    for key, text in texts.items():
        value = parse_value(text)
        if value is None:
            raise InputError(f"{path}:{number}: device {name}: cannot read {text!r}")
        if value <= 0:
            raise InputError(f"{path}:{number}: device {name} has a negative or zero {key}")
        values[key] = value
    return Device(name, kind, model, tuple(net.upper() for net in positional[:-1]), values)


def read_element(path, number, fields):
    if len(fields) != 4:
        raise InputError(f"{path}:{number}: {fields[0]} has {len(fields)} fields, needs 4")
    value = parse_value(fields[3])
    if value is None:
        raise InputError(f"{path}:{number}: {fields[0]}: cannot read {fields[3]!r}")
    if value < 0 or (value == 0 and fields[0][0] in "rR"):
        raise InputError(f"{path}:{number}: {fields[0]} has the value {fields[3]}")
    return Element(fields[0], fields[1].upper(), fields[2].upper(), value)


def read_netlist(path, cell_name):
    try:
        ports, elements = spice.subcircuit(path, cell_name)
    except spice.NetlistError as error:
        raise InputError(str(error)) from None

    netlist = Netlist(ports, [], [], [])
    for number, fields in elements:
        kind = fields[0][0].lower()
        if kind == "x":
            netlist.devices.append(read_device(path, number, fields))
        elif kind == "c":
            netlist.capacitors.append(read_element(path, number, fields))
        else:
            netlist.resistors.append(read_element(path, number, fields))

    seen = set()
    for item in netlist.devices + netlist.capacitors + netlist.resistors:
        if item.name.lower() in seen:
            raise InputError(f"{path}: {item.name} appears twice")
        seen.add(item.name.lower())
    return netlist


# Hand values
def network_resistance(branches, driven, grounded):
    """Solve the branches (net, net, ohm) by nodal analysis for the resistance from driven to the grounded nets."""
    if driven in grounded:
        return 0.0
    neighbours = {}
    for first, second, _ in branches:
        if first != second:
            neighbours.setdefault(first, set()).add(second)
            neighbours.setdefault(second, set()).add(first)

    # Collect the nets that reach the driven net without passing a grounded one
    nets = {driven}
    queue = [driven]
    reaches_ground = False
    while queue:
        for other in neighbours.get(queue.pop(), ()):
            if other in grounded:
                reaches_ground = True
            elif other not in nets:
                nets.add(other)
                queue.append(other)
    if not reaches_ground:
        return math.inf

    # Stamp the conductances and inject 1 A at the driven net
    index = {net: position for position, net in enumerate(sorted(nets))}
    matrix = np.zeros((len(index), len(index)))
    for first, second, resistance in branches:
        if first == second:
            continue
        conductance = 1.0 / resistance
        for near, far in ((first, second), (second, first)):
            if near in index:
                matrix[index[near], index[near]] += conductance
                if far in index:
                    matrix[index[near], index[far]] -= conductance
    current = np.zeros(len(index))
    current[index[driven]] = 1.0
    return float(np.linalg.solve(matrix, current)[index[driven]])


def ground_nets(netlist, grounded):
    nets = {"0", *grounded}
    changed = True
    while changed:
        changed = False
        for element in netlist.resistors:
            if element.value <= TIE_OHM and (element.first in nets) != (element.second in nets):
                nets |= {element.first, element.second}
                changed = True
    return nets


def active_sizes(fixture, netlist):
    """Return the sizes of the devices that carry the value, as (name, w, l) in um.

    A capacitor unit counts where one plate is on TOP, a resistor segment where its ends differ, so shorted
    dummies stay out. A resistor's w is its model's."""
    found = []
    for device in netlist.devices:
        first, second = device.nets[0], device.nets[1]
        if fixture.kind == "capacitor" and DRIVEN["capacitor"] not in (first, second):
            continue
        if fixture.kind == "resistor" and first == second:
            continue
        if fixture.kind == "bipolar":
            if device.nets[2] == device.nets[1]:
                continue
            side, _ = BIPOLARS[device.model]
            found.append((device.name, side, side))
            continue
        width = device.values.get("w", RESISTOR_WIDTHS.get(device.model))
        found.append((device.name, width, device.values["l"]))
    return found


def size_faults(fixture, sizes):
    """Return what differs from the table: the count of active devices, or the size of one."""
    faults = []
    if len(sizes) != fixture.count:
        faults.append(f"{len(sizes)} active devices, table {fixture.count}")
    for name, width, length in sizes:
        if abs(width - fixture.width) > SIZE_LIMIT_UM or abs(length - fixture.length) > SIZE_LIMIT_UM:
            faults.append(f"{name} is {width:g} x {length:g} um, table {fixture.width:g} x {fixture.length:g} um")
    return faults


def hand_values(path, fixture, netlist):
    """Return the cell's value from its devices alone and with the parasitic elements."""
    for device in netlist.devices:
        if device.kind != fixture.kind:
            raise InputError(f"{path}: device {device.name} is a {device.kind} ({device.model}) in a "
                             f"{fixture.kind} array")
    driven = DRIVEN[fixture.kind]
    grounded = {port for port in fixture.ports if port != driven}

    if fixture.kind == "bipolar":
        groups = {"EA": 0, "EB": 0}
        for device in netlist.devices:
            collector, base, emitter = device.nets
            if emitter == base:
                continue
            if collector != "C" or base != "B" or emitter not in groups:
                raise InputError(f"{path}: device {device.name} joins {' '.join(device.nets)}, not C, B and an "
                                 "emitter EA or EB")
            if device.model != fixture.model:
                raise InputError(f"{path}: device {device.name} is {device.model}, table {fixture.model}")
            groups[emitter] += 1
        if not all(groups.values()):
            raise InputError(f"{path}: an emitter has no unit ({groups['EA']} on EA, {groups['EB']} on EB)")
        difference = emitter_difference(fixture.model, (groups["EA"], groups["EB"]))
        return difference, difference

    if fixture.kind == "capacitor":
        ground = ground_nets(netlist, grounded)

        def loads(first, second):
            return (first == driven and second in ground) or (second == driven and first in ground)

        devices = sum(unit_capacitance(device.values["w"], device.values["l"]) for device in netlist.devices
                      if loads(*device.nets))
        parasitics = sum(element.value for element in netlist.capacitors if loads(element.first, element.second))
        return devices, devices + parasitics

    branches = []
    for device in netlist.devices:
        resistance = segment_resistance(RESISTOR_WIDTHS[device.model], device.values["l"])
        if resistance <= 0:
            raise InputError(f"{path}: device {device.name} is too short for the model (l={device.values['l']:g})")
        branches.append((device.nets[0], device.nets[1], resistance))
    grounded.add("0")
    devices = network_resistance(branches, driven, grounded)
    every = branches + [(element.first, element.second, element.value) for element in netlist.resistors]
    return devices, network_resistance(every, driven, grounded)


# Second method
@dataclass
class Cell:
    name: str
    fixture: Fixture
    path: Path
    ports: tuple
    design: float
    devices: float
    hand: float
    faults: list

    @property
    def parasitics(self):
        if math.isfinite(self.devices) and math.isfinite(self.hand):
            return self.hand - self.devices
        return math.nan

    @property
    def figure(self):
        return f"{self.fixture.kind[0]}_{self.name}"


def read_cell(name, netlist_dir):
    if name not in FIXTURES:
        raise InputError(f"unknown cell {name}; the check knows {', '.join(FIXTURES)}")
    fixture = FIXTURES[name]
    path = netlist_dir / f"{name}.spice"
    print(f"passives: {name}: reading {path}", flush=True)
    netlist = read_netlist(path, name)
    devices, hand = hand_values(path, fixture, netlist)
    faults = size_faults(fixture, active_sizes(fixture, netlist))
    return Cell(name, fixture, path, netlist.ports, design_value(fixture), devices, hand, faults)


def deck(cells):
    """Build one testbench for every cell, each instance wired by the table's port order."""
    corner = spice.corners()[CORNER]
    lines = spice.header(f"passives: values of {' '.join(cells)}", corner, [cell.path for cell in cells.values()])
    operating, small_signal = [], []
    for name, cell in cells.items():
        if cell.fixture.kind == "bipolar":
            emitters = {port: f"{name}_{port.lower()}" for port in ("EA", "EB")}
            nets = [emitters.get(port, "0") for port in cell.fixture.ports]
            lines.append(f"X{name} {' '.join(nets)} {name}")
            for port, net in emitters.items():
                lines.append(f"I{name}_{port.lower()} 0 {net} dc {EMITTER_CURRENT:g}")
            operating += [f"let {cell.figure} = v({emitters['EA']})-v({emitters['EB']})", f"print {cell.figure}"]
            continue
        driven = f"{name}_{DRIVEN[cell.fixture.kind].lower()}"
        nets = [driven if port == DRIVEN[cell.fixture.kind] else "0" for port in cell.fixture.ports]
        lines.append(f"X{name} {' '.join(nets)} {name}")
        if cell.fixture.kind == "resistor":
            lines.append(f"I{name} 0 {driven} dc {PROBE_CURRENT:g}")
            operating += [f"let {cell.figure} = v({driven})/{PROBE_CURRENT:g}", f"print {cell.figure}"]
        else:
            lines.append(f"V{name} {driven} 0 dc 0 ac 1")
            small_signal += [f"let {cell.figure} = -imag(i(v{name}))/(2*pi*{PROBE_FREQUENCY:g})",
                             f"print {cell.figure}"]
    lines.append(".control")
    if operating:
        lines += ["op", *operating]
    if small_signal:
        lines += [f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}", *small_signal]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def simulate(cells, folder):
    """Run the testbench once and return the figures of its log by name."""
    print(f"passives: running ngspice on {len(cells)} cell{'s' if len(cells) != 1 else ''} in {folder}", flush=True)
    log = spice.run(deck(cells), folder, timeout=600)
    return spice.figures(log)


# Verdict
def deviation(value, reference):
    if reference > 0 and math.isfinite(reference) and math.isfinite(value):
        # Round away the sign of a rounding error, so a zero prints as +0.000
        return round((value / reference - 1) * 100, 9) + 0.0
    return math.inf


def judge(cell, simulated):
    """Return the cell's line and whether it passed."""
    unit, scale = DISPLAY[cell.fixture.kind]
    limit = LIMITS[cell.fixture.kind]
    against_design = deviation(cell.devices, cell.design)
    against_hand = deviation(simulated, cell.hand)
    passed = abs(against_design) <= LIMIT_PCT and abs(against_hand) <= limit
    ports = ""
    if cell.ports != cell.fixture.ports:
        passed = False
        ports = f"  ports {' '.join(cell.ports) or 'none'}, table {' '.join(cell.fixture.ports)}"
    sizes = f"  {cell.fixture.count} units of {cell.fixture.width:g} x {cell.fixture.length:g} um"
    if cell.fixture.ratio:
        sizes = f"  units {cell.fixture.ratio[0]}:{cell.fixture.ratio[1]} of {cell.fixture.width:g} um"
    if cell.faults:
        passed = False
        shown = "; ".join(cell.faults[:3]) + (f" and {len(cell.faults) - 3} more" if len(cell.faults) > 3 else "")
        sizes = f"  sizes: {shown}"
    line = (f"design {cell.design * scale:.3f} {unit}  hand {cell.hand * scale:.3f} {unit} "
            f"(devices {cell.devices * scale:.3f}, parasitics {cell.parasitics * scale:.3f})  "
            f"simulated {simulated * scale:.3f} {unit}  devices/design {against_design:+.3f} %  "
            f"simulated/hand {against_hand:+.3f} % (limit {limit:g} %){ports}{sizes}: "
            f"{'PASS' if passed else 'FAIL'}")
    return line, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the values of the passive arrays with hand calculations "
                                                 "and with ngspice.")
    parser.add_argument("cells", nargs="+", help=f"cells to check, among {', '.join(FIXTURES)}")
    parser.add_argument("--netlist-dir", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the extracted CELL.spice (default build/extracted)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "checks" / "passives",
                        help="run folder of ngspice (default build/checks/passives)")
    arguments = parser.parse_args(argv)
    if len(set(arguments.cells)) != len(arguments.cells):
        parser.error("a cell is named twice")

    # Read the netlists and work out the hand values
    broken = []
    cells = {}
    for name in arguments.cells:
        try:
            cells[name] = read_cell(name, arguments.netlist_dir)
        except (InputError, OSError, UnicodeDecodeError) as error:
            print(f"passives: ERROR: {name}: {error}", file=sys.stderr, flush=True)
            broken.append(name)

    # Simulate every readable cell in one run
    figures = {}
    if cells:
        try:
            figures = simulate(cells, arguments.out)
        except spice.SpiceError as error:
            for name in cells:
                print(f"passives: ERROR: {name}: no simulated value, {error}", file=sys.stderr, flush=True)
            broken += list(cells)
            cells = {}

    # Compare the three values of each cell
    failed = []
    for name, cell in cells.items():
        found = figures.get(cell.figure, [])
        if len(found) != 1:
            print(f"passives: ERROR: {name}: {len(found)} values of {cell.figure} in the ngspice log "
                  f"{arguments.out / 'run.log'}, needs 1", file=sys.stderr, flush=True)
            broken.append(name)
            continue
        print(f"passives: {name}: {cell.fixture.kind}, {cell.fixture.model}, {model_line(cell.fixture)}", flush=True)
        line, passed = judge(cell, found[0])
        print(f"passives: {name}: {line}", flush=True)
        if not passed:
            failed.append(name)

    return finish("passives", len(cells), broken, failed)


if __name__ == "__main__":
    sys.exit(main())
