"""Power-up noise sources and their density tables."""

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

COLUMNS = ("vdda_v", "trip_v", "kit_a2_hz", "shot_a2_hz", "density_a2_hz", "raised", "flicker_corner_hz")
KINDS = ("trrandom", "trnoise")
CONDITIONS = ("corner", "process", "vdd", "temp")
# settings of a power-up that each table carries: name, unit, whether "auto" is allowed
SETTINGS = (("noise_step_s", "s", False), ("tmax_s", "s", True), ("end_vdda_v", "V", False))

# bench form on which a table's NT and tmax were chosen: the digest of the netlist and the supply source
FORM = ("form_netlist_sha256", "form_supply")

# supply ramp of a power-up: linear from 0 V, 10 to 90 % in 10 us
RAMP = 12.5e-6


def ramp_source(vdd):
    """The value of the supply source of a power-up: a linear ramp from 0 V to `vdd`."""
    return f"pwl(0 0 {RAMP:g} {vdd:g})"


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    vdda: float
    trip: float
    density: float
    flicker_corner: float
    kit: float = None
    shot: float = None
    raised: bool = False


@dataclass
class Table:
    corner: str
    process: str
    vdd: float
    temp: float
    points: list
    notes: list = field(default_factory=list)
    # noise step NT, largest solver step (None where ngspice chooses) and end of a power-up
    step: float = None
    tmax: float = None
    end_vdda: float = None
    # the bench form that NT and tmax were chosen on: SHA-256 of the netlist's subcircuit, and the supply source
    form_netlist: str = None
    form_supply: str = None

    def at(self, vdda):
        """Return the point at exactly this supply."""
        for point in self.points:
            if abs(point.vdda - vdda) < 1e-9:
                return point
        raise TableError(f"the {self.corner} table has no point at VDDA = {vdda:g} V")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not finite")
    return value


def _setting(path, name, unit, auto, text):
    """Read one power-up setting of a table header."""
    if text is None:
        raise TableError(f"{path}: no {name} in the header lines")
    if auto and text == "auto":
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        allowed = f"a positive number of {'seconds' if unit == 's' else 'volts'}" + (" or auto" if auto else "")
        raise TableError(f"{path}: {name} is {text!r}, where {allowed} is needed")
    return value


def _row(fields, where):
    """Read one data line of a table."""
    if len(fields) != len(COLUMNS):
        raise TableError(f"{where}: {len(fields)} fields where {len(COLUMNS)} are needed: {' '.join(fields)!r}")
    if fields[5] not in ("0", "1"):
        raise TableError(f"{where}: raised is {fields[5]!r}, not 0 or 1")
    vdda, trip, kit, shot, density, corner = (_number(value, where) for value in fields[:5] + fields[6:])
    raised = fields[5] == "1"
    if density <= 0 or kit <= 0:
        raise TableError(f"{where}: the density must be positive, not {min(density, kit):g}")
    if shot < 0:
        raise TableError(f"{where}: the shot-noise floor must not be negative, not {shot:g}")
    if abs(density - (shot if raised else kit)) > 1e-5 * density:
        raise TableError(f"{where}: the density {density:g} is not the {'floor' if raised else 'kit'}'s value "
                         f"{shot if raised else kit:g}")
    if corner < 0:
        raise TableError(f"{where}: the flicker corner must not be negative, not {corner:g}")
    if not 0 <= trip <= vdda + 1e-9:
        raise TableError(f"{where}: the trip voltage {trip:g} V lies outside 0 to {vdda:g} V")
    return Point(vdda, trip, density, corner, kit, shot, raised)


def read_table(path):
    """Read a density table and refuse anything out of form."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    keys = {}
    notes = []
    header = None
    points = []
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            body = text[1:].strip()
            known = CONDITIONS + tuple(name for name, _, _ in SETTINGS) + FORM
            if "=" in body and body.split("=", 1)[0].strip() in known:
                key, value = (part.strip() for part in body.split("=", 1))
                if key in keys:
                    raise TableError(f"{where}: {key} is given twice")
                keys[key] = value
            else:
                notes.append(body)
            continue
        fields = text.split()
        if header is None:
            if tuple(fields) != COLUMNS:
                raise TableError(f"{where}: the header must be {' '.join(COLUMNS)}, not {text!r}")
            header = fields
            continue
        point = _row(fields, where)
        if points and point.vdda <= points[-1].vdda:
            raise TableError(f"{where}: VDDA {point.vdda:g} V does not rise")
        points.append(point)
    missing = [key for key in CONDITIONS if key not in keys]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)} in the header lines")
    settings = [_setting(path, name, unit, auto, keys.get(name)) for name, unit, auto in SETTINGS]
    if header is None or len(points) < 2:
        raise TableError(f"{path}: a table needs its column line and at least two points")
    end_vdda = settings[2]
    for point in points:
        if point.raised != floor_applies(point.vdda, point.kit, point.shot, end_vdda):
            raise TableError(f"{path}: the entry at VDDA = {point.vdda:g} V is {'' if point.raised else 'not '}raised, "
                             f"with the kit's {point.kit:g} and the floor {point.shot:g} A2/Hz and the end at "
                             f"{end_vdda:g} V")
    netlist, supply = (keys.get(name) for name in FORM)
    if netlist is None or len(netlist) != 64 or set(netlist) - set("0123456789abcdef"):
        raise TableError(f"{path}: form_netlist_sha256 is {netlist!r}, where the 64 hex digits of a SHA-256 are needed")
    if not supply:
        raise TableError(f"{path}: no form_supply in the header lines")
    return Table(keys["corner"], keys["process"], _number(keys["vdd"], f"{path}: vdd"),
                 _number(keys["temp"], f"{path}: temp"), points, notes, *settings, netlist, supply)


def write_table(table, path, generator):
    """Write a density table, naming its generator in the first line."""
    lines = [
        f"# White current noise density into a storage node of puf6t at its trip point, written by {generator}",
        f"# corner = {table.corner}",
        f"# process = {table.process}",
        f"# vdd = {table.vdd:g}",
        f"# temp = {table.temp:g}",
        f"# noise_step_s = {table.step:g}",
        f"# tmax_s = {'auto' if table.tmax is None else f'{table.tmax:g}'}",
        f"# end_vdda_v = {table.end_vdda:g}",
        f"# form_netlist_sha256 = {table.form_netlist}",
        f"# form_supply = {table.form_supply}",
    ]
    lines += [f"# {note}" for note in table.notes]
    lines.append(" ".join(COLUMNS))
    for point in table.points:
        lines.append(f"{point.vdda:.4f} {point.trip:.6f} {point.kit:.6e} {point.shot:.6e} {point.density:.6e} "
                     f"{int(point.raised)} {point.flicker_corner:.4e}")
    Path(path).write_text("\n".join(lines) + "\n")


def floor_applies(vdda, kit, shot, end_vdda):
    """Say whether the shot-noise floor replaces the kit's density at this supply.

    Above the end of a power-up the devices conduct beyond weak inversion,
    where 2 q I no longer bounds the channel noise, and the kit's value stays.
    """
    return shot > kit and vdda <= end_vdda + 1e-9


def raise_to_floor(point, shot, end_vdda):
    """Return a point whose density is the greater of the kit's and the shot-noise floor up to the end voltage."""
    raised = floor_applies(point.vdda, point.density, shot, end_vdda)
    return replace(point, kit=point.density, shot=shot, density=shot if raised else point.density, raised=raised)


def flat_table(density, name="flat", temp=27.0):
    """Return a table of one density at every supply."""
    points = [Point(vdda, 0.0, density, 0.0) for vdda in (0.0, 1.0)]
    return Table(name, "none", 1.0, temp, points)


def amplitude(density, step):
    """Return the rms current of a held sample sequence with one-sided density `density`."""
    if density < 0 or step <= 0:
        raise ValueError(f"density {density:g} must not be negative and step {step:g} must be positive")
    return math.sqrt(density / (2 * step))


def source_lines(nodes, supply, table, step, kind="trrandom", delay=0.0, name="noise"):
    """Write the scaled noise sources for a list of nodes.

    Each node gets a unit random voltage with time step `step` and a current
    source of gain sqrt(S(VDDA) / (2 step)), piecewise linear in the present
    supply. The gain is zero before `delay` and before half a step.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown noise source {kind!r}; known: {', '.join(KINDS)}")
    if step <= 0 or delay < 0:
        raise ValueError(f"step {step:g} s must be positive and delay {delay:g} s must not be negative")
    if not nodes:
        raise ValueError("no node to put a noise source on")

    # hold the gain flat beyond the table's ends
    pairs = [(table.points[0].vdda - 10.0, amplitude(table.points[0].density, step))]
    pairs += [(point.vdda, amplitude(point.density, step)) for point in table.points]
    pairs.append((table.points[-1].vdda + 10.0, amplitude(table.points[-1].density, step)))
    # A second tran starts trrandom on the last value of the one before, and
    # ngspice takes u(0) as 0.5, so the gate opens no earlier than half a step
    # to keep that value out of the operating point.
    start = max(delay, step / 2)
    gain = f"{name}_gain"
    lines = [f"* {kind} noise on {len(nodes)} nodes, step {step:g} s, from {start:g} s, {table.corner} table"]
    lines.append(f"B{gain} {gain} 0 V = u(time - {start:g}) * pwl(v({supply}),")
    for index in range(0, len(pairs), 4):
        chunk = ", ".join(f"{vdda:.4f}, {value:.6e}" for vdda, value in pairs[index:index + 4])
        last = index + 4 >= len(pairs)
        lines.append(f"+ {chunk}{')' if last else ','}")

    for index, node in enumerate(nodes):
        unit = f"{name}_{index}"
        if kind == "trrandom":
            lines.append(f"V{unit} {unit} 0 dc 0 trrandom(2 {step:g} {delay:g} 1 0)")
        else:
            lines.append(f"V{unit} {unit} 0 dc 0 trnoise(1 {step:g} 0 0)")
        lines.append(f"B{unit} 0 {node} I = v({unit}) * v({gain})")
    return lines
