#!/usr/bin/env python3
# Capacitance symmetry check

import argparse
import re
import sys
from pathlib import Path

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


class NetlistError(Exception):
    pass


def parse_value(text):
    match = VALUE.fullmatch(text)
    if match is None:
        raise ValueError(text)
    scale = match["scale"]
    return float(match["number"]) * (SCALES[scale.lower()] if scale else 1.0)


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((number, text))
    return lines


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for number, text in logical_lines(path):
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside subcircuit {current['name']}")
            if len(fields) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            ports = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            current = {"name": fields[1], "ports": ports, "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
            subcircuits[current["name"].lower()] = current
            current = None
        elif current is not None:
            current["lines"].append((number, fields))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current['name']} has no .ends")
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
    for number, fields in subcircuit["lines"]:
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: capacitor {fields[0]} has {len(fields)} fields, needs 4")
        try:
            value = parse_value(fields[3])
            for extra in fields[4:]:
                key, _, text = extra.partition("=")
                if key.lower() != "m" or not text:
                    raise ValueError(extra)
                value *= parse_value(text)
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: capacitor {fields[0]}: cannot read {error.args[0]!r}") from None
        if value < 0:
            raise NetlistError(f"{path}:{number}: capacitor {fields[0]} is negative ({fields[3]})")
        capacitors.append((fields[0], fields[1].lower(), fields[2].lower(), value))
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
    return any(belongs(field.lower(), net) for _, fields in subcircuit["lines"] for field in fields[1:])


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


def check(path, pairs, limit_pct, cell):
    print(f"symmetry: reading {path}", flush=True)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")

    # Read the cell and its capacitors
    subcircuit = pick_subcircuit(path, read_subcircuits(path), cell)
    capacitors = read_capacitors(path, subcircuit)
    print(f"symmetry: subcircuit {subcircuit['name']}, {len(subcircuit['ports'])} ports, "
          f"{len(capacitors)} capacitors", flush=True)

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the extracted capacitance of net pairs.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--pair", nargs=2, action="append", metavar=("NET", "MIRROR"),
                        help="nets that must match (default: Q QB and BL BLB)")
    parser.add_argument("--limit-pct", type=float, default=1.0,
                        help="largest difference allowed, in percent of the larger (default 1)")
    parser.add_argument("--cell", help="subcircuit to read when the netlist holds several")
    arguments = parser.parse_args(argv)
    pairs = arguments.pair or DEFAULT_PAIRS

    if not arguments.limit_pct >= 0:
        parser.error(f"--limit-pct must be zero or more, not {arguments.limit_pct}")

    # Run the check
    try:
        failed = check(arguments.netlist, pairs, arguments.limit_pct, arguments.cell)
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"symmetry: ERROR: {error}", file=sys.stderr, flush=True)
        return 2

    if failed:
        print(f"symmetry: FAIL: {', '.join(failed)} over {arguments.limit_pct:g} %", flush=True)
        return 1
    print(f"symmetry: PASS: {len(pairs)} pair{'s' if len(pairs) != 1 else ''} within {arguments.limit_pct:g} %", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
