#!/usr/bin/env python3
# Capacitance symmetry check

import argparse
import logging
import re
import sys
import tempfile
from pathlib import Path

from spicelib import SpiceEditor
from spicelib.editor.editor_errors import UnrecognizedSyntaxError
from spicelib.editor.spice_components import SpiceComponent

DEFAULT_PAIRS = [("Q", "QB"), ("BL", "BLB")]

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

# Scale letters are read in any case, as SPICE does, so "3.4fF" and "3.4F" are
# both 3.4e-15 and "1e-15f" is 1e-30. Other trailing letters are refused.
VALUE = re.compile(
    r"(?P<number>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)"
    r"(?P<scale>meg|mil|[tgkmunpfa])?f?",
    re.IGNORECASE,
)

# storage nodes of the array, q_R_C and qb_R_C
CELL_NET = re.compile(r"(qb?)_(0|[1-9]\d*)_(0|[1-9]\d*)", re.IGNORECASE)

# Silence spicelib's own log, which repeats every refused line together with
# its whole pattern. The refusal itself still ends the check.
logging.getLogger("spicelib").setLevel(logging.CRITICAL)


class NetlistError(Exception):
    pass


def parse_value(text):
    match = VALUE.fullmatch(text)
    if match is None:
        raise ValueError(text)
    scale = match["scale"]
    return float(match["number"]) * (SCALES[scale.lower()] if scale else 1.0)


def read_elements(path, circuit):
    elements = []
    for component in circuit.netlist:
        if not isinstance(component, SpiceComponent):
            continue
        line = component.obj.split(";", 1)[0].strip()
        try:
            reference = component.reference
            nodes = [node.lower() for node in component.port_list()]
        except (NotImplementedError, UnrecognizedSyntaxError):
            raise NetlistError(f"{path}: cannot read the line {line!r}") from None
        elements.append({"reference": reference, "fields": line.split(), "nodes": nodes,
                         "value": component.value_str})
    return elements


def read_subcircuits(path):
    text = path.read_text()
    if not text.strip():
        raise NetlistError(f"{path}: empty netlist")

    # Read a copy that ends in .end, which spicelib needs and Magic leaves out
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "netlist.spice"
        copy.write_text(text + "\n.end\n")
        # spicelib raises many unrelated exception types, and each of them
        # means that the netlist cannot be judged.
        try:
            editor = SpiceEditor(copy)
            circuits = [editor.get_subcircuit_named(name) for name in editor.get_subcircuit_names()]
        except Exception as error:
            raise NetlistError(f"{path}: spicelib cannot read the netlist ({type(error).__name__}: {error})") from None

    # Collect each subcircuit with its ports and elements
    subcircuits = {}
    for circuit in circuits:
        header = str(circuit.netlist[0]).split()
        name = header[1]
        if name.lower() in subcircuits:
            raise NetlistError(f"{path}: subcircuit {name} is defined twice")
        ports = [field for field in header[2:] if "=" not in field and field.lower() != "params:"]
        subcircuits[name.lower()] = {"name": name, "ports": ports, "elements": read_elements(path, circuit)}
    return subcircuits


def pick_subcircuit(path, subcircuits, cell):
    if not subcircuits:
        raise NetlistError(f"{path}: no subcircuit (.subckt ... .ends) in the netlist")
    if cell is not None:
        if cell.lower() not in subcircuits:
            names = ", ".join(item["name"] for item in subcircuits.values())
            raise NetlistError(f"{path}: no subcircuit {cell}; found {names}")
        return subcircuits[cell.lower()]
    if len(subcircuits) > 1:
        names = ", ".join(item["name"] for item in subcircuits.values())
        raise NetlistError(f"{path}: several subcircuits ({names}); name one with --cell")
    return next(iter(subcircuits.values()))


def read_capacitors(path, subcircuit):
    capacitors = []
    seen = set()
    for element in subcircuit["elements"]:
        reference, fields = element["reference"], element["fields"]
        if reference in seen:
            raise NetlistError(f"{path}: {fields[0]} appears twice in subcircuit {subcircuit['name']}")
        seen.add(reference)
        if not reference.startswith("C"):
            continue

        # Check the fields on the line itself, because spicelib reads a missing
        # value as empty and drops a bare word after the value.
        if len(fields) < 4 or not element["value"]:
            raise NetlistError(f"{path}: capacitor {fields[0]} has {len(fields)} fields, needs 4")

        # Convert the value here, because spicelib takes "500a" for 500 and
        # ignores trailing letters such as those of "1.2e-16zz".
        try:
            value = parse_value(element["value"])
            for extra in fields[4:]:
                key, _, text = extra.partition("=")
                if key.lower() != "m" or not text:
                    raise ValueError(extra)
                value *= parse_value(text)
        except ValueError as error:
            raise NetlistError(f"{path}: capacitor {fields[0]}: cannot read {error.args[0]!r}") from None
        if value < 0:
            raise NetlistError(f"{path}: capacitor {fields[0]} is negative ({element['value']})")
        first, second = element["nodes"]
        capacitors.append((fields[0], first, second, value))
    return capacitors


def resolve_net(subcircuit, name):
    # Map the name onto the port's own spelling, since SPICE ignores case.
    for port in subcircuit["ports"]:
        if port.lower() == name.lower():
            return port
    return name


def belongs(node, net):
    # With "rc" parasitics the pieces of a net are named NET__label...
    return node == net or node.startswith(net + "__")


def net_appears(subcircuit, net):
    if any(port.lower() == net for port in subcircuit["ports"]):
        return True
    return any(belongs(node, net) for element in subcircuit["elements"] for node in element["nodes"])


def total_capacitance(path, subcircuit, capacitors, name):
    net = name.lower()
    total = 0.0
    count = 0
    internal = 0
    for _, first, second, value in capacitors:
        touches_first = belongs(first, net)
        touches_second = belongs(second, net)
        if touches_first and touches_second:
            internal += 1
        elif touches_first or touches_second:
            total += value
            count += 1
    if count == 0:
        if not net_appears(subcircuit, net):
            raise NetlistError(f"{path}: net {name} does not appear in subcircuit {subcircuit['name']}")
        raise NetlistError(f"{path}: net {name} has no capacitor in subcircuit {subcircuit['name']}")
    if total == 0:
        raise NetlistError(f"{path}: net {name} has zero total capacitance ({count} capacitors)")
    return total, count, internal


def read_cell(path, cell):
    print(f"symmetry: reading {path}", flush=True)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    subcircuit = pick_subcircuit(path, read_subcircuits(path), cell)
    capacitors = read_capacitors(path, subcircuit)
    print(f"symmetry: subcircuit {subcircuit['name']}, {len(subcircuit['ports'])} ports, "
          f"{len(capacitors)} capacitors", flush=True)
    return subcircuit, capacitors


def check(path, pairs, limit_pct, cell):
    subcircuit, capacitors = read_cell(path, cell)

    # Compare each pair
    failed = []
    for first_name, second_name in pairs:
        results = []
        for name in (first_name, second_name):
            net = resolve_net(subcircuit, name)
            total, count, internal = total_capacitance(path, subcircuit, capacitors, net)
            note = f", {internal} between its own pieces left out" if internal else ""
            plural = "s" if count != 1 else ""
            print(f"symmetry:   C({net}) = {total * 1e15:.4f} fF from {count} capacitor{plural}{note}", flush=True)
            results.append((net, total))

        (first, first_c), (second, second_c) = results
        difference = abs(first_c - second_c) / max(first_c, second_c) * 100
        verdict = "pass" if difference <= limit_pct else "FAIL"
        print(f"symmetry: {first}/{second}: C({first}) = {first_c * 1e15:.4f} fF, "
              f"C({second}) = {second_c * 1e15:.4f} fF, difference {difference:.3f} % "
              f"(limit {limit_pct:g} %): {verdict}", flush=True)
        if verdict != "pass":
            failed.append(f"{first}/{second}")
    return failed


def find_cells(path, subcircuit, rows, columns):
    nodes = {port.lower() for port in subcircuit["ports"]}
    nodes.update(node for element in subcircuit["elements"] for node in element["nodes"])
    found = set()
    outside = set()
    for node in nodes:
        match = CELL_NET.fullmatch(node.split("__", 1)[0])
        if match is None:
            continue
        kind, row, column = match[1].lower(), int(match[2]), int(match[3])
        if row >= rows or column >= columns:
            outside.add(match[0])
        found.add((kind, row, column))
    if outside:
        names = ", ".join(sorted(outside))
        raise NetlistError(f"{path}: {names} outside the {rows} by {columns} array "
                           f"(rows 0 to {rows - 1}, columns 0 to {columns - 1})")

    missing = [f"{kind}_{row}_{column}" for row in range(rows) for column in range(columns)
               for kind in ("q", "qb") if (kind, row, column) not in found]
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise NetlistError(f"{path}: no net {shown} in subcircuit {subcircuit['name']}, "
                           f"read as a {rows} by {columns} array")
    return [(row, column) for row in range(rows) for column in range(columns)]


def check_array(path, rows, columns, pair_pct, spread_pct, cell):
    subcircuit, capacitors = read_cell(path, cell)
    cells = find_cells(path, subcircuit, rows, columns)

    # Sum both storage nodes of every cell
    totals = {}
    for row, column in cells:
        totals[row, column] = tuple(total_capacitance(path, subcircuit, capacitors, f"{kind}_{row}_{column}")[0]
                                    for kind in ("q", "qb"))
    print(f"symmetry: {len(cells)} cell{'s' if len(cells) != 1 else ''} read, "
          f"{rows} by {columns}", flush=True)

    # Find the worst q/qb pair
    def pair_difference(key):
        q, qb = totals[key]
        return abs(q - qb) / max(q, qb) * 100

    worst_pair = max(cells, key=pair_difference)
    q, qb = totals[worst_pair]
    row, column = worst_pair
    pair_verdict = "pass" if pair_difference(worst_pair) <= pair_pct else "FAIL"
    print(f"symmetry: worst q/qb, cell {row},{column}: C(q_{row}_{column}) = {q * 1e15:.4f} fF, "
          f"C(qb_{row}_{column}) = {qb * 1e15:.4f} fF, difference {pair_difference(worst_pair):.3f} % "
          f"(limit {pair_pct:g} %): {pair_verdict}", flush=True)

    # Find the q farthest from the mean
    mean = sum(q for q, _ in totals.values()) / len(totals)

    def spread(key):
        return abs(totals[key][0] - mean) / mean * 100

    worst_spread = max(cells, key=spread)
    q = totals[worst_spread][0]
    row, column = worst_spread
    spread_verdict = "pass" if spread(worst_spread) <= spread_pct else "FAIL"
    print(f"symmetry: worst spread, cell {row},{column}: C(q_{row}_{column}) = {q * 1e15:.4f} fF, "
          f"mean C(q) = {mean * 1e15:.4f} fF, difference {spread(worst_spread):.3f} % "
          f"(limit {spread_pct:g} %): {spread_verdict}", flush=True)

    failed = []
    if pair_verdict != "pass":
        failed.append(f"q/qb of cell {worst_pair[0]},{worst_pair[1]} over {pair_pct:g} %")
    if spread_verdict != "pass":
        failed.append(f"spread of cell {worst_spread[0]},{worst_spread[1]} over {spread_pct:g} %")
    return failed, len(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the extracted capacitance of net pairs, "
                                     "or of every cell of an array.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--pair", nargs=2, action="append", metavar=("NET", "MIRROR"),
                        help="nets that must match (default: Q QB and BL BLB)")
    parser.add_argument("--limit-pct", type=float, default=1.0,
                        help="largest difference allowed within a pair, in percent of the larger (default 1)")
    parser.add_argument("--rows", type=int, help="rows of the array, which checks cells q_R_C and qb_R_C")
    parser.add_argument("--cols", type=int, help="columns of the array")
    parser.add_argument("--spread-pct", type=float, default=2.0,
                        help="largest difference allowed between C(q) of a cell and the array mean, "
                             "in percent of the mean (default 2)")
    parser.add_argument("--cell", help="subcircuit to read when the netlist holds several")
    arguments = parser.parse_args(argv)
    array = arguments.rows is not None or arguments.cols is not None

    # Validate the options
    for option, value in (("--limit-pct", arguments.limit_pct), ("--spread-pct", arguments.spread_pct)):
        if not value >= 0:
            parser.error(f"{option} must be zero or more, not {value}")
    if array:
        if arguments.rows is None or arguments.cols is None:
            parser.error("--rows and --cols go together")
        if arguments.rows < 1 or arguments.cols < 1:
            parser.error(f"the array needs at least one row and one column, not {arguments.rows} by {arguments.cols}")
        if arguments.pair:
            parser.error("--pair applies to a single cell, not with --rows and --cols")
    pairs = arguments.pair or DEFAULT_PAIRS

    # Run the check
    try:
        if array:
            failed, count = check_array(arguments.netlist, arguments.rows, arguments.cols,
                                        arguments.limit_pct, arguments.spread_pct, arguments.cell)
        else:
            failed = check(arguments.netlist, pairs, arguments.limit_pct, arguments.cell)
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"symmetry: ERROR: {error}", file=sys.stderr, flush=True)
        return 2

    if failed:
        print(f"symmetry: FAIL: {'; '.join(failed)}" if array else
              f"symmetry: FAIL: {', '.join(failed)} over {arguments.limit_pct:g} %", flush=True)
        return 1
    if array:
        print(f"symmetry: PASS: {count} cell{'s' if count != 1 else ''}, q/qb within {arguments.limit_pct:g} %, "
              f"spread within {arguments.spread_pct:g} %", flush=True)
    else:
        print(f"symmetry: PASS: {len(pairs)} pair{'s' if len(pairs) != 1 else ''} within "
              f"{arguments.limit_pct:g} %", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
