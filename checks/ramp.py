#!/usr/bin/env python3
# Ramp gate with the resistor's temperature coefficient applied

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from checks.passives import segment_resistance, unit_capacitance  # noqa: E402
from checks.verdict import finish  # noqa: E402
from kutsel import spice  # noqa: E402

RAMP_DECK = ROOT / "benches" / "ramp.sp"
PULSE_DECK = ROOT / "benches" / "ramp_pulse.sp"
PENDING = ROOT / "signoff" / "pending"
MISS = "kutsel:miss:"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# minimum off time, provisional until the remanence bench sizes it
MIN_OFF_US = 10.0
HAND_LIMIT = 0.25

# figure: (least, greatest), inclusive
RAMP_LIMITS = {
    "ramp_us": (2.0, 40.0),
    "release_after_us": (0.0, None),
    "vdda_min_v": (-0.1, None),
    "release_step_v": (None, 0.30),
}
PULSE_LIMITS = {
    "ready_before_pulse_us": (0.0, None),
    "erase_delay_ns": (None, 100.0),
    "erase_high_us": (MIN_OFF_US, None),
    "enable_low_us": (MIN_OFF_US, None),
    "ramp_us": (2.0, 40.0),
    "release_after_us": (0.0, None),
    "vdda_min_v": (-0.1, None),
    "enable_rises": (1, 1),
    "erase_falls": (1, 1),
    "resets": (1, 1),
    "releases": (1, 1),
    "largest_step_ns": (None, 0.5),
}
REPORTED = {"ramp": ["dead_time_us", "gate_plateau_v"], "pulse": ["vdda_off_v", "run_out_us"]}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: spice.Corner
    kind: str = "ramp"

    @property
    def limits(self):
        return RAMP_LIMITS if self.kind == "ramp" else PULSE_LIMITS

    @property
    def deck(self):
        return RAMP_DECK if self.kind == "ramp" else PULSE_DECK

    def includes(self, netlist, array):
        """The netlists that the case's deck reads: the pulse deck loads VDDA with a capacitor."""
        return [netlist, array] if self.kind == "ramp" else [netlist]


def cases(limits_path=spice.LIMITS):
    """The specification's corners, the four crossings and the short pulse at tt and at ff, 1.98 V, 125 C."""
    corners = spice.corners(limits_path)
    found = [Case(name, corner) for name, corner in corners.items()]
    found += [
        Case("ss_cold", spice.Corner("ss_cold", "ss", 1.62, -40.0, "high")),
        Case("ff_hot_1v62", spice.Corner("ff_hot_1v62", "ff", 1.62, 125.0, "low")),
        Case("ff_rc_high", spice.Corner("ff_rc_high", "ff", 1.98, -40.0, "high")),
        Case("ss_rc_low", spice.Corner("ss_rc_low", "ss", 1.62, 125.0, "low")),
        Case("pulse_tt", corners["tt"], "pulse"),
        Case("pulse_ff_hot_highv", spice.Corner("pulse_ff_hot_highv", "ff", 1.98, 125.0, "low"), "pulse"),
    ]
    return found


# temperature coefficient of the resistor body
@dataclass(frozen=True)
class Coefficients:
    tc1: float
    tc2: float
    tnom: float

    def scale(self, temp):
        delta = temp - self.tnom
        return 1.0 + self.tc1 * delta + self.tc2 * delta * delta


def kit_coefficients(passives, library=None):
    """tc1, tc2 and tnom of the res_xhigh_po body as the kit gives them for a passive corner, with its tc1
    evaluated at that corner's sheet resistance."""
    library = Path(library or spice.kit_library())
    lines = spice.section_lines(library, "tt", passives)
    text = {}
    for line in lines:
        if line.startswith(".include "):
            path = Path(line.split(None, 1)[1])
            text[path.name] = path
    try:
        models = text["models_resistors.spice"].read_text()
        parameters = next(path for name, path in text.items() if name.startswith("parameters_res_")).read_text()
    except (KeyError, StopIteration, OSError) as error:
        raise CheckError(f"cannot find the kit's resistor models for the {passives} corner: {error}") from error
    factor = [float(match[1]) for line in lines if (match := re.fullmatch(r"\.param\s+corner_factor\s*=\s*(\S+)", line))]
    if len(factor) != 1:
        raise CheckError(f"section tt gives corner_factor {len(factor)} times, needs 1")

    body = re.search(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*"
                     rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})\s*$",
                     models, re.M)
    sheet = re.search(rf"^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*"
                      rf"\*\s*({NUMBER})\s*\}}", parameters, re.M)
    if body is None or sheet is None:
        raise CheckError(f"cannot read the res_xhigh_po body coefficients ({'tc' if body is None else 'sheet'}) "
                         f"from the kit for the {passives} corner")
    rs = float(sheet[1]) + factor[0] * float(sheet[2])
    slope = float(body[3]) * (1 if body[2] == "+" else -1)
    return Coefficients(float(body[1]) + slope * rs, float(body[4]), float(body[5]))


_LENGTH = re.compile(rf"(?<=\s)l=({NUMBER})(?=\s|$)", re.I)


def scale_lengths(text, factor):
    """Scale the l of every res_xhigh_po element by factor; a resistor line without one plain l fails."""
    lines, count = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields and fields[0][0] in "xX" and any(field.lower().startswith(RESISTOR) for field in fields):
            found = _LENGTH.findall(line)
            if len(found) != 1:
                raise CheckError(f"line {number}: cannot read the length of {line.strip()!r}")
            line = _LENGTH.sub(f"l={float(found[0]) * factor:.6g}", line)
            count += 1
        elif line.lstrip().startswith("+") and lines and RESISTOR in lines[-1].lower():
            raise CheckError(f"line {number}: a continued resistor line cannot be scaled")
        lines.append(line)
    if not count:
        raise CheckError(f"no {RESISTOR} element to scale")
    return "\n".join(lines) + "\n", count


def deck(case, netlist, array, seed=None):
    """The bench's deck with the models of the case, and the netlists to include; with a seed, the models draw
    device mismatch under it."""
    body = case.deck.read_text().splitlines()[1:]
    head = spice.header(f"{case.deck.stem} {case.name}", case.corner, includes=case.includes(netlist, array),
                        mismatch=seed is not None, seed=seed, passives=True)
    return "\n".join(head + [f".param vdd={case.corner.vdd:g}"] + body) + "\n"


def judge(case, figures):
    """Return the case's figures and its failures; a figure missing or given twice raises CheckError."""
    values = {}
    for name in list(case.limits) + REPORTED[case.kind]:
        found = figures.get(name, [])
        if len(found) != 1:
            raise CheckError(f"{case.name}: {len(found)} values of {name} in the log, needs 1")
        values[name] = found[0]
    return values, limit_failures(case.name, values, case.limits)


def limit_failures(case, values, limits):
    """A message for every figure of values outside its inclusive (least, greatest) in limits."""
    failures = []
    for name, (least, greatest) in limits.items():
        value = values[name]
        if least is not None and value < least:
            failures.append(f"{case}: {name} = {value:.4g}, under {least:g}")
        if greatest is not None and value > greatest:
            failures.append(f"{case}: {name} = {value:.4g}, over {greatest:g}")
    return failures


def worst(results, name, sense):
    """The case and value of the least (sense -1) or greatest (sense 1) figure among the results."""
    found = [(values[name], case) for case, values in results.items() if name in values]
    if not found:
        raise CheckError(f"no case has {name}")
    value, case = (min if sense < 0 else max)(found, key=lambda pair: pair[0])
    return case, value


def listed_misses(path=PENDING):
    """The case names of the open items' kutsel:miss: rows; an unreadable file or a row without its reason
    raises CheckError."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the open items {path}: {error}") from error
    names = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(MISS) or fields[0] == MISS + "*":
            continue
        name = fields[0][len(MISS):]
        if not re.fullmatch(r"\w+", name) or len(fields) < 2:
            raise CheckError(f"{path}:{number}: cannot read the row {line.strip()!r}")
        names.add(name)
    return names


def passive_values(path):
    """C between the gate and VDDA and R from the gate to VSS, summed from the netlist's own devices."""
    text = Path(path).read_text()
    cells, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = cells.setdefault(fields[1], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.append(fields)
    if "rampgate" not in cells:
        raise CheckError(f"{path}: no subcircuit rampgate")

    def total(nets, model):
        value = 0.0
        for fields in cells["rampgate"]:
            if fields[1:1 + len(nets)] == nets and fields[1 + len(nets)] in cells:
                for element in cells[fields[1 + len(nets)]]:
                    texts = spice.parameters(element[0], element[len(element) - 2:], ("w", "l"))
                    w, l = float(texts["w"]), float(texts["l"])
                    if element[-3] == CAPACITOR:
                        value += unit_capacitance(w, l)
                    elif element[-3].startswith(RESISTOR) and element[1] != element[2]:
                        value += segment_resistance(w, l)
        if not value:
            raise CheckError(f"{path}: no {model} from {' to '.join(nets)} in rampgate")
        return value

    return total(["gate", "VDDA"], "capacitor"), total(["gate", "VSS", "VSS"], "resistor")


def hand_ramp_us(vdd, capacitance, resistance, plateau):
    """0.8 VDD C / I_R, with I_R the resistor current at the gate plateau."""
    return 0.8 * vdd * capacitance / (plateau / resistance) * 1e6


def run_case(case, netlist_text, array, folder, seed=None):
    coefficients = kit_coefficients(case.corner.passives)
    factor = coefficients.scale(case.corner.temp)
    scaled, _ = scale_lengths(netlist_text, factor)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "rampgate_scaled.spice"
    netlist.write_text(scaled)
    usage = {}
    log = spice.run(deck(case, netlist, array, seed), folder, usage=usage)
    return factor, log, usage["cpu_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the ramp bench with the resistor's temperature coefficient "
                                                 "at the corners, the crossings and a short PWR_EN pulse.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "rampgate.spice")
    parser.add_argument("--array", type=Path, default=ROOT / "build" / "extracted" / "puf8x8.spice")
    parser.add_argument("--cases", help="comma-separated cases to run (default every case)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "checks" / "ramp")
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help="open items whose kutsel:miss:CASE rows name the cases that fail as listed misses")
    arguments = parser.parse_args(argv)

    every = {case.name: case for case in cases()}
    names = arguments.cases.split(",") if arguments.cases else list(every)
    unknown = [name for name in names if name not in every]
    if unknown or not names or arguments.jobs < 1:
        parser.error(f"unknown case {', '.join(unknown)}; known: {', '.join(every)}" if unknown else
                     "--cases names no case" if not names else "--jobs must be at least 1")
    for path in (arguments.netlist, arguments.array):
        if not path.is_file():
            print(f"ramp: ERROR: {path} is missing", file=sys.stderr, flush=True)
            return finish("ramp", 0, [str(path)], [], "case")
    try:
        misses = listed_misses(arguments.pending)
    except CheckError as error:
        print(f"ramp: ERROR: {error}", file=sys.stderr, flush=True)
        return finish("ramp", 0, ["the listed misses"], [], "case")
    netlist_text = arguments.netlist.read_text()

    def one(name):
        case = every[name]
        print(f"ramp: running {name} ({case.corner.process}, {case.corner.vdd:g} V, {case.corner.temp:g} C, "
              f"passives {case.corner.passives})", flush=True)
        try:
            factor, log, cpu = run_case(case, netlist_text, arguments.array, arguments.out / name)
            values, failures = judge(case, spice.figures(log))
        except (CheckError, spice.SpiceError, spice.NetlistError, OSError, ValueError) as error:
            return name, None, [], str(error)
        values["r_scale"] = factor
        values["ngspice_cpu_s"] = cpu
        return name, values, failures, None

    results, failed, broken = {}, [], []
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for name, values, failures, error in pool.map(one, names):
            if error:
                print(f"ramp: ERROR: {name}: {error}", file=sys.stderr, flush=True)
                broken.append(name)
                continue
            results[name] = values
            if name not in misses:
                failed += failures
            elif failures:
                print(f"ramp: listed miss {MISS}{name}: {'; '.join(failures)}", flush=True)
            else:
                failed.append(f"{name} passes, so its row {MISS}{name} must leave {arguments.pending.name}")

    # table of every case
    columns = ["r_scale", "ramp_us", "release_after_us", "vdda_min_v", "release_step_v", "dead_time_us",
               "gate_plateau_v", "erase_delay_ns", "erase_high_us", "enable_low_us", "run_out_us", "enable_rises",
               "erase_falls", "resets", "releases", "largest_step_ns", "ngspice_cpu_s"]
    print("| case | " + " | ".join(columns) + " |")
    print("|---" * (len(columns) + 1) + "|")
    for name, values in results.items():
        print(f"| {name} | " + " | ".join(f"{values[column]:.4g}" if column in values else "" for column in columns)
              + " |")

    # worst of each limit, among the cases that give the figure
    for name, sense in (("ramp_us", -1), ("ramp_us", 1), ("release_after_us", -1), ("vdda_min_v", -1),
                        ("release_step_v", 1), ("enable_low_us", -1), ("largest_step_ns", 1)):
        if any(name in values for values in results.values()):
            case, value = worst(results, name, sense)
            print(f"ramp: {'least' if sense < 0 else 'greatest'} {name} = {value:.4g} in {case}")

    # hand calculation at tt
    if "tt" in results:
        try:
            capacitance, resistance = passive_values(arguments.netlist)
        except (CheckError, spice.NetlistError, OSError, ValueError) as error:
            print(f"ramp: ERROR: hand calculation: {error}", file=sys.stderr, flush=True)
            broken.append("hand calculation")
        else:
            values = results["tt"]
            hand = hand_ramp_us(every["tt"].corner.vdd, capacitance, resistance * values["r_scale"],
                                values["gate_plateau_v"])
            ratio = values["ramp_us"] / hand
            print(f"ramp: tt ramp {values['ramp_us']:.3f} us against 0.8 VDD C / I_R = {hand:.3f} us "
                  f"(C {capacitance * 1e12:.3f} pF, R {resistance * values['r_scale'] / 1e6:.4f} Mohm, "
                  f"gate {values['gate_plateau_v']:.3f} V), ratio {ratio:.3f}")
            if abs(ratio - 1) > HAND_LIMIT:
                failed.append(f"tt: ramp {values['ramp_us']:.3g} us is {ratio:.3f} times the hand value")
    return finish("ramp", len(results), broken, failed, "case")


if __name__ == "__main__":
    sys.exit(main())
