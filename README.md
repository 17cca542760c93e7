# kutsel

kutsel is a Python layout library for the SKY130 process (sky130A). It draws devices with klayout.db, writes a GDS layout and a SPICE subcircuit for every cell, and signs each cell off with the project's sign-off tool. Its first block is `puf`, an SRAM power-up fingerprint macro. The bitcell `puf6t` is built so far.

## Getting started

Two commands set everything up and run everything:

```
make          # creates .venv, installs kutsel, builds every layout and netlist under build/
make test     # unit tests, own checks, signoff run signoff/puf.toml, then the open items
```

CI runs `.ci/run`, which installs what is missing and calls these two commands.

You need these tools on the machine. None of them is installed by the project:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice | benches and tests |
| Magic, Netgen | called by `signoff` |
| sky130A under `$PDK_ROOT` | models, rule decks and layer map |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints at the end.

## Drawing a cell

```
kutsel cell puf6t -o build/puf6t.gds
```

This writes `build/puf6t.gds`, `build/puf6t.spice` (the subcircuit, written from the circuit model and never from shapes) and `build/puf6t.png` (a preview). An unknown cell, an output path that cannot be written, or a missing or unknown option stops the command with a message, and no file is written. Two runs give byte-identical GDS.

From Python:

```python
from kutsel.cells import puf6t
from kutsel import export

drawing = puf6t.layout()
export.write_cell(drawing, puf6t.circuit().spice("my script"), "build/puf6t.gds")
```

## Library

| Module | Contents |
|---|---|
| `kutsel.tech` | layer numbers from the kit's KLayout layer properties, the rule values the generators use (each with the kit's rule name), device limits |
| `kutsel.circuit` | circuit model (ports, kit devices with sizes) and SPICE writer |
| `kutsel.draw` | klayout.db shapes in nm, contacts and vias with their landing pads, `mosfet` (an `nfet_01v8` or `pfet_01v8` with fingers, implant and well) and `tap` (a ptap or ntap with its contacts, implant and well) |
| `kutsel.cells` | the bitcell `puf6t` |
| `kutsel.export` | GDS (without timestamps), SPICE and PNG preview |
| `kutsel.noise` | noise density tables and `source_lines`, which writes the scaled power-up noise sources for a list of nodes |
| `kutsel.spice` | the specification's corners, deck headers with the kit's models, and ngspice runs in their own folders |
| `kutsel.cli` | the `kutsel` command |

laygo2 is not used yet. Every shape so far is placed on klayout.db directly. laygo2 grids arrive with the array generator, and `kutsel.grids` and `kutsel.prims` do not exist yet.

## Bitcell puf6t

The bitcell is a 6T cell in `nfet_01v8` and `pfet_01v8` under the ordinary logic rules. It is drawn point-symmetric: the lower half is drawn and rotated by 180 degrees about the cell centre onto the upper half, so Q maps onto QB and BL onto BLB, and the layout adds no bias to the power-up state.

| Device | Model | W (um) | L (um) |
|---|---|---|---|
| PU1, PU2 | pfet_01v8 | 0.42 | 0.15 |
| PD1, PD2 | nfet_01v8 | 0.64 | 0.15 |
| PG1, PG2 | nfet_01v8 | 0.42 | 0.15 |

The pull-ups sit in n-well bands along the top and bottom edges, which merge with the mirrored rows above and below. The pull-downs and access devices share one n-diffusion row across the middle of the cell, with the ground contact at the centre. Each half has its own well tie and substrate tie, so the cell passes DRC on its own.

| Port | Layer | Use |
|---|---|---|
| BL, BLB | met2, vertical | bitlines |
| WL | met3, horizontal at mid-height | wordline |
| VDDA | met3, two horizontal rails | switched array supply |
| VSS | met3, two horizontal rails | ground and substrate |
| Q, QB | met1 pads | storage nodes, for probes |

The bitcell report (`doc/puf6t.rst`) gives its floorplan, the measured figures and how each was cross-checked. The cell is 2.33 um by 3.62 um (8.43 um2, from `signoff run signoff/puf.toml`), and no shape lies outside that box. Shapes that meet the cell edge (wells, implants, rails) merge with those of a mirrored neighbour, and no contact or via lies on an edge, so the cell tiles with every other row and column mirrored.

## Sign-off and checks

`signoff/puf.toml` includes `signoff/puf.limits.toml`, an unchanged copy of the locked specification, and lists the cells, benches and committed views. `views/puf6t.spice` is written by `kutsel cell puf6t` and must equal the one just built.

| Bench or check | File | What it measures |
|---|---|---|
| read margin | `benches/snm.sp` | `read_snm_mv`, the smaller lobe of the butterfly with WL high and both bitlines at VDD, found by rotating the axes |
| second read margin method | `benches/snm_square.py` | the largest square found directly from the two exported curves, run after every read margin run |
| symmetry | `checks/symmetry.py` | extracted C(Q) against C(QB) and C(BL) against C(BLB), failing above 1 % |
| noise table | `checks/noise_table.py` | the tt noise table against 4 k T (gm_n + gm_p) at full supply and 2 q (I_PD + I_PU) at 0.45 V, failing outside 0.8 to 1.6 times either |

`make signoff CORNERS="tt ss ff" MC=40` runs `signoff run signoff/puf.toml`. With other corners or sample counts it also runs the benches through `signoff sim` at those corners and counts and says that this part is no sign-off.

## Power-up noise and the cell study

The fingerprint depends on the noise that decides a cell at power-up, so each storage node gets a noise current sized from the kit's own device noise. `studies/noise_sizing.py` holds Q and QB at the cell's trip voltage for VDDA from 0 V to full supply and reads the white floor of the current noise into Q from `.noise`. It writes one table for each corner to `studies/noise/`. `kutsel.noise.source_lines` turns a table into a Gaussian `trrandom` source on each node whose amplitude follows the present VDDA, so a node that floats before the cell has gain stays within sqrt(kT/C).

```
make noise-tables    # rewrite studies/noise/*.tsv
make study-cell      # tables against a fresh run, hand check, floating nodes, offset study
```

`make study-cell` runs outside CI and takes about 10 CPU-hours, 1.3 hours on 8 cores. It installs matplotlib, shares the cores among ngspice runs with one thread each (`JOBS`, default `nproc`), and keeps each finished run under `build/study/cell`, so a second call only runs what is missing. The method and the results are in `doc/cell_study.rst`.

