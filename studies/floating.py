#!/usr/bin/env python3
"""Scaled noise sources on floating nodes."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))
sys.path.insert(0, str(ROOT / "checks"))

import powerup  # noqa: E402
import symmetry  # noqa: E402
from kutsel import spice  # noqa: E402
from kutsel.fingerprint import noise  # noqa: E402

# 100 Mohm on C(Q) gives a time constant of about 22 NT, where the held
# samples look white; at 10 Mohm (about 2 NT) the rms falls to held_ratio
RESISTANCE = 100e6
# a second point, compared with held_ratio
SHORT_RESISTANCE = 10e6
# the resistor and capacitor pairs stand in for a node whose samples look white: RC of at least 20 NT
WHITE_STEPS = 20
# parallel resistor and capacitor pairs, each with its own source
COPIES = 8
RC_TIME = 100e-6
UNPOWERED_TIME = 5e-6
RC_TOLERANCE = 0.10
# about ten times the statistical error of the rms at 10 Mohm
HELD_TOLERANCE = 0.03


def storage_capacitance(extracted=powerup.EXTRACTED):
    """Return the extracted wiring capacitance on Q, as the symmetry check sums it."""
    path = Path(extracted)
    if not path.is_file():
        raise powerup.StudyError(f"{path} is missing; run signoff extract signoff/puf.toml puf6t")
    try:
        cell = symmetry.pick_subcircuit(path, symmetry.read_subcircuits(path), "puf6t")
        total, _, _ = symmetry.total_capacitance(path, cell, symmetry.read_capacitors(path, cell), "Q")
    except symmetry.NetlistError as error:
        raise powerup.StudyError(str(error)) from None
    return total


def held_ratio(step, tau):
    """Return the rms of held white samples through an RC low pass over sqrt(k T / C).

    Samples of variance s2 held for `step` have the autocorrelation s2 (1 - |u| / step)
    within one step. Through exp(-t / tau) / tau this gives the variance
    s2 R2 (1 - (1 - exp(-r)) / r) with r = step / tau, and k T / C is s2 R2 r / 2
    for the density 2 s2 step of the same samples.
    """
    if step <= 0 or tau <= 0:
        raise ValueError(f"step {step:g} s and time constant {tau:g} s must be positive")
    r = step / tau
    if r < 1e-6:
        return math.sqrt(1 - r / 3)
    return math.sqrt((1 - (1 - math.exp(-r)) / r) / (r / 2))


def rc_time(resistance, capacitance):
    """The time over which the rms is taken: RC_TIME, or 1000 RC where that is longer, so the error stays near 2 %."""
    return max(RC_TIME, 1000 * resistance * capacitance)


def rc_run(folder, step, kind="trrandom", capacitance=None, scale=1.0, corner_name="tt", resistance=RESISTANCE):
    """Drive resistor and capacitor pairs with the scaled source of the resistor's own noise.

    Returns the rms voltage over the pairs and the hand value sqrt(k T / C).
    The resistors are noiseless in a transient, so the source stands in for
    their thermal noise, 4 k T / R, times `scale`.
    """
    corner = spice.corners()[corner_name]
    capacitance = capacitance or storage_capacitance()
    density = 4 * noise.BOLTZMANN * corner.kelvin / resistance * scale
    lines = [f"scaled noise source on {COPIES} resistor and capacitor pairs", f".temp {corner.temp:g}",
             ".option seed=11", "Vref ref 0 dc 0"]
    nodes = []
    for index in range(COPIES):
        lines += [f"R{index} n{index} 0 {resistance:g}", f"C{index} n{index} 0 {capacitance:g}"]
        nodes.append(f"n{index}")
    lines += noise.source_lines(nodes, "ref", noise.flat_table(density, corner.name, corner.temp), step, kind, 0.0)
    # skip ten time constants, so every pair starts in equilibrium
    settle = 10 * resistance * capacitance
    span = rc_time(resistance, capacitance)
    lines += [".control", f"tran {step:g} {settle + span:g}"]
    for index in range(COPIES):
        lines.append(f"meas tran rms{index} rms v(n{index}) from={settle:g} to={settle + span:g}")
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, timeout=600)
    values = spice.figures(log)
    rms = [values.get(f"rms{index}", [None])[0] for index in range(COPIES)]
    if any(value is None for value in rms):
        raise spice.SpiceError(f"{folder}: an rms figure is missing")
    measured = math.sqrt(sum(value ** 2 for value in rms) / COPIES)
    return measured, math.sqrt(noise.BOLTZMANN * corner.kelvin / capacitance)


def unpowered_run(folder, step, kind="trrandom", constant=None, corner_name="tt"):
    """Hold VDDA at 0 V with the scaled sources on Q and QB; return the largest excursions and sqrt(k T / C)."""
    corner = spice.corners()[corner_name]
    table = powerup.table(corner_name)
    cell = powerup.write_cell("pmos", folder)
    lines = spice.header("scaled noise on the unpowered cell", corner, [cell], seed=13)
    lines += [f"Xdut 0 0 0 vdda 0 q qb qb {powerup.STUDY_CELL}", "Vdd vdda 0 dc 0"]
    if constant is None:
        lines += noise.source_lines(["q", "qb"], "vdda", table, step, kind, 0.0)
    else:
        # a constant amplitude, for comparison only
        lines += noise.source_lines(["q", "qb"], "vdda", noise.flat_table(constant, corner.name, corner.temp), step, kind, 0.0)
    lines += [".control", f"tran {step:g} {UNPOWERED_TIME:g}",
              "let aq = abs(v(q))", "let aqb = abs(v(qb))",
              "meas tran worst_q max aq", "meas tran worst_qb max aqb", ".endc", ".end"]
    log = spice.run("\n".join(lines), folder, timeout=600)
    values = spice.figures(log)
    try:
        worst = (values["worst_q"][0], values["worst_qb"][0])
    except KeyError as error:
        raise spice.SpiceError(f"{folder}: no {error} in the log") from None
    return worst, math.sqrt(noise.BOLTZMANN * corner.kelvin / storage_capacitance())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the floating-node checks of the noise sources.")
    parser.add_argument("--step", type=float, default=powerup.STEP, help="noise time step NT in s")
    parser.add_argument("--kind", default="trrandom", choices=noise.KINDS, help="source on the unpowered cell")
    parser.add_argument("--resistance", type=float, default=RESISTANCE,
                        help=f"resistor of the pairs in ohm, at least {WHITE_STEPS} NT / C(Q); the second point "
                             f"takes {SHORT_RESISTANCE / RESISTANCE:g} of it")
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "floating"))
    options = parser.parse_args(argv)
    work = Path(options.work)
    if not (options.step > 0 and options.resistance > 0):
        parser.error("--step and --resistance must be positive")

    failed = []
    capacitance = storage_capacitance()
    resistance = options.resistance
    short = resistance * SHORT_RESISTANCE / RESISTANCE
    if resistance * capacitance < WHITE_STEPS * options.step:
        print(f"floating: RC = {resistance * capacitance * 1e9:.1f} ns on {resistance / 1e6:g} Mohm is under "
              f"{WHITE_STEPS} NT = {WHITE_STEPS * options.step * 1e9:g} ns; give a resistance of at least "
              f"{WHITE_STEPS * options.step / capacitance / 1e6:.0f} Mohm", file=sys.stderr)
        return 2
    for kind in noise.KINDS:
        measured, hand = rc_run(work / f"rc_{kind}", options.step, kind, resistance=resistance)
        print(f"floating: {kind} on {resistance / 1e6:g} Mohm and C(Q) = {capacitance * 1e15:.3f} fF: "
              f"rms {measured * 1e3:.3f} mV, sqrt(kT/C) {hand * 1e3:.3f} mV, ratio {measured / hand:.3f}")
        if abs(measured / hand - 1) > RC_TOLERANCE:
            failed.append(f"{kind} rms off sqrt(kT/C) by more than {RC_TOLERANCE:.0%}")
    # trnoise interpolates between its samples, so only trrandom is held
    measured, hand = rc_run(work / "rc_short", options.step, resistance=short)
    expected = held_ratio(options.step, short * capacitance)
    print(f"floating: trrandom on {short / 1e6:g} Mohm and C(Q): ratio {measured / hand:.3f}, "
          f"held samples give {expected:.3f}")
    if abs(measured / hand / expected - 1) > HELD_TOLERANCE:
        failed.append(f"the {short / 1e6:g} Mohm rms is off the held-sample value by more than "
                      f"{HELD_TOLERANCE:.0%}")
    worst, hand = unpowered_run(work / "unpowered", options.step, options.kind)
    print(f"floating: unpowered cell over {UNPOWERED_TIME * 1e6:g} us: largest |V(Q)| {worst[0] * 1e3:.3f} mV, "
          f"|V(QB)| {worst[1] * 1e3:.3f} mV, sqrt(kT/C) {hand * 1e3:.3f} mV")
    if max(worst) >= hand:
        failed.append("the unpowered cell left sqrt(kT/C)")
    full = powerup.table("tt").points[-1].density
    worst, _ = unpowered_run(work / "constant", options.step, options.kind, constant=full)
    print(f"floating: unpowered cell with a constant source of {full:.3g} A2/Hz: largest |V(Q)| "
          f"{worst[0] * 1e3:.1f} mV, |V(QB)| {worst[1] * 1e3:.1f} mV")
    for item in failed:
        print(f"floating: FAIL: {item}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
