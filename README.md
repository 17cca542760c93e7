# kutsel

kutsel is a Python layout library for the SKY130 process (sky130A). It draws devices with klayout.db, writes a GDS layout and a SPICE subcircuit for every cell, and signs each cell off with the project's sign-off tool. Its first block is `puf`, an SRAM power-up fingerprint macro. The bitcell `puf6t`, the array `puf8x8`, the fingerprint bench, the fingerprint study across many chips (`make fingerprint`), the primitives `pair`, `mirror`, `mim_array`, `res_array`, `pnp_array` and `guard_ring`, and the circuit of the ramp gate `rampgate` with its benches on the schematic are built so far.

## Getting started

Two commands set everything up and run everything:

```
make          # creates .venv, installs kutsel, builds every layout and netlist under build/
make test     # unit tests on two workers, own checks two at a time, signoff run signoff/puf.toml, then the open items
```

CI runs `.ci/run`, which installs what is missing and calls these two commands. `make test` runs its stages one after another and prints the wall time of each; the unit tests run on two workers (`pytest -n 2`, from pytest-xdist in the `test` extra) and the own checks two at a time (`make -j2 checks`).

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
| `kutsel.circuit` | circuit model (ports, kit devices with sizes, instances) and SPICE writer |
| `kutsel.draw` | klayout.db shapes in nm, contacts and vias with their landing pads, `mosfet` (an `nfet_01v8` or `pfet_01v8` with fingers, implant and well) and `tap` (a ptap or ntap with its contacts, implant and well) |
| `kutsel.grids` | the laygo2 set-up for SKY130: placement grids, met1/met2 and met2/met3 routing grids with their via templates, `Library`, which wraps the project's own drawings as laygo2 templates, and `to_layout`, which translates a laygo2 design into a klayout.db cell |
| `kutsel.prims` | `tap_row`, a row of n-well and substrate ties with VDDA and VSS rails that abuts a row of bitcells; `pair`, `mirror`, `mim_array`, `res_array`, `pnp_array` and `guard_ring`, the matched devices, passive and bipolar arrays and rings of the analog blocks |
| `kutsel.cells` | the bitcell `puf6t` and its dummy `puf6t_dummy` |
| `kutsel.arrays` | tiling of a bitcell into an array with a dummy ring, tap rows, edge straps and pins |
| `kutsel.blocks` | `rampgate`, the ramp gate of the array supply, sized from tau and C. `build` returns its circuit with the capacitor, resistor and timer arrays that it places. Its layout is not drawn yet. |
| `kutsel.export` | GDS (without timestamps), SPICE and PNG preview of a drawn cell, all three or none |
| `kutsel.cli` | the `kutsel` command |
| `kutsel.spice` | the specification's corners, deck headers with the kit's models, and ngspice runs in their own folders |
| `kutsel.fingerprint` | the power-up model in four modules. `noise` holds the noise density tables and `source_lines`, which writes the scaled power-up noise sources for a list of nodes. `states` reads the power-up states that a bench exports and gives the bits and figures of a run. `population` gives the figures across many chips: Hamming weight, inter-chip and intra-chip distance, min-entropy per cell with the value of ideal cells at the same chip count, and the masking of unstable cells by their imbalance. `steps` holds the step test and the flip test that choose the noise step and solver step of the fingerprint bench. |
| `kutsel.scripts` | `load`, which imports a bench, check or study script by its path, for the studies and tests that reuse one |

The layout modules are listed in layer order, and each imports only the modules above it. `kutsel.spice` and `kutsel.fingerprint` import no layout module, so a bench can use them without laygo2 or KLayout. The one exception is `Primitive.write` in `kutsel.prims`, which imports `kutsel.export` inside the method, so a primitive placed in a larger design never loads the file output. `tests/test_layers.py` reads the imports of every module and fails on any other import against the order.

Leaf cells are drawn on klayout.db, and blocks are placed and routed on laygo2 grids. The array places its cells, tap rows and vias as laygo2 instances, and routes its edge straps, rail extensions and bitline ends on laygo2 routing grids. Device shapes, contacts and the shapes inside a leaf cell are drawn with `kutsel.draw` on klayout.db, because their rule-driven offsets (enclosures on two sides, implant growth to minimum width) do not lie on any routing track. laygo2 has no KLayout interface, and its own GDS writer drops instance mirroring, so `kutsel.grids.to_layout` translates a laygo2 design into a klayout.db cell, drawing each template's cell once. It lies with the grids because a primitive translates its own design to find its size and the layers that a guard ring must clear.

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

## Array puf8x8

```
kutsel array puf6t --rows 8 --cols 8 -o build/puf8x8.gds
```

This writes `build/puf8x8.gds`, `build/puf8x8.spice` and `build/puf8x8.png`, and the top cell takes the name of the file. Sizes from 1x1 to 16x16 are accepted. A size of 0, over 16, negative or not a whole number, an unknown bitcell, or an output that cannot be written stops the command with a message, and no file is written. Files are written in a scratch folder and moved into place, so a write that fails part way leaves nothing behind. Two runs give byte-identical GDS.

The active cells are surrounded by a ring of dummy cells, so every active cell has the same neighbours. Every other row and column is mirrored. Tap rows along the top and bottom tie the n-well and substrate, and edge strips on the left and right carry vertical met2 straps for VDDA and VSS. Together with the met3 rails of every row and tap row they form the supply grid.

| Port | Layer | Use |
|---|---|---|
| WL0 to WL7 | met3, left edge | wordlines, one per row, running horizontally |
| BL0/BLB0 to BL7/BLB7 | met2, bottom edge | bitline pairs, one per column, running vertically |
| VDDA | met3, left edge | switched array supply |
| VSS | met3, left edge | ground and substrate |

Bit `r * cols + c` of the fingerprint is the cell in row r, column c, with row 0 at the bottom and column 0 at the left. Its storage nets are `q_r_c` and `qb_r_c`, in the array's circuit and as met1 labels in the top cell, so a bench can reach them by name on the extracted netlist. The bitcells inside the array carry no labels, because a flattened layout would otherwise hold many nets of the same name.

The dummy `puf6t_dummy` has the shapes of the bitcell except in four places of each half. Its wordline gates are tied to VSS on met1 and the wordline rail passes over it without a via, its latch supply is tied to VSS through a via at the cell centre, and its well tie is cut from the latch supply, because the well is shared with the active rows. Nothing in it switches at power-up, which keeps the array's simulation cost to that of its active cells. The bitlines of the dummy columns are tied to VSS in the tap rows, and the wordline rails of the dummy rows are tied to the VSS straps.

The 8x8 array is 27.7 um by 39.8 um (1102.5 um2, from `signoff run signoff/puf.toml`). Its extracted C(q_r_c) is 0.876 to 0.878 fF against 0.865 fF for the bitcell alone.

## Primitives

```
kutsel pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated -o build/pair_n.gds
kutsel pair pfet_01v8 --w 0.84 --l 0.15 --fingers 4 --style common_centroid --ring ntap -o build/pair_p_cc_ntap.gds
kutsel mirror nfet_01v8 --w 0.84 --l 0.5 --ratio 1:4 --ring ptap -o build/mirror_n_1x4_ptap.gds
kutsel mim cap_mim_m3_1 --units 8 -o build/mim_8.gds
kutsel res res_xhigh_po_0p35 --segments 6 -o build/res_6.gds
kutsel pnp pnp_05v5_W0p68L0p68 --ratio 1:8 -o build/pnp_1x8.gds
```

From Python:

```python
from kutsel import prims

p = prims.pair("nfet_01v8", w=0.84, l=0.15, style="interdigitated", dummies=True)
g = prims.guard_ring(p, kind="ptap")
g.write(f"build/{g.name}.gds")
c = prims.mim_array("cap_mim_m3_1", units=8, centroid=True)
r = prims.res_array("res_xhigh_po_0p35", segments=6)
```

`prims.pair` draws two matched devices A and B with joined sources (ports DA, DB, GA, GB, S, B), interdigitated in one row (ABBA repeated) or in two crossed rows with a common centroid. `prims.mirror` draws a diode-connected reference and an output of `ratio` units with their centroids together (ports REF, OUT, S, B). Both hold their own body tap and put a dummy finger at each end unless told not to. `prims.guard_ring` encloses any primitive or block in a closed ptap or ntap ring, contacted all round on li1 and met1. A ring of the body's type ties the body and takes its net, and a ring of the other type adds a port of its own. Every call returns one object that holds the circuit and the layout, writes `NAME.gds`, `NAME.spice` and `NAME.png` (`write`), and gives a laygo2 template for a larger design (`template`). `prims.mim_array` places equal `cap_mim_m3_1` units on one met3 bottom plate and joins them as one capacitor or as groups with a common centroid (ports TOP or TOPA, TOPB, ..., and BOT), inside a ring of dummy units. `prims.res_array` places equal `res_xhigh_po` segments side by side in series or in parallel, with a shorted dummy at each end and a substrate tap (ports R0, R1, B). `prims.pnp_array` places two groups of `pnp_05v5` units (1 + 8 by default) with their centroids at the grid's centre, inside a ring of dummies (ports EA, EB, B, C). A bad argument stops the call with a message that names it and the accepted values, and nothing is written.

Each finger is a laygo2 instance of the project's own one-finger drawing, placed on a grid of the finger pitch, and the met1 and met2 wiring is drawn on a laygo2 routing grid. The layout, the arguments, the ports and a preview of each fixture are in `doc/prims.rst`.

`make` builds nine sign-off fixtures: `pair_n` (the pair above), `pair_n_ptap` (the same inside a ptap ring), `pair_p_cc_ntap`, `mirror_n_1x4_ptap`, `mim_8`, `res_6` and `pnp_1x8` (the calls above), and `mim_5p` and `res_2meg`, the 5 pF capacitor and 2 Mohm resistor that the ramp gate plans. Each is signed off with DRC, LVS and extraction, and its SPICE is committed under `views/`. `make prims-pictures` copies their previews into `doc/`.

## Ramp gate rampgate

```
kutsel block rampgate --tau 10u --cap 5p -o build/rampgate.spice
```

This writes the SPICE subcircuit of the ramp gate, which switches VDDA on from VDD in a ramp of about 12 us at tt, holds RST until VDDA has reached VDD, and drives ERASE while it is off. C stays at 5 pF and R is sized for tau. With another `--cap` the kick scales with C. A tau or C outside what the passive arrays can give stops the command with a message that names the range, and nothing is written. The layout is not drawn yet, so the benches run the block on its schematic beside the extracted `puf8x8`. Its operation, devices and figures at every corner are in `doc/rampgate.rst`.

## Sign-off and checks

`signoff/puf.toml` includes `signoff/puf.limits.toml`, an unchanged copy of the locked specification, and lists the cells, benches and committed views. `views/puf6t.spice` is written by `kutsel cell puf6t`, `views/puf8x8.spice` by `kutsel array puf6t --rows 8 --cols 8`, and each fixture's view under `views/` by the `kutsel pair`, `mirror`, `mim`, `res` or `pnp` command that its first line names. Each must equal the one just built.

| Bench or check | File | What it measures |
|---|---|---|
| read margin | `benches/snm.sp` | `read_snm_mv`, the smaller lobe of the butterfly with WL high and both bitlines at VDD, found by rotating the axes |
| second read margin method | `benches/snm_square.py` | the largest square found directly from the two exported curves, run after every read margin run |
| symmetry | `checks/symmetry.py` | extracted C(Q) against C(QB) and C(BL) against C(BLB), failing above 1 % |
| array symmetry | `checks/symmetry.py --rows 8 --cols 8` | extracted C(q_r_c) against C(qb_r_c) in every cell of `puf8x8`, failing above 1 %, and each C(q_r_c) against the mean of all cells, failing above 2 % of the mean |
| fingerprint | `benches/fingerprint.py` | `hw_pct`, `hd_inter_pct` and `hd_intra_pct` of two extracted `puf8x8` chips, each powered up twice |
| second fingerprint method | `checks/fingerprint_states.py` | the same three figures recomputed in Python from the exported power-up states of every fingerprint run, which must equal what the bench printed |
| matching | `checks/matching.py` | finger count, W and L, gate centroids in x and y from the GDS, and the drain and source areas and perimeters from the extracted netlist of the primitives' fixtures, against its own table of each fixture's pattern |
| passive values | `checks/passives.py` | the resistance of `res_6` and `res_2meg`, the capacitance of `mim_8` and `mim_5p` and the difference of VEB of `pnp_1x8` from their extracted netlists, against a hand calculation from the kit's model and its own table of each fixture (count, w and l of every unit), and against one ngspice run of all five, failing beyond 2 % (5 % for the pnp) |
| ramp gate | `checks/ramp.py` (`make check-ramp`) | the ramp bench `benches/ramp.sp` at the three corners and four crossings and the 70 ns PWR_EN pulse of `benches/ramp_pulse.sp` at tt and at ff, 1.98 V, 125 C, with each `res_xhigh_po` length scaled by the kit's temperature coefficient, which ngspice leaves out, failing a ramp outside 2 to 40 us, a release before VDDA passes 90 %, VDDA below -0.1 V, a release step above 0.30 V, an off time under 10 us, more or fewer than one edge of the enable, ERASE or RST after the pulse, a solver step over 0.5 ns while the enable sets, or a tt ramp more than 25 % from 0.8 VDD C / I_R; a case named by a `kutsel:miss:CASE` row of `signoff/pending` is reported and does not fail it |
| implants | `checks/implants.py` (`make check-implants`) | the source and drain implants of every cell and fixture against the kit's rules that signoff's decks leave out: enclosure of diff (n/psd.5a) and tap (n/psd.5b) by 0.125 um and spacing of 0.13 um to diff or tap of the other type (n/psd.7), each except at a butting edge, no diff or tap under both implants (n/psd.8) or under neither (n/psd.9), and the least implant areas of 0.265 um2 (nsd.10a) and 0.255 um2 (psd.10b) |
| noise tables | `checks/noise_table.py` | each corner's noise table against 4 k T (gm_n + gm_p) at full supply and 2 q (I_PD + I_PU) at its low check point (0.45 V at tt and ss, 0.6 V at ff), failing outside 0.8 to 1.6 times either or where the entry at a check point is raised to the shot-noise floor |

signoff's DRC, the kit's KLayout deck and Magic's rules, does not check how the implants cover diff and taps, and passes a tap whose implant ends flush with it. The KLayout deck checks the implants' own width and spacing. The implant check reads each GDS under `build/` with KLayout and prints each broken rule with its count and up to three places, in the cell's own um. It measures an enclosure or spacing straight out from each diff or tap edge, so a corner is not measured on the diagonal. A cell without diff or tap, such as a MiM array, is said to have nothing to judge. A missing or unreadable GDS, or one without exactly one top cell with shapes, fails the check.

The symmetry check reads the extracted netlist with spicelib and prints the worst cell of each test with both capacitances. It converts each capacitor value itself and refuses a value with trailing letters, a missing value, an extra field, a negative value and a name given twice, because spicelib accepts each of these without a message. A missing or garbled netlist, or a `q_r_c` or `qb_r_c` that is missing or lies outside the given size, stops the check with an error.

The fingerprint bench is a bench command, because it takes the noise table of the corner being run. It writes its own deck into the run folder with the header and the extracted netlist that signoff gives it. Chips A and B are two instances of the extracted `puf8x8` on one VDDA source, which ramps linearly from 0 V to the corner's supply in 12.5 us (10 to 90 % in 10 us). Every device of the netlist draws its own mismatch, so the two chips differ. The wordlines and bitlines are held at 0 V, and every `q_r_c` and `qb_r_c` carries the scaled `trrandom` source of the cell study from 0 V. The noise step NT, the solver's largest step and the end voltage are read from the corner's noise table, and the bench keeps no value of its own. Each power-up is a `tran` from rest that ends once VDDA passes the end voltage, and the second `tran` keeps the mismatch draw and gives fresh noise. A bit is 1 when Q ends above QB. The bench prints `time_points_1` and `time_points_2`, the time points of each power-up, beside the figures and `ngspice_cpu_s`.

The deck computes the figures from the final node voltages in ngspice and also writes each power-up state to `powerup_1.txt` and `powerup_2.txt` in the run folder. The bench recomputes the figures from those files in Python and fails when the two differ, when a cell's nodes end within 20 % of VDDA of each other, or when the PU1 current of cell 0,0 of chip A at a quarter of the noise step differs by more than 1 % between the power-ups, which would mean a new mismatch draw. You can run it outside signoff at a corner of the specification:

```
python3 benches/fingerprint.py --corner tt --seed 3 --mismatch -o build/fingerprint/tt_3
python3 benches/fingerprint.py --corner ff --seed 3 --mismatch --power-ups 6 --table my_ff.tsv -o build/fingerprint/ff_3
```

`--table` takes a noise table in place of the corner's own, so that runs with other settings can stand side by side; it is refused under signoff, where the bench takes the corner's table.

The figures at each corner, the cost of a sample and the fault that the bench must catch are in `doc/fingerprint.rst`.

Each `[[fault]]` of `signoff/puf.toml` is a patch under `tests/faults/` that signoff applies to a copy of the project, and the row or check that it names must fail there. `tests/faults/pullup_widened.patch` widens PU1 to 0.84 um in every cell, and the hw row must catch it. Its build runs `make layouts`, which draws with `python -m kutsel.cli` from the copy's own sources.

`make signoff CORNERS="tt ss ff" MC=40` runs `signoff run signoff/puf.toml`. With other corners or sample counts it also runs the benches through `signoff sim` at those corners and counts and says that this part is no sign-off.

## Power-up noise and the cell study

The fingerprint depends on the noise that decides a cell at power-up, so each storage node gets a noise current sized from the kit's own device noise. `studies/noise_sizing.py` holds Q and QB at the cell's trip voltage for VDDA from 0 V to full supply and reads the white floor of the current noise into Q from `.noise`. Below about 0.45 V at tt and 0.6 V at ff the kit's value lies under the shot noise 2 q (I_PD + I_PU) of the cell's own currents, which is a floor for devices in weak inversion, so the table raises each entry up to the corner's end voltage to the greater of the two. It keeps both values and marks the raised entries. It writes one table for each corner to `studies/noise/`. `kutsel.fingerprint.noise.source_lines` turns a table into a Gaussian `trrandom` source on each node whose amplitude follows the present VDDA, so a node that floats before the cell has gain stays within sqrt(kT/C).

Each table also carries the settings of a power-up at its corner, and every deck that powers up the array takes them from there. `kutsel.fingerprint.noise.read_table` refuses a table that lacks any of them or gives a value out of form.

| Header line | Meaning | tt | ss | ff |
|---|---|---|---|---|
| `noise_step_s` | noise step NT | 128 ns | 128 ns | 64 ns |
| `tmax_s` | largest step of `tran`, or `auto` for ngspice's own | 32 ns | 128 ns | 4 ns |
| `end_vdda_v` | VDDA at which a power-up ends | 0.85 V | 0.6 V | 1.0 V |
| `form_netlist_sha256` | SHA-256 of the extracted `puf8x8` on which NT and tmax were chosen | the same at every corner | | |
| `form_supply` | the supply source of the bench on which they were chosen | `pwl(0 0 1.25e-05 1.8)` | `pwl(0 0 1.25e-05 1.62)` | `pwl(0 0 1.25e-05 1.98)` |

NT and tmax were chosen by the step test and the flip test of `studies/bench_steps.py` on the fingerprint bench itself, against the reference NT = 4 ns with ngspice's own step, on 20 mismatch seeds (see `doc/fingerprint.rst`, Noise step and solver step). The tests are `kutsel.fingerprint.steps.step_test` and `kutsel.fingerprint.steps.flip_test`. The study writes `studies/steps/report.md` with every pair tried; it runs outside CI, keeps each finished run under `build/steps` so a second call runs only what is missing, and its runs took 21.6 CPU-hours in 555 bench runs, 10.5 of them in the 60 references of six power-ups at 4 ns. The bench writes `form.txt` into its run folder with its own netlist digest and supply source beside the table's, and prints `form_held`. A run on another form still gives its figures, and `checks/fingerprint_states.py` fails it, so a new netlist or supply source reruns the tests before it lands.

The cell study keeps NT = 4 ns with ngspice's own step, because it is the reference that coarser steps are judged against, and takes only the end voltage from the table.

```
make noise-tables    # rewrite studies/noise/*.tsv with their settings
make study-cell      # tables against a fresh run, hand check, floating nodes, offset study
make study-steps     # the step and flip tests that chose NT and tmax of each table
```

`make study-cell` runs outside CI and takes about 17 CPU-hours, over 2 hours on 8 cores, most of it in the 0.25 ns runs that check the 4 ns reference. It shares the cores among ngspice runs with one thread each (`JOBS`, default `nproc`), and keeps each finished run under `build/study/cell`, so a second call only runs what is missing. The method and the results are in `doc/cell_study.rst`.


## Fingerprint study across many chips

```
make fingerprint CHIPS=20 POWERUPS=3                 # tt, from the kept bits where they stand
make fingerprint CHIPS=200 POWERUPS=3 CORNER=ff      # the same study at ff (or ss)
make fingerprint CHIPS=50 POWERUPS=3 NOISE_SCALE=10  # tt with every noise density of the table times 10
```

`make fingerprint` powers up CHIPS chips POWERUPS times each on the extracted `puf8x8`, JOBS runs at a time (default `nproc`, one thread a run), and prints a progress line for each chip. Chip i is a deck of its own with mismatch seed i, built by `studies/fingerprint_study.py` from the functions of `benches/fingerprint.py` with one chip, the corner's noise table and the noise step, solver step and end voltage that the table carries; later power-ups are further `tran` runs in the same ngspice process. Each chip prints the PU1 current of cell 0,0 in its first and last power-up and fails when they differ by more than 1 %. After its last power-up the same process holds both storage nodes of every cell at 0 V, with VDDA at 0.3 V, and reads the current that the cell drives into each (the charging imbalance on the same mismatch draw).

The bits of every chip and power-up, with each cell's imbalance and each chip's CPU time, go into `studies/fingerprint/<corner>.txt` (`<corner>_noise_x<scale>.txt` with NOISE_SCALE), which is committed and names its generator. The file is keyed by the SHA-256 of the `puf8x8` subcircuit, the table with its digest and settings, the corner, POWERUPS, the noise scale and the deck's own settings. A call runs only the chips of 1 to CHIPS that the file lacks under the same key, so `make fingerprint CHIPS=20 POWERUPS=3` on a clean clone reports from the committed bits and runs nothing; a changed key starts afresh and moves the old file to `build/fingerprint/replaced_<name>`.

CHIPS and POWERUPS need whole numbers of at least 2, JOBS at least 1, NOISE_SCALE a positive number, and CORNER a corner of the specification with a noise table. A bad call stops with a message before anything is built or run. A chip whose run fails is reported by its seed and fails the command, and no report is written over a missing chip; the chips that finished stay kept.

The report, `build/fingerprint/report.md` (with a copy and the plots in `build/fingerprint/<name>/`), gives the Hamming weight, the inter-chip distance over every pair of chips, the intra-chip distance, min-entropy per cell beside the value that ideal cells give at the same chip count, histograms of both distances, a map of each cell's bias across the chips, and the imbalance of every cell against its share of ones over its power-ups. The definitions follow A Robust Authentication Methodology Using Physically Unclonable Functions in DRAM Arrays (Sections IV.A and IV.B) and are in `kutsel.fingerprint.population`. The figures of the runs are in `doc/fingerprint.rst`, Across many chips.

`studies/imbalance_probe.py` compares other static measures of each cell on the same mismatch draws, on kept chips of one corner, and writes `studies/fingerprint/imbalance_probe_<corner>.md`:

```
python3 studies/imbalance_probe.py --corner tt --chips 60 --jobs 2 --trip   # with the trip offset sweep
python3 studies/imbalance_probe.py --corner ff --chips 60 --first 61        # chips 61 to 120
```
