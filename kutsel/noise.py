"""Power-up noise sources and their density tables."""

import math
from dataclasses import dataclass, field
from pathlib import Path

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

COLUMNS = ("vdda_v", "trip_v", "density_a2_hz", "flicker_corner_hz")
KINDS = ("trrandom", "trnoise")

# supply ramp of a power-up: linear from 0 V, 10 to 90 % in 10 us
RAMP = 12.5e-6
# noise time step NT, chosen at ff and -40 C by the cell study
STEP = 4e-9


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    vdda: float
    trip: float
    density: float
    flicker_corner: float


@dataclass
class Table:
    corner: str
    process: str
    vdd: float
    temp: float
    points: list
    notes: list = field(default_factory=list)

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
            if "=" in body and body.split("=", 1)[0].strip() in ("corner", "process", "vdd", "temp"):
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
        if len(fields) != len(COLUMNS):
            raise TableError(f"{where}: {len(fields)} fields where {len(COLUMNS)} are needed: {text!r}")
        vdda, trip, density, corner = (_number(value, where) for value in fields)
        if density <= 0:
            raise TableError(f"{where}: the density must be positive, not {density:g}")
        if corner < 0:
            raise TableError(f"{where}: the flicker corner must not be negative, not {corner:g}")
        if not 0 <= trip <= vdda + 1e-9:
            raise TableError(f"{where}: the trip voltage {trip:g} V lies outside 0 to {vdda:g} V")
        if points and vdda <= points[-1].vdda:
            raise TableError(f"{where}: VDDA {vdda:g} V does not rise")
        points.append(Point(vdda, trip, density, corner))
    missing = [key for key in ("corner", "process", "vdd", "temp") if key not in keys]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)} in the header lines")
    if header is None or len(points) < 2:
        raise TableError(f"{path}: a table needs its column line and at least two points")
    return Table(keys["corner"], keys["process"], _number(keys["vdd"], f"{path}: vdd"),
                 _number(keys["temp"], f"{path}: temp"), points, notes)


def write_table(table, path, generator):
    """Write a density table, naming its generator in the first line."""
    lines = [
        f"# White current noise density into a storage node of puf6t at its trip point, written by {generator}",
        f"# corner = {table.corner}",
        f"# process = {table.process}",
        f"# vdd = {table.vdd:g}",
        f"# temp = {table.temp:g}",
    ]
    lines += [f"# {note}" for note in table.notes]
    lines.append(" ".join(COLUMNS))
    for point in table.points:
        lines.append(f"{point.vdda:.4f} {point.trip:.6f} {point.density:.6e} {point.flicker_corner:.4e}")
    Path(path).write_text("\n".join(lines) + "\n")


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
