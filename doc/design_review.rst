Design review
=============

The plan of the ``puf`` macro was changed for every fault found in it, and this document records each fault with its fix and the test or run that covers it.
The first table holds the findings of *Design review of the plan*, from its first review, its review of the noise model and budget change, its review of the ramp gate change, its review of the noise step, end voltage and noise floor change, its review of the bench-level noise step test and its review of the ramp gate issues, and the second holds the cases found by reading the plan and the specification with nothing simulated, each with the rule that its part must follow when you build it.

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
     - Exists, within the budget in CI. The noise step and solver step of each corner are chosen by the step and flip tests on the bench (see the fingerprint report, Noise step and solver step): NT 128 ns with tmax 32 ns at tt, NT 128 ns with tmax 128 ns at ss and NT 64 ns with tmax 4 ns at ff. In ``.ci/run`` on a clean clone under ``taskset -c 0,1`` a sample took 16.4, 8.0 and 67.0 CPU-s (means of 10), a mean of 30.5 s against the budget of 33 s, with 331, 168 and 1878 time points a power-up against 6558, 5161 and 7012 at 4 ns. The dummy ring's 432 transistors are still evaluated at every time point.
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
     - Exists. ``kutsel.fingerprint.population`` gives the plain estimate and the ideal value at the same chip count, and ``make fingerprint`` prints both; ``tests/test_population.py`` holds the estimator on 6400 fair cells of 20 chips (within three sigma of 0.775), a fully biased cell (0), unequal biases and counts either side of N/2 in both orders, and garbled input. The figure of 1000 chips is in the fingerprint report, Across many chips.
   * - 6
     - With PWR_EN tied high while VDD rises in 100 ns, the gate starts at ground and VDDA is at 1.04 V when VDD settles.
       READY stays low until 16 us.
     - medium
     - PWR_EN must be low while VDD rises, as the port table and the datasheet state, and the sequence is a crossings case.
       A power-on hold from the phase 2 brown-out monitor can lift the requirement later.
     - The crossings case with PWR_EN high while VDD rises.
     - Part built. ``rampgate`` exists on the schematic and requires PWR_EN low while VDD rises (see the ramp gate guide, Power-on).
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
     - Met. ``.ci/run`` on a clean clone under ``taskset -c 0,1`` ended in 1105 s (18.4 minutes), of which ``signoff run`` took 979 s. The mean sample of the three corners took 30.5 CPU-s there, 25.3 s in a later run on commit af8d89b with the other cores idle (900 s in all), and 33.8 s in six runs side by side with their references (see the fingerprint report, Cost).
   * - 11
     - The fingerprint timing was taken on a faster ramp and a smaller netlist than CI runs.
       Behind the ramp gate VDDA passes 1.0 V about 14 us after PWR_EN, and the dummy ring, periphery and gate were left out.
     - high
     - The real bench is timed at the slowest corner when first built and again when it holds ``puf``.
       Over 33 s goes to the next review, with a VDDA source that replays the extracted ramp as the fallback.
     - The two timed samples, in the fingerprint and top macro issues.
     - Timed for the bench on ``puf8x8`` with a source ramp at every corner, within the budget as the mean of the three corners in CI (see the fingerprint report, Cost). Not built yet for the top macro ``puf``.
   * - 12
     - A hand check of the noise table at full supply alone cannot see an error in the entries near 0.45 V, which are about 1e5 times smaller.
       A 1 Gohm hold resistor adds 66 % at 0.4 V and nothing visible at 1.8 V.
     - medium
     - The table is checked at full supply against 4 k T gamma (gm_n + gm_p), with gamma stated, and at 0.45 V against 2 q (I_PD + I_PU).
       The check must fail a table scaled by 2 or by 1/2 at either point.
     - ``checks/noise_table.py``, run by ``make checks``, and its tests in ``tests/test_noise.py`` with the table scaled by 2 and by 1/2 at each point.
     - Exists. ``make checks`` runs the check on the tt, ss and ff tables, and ``test_scaled_table_fails`` in ``tests/test_noise.py`` scales each of the three tables by 2 and by 1/2 at full supply and at its low check point, twelve cases that must each fail.
   * - 13
     - A rule for NT based on a flip probability near 0.7 cannot see half the noise power in 200 power-ups, and NT chosen at tt ignores ff at -40 C, where the cell regenerates about three times faster.
     - medium
     - NT is chosen at ff and -40 C as the largest step whose variance of V(Q) - V(QB) at a fixed VDDA just before the cell resolves holds within 10 % when NT is halved, from at least 200 power-ups.
     - The NT comparison of ``studies/cell_study.py``, reported in the cell study.
     - Exists as the reference for the bench tests. The first run chose NT = 4 ns from 4800 power-ups a step at ff. The study holds that reference against 0.25 ns with 3200 power-ups each at every corner, with the probe where each corner's cells decide (finding 21), and ``tests/test_cell_study.py`` holds the comparison on made-up variances. The bench's NT and tmax are chosen per corner by the step and flip tests of ``studies/bench_steps.py`` against this reference (findings 23 and 24).
   * - 14
     - ``reset`` keeps the mismatch draw only when the deck sets ``.option seed``.
       Without it one drain current went from 76 to 664 nA after ``reset``.
     - medium
     - Every deck outside signoff sets ``.option seed``, and later power-ups are a second ``tran``.
       A test compares one device current in the first and the last power-up.
     - ``test_mismatch_repeats_across_power_ups`` in ``tests/test_cell_study.py``, the PU1 current check of the fingerprint bench with ``test_seeded_runs_repeat_and_keep_their_mismatch`` in ``tests/test_fingerprint_bench.py``, and the same check in ``make fingerprint``.
     - Exists. Every chip deck of ``make fingerprint`` sets ``.option seed`` to its chip number, prints the PU1 current of cell 0,0 in its first and last power-up and fails the chip when they differ by more than 1 %; ``test_a_recorded_chip_with_a_fault_in_its_log_fails`` in ``tests/test_fingerprint_study.py`` holds that on a recorded chip with the last current moved by 2 %.
   * - 15
     - A low pulse of 80 ns on PWR_EN re-powers the array with hold and kick bypassed, because the replica keeps the latch set while the gate is still near 0.9 V, and READY returns over the old contents.
     - medium
     - The latch clears directly on PWR_EN low, and an internal enable starts a power-up only after a timer has held it low for the minimum off time and the gate is back near VDD.
     - The pulse_tt and pulse_ff_hot_highv cases of ``make check-ramp``, a 70 ns low pulse on PWR_EN from the ready state at tt and at ff, 1.98 V, 125 C. Pulses of 20 ns and half the minimum off time, and the pulses at ss and ff, belong to the mode study of the ramp gate's next issue.
     - Part built. In ``rampgate`` PWR_EN low clears the internal enable directly, and with it the detector latch, and the enable rises again only once PWR_EN is high, the timer has run out and the gate is back near VDD. RST is a NAND of the enable and the Schmitt output, so it rises with ERASE when PWR_EN falls. In pulse_tt ERASE rose 0.75 ns after PWR_EN fell, ERASE stayed high and the enable low for 20.89 us against a provisional minimum off time of 10 us, and the second ramp took 12.28 us with VDDA no lower than -8.0 mV. ``python studies/rampgate_figures.py --pulses`` runs the pulse from the ready state at every corner and crossing outside CI, with the enable low for 12.8 to 30.6 us and no glitch on RST or READY, and a pulse during the ramp at ss_cold and ff_rc_high (see the ramp gate guide, Short pulses at each case). The mode study with the array's contents is not run yet.
   * - 16
     - Least-area sizing of the ramp gate lands near C = 2 pF, where the release step at ff and -40 C is 0.31 V, a point that was not simulated.
     - low
     - C stays at 5 pF for the macro and R is sized from tau, another C only with the kick scaled, and the release step is held at or below 0.30 V by an own check at every corner and crossing.
     - ``release_step_v`` of the ramp bench, held at or below 0.30 V by ``make check-ramp`` at each corner and crossing, ff at -40 C and ff at 125 C and 1.62 V included.
     - Exists. ``kutsel block rampgate`` keeps C at 5 pF for the macro, sizes R from tau and scales the kick with any other C. The greatest step in ``make check-ramp`` is 0.186 V at ff, with 0.165 V at ff, -40 C with R and C high (ff_rc_high) and 0.078 V at ff, 125 C, 1.62 V.
   * - 17
     - The ff sample misses 33 s, and sampling noise decides whether it does.
       At 800 power-ups the ratio of two variances has a sigma of 7.1 %, so a truly flat step fails one of its two tests about 27 % of the time.
     - high
     - NT is decided from at least 3200 power-ups at the candidate, its half and the finest step, all with noise from 0 V.
       Every corner is timed, and the timed run prints its time points per power-up.
     - The probe of the reference in ``studies/cell_study.py`` (3200 power-ups at 4 ns and at 0.25 ns at each corner) and the bench's ``time_points_1`` and ``time_points_2``; the NT table and the samples timed under ``taskset -c 0,1`` in the bench cost issue.
     - Exists. The probe of the reference is run (see the cell study report, Noise step of the reference), every corner's sample is timed in ``.ci/run`` under ``taskset -c 0,1``, and the bench prints ``time_points_1`` and ``time_points_2``. The candidates are ranked by time points, and the NT of each corner is decided by the flip test on 20 seeds with six power-ups (see the fingerprint report, Noise step and solver step).
   * - 18
     - The CI table does not close on 2 cores.
       Its lines add to 100.2 CPU-min, 60.1 minutes on 2 cores before the ramp gate's own checks.
     - medium
     - The table is rebuilt from measured lines, with each check's CPU, a line for the own checks and unit tests, and the margin stated.
     - The duration of CI on a clean clone under ``taskset -c 0,1``, with the CPU of each line printed.
     - Exists for the lines that are built. The fingerprint report (CI on 2 cores) gives each stage of ``.ci/run`` on a clean clone under ``taskset -c 0,1`` at its wall time, with the CPU of each signoff check from report.json and the summed ``ngspice_cpu_s`` of the samples. The lines of parts not built yet stay estimates.
   * - 19
     - At ff the low hand check would compare the floor with itself.
       At 0.45 V the ff table is raised by 7.7, so its entry equals 2 q (I_PD + I_PU) and the ratio is 1.000 whatever the operating point gets wrong.
     - low
     - The low check point is a fixed VDDA of each corner at which the kit's own entry lies above the floor (0.45 V at tt and ss, 0.6 V at ff).
       The check fails when the entry there is raised, and the table marks raised entries.
     - ``checks/noise_table.py`` on the three tables, ``test_scaled_table_fails`` at each corner's low point and ``test_raised_entry_at_the_low_point_fails`` in ``tests/test_noise.py``.
     - Exists. Each table has a ``raised`` column, and the check fails a raised entry at either check point. ``test_raised_entry_at_the_low_point_fails`` raises the entry at the low point of each of the three tables, and each must fail.
   * - 20
     - The cost estimate for ``puf`` was taken from the plain ramp gate.
       With the detector VDDA reaches the end voltage at 6.0, 4.9 and 6.25 us, a ratio of 0.99 to 1.09 to the linear ramp, and what makes ``puf`` dearer is the periphery and gate.
     - low
     - The ``puf`` bench is budgeted from its device count, and one ``puf`` power-up at ff is timed when the top macro starts.
     - A timed ``signoff sim`` at ff of the fingerprint bench holding ``puf``.
     - Not built yet (top macro ``puf``).
   * - 21
     - The single-cell probe passes a step that biases the ff bits.
       At ff the flips between two power-ups grew from 1 and 1 at 4 ns to 21 and 16 at 64 ns, while the probe variance at 0.70 V stayed flat, because the ff cells decide between 0.7 and 1.0 V.
     - high
     - NT and tmax are chosen per corner by tests of the bench itself against the 4 ns reference.
       The probe moves to where each corner's cells decide and holds the reference's 4 ns against 0.25 ns with 3200 power-ups, and both values are stored with the table.
     - The probe at each corner in ``studies/cell_study.py``, with its probe VDDA taken from the decision window; the step and flip tests in the bench cost issue.
     - Exists. The probe sits in the middle of the window in which each corner's cells decided (0.67 V at tt, 0.42 V at ss, 0.86 V at ff), and there the variance at 0.25 ns is 1.014, 0.999 and 1.003 times the one at 4 ns, each +- 0.035 to 0.036, from 3200 power-ups a step (see the cell study report, Noise step of the reference). The bench tests see what the probe cannot: at ff, NT 32 ns, halving tmax from 8 to 4 ns changed 3 and 4 of the 512 bits of seeds 1 to 4, and only 4 ns against 2 ns held (1 and 2 of 2560). The tables carry the chosen NT and tmax.
   * - 22
     - The 33 s a sample is a machine figure, and ff cannot reach it by the step alone.
     - medium
     - The budget is the mean of the three corners' samples, one corner may stand above it, and each cost is also given as its ratio to the 4 ns reference of the same seeds.
     - The timed samples per corner with their reference ratios, and CI's duration under ``taskset -c 0,1``.
     - Exists. In ``.ci/run`` on 2 cores the samples took 16.4, 8.0 and 67.0 CPU-s at tt, ss and ff, a mean of 30.5 s, with ff alone above 33 s; six runs side by side on 8 cores, the three samples and their references of seed 1, gave a mean of 33.8 s and a ratio of 0.21 to the references. The budget is the mean of the three corners' samples. Each cost is also given as its ratio to the 4 ns reference of the same seed, run side by side (see the fingerprint report, Cost).
   * - 23
     - The flip comparison judges the solver step, and neither the chosen ff pair nor the reference is shown to be converged.
       At ff, NT 32 ns, tmax 16 ns against 8 ns changed 2, 3 and 2 of 128 bits in the first power-up.
     - high
     - A step test fixes tmax at each corner's NT, and the reference is held to the same test against tmax 2 ns at ff.
     - The step test at tt, ss and ff and for the reference at ff, and a unit test of the bit comparison with one bit changed.
     - Exists. ``kutsel.fingerprint.steps.step_test``, with unit cases for one bit and three bits changed, a failed run on either side, unequal seed lists and missing or garbled input. The step test chose tmax 32 ns at tt, 128 ns at ss and 4 ns at ff. The reference, NT = 4 ns with ngspice's own step, against tmax 2 ns at ff: 0 and 0 of the 2560 bits differ, so the reference holds.
   * - 24
     - A comparison of 20 seeds and two power-ups passes a doubling or a halving of the flips too often.
     - medium
     - An equivalence test over six power-ups on 20 seeds: the 95 % interval of the flip ratio from a paired bootstrap lies within 0.67 to 1.5, and mean hw and hd_inter within one point.
     - Unit tests at both edges of the band with the ratio above and below 1, and the flip test's table at each corner.
     - Exists. ``kutsel.fingerprint.steps.flip_test``, with unit cases just inside and just outside each edge of the band with the candidate above and below the reference, and the flip test's table at each corner (see the fingerprint report, Noise step and solver step).
   * - 25
     - The chosen pair is re-timed but not re-compared when the bench changes, and a crossing has no table of its own.
     - medium
     - The table records the netlist and supply source its pair was chosen on, and a bench run on another form is reported and fails the own checks.
       A crossing that runs noise gets its own table, end voltage and both tests, and stays pending until then.
     - A test that a table chosen for another form is reported, the ff tests on ``puf`` in the top macro issue, and the crossings study.
     - Part built. Each table records the SHA-256 of the ``puf8x8`` subcircuit and the supply source its pair was chosen on, the bench writes its own beside them in ``form.txt`` and prints ``form_held``, and ``checks/fingerprint_states.py`` fails a run on another form; ``tests/test_fingerprint_bench.py`` holds it with a widened PU1, another supply waveform and a damaged ``form.txt``. The pullup_widened fault runs on another form, prints ``form_held = 0`` in all 30 samples and is still caught. The ff tests on ``puf`` wait for the top macro, and a crossing's own table for the crossings study.
   * - 26
     - CI on 2 cores misses 60 minutes on a slower machine, and serial stages were counted as if spread.
     - medium
     - CI's 60 minutes on 2 cores is measured on the machine at hand, the unit tests run with pytest-xdist on both cores and the own checks under ``make -j2``, and candidates are ranked by time points.
     - CI under ``taskset -c 0,1`` on a clean clone with each stage's wall time printed.
     - Exists. ``make test`` runs the unit tests with ``pytest -n 2`` (pytest-xdist in the ``test`` extra) and the own checks under ``make -j2``, and prints each stage's wall time; ``.ci/run`` on a clean clone under ``taskset -c 0,1`` ended in 1105 s. Candidates are ranked by time points.
   * - 27
     - Edge cases of the flip comparison are undefined: both totals zero, all ties, a difference of exactly one point, and a run that fails on an unresolved cell.
     - low
     - Inclusive limits, and a failed run on either side fails the comparison.
     - Unit cases for both totals zero, all ties, exact equality at each limit and one failed run on either side.
     - Exists. The limits are inclusive, and ``tests/test_steps.py`` holds both totals zero (undecided, fails), all seeds tied, a difference of exactly one point in hw and in hd_inter in both directions, and a failed run on either side.
   * - 32
     - The own ramp cases overran their line of the CI table.
       A simplified gate with the extracted array took 33 CPU-s for one power-up to release at tt and 69 s for two power-ups with 10 us off, and with the mode cases the check came to about 13 CPU-minutes in one make target, which ``make -j2`` does not spread.
     - medium
     - The check runs its cases two at a time and ends each run shortly after the release it measures.
       CI runs the corners, the four crossings and two mode cases, and the other mode cases form a study outside CI.
     - ``make check-ramp``, which runs its cases two at a time and stops each run when RST falls, and the own-check stage of CI timed on 2 cores.
     - Exists for the check. ``make check-ramp`` runs the ramp bench at tt, ss, ff and the four crossings and the 70 ns pulse at tt and at ff, 1.98 V, 125 C, two at a time (``--jobs 2``). Each ramp deck stops at the release with ``stop when``, and each pulse deck 10 us after its second release. One run of the check took 74 s wall on 2 cores, with other jobs on four other cores; the ramp runs took 7.98 to 17.49 CPU-s and the pulse runs 23.03 and 19.33 CPU-s, 126 CPU-s in all.
   * - 33
     - After a PWR_EN pulse at ff, 1.98 V, 125 C the enable stalled half set.
     - high
     - A Schmitt inverter raises ``done``; the timer's charger follows the enable through another.
     - pulse_ff_hot_highv of ``make check-ramp``.
     - Exists.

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
     - Exists for the cell study and the fingerprint bench. ``kutsel.fingerprint.noise.source_lines`` scales each source with the table at the present VDDA, and ``tests/test_noise.py`` holds a floating node and the unpowered cell within sqrt(kT/C). The tables are raised to 2 q (I_PD + I_PU) where the kit's value lies below it, from near 0 V up to each corner's end voltage, and the study and the bench take the raised tables.
     - None
   * - 4
     - When PWR_EN rises, the gate falls from VDD to its plateau near 1.25 V, and VDDA follows it through the gate-to-VDDA capacitor (about 5 pF against well under 1 pF of array rail).
       VDDA is pulled about 0.5 V below ground and forward-biases the array n-wells just before the cells decide, which the 10 to 90 % ramp row does not see.
     - Ramp gate ``rampgate`` and ramp bench
     - Hold VDDA within 50 mV of ground with a weak NMOS until the switch starts to conduct.
       RST stays asserted until after VDDA has reached VDD, so a pull-down gated by RST alone would draw current through the whole ramp and must be sized or gated with that in mind.
       The ramp bench fails if VDDA goes below -0.1 V.
     - Exists on the schematic. The hold nfet HOLD (2/0.15) keeps VDDA at ground from the enable until the detector latch sets and then turns off, so it does not load the ramp. ``vdda_min_v`` of the ramp bench is held at -0.1 V or above by ``make check-ramp`` at each corner, crossing and the pulse case, and it was -4.3 mV at the least (ss, 125 C, R and C low). ``signoff sim signoff/puf.toml ramp`` measured -4.2, -4.1 and -3.8 mV at tt, ss and ff.
     - ``puf:spec:ramp``, held on the schematic until the layout of ``rampgate`` lands
   * - 5
     - Only WE is sampled on the rising edge of CLK, and ADDR and DIN are not latched.
       If ADDR changes while CLK is high, a second row opens with the write drivers on, so a synchronous user can write two rows in one cycle.
     - Periphery ``pufio``
     - Latch ADDR, DIN and WE on the rising edge of CLK and hold them while CLK is high.
       State set-up and hold times in the datasheet, and change every input in the pattern bench just after the hold time.
     - Not built yet (periphery ``pufio``).
     - ``kutsel:cell:pufio``, ``puf:spec:pattern``
