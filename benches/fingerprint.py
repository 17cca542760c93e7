#!/usr/bin/env python3
"""Fingerprint bench of two extracted puf8x8 chips."""

import argparse
import hashlib
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kutsel import spice  # noqa: E402
from kutsel.fingerprint import noise, states  # noqa: E402

CELL = "puf8x8"
ROWS = COLS = 8
CHIPS = states.CHIPS
POWER_UPS = states.POWER_UPS
RAMP = noise.RAMP
KIND = "trrandom"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
TABLES = ROOT / "studies" / "noise"
FIGURES = states.FIGURES
# KLU takes about 28 % less CPU than the default solver on this deck, but it
# rounds each tran differently. The PU1 current that the deck reads lies far below
# abstol and moved by up to 8e-4 of its value between power-ups at tt, while
# another mismatch draw moved it by a factor of about 2 in the first samples.
OPTIONS = "klu"
CURRENT_AGREE = 1e-2
AGREE = states.AGREE


USAGE = """Power up two extracted puf8x8 chips, A and B, twice and print hw_pct, hd_inter_pct and hd_intra_pct.

Under signoff this is a bench command and reads the corner, header and
netlist from SIGNOFF_*. Outside signoff give a corner and a run folder:

    python3 benches/fingerprint.py --corner tt --seed 3 --mismatch -o build/fingerprint/tt_3
"""


class BenchError(RuntimeError):
    pass


def ports():
    """The port list of a chip: wordlines and bitlines at 0 V, then VDDA and ground."""
    held = ["0"] * (ROWS + 2 * COLS)
    return " ".join(held + ["vdda", "0"])


def storage(chip):
    """Hierarchical storage nets of one chip in bit order, Q then QB."""
    cells = sorted(((row, col) for row in range(ROWS) for col in range(COLS)),
                   key=lambda cell: states.bit_index(*cell, COLS))
    q = [f"x{chip}.{states.storage_nets(row, col)[0]}" for row, col in cells]
    qb = [f"x{chip}.{states.storage_nets(row, col)[1]}" for row, col in cells]
    return q, qb


def pull_up(netlist):
    """Name the PU1 device of cell 0,0 of chip A, and check that every storage net is in the netlist.

    PU1 is the PMOS from VDDA to q_0_0 gated by qb_0_0. A storage net that the
    netlist lacks would leave its noise source on a new floating node.
    """
    q, qb = states.storage_nets(0, 0)
    inside = False
    found = []
    nets = set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == CELL
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "Xx" and len(fields) >= 6:
            drain, gate, source, body, model = fields[1:6]
            nets.update((drain, gate, source, body))
            if "pfet" in model and gate == qb and {drain, source} == {q, "VDDA"}:
                found.append((fields[0].lower(), model.lower()))
    missing = [net for row in range(ROWS) for col in range(COLS) for net in states.storage_nets(row, col)
               if net not in nets]
    if missing:
        raise BenchError(f"{netlist}: {len(missing)} storage nets reach no device, the first {missing[0]}")
    if len(found) != 1:
        raise BenchError(f"{netlist}: {len(found)} devices match PU1 of cell 0,0, where one is needed")
    name, model = found[0]
    return f"@m.xa.{name}.m{model}[id]"


def stop_time(vdd, end_vdda):
    """The time at which the linear ramp passes the end voltage."""
    if not end_vdda < vdd:
        raise BenchError(f"VDD {vdd:g} V does not pass the end voltage {end_vdda:g} V")
    return RAMP * end_vdda / vdd


def deck(title, includes, vdd, table, current, power_ups=POWER_UPS, kind=KIND, options=OPTIONS, chips=CHIPS,
         after=()):
    """Write the deck with the noise step, solver step and end voltage of the table.

    `includes` are lines that bring in the models and the cell. `chips` names
    the chips, A and B for the bench; with one chip the deck prints hw and
    hd_intra and no inter-chip distance. `after` are control lines run after
    the last power-up.
    """
    if power_ups < 2:
        raise BenchError(f"{power_ups} power-ups; the figures need at least two")
    chips = tuple(chips)
    if not 1 <= len(chips) <= 2 or len(set(chips)) != len(chips) or chips[0] != CHIPS[0]:
        raise BenchError(f"chips {chips!r}: the deck holds chip {CHIPS[0]} first and at most two chips")
    if table.step is None or table.end_vdda is None:
        raise BenchError(f"the {table.corner} table gives no noise step or end voltage")
    stop = stop_time(vdd, table.end_vdda)
    limit = "" if table.tmax is None else f" 0 {table.tmax:g}"
    nodes = {chip: storage(chip) for chip in chips}
    lines = [title, *includes]
    if options:
        lines.append(f".option {options}")
    lines.append(f"* {'two chips' if len(chips) == 2 else 'one chip'}; wordlines and bitlines at 0 V")
    lines += [f"X{chip} {ports()} {CELL}" for chip in chips]
    lines.append(f"Vdda vdda 0 {noise.ramp_source(vdd)}")
    every = [node for chip in chips for pair in nodes[chip] for node in pair]
    lines += noise.source_lines(every, "vdda", table, table.step, kind, 0.0)
    bits = ROWS * COLS
    lines += [".control", "save v(vdda) " + " ".join(f"v({node})" for node in every) + f" {current}"]
    for index in range(1, power_ups + 1):
        state = f"powerup_{index}.txt"
        lines += [
            f"* power-up {index}",
            f"tran {table.step:g} {stop:.6e}{limit}",
            f"set p{index} = $curplot",
            "let last = length(time) - 1",
            f"let points_{index} = length(time)",
            f"echo time_points_{index} = $&points_{index}",
            # read PU1 before the noise gate opens at half a step, so that it follows the mismatch draw alone
            f"meas tran current_{index} find {current} at={table.step / 4:g}",
            "let fvdda = v(vdda)[last]",
            f"echo vdda $&fvdda > {state}",
        ]
        for chip in chips:
            for side, names in zip(("q", "qb"), nodes[chip]):
                vector = f"{side}{chip}"
                lines.append(f"let {vector} = vector({bits})")
                lines += [f"let {vector}[{bit}] = v({name})[last]" for bit, name in enumerate(names)]
                lines.append(f"echo {chip} {side} $&{vector} >> {state}")
            lines += [
                f"let d{chip} = q{chip} - qb{chip}",
                f"let b{chip} = d{chip} gt 0",
                f"let o{chip} = abs(d{chip}) lt {states.UNRESOLVED:g} * fvdda",
            ]
        lines.append("let open = " + " + ".join(f"mean(o{chip}) * {bits}" for chip in chips))
        lines.append(f"echo unresolved_{index} = $&open")
    first = [f"{{$p1}}.b{chip}" for chip in chips]
    lines += [
        "* figures from the final node voltages",
        "let hw = 100 * (" + " + ".join(f"mean({vector})" for vector in first) + f") / {len(chips)}",
    ]
    if len(chips) == 2:
        lines.append(f"let inter = 100 * mean({first[0]} ne {first[1]})")
    pairs = [f"mean({{$p1}}.b{chip} ne {{$p{index}}}.b{chip})" for chip in chips
             for index in range(2, power_ups + 1)]
    lines.append("let intra = 100 * (" + " + ".join(pairs) + f") / {len(pairs)}")
    lines.append("echo deck_hw_pct = $&hw")
    if len(chips) == 2:
        lines.append("echo deck_hd_inter_pct = $&inter")
    lines.append("echo deck_hd_intra_pct = $&intra")
    lines += list(after)
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def supply_of(text):
    """The value of the supply source in a deck."""
    found = [line.split(None, 3)[3] for line in text.splitlines() if line.lower().startswith("vdda vdda 0 ")]
    if len(found) != 1:
        raise BenchError(f"the deck holds {len(found)} supply sources Vdda, where one is needed")
    return found[0].strip()


def netlist_digest(netlist, cell=CELL):
    """SHA-256 of the lines of the cell's subcircuit, from .subckt to .ends, each ended by a newline.

    signoff gives the bench the extracted netlist inside a file of its own, so
    only the subcircuit itself identifies the netlist.
    """
    lines = Path(netlist).read_text().splitlines()
    start = [index for index, line in enumerate(lines)
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(start) != 1:
        raise BenchError(f"{netlist} holds {len(start)} subcircuits {cell}, where one is needed")
    end = next((index for index in range(start[0], len(lines)) if lines[index].strip().lower().startswith(".ends")),
               None)
    if end is None:
        raise BenchError(f"{netlist}: the subcircuit {cell} has no .ends")
    block = "".join(line + "\n" for line in lines[start[0]:end + 1])
    return hashlib.sha256(block.encode()).hexdigest()


def form(table, netlist, text):
    """Compare the bench form of this run, its netlist and supply source, with the one the table's steps were chosen on.

    The netlist is named by the digest of its puf8x8 subcircuit.

    Returns the lines of form.txt and whether the form is the table's. A run
    on another form still gives its figures, and the own check of the
    exported states fails it, so that the steps are chosen again for that form.
    """
    digest = netlist_digest(netlist)
    supply = supply_of(text)
    held = digest == table.form_netlist and supply == table.form_supply
    lines = [f"netlist_sha256 = {digest}", f"table_netlist_sha256 = {table.form_netlist}",
             f"supply = {supply}", f"table_supply = {table.form_supply}", f"form = {'held' if held else 'other'}"]
    return "\n".join(lines) + "\n", held


def table_for(corner, process=None, temp=None, vdd=None, path=None):
    """Read the corner's noise table, or the table at `path`, and refuse one made for other conditions."""
    path = TABLES / f"{corner}.tsv" if path is None else Path(path)
    table = noise.read_table(path)
    if table.corner != corner:
        raise BenchError(f"{path} is the table of corner {table.corner}, and this run is at {corner}")
    if process is not None and process != table.process:
        raise BenchError(f"{path} is made for process {table.process}, and this run is at {process}")
    for name, given, held in (("temperature", temp, table.temp), ("supply", vdd, table.vdd)):
        if given is not None and abs(float(given) - held) > 1e-9:
            raise BenchError(f"{path} is made for {name} {held:g}, and this run is at {given}")
    return table


def resolved(found, power_ups=POWER_UPS):
    """Fail a run in which a power-up left a cell unresolved, from the log's figures."""
    for index in range(1, power_ups + 1):
        open_cells = found.get(f"unresolved_{index}")
        if open_cells is None or len(open_cells) != 1:
            raise BenchError(f"the log gives no single unresolved_{index}")
        if open_cells[0] != 0:
            raise BenchError(f"power-up {index} left {open_cells[0]:g} storage node pairs unresolved")


def agreed(found, second):
    """Return the deck's figures deck_NAME for each NAME of `second`, failing where one differs from it."""
    figures = {}
    for name, value in second.items():
        values = found.get(f"deck_{name}")
        if values is None or len(values) != 1:
            raise BenchError(f"the log gives no single deck_{name}")
        if abs(values[0] - value) > AGREE:
            raise BenchError(f"{name}: the deck gives {values[0]:g} and the exported states {value:g}")
        figures[name] = values[0]
    return figures


def run_figures(found, power_ups=POWER_UPS):
    """Return the PU1 current and the time points of each power-up from the log's figures.

    The run fails when the PU1 current of a later power-up differs from the
    first, because then the mismatch draw was not kept.
    """
    figures = {}
    currents = [found.get(f"current_{index}") for index in range(1, power_ups + 1)]
    if any(value is None or len(value) != 1 for value in currents):
        raise BenchError("the log lacks a PU1 current of a power-up")
    first = currents[0][0]
    for index, value in enumerate(currents[1:], start=2):
        if not abs(value[0] - first) <= CURRENT_AGREE * abs(first):
            raise BenchError(f"the PU1 current of cell 0,0 of chip A is {first:g} A in power-up 1 and {value[0]:g} A "
                             f"in power-up {index}; the mismatch draw was not kept")
    for index, value in enumerate(currents, start=1):
        figures[f"pu1_current_a_{index}"] = value[0]
    for index in range(1, power_ups + 1):
        points = found.get(f"time_points_{index}")
        if points is None or len(points) != 1 or points[0] < 2:
            raise BenchError(f"the log gives no single time_points_{index}")
        figures[f"time_points_{index}"] = points[0]
    return figures


def evaluate(log, folder, power_ups=POWER_UPS):
    """Read the deck's figures and recompute them from the exported states; return the figures."""
    found = spice.figures(log)
    resolved(found, power_ups)
    second, by_chip = states.recompute(folder, CHIPS, ROWS * COLS, power_ups)
    figures = agreed(found, second)
    figures.update(run_figures(found, power_ups))
    return figures, by_chip


def main(argv=None):
    parser = argparse.ArgumentParser(description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="run outside signoff at this corner of the specification")
    parser.add_argument("--seed", type=int, default=1, help="mismatch and noise seed outside signoff")
    parser.add_argument("--mismatch", action="store_true", help="draw mismatch outside signoff")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="extracted puf8x8 outside signoff")
    parser.add_argument("--power-ups", type=int, default=POWER_UPS)
    parser.add_argument("--kind", choices=noise.KINDS, default=KIND, help="noise source")
    parser.add_argument("--table", help="noise table outside signoff, in place of the corner's table under studies/noise")
    parser.add_argument("-o", "--output", help="run folder outside signoff")
    args = parser.parse_args(argv)

    try:
        if os.environ.get("SIGNOFF_DIR") and args.corner is None:
            if args.table is not None:
                parser.error("under signoff the bench takes the corner's own table; --table is for runs outside it")
            folder = Path(os.environ["SIGNOFF_DIR"])
            corner = os.environ["SIGNOFF_CORNER"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            table = table_for(corner, os.environ.get("SIGNOFF_PROCESS"), os.environ.get("SIGNOFF_TEMP"), vdd)
            netlist = os.environ["SIGNOFF_NETLIST"]
            includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
            seed = os.environ.get("SIGNOFF_SEED") or "none"
        else:
            if args.corner is None or args.output is None:
                parser.error("outside signoff give --corner and -o")
            known = spice.corners()
            if args.corner not in known:
                parser.error(f"unknown corner {args.corner!r}; known: {', '.join(known)}")
            info = known[args.corner]
            folder = Path(args.output)
            vdd = info.vdd
            table = table_for(args.corner, info.process, info.temp, vdd, args.table)
            netlist = args.netlist
            if not Path(netlist).is_file():
                raise BenchError(f"{netlist} is missing; run make extracted")
            includes = spice.header("", info, [netlist], mismatch=args.mismatch, seed=args.seed)[1:]
            corner = args.corner
            seed = args.seed
        title = f"fingerprint: two puf8x8 chips, {args.power_ups} power-ups, {corner}, seed {seed}, {args.kind}"
        text = deck(title, includes, vdd, table, pull_up(netlist), args.power_ups, args.kind)
        usage = {}
        log = spice.run(text, folder, usage=usage)
        figures, _ = evaluate(log, folder, args.power_ups)
        figures["ngspice_cpu_s"] = usage["cpu_s"]
        lines, held = form(table, netlist, text)
        (folder / "form.txt").write_text(lines)
        figures["form_held"] = int(held)
    except (BenchError, spice.SpiceError, states.FingerprintError, noise.TableError, KeyError,
            ValueError) as error:
        print(f"fingerprint: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
