"""ngspice runs for studies and tests."""

import os
import re
import shutil
import signal
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "puf.limits.toml"

# the same start-up lines that signoff gives its runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# "name = number", as echo prints it and as meas prints it before its from= or at=
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\w+=.*)?\s*$",
                    re.M)

# ngspice reports these and still exits 0
FAULTS = re.compile(r"^\s*(error\b|.*\berror:|.*\bfailed!|.*no such vector|.*singular matrix|.*timestep too small)",
                    re.I | re.M)


class NetlistError(ValueError):
    pass


def subcircuit(path, cell_name):
    """Read one subcircuit of a netlist file: its ports and the fields of every element line in it, with
    continuation lines joined, as (ports, [(line number, fields)]).

    Every line must be a comment, the bounds of a subcircuit or an element inside one, or the file fails."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    found = {}
    current = None
    for number, line in lines:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise NetlistError(f"{path}:{number}: cannot read {line!r}")
            if fields[1].lower() in found:
                raise NetlistError(f"{path}:{number}: subcircuit {fields[1]} is defined twice")
            current = (fields[1], tuple(port.upper() for port in fields[2:]), [])
            found[fields[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif keyword == ".end" and current is None:
            break
        elif current is None:
            raise NetlistError(f"{path}:{number}: cannot read {line!r} outside a subcircuit")
        elif keyword[0] in "xcr":
            current[2].append((number, fields))
        else:
            raise NetlistError(f"{path}:{number}: cannot read {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current[0]} has no .ends")
    if cell_name.lower() not in found:
        raise NetlistError(f"{path}: no subcircuit {cell_name}")
    _, ports, elements = found[cell_name.lower()]
    return ports, elements


def parameters(where, fields, keys):
    """The key=value fields of an element line as texts by lower-case key, each key of keys given once.

    where names the element in messages. An unknown, repeated or missing key raises NetlistError."""
    texts = {}
    for field in fields:
        key, _, text = field.partition("=")
        key = key.lower()
        if key not in keys:
            raise NetlistError(f"{where}: unknown parameter {field!r}")
        if key in texts:
            raise NetlistError(f"{where}: {key} is given twice")
        texts[key] = text
    missing = [key for key in keys if key not in texts]
    if missing:
        raise NetlistError(f"{where} has no {', '.join(missing)}")
    return texts


class SpiceError(RuntimeError):
    pass


PASSIVES = ("typ", "low", "high")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"   # the kit moves its resistor and capacitor corners together: typ, low or high

    @property
    def kelvin(self):
        return self.temp + 273.15


def corners(path=LIMITS):
    """Read the corners of the specification."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners from {path}: {error}") from error
    found = {}
    for entry in data.get("corner", []):
        try:
            passives = entry.get("res", "typ")
            if entry.get("cap", "typ") != passives or passives not in PASSIVES:
                raise ValueError(f"res and cap must be one of {', '.join(PASSIVES)}, and equal")
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          passives)
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry!r} is incomplete: {error}") from error
    if not found:
        raise SpiceError(f"{path} holds no corner")
    return found


def kit_library():
    """Return the kit's combined model library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    return path


def section_lines(library, section, passives="typ"):
    """The cards of one section of the kit's library with whole paths, and with its nominal resistor and
    capacitor parameters swapped for those of passives, since the kit pairs its passive corners with tt only."""
    library = Path(library)
    try:
        text = library.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {library}: {error}") from error
    found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if found is None:
        raise SpiceError(f"{library} has no section {section}")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            lines.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
        elif words[0].lower() == ".lib" and len(words) == 3:
            lines += section_lines(library.parent / words[1].strip(chr(34) + chr(39)), words[2])
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise SpiceError(f"{library}: cannot read {line.strip()!r} in section {section}")
    if passives == "typ":
        return lines
    if passives not in PASSIVES:
        raise SpiceError(f"unknown passive corner {passives!r}; known: {', '.join(PASSIVES)}")
    swaps = {"parameters_res_nom": f"parameters_res_{passives}", "parameters_cap_nom": f"parameters_cap_{passives}",
             "res_typical__cap_typical": f"res_{passives}__cap_{passives}"}
    swapped = []
    for line in lines:
        for old, new in swaps.items():
            line = line.replace(old, new)
        swapped.append(line)
    if swapped == lines:
        raise SpiceError(f"{library}: section {section} names no nominal resistor or capacitor parameters to swap")
    return swapped


def header(title, corner, includes=(), mismatch=False, seed=None, passives=False):
    """Start a deck with its title, models, temperature and includes. With passives, the corner's resistor and
    capacitor corner replaces the nominal one."""
    section = f"{corner.process}_mm" if mismatch else corner.process
    if passives and corner.passives != "typ":
        models = section_lines(kit_library(), section, corner.passives)
    else:
        models = [f".lib {kit_library()} {section}"]
    lines = [title, *models, f".temp {corner.temp:g}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return lines


def run(deck, folder, timeout=3600, usage=None):
    """Run a deck in its own folder and return the log. Any ngspice fault raises.

    With a dict as `usage`, the run's CPU seconds are added under "cpu_s". The
    time-out only guards against a hung run, and a run that reaches it fails.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck if deck.endswith("\n") else deck + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # wait for this child alone, so its CPU time is its own
    stopped = threading.Event()

    def stop():
        stopped.set()
        os.kill(process.pid, signal.SIGKILL)

    with open(folder / "run.log", "w") as output:
        process = subprocess.Popen([ngspice, "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, resources = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text(errors="replace")
    if usage is not None:
        usage["cpu_s"] = usage.get("cpu_s", 0.0) + resources.ru_utime + resources.ru_stime
    if stopped.is_set():
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s and was stopped")
    if process.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {process.returncode}")
    faults = [match.group(0).strip() for match in FAULTS.finditer(log)]
    if faults:
        raise SpiceError(f"{folder}: ngspice reported {faults[0]!r}" + (f" and {len(faults) - 1} more" if faults[1:] else ""))
    return log


def figures(log):
    """Collect every 'name = number' line of a log, in order, by name."""
    found = {}
    for name, value in FIGURE.findall(log):
        found.setdefault(name, []).append(float(value))
    return found
