#!/usr/bin/env python3
"""Noise table against hand calculations."""

import argparse
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel import spice  # noqa: E402
from kutsel.fingerprint import noise  # noqa: E402

CELL = ROOT / "build" / "puf6t.spice"
# VDDA of the low check point of each corner, where the kit's own density lies above 2 q (I_PD + I_PU).
# A raised entry there would equal the hand value by construction, so a raised entry fails.
LOW_VDDA = {"tt": 0.45, "ss": 0.45, "ff": 0.60}
GAMMA = 1.0
# A band exactly a factor of 2 wide fails every table scaled by 2 or by 1/2
# whose unscaled ratio lies inside it. It sits above 1 because the kit's
# holistic thermal noise model gives more than both textbook values.
BAND = (0.8, 1.6)
# net current into Q at the trip point, as a share of the pull-down current
TRIP_TOLERANCE = 0.01

PD1 = "@m.xdut.xpd1.msky130_fd_pr__nfet_01v8"
PU1 = "@m.xdut.xpu1.msky130_fd_pr__pfet_01v8"


class CheckError(RuntimeError):
    pass


@dataclass
class Operating:
    vdda: float
    trip: float
    id_n: float
    id_p: float
    gm_n: float
    gm_p: float
    net: float


@dataclass
class Verdict:
    name: str
    vdda: float
    table: float
    hand: float
    formula: str

    @property
    def ratio(self):
        return self.table / self.hand

    @property
    def passed(self):
        return BAND[0] <= self.ratio < BAND[1]


def table_corner(table):
    """Return the corner that a noise table was made at."""
    return spice.Corner(table.corner, table.process, table.vdd, table.temp)


def low_vdda(table):
    """Return the low check point of the table's corner."""
    if table.corner not in LOW_VDDA:
        raise CheckError(f"no low check point for corner {table.corner!r}; known: {', '.join(LOW_VDDA)}")
    return LOW_VDDA[table.corner]


def operating_points(table, cell, folder, supplies=None):
    """Hold Q and QB at the table's trip voltages and read both devices.

    The supplies are the table's full supply and its corner's low check point unless given.
    """
    corner = table_corner(table)
    wanted = [table.at(vdda) for vdda in (supplies if supplies is not None else (table.vdd, low_vdda(table)))]
    lines = spice.header(f"puf6t operating points for the noise check, {table.corner}", corner, [cell])
    lines += ["Xdut 0 0 0 vdda 0 q qb puf6t", "Vdd vdda 0 0", "Vm m 0 0", "Vq m q 0", "Vqb m qb 0", ".control"]
    for point in wanted:
        lines += [
            f"alter vdd dc={point.vdda:g}",
            f"alter vm dc={point.trip:.9g}",
            "op",
            f"print {PD1}[id] {PU1}[id] {PD1}[gm] {PU1}[gm] i(vq)",
        ]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), folder, timeout=300)
    names = {"id_n": f"{PD1}[id]", "id_p": f"{PU1}[id]", "gm_n": f"{PD1}[gm]", "gm_p": f"{PU1}[gm]"}

    # ngspice prints '@...[id] = value', which the figure pattern does not take
    values = {key: [] for key in names}
    values["net"] = []
    for line in log.splitlines():
        if "=" not in line:
            continue
        left, right = (part.strip() for part in line.split("=", 1))
        for key, name in names.items():
            if left == name:
                values[key].append(float(right))
        if left == "i(vq)":
            values["net"].append(float(right))
    for key, series in values.items():
        if len(series) != len(wanted):
            raise CheckError(f"{folder}: {len(series)} values of {key} for {len(wanted)} operating points")
    return [Operating(point.vdda, point.trip, *(values[key][index] for key in ("id_n", "id_p", "gm_n", "gm_p", "net")))
            for index, point in enumerate(wanted)]


def judge(table, full, low):
    """Compare the table with 4 k T gamma (gm_n + gm_p) at full supply and 2 q (I_PD + I_PU) at the low point."""
    for point in (full, low):
        if table.at(point.vdda).raised:
            raise CheckError(f"VDDA {point.vdda:g} V: the {table.corner} entry is raised to the shot-noise floor, "
                             "which equals the hand value by construction, so this point checks nothing")
        if abs(point.net) > TRIP_TOLERANCE * abs(point.id_n):
            raise CheckError(f"VDDA {point.vdda:g} V: {point.net:.3g} A flows into Q at the table's trip voltage "
                             f"{point.trip:g} V, over {TRIP_TOLERANCE:.0%} of the pull-down current {point.id_n:.3g} A")
    thermal = 4 * noise.BOLTZMANN * table_corner(table).kelvin * GAMMA * (abs(full.gm_n) + abs(full.gm_p))
    shot = 2 * noise.ELECTRON * (abs(low.id_n) + abs(low.id_p))
    return [
        Verdict("thermal", full.vdda, table.at(full.vdda).density, thermal, f"4 k T gamma (gm_n + gm_p), gamma = {GAMMA:g}"),
        Verdict("shot", low.vdda, table.at(low.vdda).density, shot, "2 q (I_PD + I_PU)"),
    ]


def check(path, cell):
    """Check one table and print its verdicts; return whether it passed."""
    try:
        table = noise.read_table(path)
        if not Path(cell).is_file():
            raise CheckError(f"{cell} is missing; run make first")
        with tempfile.TemporaryDirectory(prefix="noise_check_") as folder:
            full, low = operating_points(table, cell, folder)
        verdicts = judge(table, full, low)
    except (noise.TableError, spice.SpiceError, CheckError, ValueError) as error:
        print(f"noise_table: FAIL: {error}", file=sys.stderr)
        return False

    print(f"noise_table: {path}, corner {table.corner}, band {BAND[0]:g} to {BAND[1]:g} times the hand value")
    for verdict in verdicts:
        print(f"  {verdict.name:8s} VDDA {verdict.vdda:5.3f} V  table {verdict.table:.4e}  hand {verdict.hand:.4e} "
              f"A2/Hz  ratio {verdict.ratio:.3f}  {'pass' if verdict.passed else 'FAIL'}  ({verdict.formula})")
    return all(verdict.passed for verdict in verdicts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check noise tables against hand calculations.")
    parser.add_argument("tables", nargs="+", help="tables written by studies/noise_sizing.py")
    parser.add_argument("--cell", default=str(CELL), help="netlist of puf6t")
    options = parser.parse_args(argv)

    failed = [path for path in options.tables if not check(path, options.cell)]
    if failed:
        print(f"noise_table: FAIL: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"noise_table: pass, {len(options.tables)} of {len(options.tables)} tables")
    return 0


if __name__ == "__main__":
    sys.exit(main())
