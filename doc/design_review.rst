Design review
=============

The plan of the ``puf`` macro was changed for every fault found in it, and this document records each fault with its fix and the test or run that covers it.
The first table holds the findings of *Design review of the plan*, from its first review and from its review of the noise model and budget change, and the second holds the cases found by reading the plan and the specification with nothing simulated, each with the rule that its part must follow when you build it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 8 30 20 14

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
     - Status
   * - 1
     - After a power cycle the array returns the pattern last written instead of its fingerprint.
       At tt_mm all 64 cells kept a written pattern through 2 us off, and a cell with a 50 mV pull-up offset kept it for up to 200 us at ff and -40 C.
     - high
     - In the off state of the periphery every wordline is high and both bitlines are at VSS while PWR_EN is low, and the wordlines drop as PWR_EN rises.
       The datasheet gives a minimum off time.
       A new row ``remanence`` is held at every corner, with a crossings case at ss and -40 C.
     - The remanence bench and row, and a run on a copy patched to leave out the off-state erase, which must read near 100 %.
     - Not built yet (periphery ``pufio`` and remanence bench).
   * - 2
     - Under the pullup_widened fault the 256 trnoise sources on hierarchical storage nets find no node in the faulted layout.
       Every run fails, and the fault counts as a crash instead of a catch.
     - high
     - The storage nets are named ``q_R_C`` and ``qb_R_C`` and labelled on metal in the top cells of ``puf8x8`` and ``puf``.
       The pullup_widened entry lands only after ``signoff sim`` on a patched copy shows the sources attached.
     - ``signoff sim`` of the fingerprint bench on the patched copy, and the fault entry itself.
     - Exists. The array ``puf8x8`` labels every ``q_R_C`` and ``qb_R_C`` on its met1 pad in the top cell, and ``tests/test_arrays.py`` holds that each label is there once and that no subcell carries a label. The fingerprint bench fails a run when a storage net of its list reaches no device of the netlist it is given. ``signoff sim signoff/puf.toml fingerprint --corner tt --samples 2`` on a copy with ``tests/faults/pullup_widened.patch`` applied ran with every node resolved, hw_pct 77.3 and 80.5 % and hd_intra_pct up to 1.6 %, so the sources reach the faulted nets. ``signoff run`` catches the fault through the hw row.
   * - 3
     - One power-up of two schematic 8x8 arrays took 70 CPU-s to 7 us, and the real window is at least 11 us.
       The planned 180 power-ups came to 315 CPU-min, which is 158 min on 2 cores.
     - high
     - Short form of two power-ups, each ended once VDDA passes about 1 V, the largest NT that the noise study allows and dummy cells without switching devices.
       One power-up of two extracted chips is timed first against a budget of 40 s, and the budget table totals about 150 CPU-min.
       A 4 us tau was not taken because it leaves only 25 % margin to the 2 us floor at the fast crossing.
     - A timed ``signoff sim`` of one power-up, recorded in the fingerprint issue, and the duration of CI.
     - Exists, over budget. One sample of two extracted chips with dummy rings and two power-ups takes 205 to 240 CPU-s at ss (see the fingerprint report, Cost). The dummy ring of ``puf8x8`` has its wordline gates and latch supply at VSS, so none of its devices switches, but its 432 transistors are still evaluated at every time point.
   * - 4
     - A 6T cell that is an exact mirror image about a line shorts Q to QB where the cross-coupling wire meets the centre line.
       Breaking the mirror with one crossover on li1 and the other on met1 gives every cell the same bias.
     - high for the check, medium for the cell
     - The cell is drawn point-symmetric, so a rotation by 180 degrees maps Q onto QB and the two crossovers onto each other.
       The symmetry check compares extracted C(Q) with C(QB) and C(BL) with C(BLB) within 1 %.
     - The symmetry check and its tests, on the extracted bitcell.
     - Exists for the bitcell and for every cell of the extracted ``puf8x8``, with a limit of 2 % on the spread of C(q) across the array. CI runs both through ``make test``.
   * - 5
     - The plain per-cell min-entropy estimate is biased low.
       Ideal cells average 0.775 at 20 chips and 0.922 at 200, and at 200 chips a true 2 % bias misses 0.9 in 9 % of runs.
     - low (stretch)
     - The report prints the value that ideal cells give at the same chip count beside the figure.
       The datasheet figure uses at least 1000 chips.
     - A test of the estimator on synthetic p = 0.5 data.
     - Not built yet (``make fingerprint``).
   * - 6
     - With PWR_EN tied high while VDD rises in 100 ns, the gate starts at ground and VDDA is at 1.04 V when VDD settles.
       READY stays low until 16 us.
     - medium
     - PWR_EN must be low while VDD rises, as the port table and the datasheet state, and the sequence is a crossings case.
       A power-on hold from the phase 2 brown-out monitor can lift the requirement later.
     - The crossings case with PWR_EN high while VDD rises.
     - Not built yet (ramp gate ``rampgate`` and crossings study).
   * - 7
     - With CLK idle low in the off or ramp state, a 1 um precharge PFET fights a 1 um clamp.
       Each bitline sits at 0.12 to 0.21 V and VDD supplies 2 to 3.3 mA.
     - medium
     - Precharge only while CLK is low and READY is high.
       Write drivers are off while RST is asserted.
     - A bench check of bitline voltage and VDD current in the off and ramp states.
     - Not built yet (periphery ``pufio``).
   * - 8
     - With 16 columns, bit 8r + c gives cells (0, 8) and (1, 0) the same index.
       The periphery serves only 8x8, with a 3-to-8 decoder and DIN[7:0].
     - low
     - Bit ``r * cols + c``.
       ``kutsel block puf`` refuses any array other than 8x8, and names the accepted size, until ``pufio`` is parameterised.
     - CLI tests of ``kutsel block puf``.
     - Part built. ``tests/test_arrays.py`` holds the map at 16 columns, both as a formula and against the place of each cell's storage label in the layout. The CLI test of ``kutsel block puf`` waits for the top macro.
   * - 9
     - Noise amplitude sized at one temperature is wrong at the others, because thermal noise density is 1.33 times larger at 125 C and 0.78 times at -40 C before gm changes.
     - low
     - The amplitude is sized for each corner from its temperature and bias.
     - The noise sizing study at each corner.
     - Exists. ``studies/noise_sizing.py`` writes one table for each of tt, ss and ff, at the corner's temperature and supply.
   * - 10
     - CI misses 60 minutes on 2 cores by the plan's own figures.
       120 CPU-min of signoff is 60 min on 2 cores before the 8 to 10 minutes of install, build and tests, and a 60 s fingerprint sample would add 10 CPU-min more.
     - high
     - CI is budgeted for 2 cores, with about 100 CPU-min for signoff and at most 33 s for a fingerprint sample.
       The sample meets it through the NT chosen at the fastest corner and a second ``tran`` in place of ``reset``.
     - The timed sample of the fingerprint bench, and the duration of CI on a clean clone.
     - Not met. A fingerprint sample takes about six times the 33 s budget (see the fingerprint report, Cost), so CI on 2 cores takes longer than 60 minutes. The figures go to the next design review.
   * - 11
     - The fingerprint timing was taken on a faster ramp and a smaller netlist than CI runs.
       Behind the ramp gate VDDA passes 1.0 V about 14 us after PWR_EN, and the dummy ring, periphery and gate were left out.
     - high
     - The real bench is timed at the slowest corner when first built and again when it holds ``puf``.
       Over 33 s goes to the next review, with a VDDA source that replays the extracted ramp as the fallback.
     - The two timed samples, in the fingerprint and top macro issues.
     - Timed for the bench on ``puf8x8`` with a source ramp, over budget (see the fingerprint report, Cost). Not built yet for the top macro ``puf``.
   * - 12
     - A hand check of the noise table at full supply alone cannot see an error in the entries near 0.45 V, which are about 1e5 times smaller.
       A 1 Gohm hold resistor adds 66 % at 0.4 V and nothing visible at 1.8 V.
     - medium
     - The table is checked at full supply against 4 k T gamma (gm_n + gm_p), with gamma stated, and at 0.45 V against 2 q (I_PD + I_PU).
       The check must fail a table scaled by 2 or by 1/2 at either point.
     - ``checks/noise_table.py``, run by ``make checks``, and its tests in ``tests/test_noise.py`` with the table scaled by 2 and by 1/2 at each point.
     - Exists. CI runs both.
   * - 13
     - A rule for NT based on a flip probability near 0.7 cannot see half the noise power in 200 power-ups, and NT chosen at tt ignores ff at -40 C, where the cell regenerates about three times faster.
     - medium
     - NT is chosen at ff and -40 C as the largest step whose variance of V(Q) - V(QB) at a fixed VDDA just before the cell resolves holds within 10 % when NT is halved, from at least 200 power-ups.
     - The NT comparison of ``studies/cell_study.py``, reported in the cell study.
     - Exists. It chose NT = 4 ns from 4800 power-ups a step at ff, and runs outside CI with ``make study-cell``. ``tests/test_cell_study.py`` holds its choice on made-up variances.
   * - 14
     - ``reset`` keeps the mismatch draw only when the deck sets ``.option seed``.
       Without it one drain current went from 76 to 664 nA after ``reset``.
     - medium
     - Every deck outside signoff sets ``.option seed``, and later power-ups are a second ``tran``.
       A test compares one device current in the first and the last power-up.
     - ``test_mismatch_repeats_across_power_ups`` in ``tests/test_cell_study.py``, the PU1 current check of the fingerprint bench with ``test_seeded_runs_repeat_and_keep_their_mismatch`` in ``tests/test_fingerprint_bench.py``, and the same test in ``make fingerprint`` when it is built.
     - Exists for the cell study and the fingerprint bench. Not built yet for ``make fingerprint``.

Cases found by reading the plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 30 12 30 12 13

   * - #
     - Case
     - Part
     - Rule when the part is built
     - Status
     - Open item
   * - 1
     - A checkerboard passes with a row decoder that ignores ADDR[2:1], because rows 0, 2, 4 and 6 hold the same byte and rows 1, 3, 5 and 7 its inverse.
       Such a decoder opens only physical rows 0 and 1 and gives errors = 0 and bits_read = 128, while 48 of the 64 cells are never accessed.
       Swapped address bits pass as well.
     - Pattern bench
     - Write a different byte to each of the eight rows before reading any, then repeat with the inverse bytes.
       Compare each storage node ``q_R_C`` with the bit written to its address.
     - Not built yet (pattern bench and periphery ``pufio``).
     - ``puf:spec:pattern``
   * - 2
     - Sense amplifier offset can ship unseen, because no read is held with mismatch and the pattern row is three nominal runs.
       With a 50 mV bitline difference at the sensing instant and an offset sigma of 25 mV, about a third of 8-column chips would have a failing column.
     - Periphery ``pufio`` (sense amplifier)
     - A one-column read bench runs mismatch samples at every corner.
       It must hold the bitline difference at the sensing instant less the sense amplifier offset above zero at mean less three sigma.
     - Not built yet (periphery ``pufio``).
     - ``puf:spec:pattern``
   * - 3
     - The trnoise sources are sized at the metastable point but act from the start, while Q and QB float for about 3.6 us before VDDA moves.
       The integrated noise can reach about 12 mV rms on a 1.5 fF node, where thermal noise stays near sqrt(kT/C), about 1.7 mV.
     - Noise model of the fingerprint bench
     - During the ramp, scale each source with the density that ``.noise`` gives at the present VDDA.
       Check that the rms noise of a floating node stays at or below sqrt(kT/C).
     - Exists for the cell study and the fingerprint bench. ``kutsel.noise.source_lines`` scales each source with the table at the present VDDA, and ``tests/test_noise.py`` holds a floating node and the unpowered cell within sqrt(kT/C). Whether the tables are raised to 2 q (I_PD + I_PU) below 0.45 V is not decided yet.
     - ``kutsel:study:fingerprint``
   * - 4
     - When PWR_EN rises, the gate falls from VDD to its plateau near 1.25 V, and VDDA follows it through the gate-to-VDDA capacitor (about 5 pF against well under 1 pF of array rail).
       VDDA is pulled about 0.5 V below ground and forward-biases the array n-wells just before the cells decide, which the 10 to 90 % ramp row does not see.
     - Ramp gate ``rampgate`` and ramp bench
     - Hold VDDA within 50 mV of ground with a weak NMOS until the switch starts to conduct.
       RST stays asserted until after VDDA has reached VDD, so a pull-down gated by RST alone would draw current through the whole ramp and must be sized or gated with that in mind.
       The ramp bench fails if VDDA goes below -0.1 V.
     - Not built yet (ramp gate ``rampgate``).
     - ``puf:spec:ramp``, ``kutsel:cell:rampgate``
   * - 5
     - Only WE is sampled on the rising edge of CLK, and ADDR and DIN are not latched.
       If ADDR changes while CLK is high, a second row opens with the write drivers on, so a synchronous user can write two rows in one cycle.
     - Periphery ``pufio``
     - Latch ADDR, DIN and WE on the rising edge of CLK and hold them while CLK is high.
       State set-up and hold times in the datasheet, and change every input in the pattern bench just after the hold time.
     - Not built yet (periphery ``pufio``).
     - ``kutsel:cell:pufio``, ``puf:spec:pattern``
