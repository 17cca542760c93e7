"""Power-up runs of one puf6t cell."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel import spice  # noqa: E402
from kutsel.fingerprint import noise  # noqa: E402
from kutsel.cells import puf6t  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted" / "puf6t.spice"
TABLES = ROOT / "studies" / "noise"
STUDY_CELL = "puf6t_offset"
RAMP = noise.RAMP
NOISE_FROM_VDDA = 0.0
# a resolved cell has its nodes this share of VDDA apart
RESOLVED = 0.8
# Below this VDDA the nodes float within sqrt(kT/C) of each other, which can
# exceed 80 % of VDDA, so the decision is looked for only above it.
DECIDE_FROM_VDDA = 0.05
# the noise step of the cell study, the reference that coarser steps are judged against
STEP = 4e-9
PAIRS = {"pmos": "PU1", "nmos": "PD1"}

OUTCOME = re.compile(r"^outcome (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)
CURRENT = "@m.xdut.xpu1.msky130_fd_pr__pfet_01v8[id]"
# read the PU1 current here, before the noise of a normal run starts
CURRENT_VDDA = 0.05


class StudyError(RuntimeError):
    pass


@dataclass
class Extracted:
    capacitors: list = field(default_factory=list)
    geometry: dict = field(default_factory=dict)


def read_extracted(path=EXTRACTED):
    """Read the wiring capacitors and the diffusion geometry of the extracted bitcell."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; run signoff extract signoff/puf.toml puf6t")
    found = Extracted()
    inside = False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == puf6t.NAME
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        where = f"{path}:{number}"
        if keyword.startswith("c"):
            if len(fields) != 4:
                raise StudyError(f"{where}: a capacitor needs two nets and a value: {line!r}")
            try:
                value = float(fields[3])
            except ValueError:
                raise StudyError(f"{where}: capacitor value {fields[3]!r} is not a number") from None
            found.capacitors.append((fields[1], fields[2], value))
        elif keyword.startswith("x"):
            if len(fields) < 6:
                raise StudyError(f"{where}: a device needs four nets and a model: {line!r}")
            drain, gate, source, _ = fields[1:5]
            values = {}
            for item in fields[6:]:
                if "=" not in item:
                    raise StudyError(f"{where}: {item!r} is not a parameter")
                key, value = item.split("=", 1)
                values[key.lower()] = value
            key = (fields[5], gate, frozenset((drain, source)))
            if key in found.geometry:
                raise StudyError(f"{where}: two devices at {key}")
            found.geometry[key] = (drain, values)
        else:
            raise StudyError(f"{where}: unexpected line {line!r}")
    if not found.capacitors or len(found.geometry) != 6:
        raise StudyError(f"{path}: expected capacitors and six devices, found {len(found.capacitors)} "
                         f"and {len(found.geometry)}")
    return found


def study_cell(pair, extracted):
    """Write puf6t with the gate of one device of a pair on the port GATE."""
    if pair not in PAIRS:
        raise StudyError(f"unknown pair {pair!r}; known: {', '.join(PAIRS)}")
    cell = puf6t.circuit()
    lines = [f"* {STUDY_CELL}: puf6t from its circuit model with the gate of {PAIRS[pair]} on GATE,",
             "* and the diffusion geometry and wiring capacitors of the extracted cell",
             f".subckt {STUDY_CELL} {' '.join(cell.ports)} GATE"]
    for device in cell.devices:
        key = (device.model, device.gate, frozenset((device.drain, device.source)))
        if key not in extracted.geometry:
            raise StudyError(f"no extracted device matches {device.name}")
        drain, values = extracted.geometry[key]
        swapped = drain != device.drain
        geometry = {
            "ad": values.get("as" if swapped else "ad"),
            "as": values.get("ad" if swapped else "as"),
            "pd": values.get("ps" if swapped else "pd"),
            "ps": values.get("pd" if swapped else "ps"),
        }
        if any(value is None for value in geometry.values()):
            raise StudyError(f"the extracted device of {device.name} lacks ad, as, pd or ps")
        gate = "GATE" if device.name == PAIRS[pair] else device.gate
        sizes = " ".join(f"{key}={value}" for key, value in geometry.items())
        lines.append(f"X{device.name} {device.drain} {gate} {device.source} {device.body} {device.model} "
                     f"w={device.w:g} l={device.l:g} {sizes}")
    for index, (first, second, value) in enumerate(extracted.capacitors):
        lines.append(f"C{index} {first} {second} {value:g}")
    lines += [f".ends {STUDY_CELL}", ""]
    return "\n".join(lines)


def gate_voltage(pair, offset):
    """Return the gate source that raises the threshold of PU1 or PD1 by `offset`.

    A higher PMOS gate and a lower NMOS gate both weaken the device, as a
    larger threshold magnitude would.
    """
    return offset if pair == "pmos" else -offset


@dataclass
class PowerUps:
    corner: spice.Corner
    pair: str = "pmos"
    offset: float = 0.0
    count: int = 200
    step: float = 1e-9
    kind: str = "trrandom"
    seed: int = 1
    noise_from: float = NOISE_FROM_VDDA
    end_vdda: float = None
    ramp: float = RAMP
    probe_vdda: float = None
    table: noise.Table = None
    constant: float = None
    stop: float = None
    mismatch: bool = False
    options: str = ""

    def time_at(self, vdda):
        return self.ramp * vdda / self.corner.vdd

    def deck(self, cell_path):
        """Write a deck of `count` power-ups, each a further tran."""
        corner = self.corner
        end_vdda = self.end_vdda if self.end_vdda is not None else self.table.end_vdda if self.table else None
        if self.stop is None and end_vdda is None:
            raise StudyError("a power-up needs an end voltage, from its table or given")
        stop = self.stop if self.stop is not None else self.time_at(end_vdda)
        start = self.time_at(self.noise_from)
        lines = spice.header(f"puf6t power-ups, {corner.name}, {self.pair} offset {self.offset * 1e3:g} mV",
                             corner, [cell_path], mismatch=self.mismatch, seed=self.seed)
        if self.options:
            lines.append(f".option {self.options}")
        lines += [
            f"Xdut 0 0 0 vdda 0 q qb gate {STUDY_CELL}",
            f"Voff gate qb dc {gate_voltage(self.pair, self.offset):.6g}",
            f"Vdd vdda 0 pwl(0 0 {self.ramp:g} {corner.vdd:g})",
        ]
        if self.constant is not None:
            # a source of constant amplitude, for comparison only
            flat = noise.flat_table(self.constant, corner.name, corner.temp)
            lines += noise.source_lines(["q", "qb"], "vdda", flat, self.step, self.kind, start)
        elif self.table is not None:
            lines += noise.source_lines(["q", "qb"], "vdda", self.table, self.step, self.kind, start)
        probe = self.time_at(self.probe_vdda) if self.probe_vdda is not None else stop
        if probe > stop:
            raise StudyError(f"the probe at {probe:g} s lies past the end of the run at {stop:g} s")
        lines += [
            ".control",
            f"save v(q) v(qb) v(vdda) {CURRENT}",
            f"repeat {self.count}",
            f"tran {self.step:g} {stop:g}",
            "let split = v(q) - v(qb)",
            f"meas tran dprobe find split at={min(probe, stop * (1 - 1e-6)):.6e}",
            "let last = length(time) - 1",
            "let fq = v(q)[last]",
            "let fqb = v(qb)[last]",
            "let fvdda = v(vdda)[last]",
            "let points = length(time)",
            f"meas tran current find {CURRENT} at={self.time_at(CURRENT_VDDA):.6e}",
            "* VDDA where the nodes first lie the resolved share of VDDA apart, 1e3 where they never do",
            f"let apart = (abs(split) ge {RESOLVED:g} * v(vdda)) and (v(vdda) gt {DECIDE_FROM_VDDA:g})",
            "let decided = vecmin(v(vdda) + 1e3 * (1 - apart))",
            "echo outcome $&fq $&fqb $&fvdda $&dprobe $&points $&current $&decided",
            "destroy all",
            "end",
            ".endc",
            ".end",
        ]
        return "\n".join(lines)


@dataclass
class Outcome:
    q: float
    qb: float
    vdda: float
    probe: float
    points: float
    current: float
    decided: float

    @property
    def resolved(self):
        return abs(self.q - self.qb) >= RESOLVED * self.vdda

    @property
    def bit(self):
        return 1 if self.q > self.qb else 0


def outcomes(log, count):
    """Read the outcome lines of a power-up log; a short or unresolved run raises."""
    found = []
    for match in OUTCOME.finditer(log):
        try:
            found.append(Outcome(*(float(value) for value in match.groups())))
        except ValueError:
            raise StudyError(f"garbled outcome line {match.group(0)!r}") from None
    if len(found) != count:
        raise StudyError(f"{len(found)} outcomes for {count} power-ups")
    open_cells = [index for index, item in enumerate(found) if not item.resolved]
    if open_cells:
        item = found[open_cells[0]]
        raise StudyError(f"{len(open_cells)} power-ups left the cell unresolved, the first with Q = {item.q:.3f} V "
                         f"and QB = {item.qb:.3f} V at VDDA = {item.vdda:.3f} V")
    return found


def write_cell(pair, folder, extracted_path=EXTRACTED):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{STUDY_CELL}_{pair}.spice"
    path.write_text(study_cell(pair, read_extracted(extracted_path)))
    return path


def power_up(runs, folder, extracted_path=EXTRACTED, usage=None):
    """Run the power-ups and return their outcomes."""
    folder = Path(folder)
    cell = write_cell(runs.pair, folder, extracted_path)
    log = spice.run(runs.deck(cell), folder, usage=usage)
    return outcomes(log, runs.count)


def table(corner_name):
    return noise.read_table(TABLES / f"{corner_name}.tsv")
