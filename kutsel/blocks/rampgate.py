"""Ramp gate of the array supply."""

import math
from dataclasses import dataclass

from kutsel import prims, tech
from kutsel.circuit import Circuit, Instance

NAME = "rampgate"
PORTS = ["VDD", "VSS", "PWR_EN", "VDDA", "RST", "READY", "ERASE"]

TAU = 10e-6
CAP = 5e-12

# res_xhigh_po_0p35 at tt, 27 C, 1 V across one segment: R = slope * l + offset, measured in ngspice
RES_DEVICE = "res_xhigh_po_0p35"
RES_SLOPE = 7376.1          # ohm per um, 2581.6 ohm per drawn square
RES_OFFSET = -236.5         # ohm per segment, the heads less the model's length shrink
RES_SEGMENT = (2.0, 17.0)   # um
RES_SEGMENTS = (2, 64)

# cap_mim_m3_1: C = CAP_AREA (w + CAP_GROW) (l + CAP_GROW) for one unit
CAP_DEVICE = "cap_mim_m3_1"
CAP_AREA = 2.0e-15          # F per um2
CAP_GROW = 0.15             # um
CAP_UNITS = 16
GRID = 0.005                # um

# devices as (w, l) in um
SWITCH = (20.0, 0.15)
PULL_UP = (4.0, 0.15)
DISCHARGE = (4.0, 0.15)
REPLICA = (80.0, 0.15)
SINK = (0.42, 16.0)
HOLD = (2.0, 0.15)          # at 5 pF, scaled with C above it
KICK = (0.42, 8.0)          # at 5 pF, w/l scaled with C
KICK_LENGTH = 8.0           # um, longest device of a kick stack
KICK_STOP = ((2.0, 0.15), (0.42, 2.0))      # nfet, pfet: low threshold on the detector
ARM_DELAY = ((0.42, 16.0), (0.42, 1.0))     # nfet, pfet
ARM_CAP = (5.0, 5.0)
GATE_HIGH = ((0.42, 2.0), (4.0, 0.15))      # nfet, pfet: high threshold on the gate
SCHMITT = ((0.84, 0.15), (0.42, 0.15), (0.84, 0.15), (0.84, 0.15))   # nfet and pfet stacks, nfet and pfet feedback
DRIVER = ((1.0, 0.15), (2.0, 0.15))
RESET_DRIVER = ((2.0, 0.15), (2.0, 0.15))
LOGIC = ((0.42, 0.15), (0.84, 0.15))

# minimum off time, provisional at 10 us
TIMER_SEGMENTS = 32
TIMER_LENGTH = 16.98        # um, 4.0 Mohm in all
TIMER_CAP = (10.0, 10.0)    # nfet gates as the timer capacitor
TIMER_CAPS = 6
TIMER_SCHMITT = ((0.42, 0.15), (0.42, 0.5), (0.42, 0.15), (0.42, 0.5))  # as SCHMITT, for t and for the enable


class RampgateError(ValueError):
    pass


@dataclass(frozen=True)
class Sizing:
    tau: float
    unit: float             # MiM unit side, um
    segments: int
    length: float           # resistor segment, um
    kick: tuple             # w, l and count of the kick devices in series
    hold: tuple

    @property
    def capacitance(self):
        return unit_capacitance(self.unit) * CAP_UNITS

    @property
    def resistance(self):
        return self.segments * segment_resistance(self.length)


def unit_capacitance(side):
    return CAP_AREA * (side + CAP_GROW) ** 2


def segment_resistance(length):
    return RES_SLOPE * length + RES_OFFSET


def cap_range():
    limits = tech.CAPACITORS[CAP_DEVICE]
    return CAP_UNITS * unit_capacitance(limits.min_w), CAP_UNITS * unit_capacitance(limits.max_w)


def res_range():
    return (RES_SEGMENTS[0] * segment_resistance(RES_SEGMENT[0]),
            RES_SEGMENTS[1] * segment_resistance(RES_SEGMENT[1]))


def _number(name, value, accepted):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RampgateError(f"{name} must be a number from {accepted}, not {value!r}")
    return float(value)


def _on_grid(value):
    return round(round(value / GRID) * GRID, 6)


def _unit_side(cap):
    limits = tech.CAPACITORS[CAP_DEVICE]
    side = _on_grid(math.sqrt(cap / (CAP_UNITS * CAP_AREA)) - CAP_GROW)
    return min(max(side, limits.min_w), limits.max_w)


def size(tau=TAU, cap=CAP):
    """Size the MiM units for cap and the resistor for tau = R C, and scale the kick and hold with C."""
    low, high = cap_range()
    cap = _number("cap", cap, f"{low:.4g} to {high:.4g} F")
    r_low, r_high = res_range()
    reference = CAP_UNITS * unit_capacitance(_unit_side(cap if low <= cap <= high else CAP))
    tau = _number("tau", tau, f"{r_low * reference:.4g} to {r_high * reference:.4g} s at cap = {reference:.4g} F")
    if not low <= cap <= high:
        raise RampgateError(f"cap = {cap:.4g} F is outside {low:.4g} to {high:.4g} F, what {CAP_UNITS} "
                            f"{CAP_DEVICE} units of {tech.CAPACITORS[CAP_DEVICE].min_w:g} to "
                            f"{tech.CAPACITORS[CAP_DEVICE].max_w:g} um give")
    unit = _unit_side(cap)
    capacitance = CAP_UNITS * unit_capacitance(unit)
    if not r_low * capacitance <= tau <= r_high * capacitance:
        raise RampgateError(f"tau = {tau:.4g} s is outside {r_low * capacitance:.4g} to {r_high * capacitance:.4g} s, "
                            f"what {r_low / 1e3:.4g} kohm to {r_high / 1e6:.4g} Mohm of {RES_DEVICE} give "
                            f"with cap = {capacitance:.4g} F")
    resistance = tau / capacitance
    segments = max(RES_SEGMENTS[0], math.ceil(resistance / segment_resistance(RES_SEGMENT[1])))
    length = _on_grid((resistance / segments - RES_OFFSET) / RES_SLOPE)

    # The kick's w/l follows C, so the gate slews at release as at 5 pF, and the hold sinks what it draws.
    ratio = capacitance / (CAP_UNITS * unit_capacitance(_unit_side(CAP)))
    if ratio >= 1:
        kick = (_on_grid(KICK[0] * ratio), KICK[1], 1)
    else:
        count = math.ceil(KICK[1] / ratio / KICK_LENGTH - 1e-9)
        kick = (KICK[0], _on_grid(KICK[1] / ratio / count), count)
    hold = (_on_grid(HOLD[0] * max(ratio, 1.0)), HOLD[1])
    return Sizing(tau, unit, segments, length, kick, hold)


@dataclass
class Block:
    """A block's circuit, the primitives that it places and its sizes."""

    name: str
    circuit: Circuit
    parts: list
    sizing: Sizing

    def netlist(self, generator):
        """The subcircuit with the subcircuits of its parts ahead of it."""
        return "\n".join([part.circuit.spice(generator) for part in self.parts] + [self.circuit.spice(generator)])


class _Gates:
    """Static CMOS gates on VDD and VSS, written into a circuit."""

    def __init__(self, circuit):
        self.circuit = circuit

    def nmos(self, name, drain, gate, source, size=LOGIC[0]):
        self.circuit.mosfet(name, "nfet_01v8", drain, gate, source, "VSS", *size)

    def pmos(self, name, drain, gate, source, size=LOGIC[1]):
        self.circuit.mosfet(name, "pfet_01v8", drain, gate, source, "VDD", *size)

    def inverter(self, name, a, y, sizes=LOGIC):
        self.nmos(f"{name}N", y, a, "VSS", sizes[0])
        self.pmos(f"{name}P", y, a, "VDD", sizes[1])

    def nand(self, name, inputs, y, sizes=LOGIC):
        """The first input drives the device next to VSS."""
        below = "VSS"
        for index, a in enumerate(inputs):
            above = y if index == len(inputs) - 1 else f"{name.lower()}_{index}"
            self.nmos(f"{name}N{index}", above, a, below, sizes[0])
            self.pmos(f"{name}P{index}", y, a, "VDD", sizes[1])
            below = above

    def schmitt(self, name, a, y, sizes):
        """Schmitt inverter: two nfets and two pfets in series, each pair's middle node fed back from y."""
        stack_n, stack_p, feedback_n, feedback_p = sizes
        low, high = f"{name.lower()}n", f"{name.lower()}p"
        self.nmos(f"{name}N1", low, a, "VSS", stack_n)
        self.nmos(f"{name}N2", y, a, low, stack_n)
        self.nmos(f"{name}NF", "VDD", y, low, feedback_n)
        self.pmos(f"{name}P1", high, a, "VDD", stack_p)
        self.pmos(f"{name}P2", y, a, high, stack_p)
        self.pmos(f"{name}PF", "VSS", y, high, feedback_p)

    def nor(self, name, inputs, y):
        """The first input drives the device next to VDD."""
        above = "VDD"
        for index, a in enumerate(inputs):
            below = y if index == len(inputs) - 1 else f"{name.lower()}_{index}"
            self.pmos(f"{name}P{index}", below, a, above)
            self.nmos(f"{name}N{index}", y, a, "VSS")
            above = below


def build(tau=TAU, cap=CAP):
    """The ramp gate for tau = R C, with C kept at cap."""
    sizing = size(tau, cap)
    capacitor = prims.mim_array(CAP_DEVICE, CAP_UNITS, centroid=True, dummies=False, w=sizing.unit, l=sizing.unit,
                                name=f"{NAME}_cap")
    resistor = prims.res_array(RES_DEVICE, sizing.segments, length=sizing.length, name=f"{NAME}_res")
    timer = prims.res_array(RES_DEVICE, TIMER_SEGMENTS, length=TIMER_LENGTH, name=f"{NAME}_timer")

    circuit = Circuit(NAME, list(PORTS))
    gates = _Gates(circuit)

    # switch, slew capacitor and resistor
    gates.pmos("SW", "VDDA", "gate", "VDD", SWITCH)
    circuit.instances.append(Instance("C", capacitor.name, ["gate", "VDDA"]))
    circuit.instances.append(Instance("R", resistor.name, ["gate", "VSS", "VSS"]))

    # off state: gate at VDD, VDDA emptied
    gates.pmos("UP", "gate", "en", "VDD", PULL_UP)
    gates.nmos("DIS", "VDDA", "ERASE", "VSS", DISCHARGE)

    # replica of the switch and its sink
    gates.pmos("REP", "det", "gate", "VDD", REPLICA)
    gates.nmos("SINK", "det", "latb", "VSS", SINK)

    # Arm the latch about 100 ns after the enable rises, so that the edge which releases the gate cannot set it.
    gates.inverter("AD", "en", "armd", ARM_DELAY)
    gates.nmos("CA", "VSS", "armd", "VSS", ARM_CAP)
    gates.nor("ARM", ["ERASE", "armd"], "arm")

    # detector latch, cleared while the enable is low
    gates.nand("SETD", ["arm", "det"], "setd")
    gates.nand("LAT", ["setd", "latb"], "lat")
    gates.nand("LATB", ["arm", "lat"], "latb")

    # hold VDDA and kick the gate until the latch sets; the kick stops as the replica starts to conduct
    gates.nor("HK", ["ERASE", "lat"], "hk")
    gates.nmos("HOLD", "VDDA", "hk", "VSS", sizing.hold)
    gates.inverter("KS", "det", "ksb", KICK_STOP)
    gates.inverter("KSB", "ksb", "ks")
    gates.nor("KK", ["ERASE", "lat", "ks"], "kick")
    w, l, count = sizing.kick
    for index in range(count):
        drain = "gate" if index == 0 else f"kick_{index}"
        source = "VSS" if index == count - 1 else f"kick_{index + 1}"
        gates.nmos(f"KICK{index + 1}" if count > 1 else "KICK", drain, "kick", source, (w, l))

    # Minimum off time: t is held at VDD while enabled and runs down through the timer resistor when not. The
    # charger and the timer's discharge follow the enable through a Schmitt inverter, so a partly set enable
    # cannot feed t, and another raises done, so the set of the enable is regenerative.
    gates.schmitt("TG", "en", "tcb", TIMER_SCHMITT)
    gates.pmos("TCH", "t", "tcb", "VDD")
    circuit.instances.append(Instance("RT", timer.name, ["t", "tdis", "VSS"]))
    gates.nmos("TDS", "tdis", "tcb", "VSS")
    for index in range(TIMER_CAPS):
        gates.nmos(f"CT{index + 1}", "VSS", "t", "VSS", TIMER_CAP)
    gates.schmitt("TS", "t", "done", TIMER_SCHMITT)

    # gate back near VDD
    gates.inverter("GH", "gate", "ghb", GATE_HIGH)
    gates.inverter("GHB", "ghb", "gh")

    # internal enable, cleared by PWR_EN low
    gates.nand("SET", ["PWR_EN", "done", "gh"], "setb")
    gates.nand("EN", ["setb", "enb"], "en")
    gates.nand("ENB", ["PWR_EN", "en"], "enb")
    gates.inverter("ER", "en", "ERASE", DRIVER)

    # Schmitt inverter on the gate
    gates.schmitt("S", "gate", "released", SCHMITT)
    # RST is asserted as soon as the enable falls, because emptying VDDA drags the gate down through C
    gates.nand("RS", ["en", "released"], "RST", RESET_DRIVER)
    gates.inverter("RD", "RST", "READY", DRIVER)

    return Block(NAME, circuit, [capacitor, resistor, timer], sizing)
