#!/usr/bin/env python3
# Array netlists for the symmetry tests

import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent

# Devices of one cell, as Magic extracts the bitcell
DEVICES = [
    "VSS {qb} {q} VSS sky130_fd_pr__nfet_01v8 ad=0.0896 pd=0.92 as=0.09575 ps=0.965 w=0.64 l=0.15",
    "{qb} {q} VSS VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.0896 ps=0.92 w=0.64 l=0.15",
    "{blb} {wl} {qb} VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09575 ps=0.965 w=0.42 l=0.15",
    "VDDA {qb} {q} VDDA sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1302 ps=1.46 w=0.42 l=0.15",
    "{qb} {q} VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1113 ps=1.37 w=0.42 l=0.15",
    "{q} {wl} {bl} VSS sky130_fd_pr__nfet_01v8 ad=0.09575 pd=0.965 as=0.1113 ps=1.37 w=0.42 l=0.15",
]

# Wiring of one cell in fF, which gives each storage node 1 fF. The extra
# capacitance of a case is added to the capacitor to VSS.
WIRING = [
    ("{q}", "{qb}", 0.15),
    ("{q}", "VDDA", 0.13),
    ("{q}", "VSS", 0.36),
    ("{q}", "{wl}", 0.16),
    ("{bl}", "{q}", 0.2),
    ("{qb}", "VDDA", 0.13),
    ("{qb}", "VSS", 0.36),
    ("{qb}", "{wl}", 0.16),
    ("{blb}", "{qb}", 0.2),
]


def femto(value):
    return f"{value * 1e-15:.6g}"


def netlist(folder, name, title, rows=2, columns=2, extra=None, order=None, rename=None, replace=None, pieces=None):
    """Write one array netlist.

    extra maps (row, column) to the fF added to q and to qb, order lists the
    cells in the order they are written, rename maps a net to its new name,
    replace maps a pair of nodes to the whole line written instead of their
    capacitor, and pieces names a net that is split into two rc pieces.
    """
    extra, rename, replace = extra or {}, rename or {}, replace or {}
    cells = order or [(row, column) for row in range(rows) for column in range(columns)]
    ports = [f"WL{row}" for row in range(rows)]
    ports += [port for column in range(columns) for port in (f"BL{column}", f"BLB{column}")]
    devices, capacitors = [], []

    # Place the cells
    for row, column in cells:
        nets = {"q": f"q_{row}_{column}", "qb": f"qb_{row}_{column}",
                "bl": f"BL{column}", "blb": f"BLB{column}", "wl": f"WL{row}"}
        nets = {key: rename.get(net, net) for key, net in nets.items()}
        devices += [device.format(**nets) for device in DEVICES]
        for first, second, value in WIRING:
            first, second = first.format(**nets), second.format(**nets)
            if second == "VSS":
                value += extra.get((row, column), (0, 0))[first == nets["qb"]]
            capacitors.append((first, second, femto(value)))

    # Load the lines of the array
    capacitors += [(port, "VSS", femto(2.5)) for port in ports]
    capacitors.append(("VDDA", "VSS", femto(1.6586 * len(cells))))

    # Split one net into pieces joined by a resistor
    resistors = []
    if pieces:
        piece = f"{pieces}__label0xt0"
        resistors.append(f"Rw0 {pieces} {piece} 150.2")
        touching = [index for index, (first, second, _) in enumerate(capacitors) if pieces in (first, second)]
        for index in touching[1::2]:
            first, second, value = capacitors[index]
            capacitors[index] = (piece if first == pieces else first, piece if second == pieces else second, value)
        capacitors.append((pieces, piece, femto(0.05)))

    lines = [f"* {name}: {title}; written by symmetry_array.py",
             f".subckt puf{rows}x{columns} {' '.join(ports)} VDDA VSS"]
    lines += [f"X{index} {device}" for index, device in enumerate(devices)]
    lines += resistors
    for index, (first, second, value) in enumerate(capacitors):
        lines.append(replace.get((first, second), f"Cw{index} {first} {second} {value}"))
    lines.append(f".ends puf{rows}x{columns}")
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}, {len(cells)} cells, {len(capacitors)} capacitors", flush=True)


def main(folder):
    # Pass, every node 1 fF
    netlist(folder, "symmetry_array_equal", "8 rows by 8 columns, every storage node 1 fF", rows=8, columns=8)
    netlist(folder, "symmetry_array_pieces",
            "q_0_0 in two rc pieces with 0.05 fF between them, every storage node 1 fF", pieces="q_0_0")

    # q/qb just past and within 1 %
    netlist(folder, "symmetry_array_pair_over", "C(qb_1_0) 1.0102 fF against C(q_1_0) 1.0000 fF, 1.0097 % apart",
            extra={(1, 0): (0, 0.0102)})
    netlist(folder, "symmetry_array_pair_under", "C(q_1_0) 1.0100 fF against C(qb_1_0) 1.0000 fF, 0.990 % apart",
            extra={(1, 0): (0.01, 0)})

    # Spread just past and within 2 %, with a mean of 1 fF
    netlist(folder, "symmetry_array_spread_over", "2 rows by 3 columns, cell 0,0 1.0201 fF and the others 0.99598 fF, "
            "2.01 % above the mean", columns=3,
            extra={(0, 0): (0.0201, 0.0201), **{(row, column): (-0.00402, -0.00402)
                                                for row in range(2) for column in range(3) if (row, column) != (0, 0)}})
    netlist(folder, "symmetry_array_spread_under", "2 rows by 3 columns, cell 0,0 1.0199 fF and the others 0.99602 fF, "
            "1.99 % above the mean", columns=3,
            extra={(0, 0): (0.0199, 0.0199), **{(row, column): (-0.00398, -0.00398)
                                                for row in range(2) for column in range(3) if (row, column) != (0, 0)}})

    # Two failing cells in either order
    netlist(folder, "symmetry_array_order_first",
            "cell 0,0 q 1.05 qb 1.03 fF written first, cell 1,1 q 0.97 qb 1.00 fF",
            extra={(0, 0): (0.05, 0.03), (1, 1): (-0.03, 0)})
    netlist(folder, "symmetry_array_order_second",
            "cell 0,0 q 0.97 qb 1.00 fF written first, cell 1,1 q 1.05 qb 1.03 fF",
            extra={(1, 1): (0.05, 0.03), (0, 0): (-0.03, 0)})

    # Missing nets
    netlist(folder, "symmetry_array_missing_q", "q_1_0 lost its label and is named a_120_340",
            rename={"q_1_0": "a_120_340"})
    netlist(folder, "symmetry_array_missing_qb", "qb_0_1 lost its label and is named a_250_170",
            rename={"qb_0_1": "a_250_170"})

    # Lines that cannot be read
    unreadable = {
        "garbled": ("the value of Cw2 reads 1.2e-16zz", "Cw2 q_0_0 VSS 1.2e-16zz"),
        "no_value": ("Cw24 has no value", "Cw24 qb_1_0 VSS"),
        "one_node": ("Cw24 has one node and no value", "Cw24 qb_1_0"),
        "unknown_value": ("the value of Cw2 is the parameter cwire", "Cw2 q_0_0 VSS cwire"),
        "extra_field": ("Cw2 has a second value, 10a", "Cw2 q_0_0 VSS 3.6e-16 10a"),
        "negative": ("Cw2 is -3.6e-16", "Cw2 q_0_0 VSS -3.6e-16"),
        "twice": ("Cw2 is written again in place of Cw20", "Cw2 q_1_0 VSS 3.6e-16"),
    }
    for case, (title, line) in unreadable.items():
        nodes = tuple(line.split()[1:3]) if len(line.split()) > 2 else ("qb_1_0", "VSS")
        netlist(folder, f"symmetry_array_{case}", title, replace={nodes: line})


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER)
