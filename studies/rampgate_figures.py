#!/usr/bin/env python3
"""Ramp gate pictures and tables."""

import argparse
import re
import sys
import textwrap
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel import circuit as model, spice, tech  # noqa: E402
from kutsel.blocks import rampgate  # noqa: E402
from kutsel.scripts import load  # noqa: E402

ramp = load("ramp_check", ROOT / "checks" / "ramp.py")

GENERATOR = "studies/rampgate_figures.py"
WORK = ROOT / "build" / "rampgate_figures"
DOC = ROOT / "doc"
SCHEMATIC = DOC / "rampgate_schematic.png"
WAVES = DOC / "rampgate_tt.png"
STAMP = f"written by {GENERATOR}"

# nodes that the waveform run writes, as (vector, label)
PROBES = [
    ("v(pwr_en)", "PWR_EN"),
    ("v(xgate.en)", "en"),
    ("v(xgate.arm)", "arm"),
    ("v(xgate.lat)", "lat"),
    ("v(xgate.hk)", "hk"),
    ("v(xgate.kick)", "kick"),
    ("v(vdda)", "VDDA"),
    ("v(xgate.gate)", "gate"),
    ("v(rst)", "RST"),
]

# nodes that the pulse runs write
PULSE_PROBES = [("v(pwr_en)", "PWR_EN"), ("v(erase)", "ERASE"), ("v(rst)", "RST"), ("v(ready)", "READY"),
                ("v(xgate.released)", "released"), ("v(xgate.gate)", "gate"), ("v(vdda)", "VDDA")]
GLITCH_WINDOW = 500e-9

# The deck's own pulse at 30 us falls inside the first ramp at ss_cold and ff_rc_high, so the runs from the
# ready state move it to 55 us, after the first release in every case. The runs during the ramp take 10 us and
# the deck's 30 us, where RST glitched while it followed the Schmitt output alone.
PULSE_LINE = ".param pulse_at=30u"
READY_PULSE_AT = 55e-6
RAMP_PULSE_TIMES = (10e-6, 30e-6)
RAMP_PULSE_CASES = ("ss_cold", "ff_rc_high")
RAMP_PULSE_LIMITS = {
    "erase_delay_ns": ramp.PULSE_LIMITS["erase_delay_ns"],
    "rst_low_ns": (None, 0.0),
    "ready_high_ns": (None, 0.0),
    "vdda_min_v": ramp.PULSE_LIMITS["vdda_min_v"],
}
READY_GLITCH_LIMITS = {"rst_glitch_ns": (None, 0.0), "ready_glitch_ns": (None, 0.0)}

# One run from the ready state drives PWR_EN through two standard-cell inverters and loads each logic output
# with two, at the case where the enable once stalled half set.
DRIVEN_CASE = "ff_hot_highv"
SOURCE_LINE = "Ven pwr_en 0 "

# One more ready-state run at ff, 1.98 V, 125 C with R and C high, a crossing of the passives against the
# transistors where the enable once stalled half set as well.
EXTRA_PULSE_CORNERS = {"ff_hot_highv_rc_high": spice.Corner("ff_hot_highv_rc_high", "ff", 1.98, 125.0, "high")}

# Device mismatch of the pulse deck at ff, 1.98 V, 125 C, where the enable once stalled half set, and at tt,
# 1.8 V, 125 C, where it once rose more than once; one seed a run.
MISMATCH_CORNERS = {
    "ff_hot_highv": spice.Corner("ff_hot_highv", "ff", 1.98, 125.0, "low"),
    "tt_hot": spice.Corner("tt_hot", "tt", 1.8, 125.0, "typ"),
}

# Each device name is its stem alone or with N or P and an index, as the block's gate helper names them.
# The first six groups are drawn as devices, the rest as blocks of logic.
GROUPS = [
    ("Switch", ["SW"]),
    ("Slew capacitor", ["C"]),
    ("Slew resistor", ["R"]),
    ("Off state", ["UP", "DIS"]),
    ("Replica and sink", ["REP", "SINK"]),
    ("Hold and kick", ["HOLD", "KICK"]),
    ("Enable latch", ["SET", "EN", "ENB"]),
    ("ERASE driver", ["ER"]),
    ("Timer", ["TGN", "TGP", "TGNF", "TGPF", "TCH", "RT", "TDS", "CT", "TSN", "TSP", "TSNF", "TSPF"]),
    ("Gate high", ["GH", "GHB"]),
    ("Arm delay", ["AD", "CA", "ARM"]),
    ("Detector latch", ["SETD", "LAT", "LATB"]),
    ("Kick stop", ["KS", "KSB"]),
    ("Hold and kick gates", ["HK", "KK"]),
    ("Schmitt trigger", ["SN", "SP", "SNF", "SPF"]),
    ("RST and READY drivers", ["RS", "RD"]),
]
ANALOG = 6
RAILS = ("VDD", "VSS")
STEMS = sorted(((stem, group) for group, names in GROUPS for stem in names), key=lambda pair: -len(pair[0]))


class FigureError(RuntimeError):
    pass


_OUTPUT = threading.Lock()


def say(text):
    with _OUTPUT:
        print(f"rampgate_figures: {text}", flush=True)


def stem_of(name):
    """The stem and group of a device or instance name; a name that fits no group raises FigureError."""
    for stem, group in STEMS:
        if re.fullmatch(rf"{stem}(?:[NP]\d*|\d+)?", name):
            return stem, group
    raise FigureError(f"{name} belongs to no group of the drawing")


def grouped(circuit):
    found = {group: [] for group, _ in GROUPS}
    for part in circuit.devices + circuit.instances:
        found[stem_of(part.name)[1]].append(part)
    return found


def terminals(part):
    """Nets of a device or instance as (driven, gates)."""
    if isinstance(part, model.Mosfet):
        return [part.drain, part.source], [part.gate]
    return list(part.nets), []


def pins(found):
    """Inputs and outputs of every group: gate nets that the group does not drive, and driven nets used
    elsewhere or brought out as ports."""
    driven = {group: set() for group in found}
    gates = {group: set() for group in found}
    for group, parts in found.items():
        for part in parts:
            nets, inputs = terminals(part)
            driven[group].update(nets)
            gates[group].update(inputs)
    result = {}
    for group in found:
        inputs = sorted(gates[group] - driven[group] - set(RAILS))
        used = set().union(*(driven[other] | gates[other] for other in found if other != group))
        outputs = sorted(net for net in driven[group] - set(RAILS)
                         if net in used or net in rampgate.PORTS)
        result[group] = (inputs, outputs)
    return result


def device_rows(block):
    """Rows of (group, names, model, size) with equal devices of a group in one row."""
    found = grouped(block.circuit)
    parts = {part.name: part for part in block.parts}
    rows = []
    for group, members in found.items():
        same = {}
        for part in members:
            if isinstance(part, model.Instance):
                cell = parts[part.cell].circuit
                active = [device for device in cell.devices if not device.name.startswith("DUM")]
                first = active[0]
                if isinstance(first, model.Capacitor):
                    text = f"{first.w:g} by {first.l:g}, {len(active)} units in parallel"
                else:
                    dummies = len(cell.devices) - len(active)
                    text = (f"{tech.RESISTORS[first.device].w:g}/{first.l:g}, {len(active)} in series and "
                            f"{dummies} shorted dummies")
                rows.append((group, f"{part.name} ({part.cell})", first.device, text))
                continue
            same.setdefault((part.device, part.w, part.l), []).append(part.name)
        for (device, w, l), names in same.items():
            rows.append((group, ", ".join(names), device, f"{w:g}/{l:g}"))
    return rows


def device_table(block):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 40 18 24", "",
             "   * - Function", "     - Devices", "     - Model", "     - W/L (um)"]
    previous = None
    for group, names, device, size in device_rows(block):
        lines += [f"   * - {group if group != previous else ''}".rstrip(), f"     - {names}", f"     - ``{device}``",
                  f"     - {size}"]
        previous = group
    return "\n".join(lines) + "\n"


def mosfet(axis, part, x, y, gate_side, label_side=None):
    """A MOS symbol with its wire column at x, terminals at y + 1 and y - 1 and the gate lead toward gate_side."""
    side = -1 if gate_side == "left" else 1
    channel = x + side * 0.3
    axis.plot([channel, channel], [y - 0.45, y + 0.45], color="black", linewidth=2.4)
    for end in (y - 0.35, y + 0.35):
        axis.plot([channel, x], [end, end], color="black", linewidth=1)
    axis.plot([x, x], [y + 0.35, y + 1], color="black", linewidth=1)
    axis.plot([x, x], [y - 0.35, y - 1], color="black", linewidth=1)
    plate = channel + side * 0.14
    axis.plot([plate, plate], [y - 0.35, y + 0.35], color="black", linewidth=1)
    lead = plate
    if part.device.startswith("pfet"):
        axis.add_patch(circle(plate + side * 0.09, y, 0.09))
        lead = plate + side * 0.18
    end = x + side * 0.95
    axis.plot([lead, end], [y, y], color="black", linewidth=1)
    text_side = -side if label_side is None else (-1 if label_side == "left" else 1)
    axis.text(x + text_side * 0.12, y, f"{part.name}\n{part.w:g}/{part.l:g}", fontsize=8,
              ha="left" if text_side > 0 else "right", va="center")
    return end


def circle(x, y, radius):
    from matplotlib.patches import Circle

    return Circle((x, y), radius, fill=False, linewidth=1)


def wire(axis, *points):
    xs, ys = zip(*points)
    axis.plot(xs, ys, color="black", linewidth=1)


def dot(axis, x, y):
    axis.plot([x], [y], marker="o", markersize=4, color="black")


def net_label(axis, x, y, text, side="left"):
    axis.text(x + (-0.08 if side == "left" else 0.08), y, text, fontsize=8, color="tab:blue",
              ha="right" if side == "left" else "left", va="center")


def resistor(axis, x, top, bottom):
    middle = (top + bottom) / 2
    points = [(x, top), (x, middle + 0.8)]
    for index in range(8):
        points.append((x + (0.15 if index % 2 == 0 else -0.15), middle + 0.8 - (index + 0.5) * 0.2))
    points += [(x, middle - 0.8), (x, bottom)]
    wire(axis, *points)


def capacitor(axis, left, right, y):
    middle = (left + right) / 2
    wire(axis, (left, y), (middle - 0.07, y))
    wire(axis, (middle + 0.07, y), (right, y))
    for plate in (middle - 0.07, middle + 0.07):
        axis.plot([plate, plate], [y - 0.3, y + 0.3], color="black", linewidth=2)


def logic_box(axis, x, y, group, members, inputs, outputs):
    """A labelled block of logic with its top left corner at (x, y), inputs on the left and outputs on the right."""
    from matplotlib.patches import Rectangle

    width = 3.0
    stems = list(dict.fromkeys(stem_of(part.name)[0] for part in members))
    lines = textwrap.wrap(f"{', '.join(stems)} ({len(members)})", 36)
    extra = 0.25 * (len(lines) - 1)
    height = 0.75 + extra + 0.4 * max(len(inputs), len(outputs), 1)
    axis.add_patch(Rectangle((x, y - height), width, height, fill=False, linewidth=1))
    axis.text(x + width / 2, y - 0.2, group, fontsize=8, ha="center", va="center", weight="bold")
    axis.text(x + width / 2, y - 0.36, "\n".join(lines), fontsize=6.5, ha="center", va="top", color="dimgray",
              linespacing=1.1)
    for index, net in enumerate(inputs):
        level = y - 0.9 - extra - 0.4 * index
        wire(axis, (x - 0.2, level), (x, level))
        net_label(axis, x, level, net, side="right")
    for index, net in enumerate(outputs):
        level = y - 0.9 - extra - 0.4 * index
        wire(axis, (x + width, level), (x + width + 0.2, level))
        net_label(axis, x + width, level, net)


def draw_schematic(block, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = grouped(block.circuit)
    parts = {part.name: part for members in found.values() for part in members}
    sizing = block.sizing
    figure, axis = plt.subplots(figsize=(13, 10.5))
    axis.set_xlim(-1.2, 18.9)
    axis.set_ylim(-6.6, 10.8)
    axis.set_aspect("equal")
    axis.axis("off")

    # draw the rails
    for level, name in ((10, "VDD"), (0, "VSS")):
        axis.plot([-0.6, 17.8], [level, level], color="black", linewidth=2)
        axis.text(-0.7, level, name, fontsize=9, ha="right", va="center", weight="bold")

    # place the replica and sink with det between them
    rep = parts["REP"]
    end = mosfet(axis, rep, 1.0, 8, "right", label_side="left")
    wire(axis, (1.0, 9), (1.0, 10))
    wire(axis, (1.0, 7), (1.0, 3))
    sink = parts["SINK"]
    lead = mosfet(axis, sink, 1.0, 2, "left", label_side="right")
    net_label(axis, lead, 2, sink.gate)
    wire(axis, (1.0, 1), (1.0, 0))
    dot(axis, 1.0, 5)
    wire(axis, (1.0, 5), (0.2, 5))
    net_label(axis, 0.2, 5, rep.drain)
    wire(axis, (end, 8), (end, 5))

    # run the gate node across
    wire(axis, (end, 5), (11.0, 5))
    axis.text(5.6, 5.12, "gate", fontsize=9, color="tab:red", ha="center", va="bottom")

    # place the pull-up
    up = parts["UP"]
    lead = mosfet(axis, up, 3.2, 8, "right", label_side="left")
    net_label(axis, lead, 8, up.gate, side="right")
    wire(axis, (3.2, 9), (3.2, 10))
    wire(axis, (3.2, 7), (3.2, 5))
    dot(axis, 3.2, 5)

    # place the slew resistor
    resistor_part = parts["R"]
    resistor(axis, 4.6, 5, 0)
    dot(axis, 4.6, 5)
    axis.text(4.85, 2.5, f"R ({resistor_part.cell})\n{sizing.segments} x {sizing.length:g} um\n"
              f"{sizing.resistance / 1e6:.3f} Mohm", fontsize=8, ha="left", va="center")

    # place the kick, one device or a series stack
    kicks = [part for part in found["Hold and kick"] if part.name.startswith("KICK")]
    lead = mosfet(axis, kicks[0], 8.4, 2, "left", label_side="right")
    if len(kicks) > 1:
        axis.text(8.55, 1.2, f"x {len(kicks)} in series", fontsize=7, ha="left", va="center")
    net_label(axis, lead, 2, kicks[0].gate)
    wire(axis, (8.4, 3), (8.4, 5))
    wire(axis, (8.4, 1), (8.4, 0))
    dot(axis, 8.4, 5)

    # place the switch and the slew capacitor to VDDA
    switch = parts["SW"]
    lead = mosfet(axis, switch, 12.4, 8, "left", label_side="right")
    wire(axis, (12.4, 9), (12.4, 10))
    wire(axis, (lead, 8), (11.0, 8), (11.0, 5))
    dot(axis, 11.0, 5)
    capacitor(axis, 11.0, 12.4, 5)
    axis.text(11.7, 4.55, f"C ({parts['C'].cell})\n{rampgate.CAP_UNITS} x {sizing.unit:g} um, "
              f"{sizing.capacitance * 1e12:.3f} pF", fontsize=8, ha="center", va="top")
    wire(axis, (12.4, 7), (12.4, 5), (12.4, 3.4))
    dot(axis, 12.4, 5)

    # place hold and discharge on VDDA
    wire(axis, (12.4, 3.4), (17.8, 3.4))
    axis.text(17.9, 3.4, "VDDA\n(array)", fontsize=9, ha="left", va="center", weight="bold")
    for name, x in (("HOLD", 14.4), ("DIS", 16.9)):
        device = parts[name]
        lead = mosfet(axis, device, x, 2, "left", label_side="right")
        net_label(axis, lead, 2, device.gate)
        wire(axis, (x, 3), (x, 3.4))
        wire(axis, (x, 1), (x, 0))
        dot(axis, x, 3.4)
    dot(axis, 12.4, 3.4)

    # draw the logic blocks in two rows
    wiring = pins(found)
    logic = [group for group, _ in GROUPS[ANALOG:]]
    for row, names in enumerate((logic[:5], logic[5:])):
        for column, group in enumerate(names):
            inputs, outputs = wiring[group]
            logic_box(axis, column * 3.55, -1.2 - row * 2.9, group, found[group], inputs, outputs)
    axis.text(-0.6, -0.75, "Logic on VDD and VSS (device stems and count)", fontsize=9, ha="left", va="center",
              style="italic")

    axis.set_title(f"rampgate, tau {sizing.tau * 1e6:g} us, C {sizing.capacitance * 1e12:.3g} pF: power path and "
                   f"logic, from rampgate.build().circuit", fontsize=10)
    figure.text(0.99, 0.01, STAMP, fontsize=7, ha="right", va="bottom", color="dimgray")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"rampgate_figures: wrote {path}")


# The check's Case reads its bench from a property, so a subclass points it at a copy of the bench and
# deck() and run_case() then run the copy unchanged.
@dataclass(frozen=True)
class WaveCase(ramp.Case):
    bench: Path = None
    array_load: bool = False

    @property
    def deck(self):
        return self.bench

    def includes(self, netlist, array):
        return [netlist, array] if self.array_load else super().includes(netlist, array)


def line_index(lines, wanted, source):
    found = [number for number, line in enumerate(lines) if line.strip().lower() == wanted]
    if len(found) != 1:
        raise FigureError(f"{source} has {len(found)} lines {wanted!r}, needs 1")
    return found[0]


def with_probes(lines, probes, source):
    """The deck's lines with the probed nodes written at the end of its control section."""
    index = line_index(lines, ".endc", source)
    vectors = " ".join(vector for vector, _ in probes)
    return lines[:index] + ["set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {vectors}"] + lines[index:]


def wave_deck(source, folder, probes):
    """A copy of a bench that also writes the probed nodes."""
    lines = with_probes(source.read_text().splitlines(), probes, source)
    path = folder / f"{source.stem}_waves.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_control(pulse_at):
    """A control section that runs through a pulse during the ramp, without stops."""
    return ["set num_threads=1",
            "let half = @vdd[dc] / 2",
            f"tran 2n {(pulse_at + 3e-6) * 1e6:g}u 0 20n",
            "meas tran t_fall when v(pwr_en)=half fall=1",
            "meas tran t_erase when v(erase)=half rise=1",
            "meas tran gate_min_v min v(xgate.gate) from=t_fall",
            "meas tran vdda_min_v min v(vdda) from=t_fall",
            "let erase_delay_ns = (t_erase - t_fall) * 1e9",
            "print erase_delay_ns"]


def driven(lines, source):
    """The deck's lines with PWR_EN driven through two sky130_fd_sc_hd__inv_2 and RST, READY and ERASE each
    loaded by two sky130_fd_sc_hd__inv_1."""
    found = [number for number, line in enumerate(lines) if line.startswith(SOURCE_LINE)]
    if len(found) != 1:
        raise FigureError(f"{source} has {len(found)} lines starting {SOURCE_LINE!r}, needs 1")
    library = spice.kit_library().parents[2] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise FigureError(f"{library} is missing")
    index = found[0]
    cells = [f".include {library}",
             "Xdrive1 pwr_en_in 0 0 vdd vdd pwr_en_b sky130_fd_sc_hd__inv_2",
             "Xdrive2 pwr_en_b 0 0 vdd vdd pwr_en sky130_fd_sc_hd__inv_2"]
    cells += [f"Xload_{net}{count} {net} 0 0 vdd vdd {net}_load{count} sky130_fd_sc_hd__inv_1"
              for net in ("rst", "ready", "erase") for count in (1, 2)]
    return lines[:index] + [lines[index].replace(SOURCE_LINE, "Ven pwr_en_in 0 ", 1)] + cells + lines[index + 1:]


def pulse_deck(folder, pulse_at, control=None, drive=False):
    """A copy of the pulse bench with the pulse moved to pulse_at and, if given, another control section or the
    standard-cell drive and loads."""
    source = ramp.PULSE_DECK
    lines = source.read_text().splitlines()
    lines[line_index(lines, PULSE_LINE, source)] = f".param pulse_at={pulse_at * 1e6:g}u"
    if control is not None:
        start, end = line_index(lines, ".control", source), line_index(lines, ".endc", source)
        lines[start + 1:end] = control
    if drive:
        lines = driven(lines, source)
    path = folder / f"{source.stem}_waves.sp"
    path.write_text("\n".join(with_probes(lines, PULSE_PROBES, source)) + "\n")
    return path


def read_waves(path, probes):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    names, data = rows[0], [[float(value) for value in row] for row in rows[1:]]
    columns = list(zip(*data))
    if len(names) != len(probes) + 1:
        raise FigureError(f"{path}: {len(names)} columns, needs {len(probes) + 1}")
    return columns[0], {label: columns[index + 1] for index, (_, label) in enumerate(probes)}


def first_crossing(times, values, level, rising=True, start=None):
    for index in range(1, len(values)):
        if start is not None and times[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
    return None


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def run_waves(netlist_text, array):
    folder = WORK / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.corners()["tt"]
    case = WaveCase("tt", corner, bench=wave_deck(ramp.RAMP_DECK, folder, PROBES))
    print("rampgate_figures: running the ramp bench at tt with its nodes written", flush=True)
    factor, log, cpu = ramp.run_case(case, netlist_text, array, folder)
    values, failures = ramp.judge(case, spice.figures(log))
    print(f"rampgate_figures: tt, R scaled by {factor:.4f}, {cpu:.1f} CPU-s: "
          + ", ".join(f"{name} {value:.4g}" for name, value in values.items()), flush=True)
    for failure in failures:
        print(f"rampgate_figures: note: {failure}", flush=True)
    times, waves = read_waves(folder / "waves.txt", PROBES)
    half = corner.vdd / 2
    marks = {"enable": first_crossing(times, waves["en"], half),
             "arm": first_crossing(times, waves["arm"], half),
             "kick off": first_crossing(times, waves["kick"], half, rising=False),
             "latch": first_crossing(times, waves["lat"], half),
             "VDDA 10 %": first_crossing(times, waves["VDDA"], 0.1 * corner.vdd),
             "VDDA 90 %": first_crossing(times, waves["VDDA"], 0.9 * corner.vdd),
             "release": first_crossing(times, waves["RST"], half, rising=False)}
    print("rampgate_figures: " + ", ".join(f"{name} at {value * 1e6:.4f} us" for name, value in marks.items()
                                           if value is not None), flush=True)
    if marks["release"] is not None:
        print(f"rampgate_figures: gate at {value_at(times, waves['gate'], marks['release']):.3f} V and VDDA at "
              f"{value_at(times, waves['VDDA'], marks['release']):.3f} V at the release", flush=True)
    return corner, times, waves, values, marks


def draw_waves(corner, times, waves, values, marks, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    micro = [time * 1e6 for time in times]
    figure, axes = plt.subplots(2, 2, figsize=(12, 7), sharex="col", gridspec_kw={"width_ratios": [3, 2]})
    analog = [("VDDA", "tab:blue"), ("gate", "tab:red")]
    logic = [("PWR_EN", "black"), ("en", "tab:gray"), ("arm", "tab:olive"), ("lat", "tab:green"),
             ("hk", "tab:purple"), ("kick", "tab:orange"), ("RST", "tab:cyan")]
    window = (marks["enable"] * 1e6 - 0.2, marks["latch"] * 1e6 + 0.9)
    for column in range(2):
        top, bottom = axes[0][column], axes[1][column]
        for name, color in analog:
            top.plot(micro, waves[name], color=color, label=name, linewidth=1.2)
        for offset, (name, color) in enumerate(logic):
            base = len(logic) - 1 - offset
            bottom.plot(micro, [value / corner.vdd * 0.8 + base for value in waves[name]], color=color, linewidth=1.1)
        bottom.set_yticks([len(logic) - 1 - offset + 0.4 for offset in range(len(logic))],
                          [name for name, _ in logic], fontsize=8)
        for axis in (top, bottom):
            axis.grid(True, linewidth=0.3)
            for name in ("latch", "release"):
                if marks[name] is not None:
                    axis.axvline(marks[name] * 1e6, color="dimgray", linewidth=0.6, linestyle="--")
        top.set_ylabel("V")
        bottom.set_xlabel("time (us)")
    axes[0][0].legend(loc="center right", fontsize=8)
    axes[0][1].set_xlim(*window)
    axes[0][0].set_title(f"tt, {corner.vdd:g} V, {corner.temp:g} C, to the release of RST: ramp "
                         f"{values['ramp_us']:.2f} us, release {values['release_after_us']:.2f} us after 90 %",
                         fontsize=9)
    axes[0][1].set_title(f"enable to latch: least VDDA {values['vdda_min_v'] * 1e3:.1f} mV, step "
                         f"{values['release_step_v']:.3f} V", fontsize=9)
    axes[1][0].set_ylabel("logic, each 0 to VDD")
    axes[1][0].grid(False, axis="y")
    axes[1][1].grid(False, axis="y")
    figure.text(0.99, 0.005, f"{STAMP}, one run of benches/ramp.sp at tt with the resistor scaled as in "
                f"checks/ramp.py", fontsize=7, ha="right", va="bottom", color="dimgray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"rampgate_figures: wrote {path}")


def low_time(times, values, level, start, stop):
    """Time that values, linear between points, spend under level between start and stop."""
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        slope = (values[index] - values[index - 1]) / span
        ends = [values[index - 1] + slope * (edge - times[index - 1]) for edge in (left, right)]
        if max(ends) < level:
            total += right - left
        elif min(ends) < level:
            total += (level - min(ends)) / (max(ends) - min(ends)) * (right - left)
    return total


def stray_time(times, values, level, start, stop, high=True):
    """Time between start and stop that values spend on the wrong side of level after the first point on the
    right side, or None if no point in the window is on the right side."""
    signed = [value - level if high else level - value for value in values]
    first = next((index for index, time in enumerate(times) if start <= time <= stop and signed[index] > 0), None)
    if first is None:
        return None
    return low_time(times, signed, 0.0, times[first], stop)


def reset_after_fall(case, times, waves):
    """Delay to RST asserted and the time RST spends low and READY high after they first took their reset
    levels, in the window after PWR_EN falls."""
    half = case.corner.vdd / 2
    fall = first_crossing(times, waves["PWR_EN"], half, rising=False)
    if fall is None:
        raise FigureError(f"{case.name}: PWR_EN never falls")
    stop = fall + GLITCH_WINDOW
    asserted = first_crossing(times, waves["RST"], half, start=fall)
    rst = stray_time(times, waves["RST"], half, fall, stop)
    ready = stray_time(times, waves["READY"], half, fall, stop, high=False)
    if rst is None or ready is None:
        raise FigureError(f"{case.name}: RST or READY not at its reset level within {GLITCH_WINDOW * 1e9:g} ns "
                          f"of PWR_EN falling")
    released = [-value for value in waves["released"]]
    return {"rst_delay_ns": 0.0 if value_at(times, waves["RST"], fall) > half else (asserted - fall) * 1e9,
            "rst_glitch_ns": rst * 1e9,
            "ready_glitch_ns": ready * 1e9,
            "released_high_ns": low_time(times, released, -half, fall, stop) * 1e9,
            "gate_at_fall_v": value_at(times, waves["gate"], fall),
            "vdda_at_fall_v": value_at(times, waves["VDDA"], fall),
            "gate_min_after_fall_v": min(value for time, value in zip(times, waves["gate"]) if fall <= time <= stop)}


def pulse_from_ready(case, netlist_text, array, pulse_at, drive=False):
    folder = WORK / case.name
    folder.mkdir(parents=True, exist_ok=True)
    copy = WaveCase(case.name, case.corner, "pulse", bench=pulse_deck(folder, pulse_at, drive=drive))
    factor, log, cpu = ramp.run_case(copy, netlist_text, array, folder)
    values, failures = ramp.judge(copy, spice.figures(log))
    times, waves = read_waves(folder / "waves.txt", PULSE_PROBES)
    values.update(reset_after_fall(case, times, waves))
    failures += ramp.limit_failures(case.name, values, READY_GLITCH_LIMITS)
    return factor, values, failures, cpu


def pulse_from_ready_driven(case, netlist_text, array, pulse_at):
    return pulse_from_ready(case, netlist_text, array, pulse_at, drive=True)


def single_figures(log, names, where):
    """The named figures of a log, each of which must appear exactly once."""
    figures = spice.figures(log)
    for name in names:
        if len(figures.get(name, [])) != 1:
            raise FigureError(f"{where}: {len(figures.get(name, []))} values of {name} in the log, needs 1")
    return {name: figures[name][0] for name in names}


def pulse_in_ramp(case, netlist_text, array, pulse_at):
    folder = WORK / case.name
    folder.mkdir(parents=True, exist_ok=True)
    copy = WaveCase(case.name, case.corner, "pulse", bench=pulse_deck(folder, pulse_at, ramp_control(pulse_at)))
    factor, log, cpu = ramp.run_case(copy, netlist_text, array, folder)
    values = single_figures(log, ("erase_delay_ns", "gate_min_v", "vdda_min_v"), case.name)
    times, waves = read_waves(folder / "waves.txt", PULSE_PROBES)
    after = reset_after_fall(case, times, waves)
    if after["rst_delay_ns"]:
        raise FigureError(f"{case.name}: RST was low when PWR_EN fell, so the pulse missed the ramp")
    values.update(rst_low_ns=after["rst_glitch_ns"], ready_high_ns=after["ready_glitch_ns"],
                  **{name: after[name] for name in ("released_high_ns", "gate_at_fall_v", "vdda_at_fall_v")})
    return factor, values, ramp.limit_failures(case.name, values, RAMP_PULSE_LIMITS), cpu


def run_mismatch(netlist_text, array, seeds, jobs):
    """The pulse deck with device mismatch at the mismatch corners, one run for each seed from 1 to seeds."""
    runs = [(name, corner, seed) for name, corner in MISMATCH_CORNERS.items() for seed in range(1, seeds + 1)]

    def one(run):
        name, corner, seed = run
        case = ramp.Case(f"mismatch_{name}_{seed}", corner, "pulse")
        say(f"running {case.name}")
        try:
            factor, log, cpu = ramp.run_case(case, netlist_text, array, WORK / case.name, seed)
            values, failures = ramp.judge(case, spice.figures(log))
        except (ramp.CheckError, spice.SpiceError, OSError, ValueError) as error:
            say(f"ERROR: {case.name}: {error}")
            return case.name, None
        return case.name, (factor, values, failures, cpu)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, runs))
    print_table(f"70 ns pulse at 30 us with device mismatch, seeds 1 to {seeds}",
                [(name, *result[:2], result[3]) for name, result in results if result],
                ["erase_high_us", "enable_low_us", "run_out_us", "enable_rises", "erase_falls", "resets", "releases",
                 "largest_step_ns", "ramp_us", "release_after_us", "vdda_min_v"])
    return verdict([(name, result[2] if result else None) for name, result in results], "mismatch runs")


# The pulse deck loads VDDA with a capacitor for the charge that the extracted array draws; the load check
# measures that charge and runs the deck at tt with the capacitor and with the extracted array.
LOAD_LINE = "Cload vdda 0 0.54p"
ARRAY_LINE = "Xarray " + "0 " * 24 + "vdda 0 puf8x8"
CHARGE_DECK = [
    ARRAY_LINE,
    "Vs vdda 0 pwl(0 0 1u {vdd} 3u {vdd})",
    ".control",
    "set num_threads=1",
    "tran 1n 3u 0 2n",
    "let q = -integ(i(vs))",
    "meas tran q_ramp find q at=1u",
    "meas tran q_end find q at=3u",
    "let leak_ramp = (q_end - q_ramp) / 4",
    "let supply_pf = (q_ramp - leak_ramp) / {vdd} * 1e12",
    "let leak_ua = (q_end - q_ramp) / 2u * 1e6",
    "print supply_pf leak_ua",
    ".endc",
    ".end",
]


def supply_charge(array):
    """The array's supply charge over a 1 us ramp to VDD at tt, less the leakage over the ramp (half the
    leakage at VDD, taken from the 2 us held at VDD), as a capacitance."""
    corner = spice.corners()["tt"]
    folder = WORK / "supply_charge"
    head = spice.header("array supply charge at tt", corner, includes=[array])
    body = [line.replace("{vdd}", f"{corner.vdd:g}") for line in CHARGE_DECK]
    usage = {}
    log = spice.run("\n".join(head + body) + "\n", folder, usage=usage)
    return single_figures(log, ("supply_pf", "leak_ua"), "supply charge"), usage["cpu_s"]


def load_check(netlist_text, array, jobs):
    """The array's supply charge, and the pulse deck at tt with the capacitor and with the extracted array."""
    values, cpu = supply_charge(array)
    say(f"array supply charge over a 1 us ramp at tt: {values['supply_pf']:.4f} pF less leakage, "
        f"leakage {values['leak_ua']:.4g} uA at VDD, {cpu:.1f} CPU-s")
    corner = spice.corners()["tt"]

    def one(load):
        folder = WORK / f"load_{load}"
        folder.mkdir(parents=True, exist_ok=True)
        source = ramp.PULSE_DECK
        lines = source.read_text().splitlines()
        if load == "array":
            lines[line_index(lines, LOAD_LINE.lower(), source)] = ARRAY_LINE
        bench = folder / source.name
        bench.write_text("\n".join(lines) + "\n")
        case = WaveCase(f"load_{load}", corner, "pulse", bench=bench, array_load=load == "array")
        factor, log, cpu = ramp.run_case(case, netlist_text, array, folder)
        values, failures = ramp.judge(case, spice.figures(log))
        return f"pulse_tt, {load}", factor, values, cpu, failures

    with ThreadPoolExecutor(min(jobs, 2)) as pool:
        results = list(pool.map(one, ("capacitor", "array")))
    print_table("70 ns pulse at 30 us at tt, VDDA loaded by the capacitor and by the extracted array",
                [result[:4] for result in results],
                ["erase_delay_ns", "erase_high_us", "enable_low_us", "enable_rises", "largest_step_ns", "ramp_us",
                 "release_after_us", "vdda_min_v"])
    return verdict([(result[0], result[4]) for result in results], "load runs")


def verdict(runs, noun):
    """Print the failures of each (name, failures) run, None for one that could not be judged, and the verdict
    line; return the number of runs that failed or could not be judged."""
    failed = []
    for name, failures in runs:
        for failure in failures or []:
            say(failure)
        if failures is None or failures:
            failed.append(name)
    say(f"{'FAIL' if failed else 'PASS'}: {len(runs) - len(failed)} of {len(runs)} {noun} within their limits"
        + (f", failed: {', '.join(failed)}" if failed else ""))
    return len(failed)


def print_table(title, rows, columns):
    say(title)
    print("| case | r_scale | " + " | ".join(columns) + " | ngspice_cpu_s |")
    print("|---" * (len(columns) + 3) + "|")
    for name, factor, values, cpu in rows:
        print(f"| {name} | {factor:.4g} | " + " | ".join(f"{values[column]:.4g}" for column in columns)
              + f" | {cpu:.4g} |", flush=True)


def run_pulses(netlist_text, array, jobs):
    """The pulse deck outside CI: from the ready state at each corner and crossing, the pulse cases' own
    included, once more with standard-cell drive and loads, and during the ramp at the two cases whose first
    release comes after the deck's own pulse time."""
    every = {case.name: case for case in ramp.cases() if case.kind == "ramp"}
    def conditions(case):
        return case.corner.process, case.corner.vdd, case.corner.temp, case.corner.passives

    known = {conditions(case) for case in every.values()}
    for case in ramp.cases():
        if case.kind == "pulse" and conditions(case) not in known:
            every[case.name.removeprefix("pulse_")] = case
    every.update({name: ramp.Case(name, corner, "pulse") for name, corner in EXTRA_PULSE_CORNERS.items()})
    runs = [(f"pulse_{name}", case, pulse_from_ready, READY_PULSE_AT) for name, case in every.items()]
    runs += [(f"pulse_{DRIVEN_CASE}_driven", every[DRIVEN_CASE], pulse_from_ready_driven, READY_PULSE_AT)]
    runs += [(f"ramp_pulse_{name}_{pulse_at * 1e6:g}u", every[name], pulse_in_ramp, pulse_at)
             for name in RAMP_PULSE_CASES for pulse_at in RAMP_PULSE_TIMES]

    def one(run):
        name, case, function, pulse_at = run
        say(f"running {name}, pulse at {pulse_at * 1e6:g} us")
        try:
            factor, values, failures, cpu = function(ramp.Case(name, case.corner, "pulse"), netlist_text, array,
                                                     pulse_at)
        except (FigureError, ramp.CheckError, spice.SpiceError, OSError, ValueError) as error:
            say(f"ERROR: {name}: {error}")
            return name, function, None
        say(f"{name} done in {cpu:.1f} CPU-s" + (f", {len(failures)} failed" if failures else ""))
        return name, function, (factor, values, failures, cpu)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, runs))

    # print both tables
    ready = [(name, *result[:2], result[3]) for name, function, result in results
             if result and function in (pulse_from_ready, pulse_from_ready_driven)]
    during = [(name, *result[:2], result[3]) for name, function, result in results
              if result and function is pulse_in_ramp]
    print_table(f"70 ns pulse at {READY_PULSE_AT * 1e6:g} us, from the ready state", ready,
                ["ready_before_pulse_us", "erase_delay_ns", "rst_delay_ns", "erase_high_us", "enable_low_us",
                 "run_out_us", "enable_rises", "erase_falls", "resets", "releases", "largest_step_ns", "ramp_us",
                 "release_after_us", "vdda_min_v", "vdda_off_v", "rst_glitch_ns", "ready_glitch_ns",
                 "gate_min_after_fall_v"])
    print_table("70 ns pulse during the ramp", during,
                ["vdda_at_fall_v", "gate_at_fall_v", "erase_delay_ns", "rst_low_ns", "ready_high_ns",
                 "released_high_ns", "gate_min_v", "vdda_min_v"])

    return verdict([(name, result[2] if result else None) for name, _, result in results], "pulse runs")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the ramp gate's schematic and its tt waveforms for "
                                                 "doc/rampgate.rst, and write its device table.")
    parser.add_argument("--array", type=Path, default=ROOT / "build" / "extracted" / "puf8x8.spice")
    parser.add_argument("--pulses", action="store_true",
                        help="also run the 70 ns pulse deck from the ready state at every corner and crossing, "
                             "and during the ramp at ss_cold and ff_rc_high")
    parser.add_argument("--mismatch", type=int, default=0, metavar="SEEDS",
                        help="also run the pulse deck with device mismatch under seeds 1 to SEEDS at ff, 1.98 V, "
                             "125 C and at tt, 1.8 V, 125 C")
    parser.add_argument("--load-check", action="store_true",
                        help="also measure the array's supply charge and run the pulse deck at tt with the "
                             "capacitor and with the extracted array on VDDA")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    if arguments.mismatch < 0:
        parser.error("--mismatch must be at least 0")
    if not arguments.array.is_file():
        print(f"rampgate_figures: {arguments.array} is missing; run make extracted", file=sys.stderr)
        return 1

    # draw the schematic and write the device table
    block = rampgate.build()
    WORK.mkdir(parents=True, exist_ok=True)
    netlist_text = block.netlist(GENERATOR)
    (WORK / "rampgate.spice").write_text(netlist_text)
    draw_schematic(block, SCHEMATIC)
    table = WORK / "devices.rst"
    table.write_text(device_table(block))
    print(f"rampgate_figures: wrote {table}")

    # run the bench at tt and plot it
    try:
        corner, times, waves, values, marks = run_waves(netlist_text, arguments.array)
    except (FigureError, ramp.CheckError, spice.SpiceError, OSError) as error:
        print(f"rampgate_figures: ERROR: {error}", file=sys.stderr)
        return 1
    draw_waves(corner, times, waves, values, marks, WAVES)

    failed = 0
    try:
        if arguments.pulses:
            failed += run_pulses(netlist_text, arguments.array, arguments.jobs)
        if arguments.mismatch:
            failed += run_mismatch(netlist_text, arguments.array, arguments.mismatch, arguments.jobs)
        if arguments.load_check:
            failed += load_check(netlist_text, arguments.array, arguments.jobs)
    except (FigureError, ramp.CheckError, spice.SpiceError, OSError, ValueError) as error:
        print(f"rampgate_figures: ERROR: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
