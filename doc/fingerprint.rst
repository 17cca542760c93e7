Fingerprint bench
=================

The fingerprint of ``puf`` is the state in which its 64 cells power up. The bench ``benches/fingerprint.py`` measures it on two chips, A and B, each an instance of the extracted ``puf8x8`` with its own mismatch draw, and powers each chip up twice. ``signoff run signoff/puf.toml`` runs it for 10 samples at tt, ss and ff and holds the rows hw, hd_inter and hd_intra of the specification.

Every figure below names the run that made it. The sign-off figures are from ``signoff run signoff/puf.toml`` on the sources of the commit that added this document.

Bench
-----

The bench is a signoff bench command, because its deck takes the noise table of the corner being run. It writes the deck into the run folder around the header and the extracted netlist that signoff gives it.

.. list-table::
   :header-rows: 1

   * - Part
     - In the bench
   * - Chips
     - ``Xa`` and ``Xb``, two instances of the extracted ``puf8x8`` with its dummy ring. Every device of the netlist draws its own mismatch, so the chips differ.
   * - Wordlines and bitlines
     - held at 0 V, as the periphery holds them in its ramp state
   * - VDDA
     - one source for both chips, linear from 0 V to the corner's supply in 12.5 us (10 to 90 % in 10 us)
   * - Noise
     - the scaled ``trrandom`` source of the cell study on every ``q_r_c`` and ``qb_r_c``, from the corner's table in ``studies/noise``, with the table's noise step NT and the gain open from half a step
   * - Power-ups
     - two ``tran`` runs from rest in one ngspice process, each ended once VDDA passes the table's end voltage, with the table's largest solver step where it gives one
   * - Solver
     - KLU, which takes about 28 % less CPU than the default solver on this deck

Bit ``r * 8 + c`` of a chip is 1 when ``q_r_c`` ends above ``qb_r_c``. The figures follow the definitions of *A Robust Authentication Methodology Using Physically Unclonable Functions in DRAM Arrays* (Sections IV.A and IV.B).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``hw_pct``
     - share of ones in the first power-ups of A and B
   * - ``hd_inter_pct``
     - share of bits in which the first power-ups of A and B differ
   * - ``hd_intra_pct``
     - share of bits in which each chip's second power-up differs from its first, averaged over the two chips

A run fails in any of these cases:

* a cell's nodes end within 20 % of VDDA of each other,
* a storage net of the list reaches no device of the netlist, which would leave its noise source on a new floating node,
* the figures that the deck computes in ngspice differ from those recomputed in Python from the exported states,
* the PU1 current of cell 0,0 of chip A at a quarter of the noise step, before the noise gain opens, differs by more than 1 % between the power-ups.

The bench takes its settings from the header of the corner's noise table, where ``studies/noise_sizing.py`` writes them, and keeps no value of its own.

.. list-table:: Settings in the noise tables
   :header-rows: 1

   * - Corner
     - NT
     - Largest solver step
     - End voltage
     - Stop time
   * - tt
     - 128 ns
     - 32 ns
     - 0.85 V
     - 5.90 us
   * - ss
     - 128 ns
     - 128 ns
     - 0.6 V
     - 4.63 us
   * - ff
     - 64 ns
     - 4 ns
     - 1.0 V
     - 6.31 us

NT and the largest solver step of each corner were chosen by the step test and the flip test on this bench (see Noise step and solver step below). Each table also records the bench form they were chosen on: the SHA-256 of the ``puf8x8`` subcircuit of the extracted netlist, from ``.subckt`` to ``.ends``, and the supply source. The bench writes ``form.txt`` into its run folder with its own digest and source beside the table's, and prints ``form_held``. A run on another form still gives its figures, and ``checks/fingerprint_states.py`` fails it, so a new layout, the fallback replay source or the move to ``puf`` reruns both tests before it lands. ``tests/test_fingerprint_bench.py`` holds this with a netlist whose first PU1 is widened, a supply source with another waveform, a ``form.txt`` whose verdict does not follow from its lines, and a missing, garbled or short ``form.txt``, each of which fails the check.

The end voltages are those by which every one of 200 power-ups of the nominal cell at zero offset in the cell study had resolved with at least 0.1 V to spare. The longer runs of the cell study's noise step probe decided closer to the end at tt and ff (see the cell study report, Where the cells decide). At tt the first end voltage, 0.8 V, left only 0.089 V, so it was raised to 0.85 V. A bench whose end comes too early still fails its run on an unresolved cell and never gives a wrong bit. The bench also prints ``time_points_1`` and ``time_points_2``, the length of ``time`` after each power-up.

The last case shows that the second ``tran`` keeps the mismatch draw. KLU rounds each ``tran`` a little differently, and that current lies far below abstol, so the two power-ups gave currents up to 8e-4 apart at tt. Another draw moves it by a factor of about 2 (2.8e-15 A against 6.2e-15 A in the first two tt samples). ``test_seeded_runs_repeat_and_keep_their_mismatch`` in ``tests/test_fingerprint_bench.py`` runs the bench with mismatch at tt with seeds 3, 3 and 4. It holds that the two runs of seed 3 write byte-identical power-up states, that the PU1 current agrees within 1 % between the power-ups, and that seed 4 gives another current.

You can run the bench outside signoff at a corner of the specification. It then writes its own header with the kit's mismatch library and ``.option seed``:

.. code-block:: text

   python3 benches/fingerprint.py --corner tt --seed 3 --mismatch -o build/fingerprint/tt_3

Results
-------

.. list-table:: Mean of 10 samples, from ``signoff run signoff/puf.toml`` with the raised tables and the end voltages of the tables (least and greatest sample in brackets)
   :header-rows: 1

   * - Corner
     - hw_pct (40 to 60)
     - hd_inter_pct (40 to 60)
     - hd_intra_pct (at most 10)
   * - tt
     - 51.17 (44.5 to 55.5)
     - 49.84 (42.2 to 60.9)
     - 1.02 (0 to 2.3)
   * - ss
     - 50.23 (39.8 to 56.3)
     - 49.84 (39.1 to 59.4)
     - 2.03 (0 to 3.9)
   * - ff
     - 50.94 (43.8 to 57.0)
     - 51.25 (43.8 to 57.8)
     - 1.41 (0 to 2.3)

The rows hold hw and hd_inter at every corner and hd_intra at tt. The stretch row hd_intra_corners gives 2.03 % at ss and 1.41 % at ff. The sample standard deviation of one sample's hw is 3.7 to 4.9 points and of its hd_inter 5.5 to 7.4 points, so the mean of 10 samples has a standard error of about 1.2 to 2.3 points. The margin of every mean to its nearest limit is at least 8.75 points (hd_inter at ff).

.. list-table:: The same means before this change, with the kit's densities and every power-up ended at VDDA = 1.0 V
   :header-rows: 1

   * - Corner
     - hw_pct
     - hd_inter_pct
     - hd_intra_pct
   * - tt
     - 51.25
     - 50.31
     - 1.25
   * - ss
     - 50.23
     - 49.84
     - 2.27
   * - ff
     - 50.86
     - 51.09
     - 1.64

hw and hd_inter at ss repeat exactly, which is what an unchanged first power-up gives, since the ss table is the kit's at every supply and the seeds are the same. The states of the earlier run were not kept, so the bits were not compared. hd_intra at ss changed, most likely because the second power-up now draws its noise after a shorter first one, which was not checked on its own. The raise at tt lies below 0.375 V, before the tt cells decide (0.63 to 0.71 V in the cell study), and hd_intra at tt moved from 1.25 to 1.02 %. That is about 0.15 bits a chip, within the spread of 10 samples (a standard error of 0.23 points), so these samples cannot show which way the raise moves hd_intra at tt.

Fault pullup_widened
--------------------

``tests/faults/pullup_widened.patch`` widens PU1, the pull-up on Q, from 0.42 um to 0.84 um in every bitcell, in the layout, the circuit and the committed views alike. PU2 and the dummy cells are unchanged. The wider diffusion runs upward under the existing gate, and the n-well is raised to enclose it, so LVS passes and the kit's KLayout deck finds nothing. Magic's own rules report diff/tap.9 (the raised well 0.235 um from the pull-down diffusion) and poly.7 at the widened device. The project's signoff configuration does not run Magic's rules. The capacitance symmetry check and ``tests/test_puf6t.py`` see the patch as well, but the fault entry in ``signoff/puf.toml`` names the hw row, which it must fail.

Its build redraws the layouts with ``make layouts``, which runs ``python -m kutsel.cli`` from the copy. The ``kutsel`` script of a copied ``.venv`` would import the sources of the tree it was installed from and build the unpatched cell.

Before the entry was added, ``signoff sim signoff/puf.toml fingerprint --corner tt --samples 2`` ran on a copy with the patch applied and rebuilt. Both samples passed with every node resolved, which needs each noise source on a storage net of the faulted layout, and gave hw_pct 77.3 and 80.5 % with hd_intra_pct up to 1.6 %.

.. list-table:: The hw row under the fault, mean of 10 samples, from the fault run of ``signoff run signoff/puf.toml`` in ``.ci/run`` on a clean clone, with the raised tables and the end voltages of the tables
   :header-rows: 1

   * - Corner
     - hw_pct (40 to 60)
     - Least and greatest sample
     - Before this change
   * - tt
     - 79.06
     - 77.3 to 83.6
     - 78.98
   * - ss
     - 96.17
     - 93.8 to 98.4
     - 96.17
   * - ff
     - 31.17
     - 25.0 to 37.5
     - 31.48

The fault is caught at every corner, but at ff and -40 C it biases the cells the other way. The wider PU1 adds diffusion capacitance to Q and gate capacitance to QB as well as pull-up current, and at ff the added load seems to outweigh the current. No run separates the two effects.

Second method
-------------

The deck computes the three figures in ngspice from the final node voltages, and writes each power-up state to ``powerup_1.txt`` and ``powerup_2.txt`` (VDDA, then the final voltage of every Q and QB of each chip). ``checks/fingerprint_states.py`` reads those files, derives the bits in Python with ``kutsel.fingerprint``, recomputes the figures and compares them with what the bench printed. ``make test`` runs it on every fingerprint sample after ``signoff run``. On the run above all 30 samples agree. ``tests/test_fingerprint_bench.py`` holds the check on a recorded tt sample, with a printed figure one bit off in either direction, a garbled, missing or short state file, and a missing log or figure, each of which must fail. ``tests/test_fingerprint.py`` holds the metric code on bit vectors made by hand.

Repeatability and spread
------------------------

With the seeded ``trrandom`` sources a second run repeats the first bit for bit. ``signoff sim signoff/puf.toml fingerprint --corner tt --samples 10`` wrote power-up states byte-identical to those of the 10 tt samples of ``signoff run signoff/puf.toml``, and ``python3 studies/fingerprint_spread.py FIRST SECOND`` on the two sample folders shows no change in any figure and 0 of 2560 bits changed. ``test_seeded_runs_repeat_and_keep_their_mismatch`` holds the same for a run outside signoff. With the raised tables and the end voltages of the tables, two whole runs of ``signoff run signoff/puf.toml``, one in the working tree and one in ``.ci/run`` on a clean clone, wrote all 60 state files of the 30 row samples byte-identical, and ``studies/fingerprint_spread.py`` found 0 of 7680 bits changed.

``trnoise`` is not seeded in ngspice 45, so it draws new noise in every run. The spread below was measured with the kit's densities and every power-up ended at 1.0 V, before this change, and has not been run again with the raised tables. Two runs of the tt samples with ``trnoise`` in place of ``trrandom`` (``python3 benches/fingerprint.py --kind trnoise`` as the bench command of a scratch copy of ``signoff/puf.toml``, each with ``signoff sim ... --corner tt --samples 10``) keep the mismatch draws of the samples and give the spread from noise alone.

.. list-table:: Spread between two tt runs of 10 samples with ``trnoise``, from ``studies/fingerprint_spread.py``
   :header-rows: 1

   * - Figure
     - First run, mean
     - Second run, mean
     - Change of the mean
     - Largest change of one sample
   * - hw_pct
     - 51.25
     - 51.17
     - -0.08
     - 1.56
   * - hd_inter_pct
     - 51.56
     - 51.41
     - -0.16
     - 3.13
   * - hd_intra_pct
     - 1.25
     - 1.41
     - +0.16
     - 2.34

28 of the 2560 bits changed between the two runs. Against the ``trrandom`` run of the same samples the first ``trnoise`` run changed 30 bits and moved the mean of hd_inter by 1.25 points. Both moves are well inside the margin of at least 8.7 points that every row has.

Cost
----

The budget of the plan is 33 CPU-s for one sample of two chips and two power-ups, as the mean of the three corners, so that CI ends within 60 minutes on 2 cores. With NT = 4 ns at every corner the bench still takes several times that, and the bench cost issue chooses a coarser NT and the solver step for each corner.

The number of time points follows NT and the end voltage, and unlike the CPU time it does not move with the load. Every noise step of 4 ns takes 4.4 to 4.5 points. The end voltages of the tables cut the points of a power-up at tt from 7705 to 6558, by the ratio 0.85 / 1.0 of the stop times, and at ss to 5161. ff keeps its end at 1.0 V and its 7012 points, and is now the slowest corner.

.. list-table:: One sample with the end voltages of the tables
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - time points of each power-up, every sample of every run below
     - 6558
     - 5161
     - 7012
   * - ``signoff run signoff/puf.toml`` in ``.ci/run`` on a clean clone, 8 cores shared with the cell study and for a time with another ``signoff run``, mean of 10 samples
     - 286 s
     - 237 s
     - 292 s
   * - ``python3 benches/fingerprint.py --corner C --seed 11 --mismatch``, after this change
     - 273 s
     - 234 s
     - 291 s
   * - the same bench before this change (commit ac1a5ab, end at 1.0 V, the kit's densities), side by side
     - 317 s
     - 376 s
     - 298 s
   * - ratio of the two
     - 0.86
     - 0.62
     - 0.98

The six bench runs of seed 11 ran side by side on 6 cores, which they shared with six runs of the cell study, so their CPU times are high and only their ratios carry over. They show what the end voltages save. ss ends at 0.6 V in place of 1.0 V and costs 0.62 of what it did, tt ends at 0.85 V and costs 0.86, and ff keeps 1.0 V and costs the same. The two ff runs printed the same three figures, so the raise at ff, which lies below 0.575 V, left that sample's bits unchanged as far as the figures show. The ff cells decide later. This machine is slower than the one that made the figures below, so the CPU time of a sample cannot be compared across the two tables.

.. list-table:: One sample before this change, every power-up ended at VDDA = 1.0 V, on another machine
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - ``signoff sim ... --corner tt,ss,ff --samples 2``, 6 runs on 8 cores
     - 187 to 192 s
     - 205 to 208 s
     - 167 to 173 s
   * - ``signoff run signoff/puf.toml`` on 8 cores, mean of 10 samples
     - 196 s
     - 240 s
     - 159 s

The CPU time is ngspice's own, as the bench prints it in ``ngspice_cpu_s`` from the resource usage of the finished process. In an earlier ``signoff run`` of sample 1 at tt, whose deck also printed ``rusage trantime`` after each power-up, ngspice gave 91.7 and 102.2 s for its two transient analyses, 193.9 s against 194.3 s of ``ngspice_cpu_s``. The time grows with the number of runs that share the machine, because the runs compete for cache and memory.

.. list-table:: Parts of one sample at ss before this change (sample 1 of the ``signoff sim`` run above, its deck cut after loading, after the first power-up and whole, each run with ``/usr/bin/time`` while 11 other ngspice runs shared the 8 cores)
   :header-rows: 1

   * - Part
     - CPU
   * - Loading the deck, models and two netlists
     - 4.8 s
   * - Power-up 1, to VDDA = 1.0 V at 7.7 us
     - 124.9 s
   * - Power-up 2
     - 127.3 s
   * - Whole sample
     - 257.0 s

In a run of the tt deck (seed 3, outside signoff) with ``rusage all`` after each ``tran``, a power-up took 7705 time points, four or five for each noise step of 4 ns, with about two Newton iterations each, and 70 % of its time went into evaluating the 1200 transistors of the two chips. 432 of them are in the dummy rings, which do not switch but are still evaluated. The default solver took 156 s for that power-up and KLU 116 s.

``signoff run signoff/puf.toml`` runs 30 fingerprint samples for the rows and 30 more for the pullup_widened fault. Before this change, on 6 cores of the other machine, it took 34 minutes and 12170 CPU-s, of which the 60 fingerprint samples took 12075 (the sum of their ``ngspice_cpu_s``). In ``.ci/run`` on a clean clone after this change, on 8 cores of this machine shared with the cell study and for a time with another ``signoff run``, the spec check took 1808 s and the fault check 1260 s, and the 60 samples took 15783 CPU-s (8146 for the rows and 7637 for the fault). On 2 cores that is about 130 minutes of samples alone, so CI on 2 cores stays far over 60 minutes until the bench cost issue coarsens the steps. ``.ci/run`` under ``taskset -c 0,1`` on a clean clone ran its unit tests in 637 s and was stopped by hand during ``signoff run``, so its whole duration on 2 cores was not measured.
