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

.. list-table:: Mean of 10 samples, from ``signoff run signoff/puf.toml`` in ``.ci/run`` on a clean clone of commit 260afdc under ``taskset -c 0,1``, with the steps of the tables (least and greatest sample in brackets)
   :header-rows: 1

   * - Corner
     - hw_pct (40 to 60)
     - hd_inter_pct (40 to 60)
     - hd_intra_pct (at most 10)
   * - tt
     - 51.09 (44.5 to 55.5)
     - 50.00 (42.2 to 60.9)
     - 0.94 (0 to 3.9)
   * - ss
     - 50.47 (41.4 to 57.0)
     - 49.06 (35.9 to 54.7)
     - 1.95 (0 to 3.1)
   * - ff
     - 51.09 (44.5 to 55.5)
     - 50.31 (42.2 to 59.4)
     - 1.25 (0 to 3.1)

The rows hold hw and hd_inter at every corner and hd_intra at tt. The stretch row hd_intra_corners gives 1.95 % at ss and 1.25 % at ff. The margin of every mean to its nearest limit is at least 8.91 points (hw at tt and at ff). One ss sample gave hd_inter 35.9 %, below 40 %; the row holds the mean of 10 samples, and in this run the sample standard deviation of one sample's hw was 3.6 to 4.4 points and of its hd_inter 6.0 to 6.9 points.

.. list-table:: The same means with NT = 4 ns and ngspice's own step at every corner (the previous sign-off run, with the raised tables and the same end voltages)
   :header-rows: 1

   * - Corner
     - hw_pct
     - hd_inter_pct
     - hd_intra_pct
   * - tt
     - 51.17
     - 49.84
     - 1.02
   * - ss
     - 50.23
     - 49.84
     - 2.03
   * - ff
     - 50.94
     - 51.25
     - 1.41

The coarser steps draw other noise, so the samples' bits are not the same, and the means moved by 0.08 to 0.94 points, within the standard error of 10 samples (1.2 to 2.3 points for hw and hd_inter). A first ``.ci/run`` on commit 9142993, with NT 32 ns at ff and the same tt and ss tables, gave the same tt and ss means to the last digit, and at ff hw 51.41, hd_inter 50.63 and hd_intra 1.25 %. The same seeds repeat: ``test_seeded_runs_repeat_and_keep_their_mismatch`` passed in both runs, and the states of tt sample 1 in both runs are byte-identical to the recorded case in ``tests/cases/fingerprint``.

Fault pullup_widened
--------------------

``tests/faults/pullup_widened.patch`` widens PU1, the pull-up on Q, from 0.42 um to 0.84 um in every bitcell, in the layout, the circuit and the committed views alike. PU2 and the dummy cells are unchanged. The wider diffusion runs upward under the existing gate, and the n-well is raised to enclose it, so LVS passes and the kit's KLayout deck finds nothing. Magic's own rules report diff/tap.9 (the raised well 0.235 um from the pull-down diffusion) and poly.7 at the widened device. The project's signoff configuration does not run Magic's rules. The capacitance symmetry check and ``tests/test_puf6t.py`` see the patch as well, but the fault entry in ``signoff/puf.toml`` names the hw row, which it must fail.

Its build redraws the layouts with ``make layouts``, which runs ``python -m kutsel.cli`` from the copy. The ``kutsel`` script of a copied ``.venv`` would import the sources of the tree it was installed from and build the unpatched cell.

Before the entry was added, ``signoff sim signoff/puf.toml fingerprint --corner tt --samples 2`` ran on a copy with the patch applied and rebuilt. Both samples passed with every node resolved, which needs each noise source on a storage net of the faulted layout, and gave hw_pct 77.3 and 80.5 % with hd_intra_pct up to 1.6 %.

.. list-table:: The hw row under the fault, mean of 10 samples, from the fault run of ``signoff run signoff/puf.toml`` in ``.ci/run`` on a clean clone of commit 260afdc under ``taskset -c 0,1``, with the steps of the tables
   :header-rows: 1

   * - Corner
     - hw_pct (40 to 60)
     - Least and greatest sample
     - With NT = 4 ns and ngspice's own step
   * - tt
     - 78.75
     - 76.6 to 83.6
     - 79.06
   * - ss
     - 96.09
     - 93.8 to 97.7
     - 96.17
   * - ff
     - 31.02
     - 25.0 to 37.5
     - 31.17

The faulted layout is another bench form, so all 30 fault samples printed ``form_held = 0`` and wrote ``form = other`` beside their figures, and the fault is still caught through the hw row. The own check of the exported states runs on the row samples only.

The fault is caught at every corner, but at ff and -40 C it biases the cells the other way. The wider PU1 adds diffusion capacitance to Q and gate capacitance to QB as well as pull-up current, and at ff the added load seems to outweigh the current. No run separates the two effects.

Second method
-------------

The deck computes the three figures in ngspice from the final node voltages, and writes each power-up state to ``powerup_1.txt`` and ``powerup_2.txt`` (VDDA, then the final voltage of every Q and QB of each chip). ``checks/fingerprint_states.py`` reads those files, derives the bits in Python with ``kutsel.fingerprint.states``, recomputes the figures and compares them with what the bench printed. ``make test`` runs it on every fingerprint sample after ``signoff run``, and it also fails a run whose ``form.txt`` is missing, garbled or names another form than its table's. On the run above all 30 samples agree. ``tests/test_fingerprint_bench.py`` holds the check on a recorded tt sample, with a printed figure one bit off in either direction, a garbled, missing or short state file, and a missing log or figure, each of which must fail. ``tests/test_fingerprint.py`` holds the metric code on bit vectors made by hand.

Repeatability and spread
------------------------

With the seeded ``trrandom`` sources a second run repeats the first bit for bit. ``signoff sim signoff/puf.toml fingerprint --corner tt --samples 10`` wrote power-up states byte-identical to those of the 10 tt samples of ``signoff run signoff/puf.toml``, and ``python3 studies/fingerprint_spread.py FIRST SECOND`` on the two sample folders shows no change in any figure and 0 of 2560 bits changed. ``test_seeded_runs_repeat_and_keep_their_mismatch`` holds the same for a run outside signoff. With the raised tables, the end voltages of the tables and NT = 4 ns at every corner (the previous sign-off), two whole runs of ``signoff run signoff/puf.toml``, one in the working tree and one in ``.ci/run`` on a clean clone, wrote all 60 state files of the 30 row samples byte-identical, and ``studies/fingerprint_spread.py`` found 0 of 7680 bits changed.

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

Noise step and solver step
--------------------------

NT and the solver's largest step (tmax) of each corner were chosen by two tests on this bench, as the architecture plans them (Power-up and noise model). The tests are product code in ``kutsel/fingerprint/steps.py`` with their unit tests in ``tests/test_steps.py``. ``studies/bench_steps.py`` (``make study-steps``) runs the bench with ``--mismatch`` on seeds 1 to 20, two chips a seed, each run in its own folder under ``build/steps`` from its own copy of the corner's table, in which only NT and tmax differ. It writes *Noise step and solver step of the fingerprint bench* (``studies/steps/report.md``), which holds every pair tried with its counts. The runs were made with the bench of this change while the bench did not yet write ``form.txt``; the deck it writes is the same text, which was compared for one ff run.

* The step test holds a tmax against its half at the same NT and seeds. ``trrandom`` gives the same noise whatever the solver's step (``test_trrandom_gives_the_same_noise_whatever_the_solver_step`` in ``tests/test_noise.py`` holds 40 samples of one source equal at tmax 8 ns and 1 ns), so every bit that changes is solver error. It holds when at most 2 of the 2560 bits of 20 seeds differ in each of the first two power-ups. At each NT, tmax is tried from NT down, and the first that holds against its half is taken. Some pairs were run on fewer seeds (3 to 12) and stopped once their count had passed the limit, because a count over 2 can only grow with more seeds; ``studies/bench_steps.py`` runs a pair on seeds 1 to 4 first and on all 20 only where it still holds there.
* The flip test holds a candidate against the reference, NT = 4 ns with ngspice's own step, on the same 20 seeds with six power-ups each. Flips are the bits of power-ups 2 to 6 that differ from power-up 1. It holds when the 95 % interval of the ratio of total flips, from a paired bootstrap over the seeds (seed 20261225, 10000 draws), lies within 0.67 to 1.5 and the mean hw and the mean hd_inter lie within one point of the reference's. Limits are inclusive, and a failed run on either side fails it.
* Of the candidates that hold, the one with the fewest time points a power-up is taken.

The first two power-ups of a six-power-up run give the same bits as the two-power-up run of the same seed and settings on every seed that has both (the report gives the counts), so a step test can read either.

.. list-table:: Step test, two power-ups of seeds 1 to 20 (2560 bits), from *Noise step and solver step of the fingerprint bench*; a pair run on fewer seeds had already passed the limit there
   :header-rows: 1

   * - Corner
     - NT
     - tmax against its half: bits that differ in power-up 1 / 2
     - tmax taken
   * - tt
     - 128 ns
     - 128 ns: 16 / 14 of 1536 (12 seeds); 64 ns: 7 / 8 of 1536 (12 seeds); 32 ns: 0 / 1
     - 32 ns
   * - tt
     - 64 ns
     - 64 ns: 0 / 2
     - 64 ns
   * - ss
     - 128 ns
     - 128 ns: 0 / 0
     - 128 ns
   * - ss
     - 64 ns
     - 64 ns: 0 / 0
     - 64 ns
   * - ff
     - 64 ns
     - 64 ns: 60 / 66 of 512 (4 seeds); 32 ns: 43 / 43 of 512 (4 seeds); 16 ns: 16 / 10 of 384 (3 seeds); 8 ns: 2 / 3 of 384 (3 seeds); 4 ns: 1 / 2
     - 4 ns
   * - ff
     - 32 ns
     - 32 ns: 21 / 18 of 512 (4 seeds); 16 ns: 8 / 12 of 512 (4 seeds); 8 ns: 3 / 4 of 512 (4 seeds); 4 ns: 0 / 1
     - 4 ns
   * - ff
     - 16 ns
     - 16 ns: 10 / 5 of 1536 (12 seeds); 8 ns: 7 / 8
     - none; the chain was not taken on, because at tmax 4 ns NT 16 ns takes 2767 points a power-up, more than NT 64 ns at 4 ns
   * - ff
     - 4 ns (reference)
     - ngspice's own step against 2 ns: 0 / 0
     - the reference holds

.. list-table:: Flip test, six power-ups of seeds 1 to 20 against the reference, from the same report
   :header-rows: 1

   * - Corner
     - Pair
     - Flips, reference's flips
     - Ratio, 95 % interval
     - Mean hw and hd_inter, reference's
     - Time points a power-up
     - CPU-s a run of six power-ups, mean
     - Holds
   * - tt
     - NT 128 ns, tmax 32 ns
     - 134, 120
     - 1.117, 0.867 to 1.434
     - 50.98 and 50.55 %, 51.13 and 50.39 %
     - 331 (reference 6558)
     - 57 (reference 655)
     - yes
   * - tt
     - NT 64 ns, tmax 64 ns
     - 132, 120
     - 1.100, 0.829 to 1.402
     - 50.98 and 51.02 %, 51.13 and 50.39 %
     - 414
     - 54
     - yes
   * - ss
     - NT 128 ns, tmax 128 ns
     - 263, 286
     - 0.920, 0.767 to 1.119
     - 50.63 and 51.56 %, 50.43 and 51.95 %
     - 168 (reference 5161)
     - 26 (reference 518)
     - yes
   * - ss
     - NT 64 ns, tmax 64 ns
     - 291, 286
     - 1.017, 0.839 to 1.222
     - 50.59 and 51.80 %, 50.43 and 51.95 %
     - 325
     - 38
     - yes
   * - ff
     - NT 64 ns, tmax 4 ns
     - 162, 163
     - 0.994, 0.774 to 1.237
     - 51.02 and 50.78 %, 50.94 and 51.41 %
     - 1878 (reference 7012)
     - 196 (reference 711)
     - yes
   * - ff
     - NT 32 ns, tmax 4 ns
     - 155, 163
     - 0.951, 0.777 to 1.138
     - 51.13 and 50.86 %, 50.94 and 51.41 %
     - 2175
     - 334
     - yes

The chosen pairs are those with the fewest time points that hold both tests: NT 128 ns with tmax 32 ns at tt, NT 128 ns with tmax 128 ns at ss and NT 64 ns with tmax 4 ns at ff. The CPU of the six-power-up runs is given for completeness only. The runs shared the 8 cores with a changing number of other runs, from 8 to about 12, so their CPU times cannot be compared across pairs, and the time points can.


NT 8 ns was not run. A power-up takes at least 4.4 time points for each noise step whatever the solver's step, which at 8 ns is 3470 points at ff, 3250 at tt and 2550 at ss, more than the chosen pair of each corner takes. NT 16 ns was not run at tt and ss for the same reason (at least 1620 and 1270 points). At ff it was run, because its 4.4 points a step (1765 with tmax 16 ns) lie below the 2176 of NT 32 ns with tmax 4 ns. There tmax 16 ns against 8 ns and 8 ns against 4 ns both failed, and at 4 ns NT 16 ns takes 2767 points, more than NT 64 ns at 4 ns, so the chain was not taken further.

At ff the solver's step, not the noise step, sets the cost. At NT 32 ns and at 64 ns each halving of tmax down to 4 ns changed bits in the first 3 or 4 seeds (at 32 ns 21 and 18, 8 and 12, 3 and 4 of 512 bits in the two power-ups), and only 4 ns against 2 ns held. This is finding 21 of the design review in numbers: the cells that decide at ff lie so near zero offset that the solver's error decides them, and the single-cell probe cannot see it. The plan took tmax 8 ns at ff from a review pilot; on this bench 8 ns changes about one bit in 128 a power-up against 4 ns.

Attempts to cut the ff sample further, each on a few seeds only:

* Gear integration (``.option method=gear``) in place of the trapezoidal rule, seed 3, NT 32 ns: tmax 8 ns against 4 ns still changed 1 and 2 bits of the 128, as the trapezoidal rule did (0 and 2), with the same time points (1388 and 2178).
* Fewer iterations a point: ``reltol = 3e-3`` in place of 1e-3, seed 1, NT 32 ns, tmax 2 ns, first power-up with ``rusage all``: 8720 Newton iterations against 8801 (0.9 % fewer) on the same 3753 points. ngspice needs two iterations a point to see convergence, and the bench takes 2.35.
* A tighter step only where the ff cells decide: tmax 8 ns, and from VDDA = 0.6 V (3.79 us) a 1 ps RC driven by a 35 MHz sine, whose truncation error holds the solver's step near 4 ns there. Seeds 1 to 4, NT 32 ns: 1674 to 1683 time points a power-up against 2176 with tmax 4 ns throughout, and the same bits as tmax 4 ns in all 1024 of the two power-ups, while tmax 8 ns alone changed 7. It was not taken into the bench: it was held on 4 seeds, not on the 20 of the step test, and not to the flip test, and NT 64 ns with tmax 4 ns, which both tests hold, brought the mean under the budget without it.

The floating-node check was run again at each NT that the tables take, and at 32 ns, with a resistor that keeps RC at 20 NT on C(Q) = 0.865 fF (``python3 studies/floating.py --step NT --resistance R``). All three passed.

.. list-table:: Floating-node check at the chosen noise steps
   :header-rows: 1

   * - NT
     - Resistor
     - rms over sqrt(kT/C), ``trrandom`` and ``trnoise``
     - At a tenth of the resistor, against the held-sample value
     - Largest abs(V(Q)) of the unpowered cell over 5 us (sqrt(kT/C) = 2.189 mV)
   * - 128 ns (tt, ss)
     - 2970 Mohm
     - 0.996 and 1.005
     - 0.930 against 0.923
     - 0.155 mV
   * - 64 ns (ff)
     - 1490 Mohm
     - 0.996 and 0.979
     - 0.930 against 0.924
     - 0.275 mV
   * - 32 ns
     - 741 Mohm
     - 0.997 and 0.996
     - 0.928 against 0.923
     - 0.221 mV

The rms is taken over 1000 RC where that is longer than 100 us, so that its statistical error stays near 2 %. ``--step 32e-9`` with the default 100 Mohm is refused, because RC is then 2.7 NT; the default run at 4 ns is unchanged.

Cost
----

The budget of the plan is 33 CPU-s for one sample of two chips and two power-ups, as the mean of the three corners, and one corner may stand above it. The number of time points follows NT, tmax and the end voltage, and unlike the CPU time it does not move with the load.

.. list-table:: One sample of each corner's table beside the reference of the same seed (seed 1, two chips, two power-ups), the six runs side by side on the otherwise idle 8 cores, from ``python3 studies/bench_steps.py --no-run --cost-seed 1``
   :header-rows: 1

   * - Corner
     - Pair
     - Time points a power-up
     - ``ngspice_cpu_s``
     - Reference: time points, CPU-s
     - CPU ratio
   * - tt
     - NT 128 ns, tmax 32 ns
     - 332
     - 20.9
     - 6558, 167.7
     - 0.125
   * - ss
     - NT 128 ns, tmax 128 ns
     - 168
     - 11.1
     - 5161, 133.8
     - 0.083
   * - ff
     - NT 64 ns, tmax 4 ns
     - 1878
     - 69.3
     - 7012, 178.2
     - 0.389
   * - mean
     -
     -
     - 33.8
     - 159.9
     - 0.211

In the sign-off run of ``.ci/run`` on 2 cores, where two samples ran at a time, the samples took 16.4, 8.0 and 67.0 CPU-s at tt, ss and ff (means of 10), a mean of 30.5 s, within the budget of 33 s. Beside the references, six runs on the otherwise idle 8 cores, the same pairs took 33.8 s, just over it: the CPU of a point grows with the runs that share the machine. ff stands above the budget alone, as the plan allows one corner to, and the mean holds it in CI. The ratio to the reference, 0.21 over the three corners, carries over between machines better than the seconds do.

A sample's CPU has two parts. Loading the header, the kit's models and the two netlists, with the expansion of the 1200 transistors and their mismatch parameters, takes a fixed part: ngspice's ``rusage all`` gave 5.5 s of netlist loading and 4.0 s of subcircuit and parameter expansion for a run outside signoff, whose deck takes the kit's whole mismatch library (seed 1 at tt, NT 64 ns, beside the study's 8 runs on 8 cores). Each power-up then costs its time points, at 2.3 to 3.0 Newton iterations a point (3.0 in that run, 2.35 at ff with tmax 2 ns) and about 8.6 ms an iteration there, three quarters of it in loading the matrix, most of that in evaluating the transistors. At ff, where the step test holds tmax at 4 ns, a power-up takes 5.7 times the points of tt, and ff carries most of the mean.

CI on 2 cores
-------------

``.ci/run`` on a clean clone of commit 260afdc with an empty HOME under ``taskset -c 0,1``, while other runs used the remaining 6 cores of the machine, ended in 1105 s (18.4 minutes) with exit 0. ``make test`` printed each stage's wall time, and the CPU of the fingerprint samples is the sum of their ``ngspice_cpu_s``. These lines replace those of the plan's CI table (Sign-off and CI) that this change measures; the lines of the parts not built yet stay as the plan gives them.

.. list-table:: Stages of ``.ci/run`` on 2 cores
   :header-rows: 1

   * - Run
     - Count
     - CPU
     - Wall on 2 cores
     - Basis
   * - install, build, extraction and own checks
     -
     -
     - 31 s
     - measured: ``make`` 19 s (the venv, pip and the layouts), ``make -j2 checks`` 12 s
   * - unit tests, with three live fingerprint runs
     - 423 passed, 1 expected failure
     -
     - 95 s
     - measured, ``pytest -n 2``
   * - fingerprint, 10 samples at three corners
     - 30 samples of two chips, two power-ups each
     - 914 CPU-s: 16.4, 8.0 and 67.0 s a sample at tt, ss and ff, a mean of 30.5 s
     - 487 s, the spec check
     - measured; the spec check also runs the read margin benches
   * - pullup_widened fault, the hw row again
     - 30 samples
     - 958 CPU-s: 16.8, 8.4 and 70.6 s a sample
     - 491 s, the faults check
     - measured; includes the rebuild of the patched copy
   * - DRC, LVS and extraction of the bitcell and array, lock and rebuilt views
     -
     -
     - 8 s
     - measured, the seconds of each check in report.json
   * - total
     -
     -
     - 1105 s
     - measured; ``signoff run`` took 979 s of it

A later ``.ci/run`` on commit af8d89b, which changed only the own check of ``form.txt`` and the documents, ran under the same ``taskset -c 0,1`` with the other 6 cores idle and ended in 900 s: ``make`` 18 s, unit tests 93 s (425 passed, 1 expected failure), own checks 12 s, ``signoff run`` 777 s (spec 407 s, faults 370 s). Its samples took 14.4, 6.9 and 54.5 CPU-s at tt, ss and ff, a mean of 25.3 s, and the fault samples 12.8, 6.5 and 52.1 s. All 60 state files of its 30 row samples are byte-identical to those of the run on commit 260afdc, so the figures of the Results table hold for it. The CPU of a sample fell by 12 to 19 % when the other cores were idle, which is the kind of load effect that the reference ratio is given for.

The first ``.ci/run`` of this change, on commit 9142993 with NT 32 ns at ff, ended in 1266 s under the same conditions, with 17.3, 8.2 and 78.4 CPU-s a sample (a mean of 34.6 s, over the budget), which is why ff was taken at NT 64 ns. With NT = 4 ns at every corner CI on 2 cores had run its unit tests alone for 637 s and was not run to its end.

Across many chips
-----------------

``make fingerprint CHIPS=N POWERUPS=P`` (``studies/fingerprint_study.py``) powers up N one-chip decks of the extracted ``puf8x8``, chip i with mismatch seed i, P times each, with the corner's table and the steps and end voltage that it carries, and keeps the bits in ``studies/fingerprint/<corner>.txt`` (see the README, Fingerprint study across many chips). The chips below were run with ``python3 studies/fingerprint_study.py --chips N --power-ups 3 --corner C --noise-scale S --jobs J`` from a copy of the sources of the commit that added these figures, with the same deck and key, 7 to 9 runs sharing the 8 cores of the machine (tt with 4 at a time, ff with 2, 3 and last 6, ss and the noise runs with 1). A call after a stopped one ran only the chips that were missing: ff was stopped twice and called again with more runs at a time, with 123 and then 167 chips kept. Every figure of the tables comes from ``make fingerprint CHIPS=N POWERUPS=3 CORNER=C`` (with ``NOISE_SCALE=S`` for the noise runs) on the committed bits, which runs no chip, and from its report ``build/fingerprint/report.md``. The definitions follow A Robust Authentication Methodology Using Physically Unclonable Functions in DRAM Arrays (Section IV.A for the Hamming weight, the inter-chip distance and min-entropy, Section IV.B for the intra-chip distance); the Hamming weight and min-entropy use the first power-up of each chip.

.. list-table:: Three power-ups a chip, from ``make fingerprint CHIPS=N POWERUPS=3 CORNER=C`` on the kept bits
   :header-rows: 1

   * - Corner
     - Chips
     - Hamming weight (%)
     - Inter-chip distance (%), mean over every pair (least, greatest)
     - Intra-chip distance (%), mean over the chips (greatest, chips without a flip)
     - Min-entropy per cell (bits), and for ideal cells at the same N with one sigma of a 64-cell mean
     - Unstable cells
     - CPU a chip, mean (s), and time points a power-up
   * - tt
     - 1000
     - 49.82
     - 50.02 over 499500 pairs (20.3, 79.7)
     - 1.291 (6.25, 297 chips)
     - 0.9702; ideal 0.9643 +- 0.0033
     - 1227 of 64000
     - 26.6 (7.39 CPU-h in all), 343
   * - ss
     - 200
     - 49.73
     - 50.01 over 19900 pairs (26.6, 76.6)
     - 2.684 (10.16, 16 chips)
     - 0.9263; ideal 0.9221 +- 0.0072
     - 505 of 12800
     - 11.3 (0.63 CPU-h), 169
   * - ff
     - 200
     - 49.83
     - 50.03 over 19900 pairs (28.1, 76.6)
     - 1.199 (5.47, 60 chips)
     - 0.9264; ideal 0.9221 +- 0.0072
     - 228 of 12800
     - 89.7 (4.98 CPU-h), 1910

Min-entropy per cell at tt is 0.9702 bits over 1000 chips, above the stretch row's 0.9. Ideal cells give 0.9643 at 1000 chips, so the array's cells are as unbiased as fair ones can be shown to be with this many chips: the figure lies 1.8 sigma above the ideal mean, which no set of biased cells can do on average, and reads as sampling spread. The least cell gives 0.9051. At ss and ff, with 200 chips, the figures lie within one sigma of their ideal values; at 20 chips (``make fingerprint CHIPS=20 POWERUPS=3``, the first 20 chips of tt) the same estimator gives 0.7916 against 0.7753 for ideal cells, which is why a plain figure of a few chips cannot be compared with 0.9.

The intra-chip distance at tt over 1000 chips, 1.291 %, lies above the 0.94 % of the 20 chips of the sign-off run (Results) and the 1.016 % of this study's first 20 chips: the chips of sign-off and of this study differ, and the intra-chip distance of 20 chips spreads widely (the greatest chip here gives 6.25 %, and 297 of 1000 gave no flip). Its margin to the 10 % limit is 8.7 points at tt, 7.3 points at ss and 8.8 points at ff. At tt 99 of the 1000 chips took more than one and a half times the median 330 time points in at least one power-up (up to 1354), and the CPU of a chip ranged up to 153 s against a median of 19.9 s; at ff 3 of 200 chips did (up to 3752 points against 1877, and up to 533 CPU-s against a median of 73 s), at ss none. The points and CPU of each chip are in the kept files, and these counts were read from them.

.. figure:: fingerprint_tt_distances.png

   Inter-chip distance over the 499500 pairs and intra-chip distance over the 1000 chips at tt, written by ``studies/fingerprint_study.py`` (``make fingerprint CHIPS=1000 POWERUPS=3``).

.. figure:: fingerprint_tt_bias_map.png

   Share of ones in the first power-up of each cell over the 1000 chips at tt, row 0 at the bottom as in the layout (0.466 to 0.526), from the same command.

Which cells to mask
~~~~~~~~~~~~~~~~~~~

After its last power-up each chip deck holds both storage nodes of every cell at 0 V, with VDDA at 0.3 V, and reads the currents Iq and Iqb that the cell drives into them; the charging imbalance is 100 (Iq - Iqb) / (|Iq| + |Iqb|). It is read in the same ngspice process, on the same mismatch draw, and the holds draw no current while the power-ups run. ``test_the_imbalance_agrees_with_zero_volt_sources_in_a_second_deck`` reads the same currents through 0 V sources in a deck of its own, seed 1 at tt, and finds every cell's imbalance within the test's tolerance of 0.2 % of its value. A cell is unstable when its three power-ups did not all give the same bit.

.. figure:: fingerprint_tt_prediction.png

   Charging imbalance against the share of ones over three power-ups, every cell of the 1000 chips at tt, from the same command.

.. list-table:: Charging imbalance as a predictor, from the reports of the runs above
   :header-rows: 1

   * - Run
     - First bit follows the sign
     - Unstable cell ranked before a stable one
     - Mask to catch 50 % of the unstable cells
     - To catch 90 %
     - To catch all
   * - tt, 1000 chips, 1227 unstable cells
     - 94.4 %
     - 0.897
     - 9.3 % of cells (abs(imbalance) up to 2.65 %)
     - 22.2 % (6.44 %)
     - 65.9 % (21.6 %)
   * - ss, 200 chips, 505 unstable
     - 86.0 %
     - 0.749
     - 22.8 % (5.25 %)
     - 53.8 % (13.3 %)
     - 94.1 % (32.8 %)
   * - ff, 200 chips, 228 unstable
     - 93.1 %
     - 0.851
     - 13.1 % (4.65 %)
     - 31.6 % (11.5 %)
     - 62.6 % (25 %)

The imbalance tells the unstable cells apart from the stable ones far better than chance, but not well enough to mask before silicon at a small cost: catching 90 % of the unstable cells at tt masks 22 % of all cells. The first bit follows its sign in 93 to 94 % of the cells at tt and ff and 86 % at ss, so the charging currents from rest mostly decide the bit, and the rest is decided by what the measure leaves out.

``studies/imbalance_probe.py`` compares other static measures on the same mismatch draws, with a DC deck of its own for each chip: both nodes held at VDDA / 2 for VDDA from 0.3 to 0.9 V, and at tt the trip offset, the input offset at the cell's unstable balance point found by a DC search with Q - QB forced and the common mode free. Each deck read the kept imbalance again within one unit of its third digit, which shows that it drew the same mismatch. It ran on chips 1 to 60 of each corner, and the same measures again on chips 61 to 120, which the choice of the best VDDA below did not see. Its reports are committed beside the bits as ``studies/fingerprint/imbalance_probe_<corner>.md`` and ``imbalance_probe_<corner>_from_61.md``, and each names its command and CPU time (0.16 to 0.98 CPU-h).

.. list-table:: Unstable cell ranked before a stable one; share of cells to mask to catch 90 % of the unstable cells. From ``python3 studies/imbalance_probe.py --corner C --chips 60 --jobs J``, with ``--trip`` at tt for chips 1 to 60 and ``--first 61`` for chips 61 to 120 (65, 83, 164, 146, 76 and 74 unstable cells of 3840 in the order of the columns)
   :header-rows: 1

   * - Measure
     - tt, chips 1 to 60
     - tt, 61 to 120
     - ss, 1 to 60
     - ss, 61 to 120
     - ff, 1 to 60
     - ff, 61 to 120
   * - nodes at 0 V, VDDA 0.3 V (the kept measure)
     - 0.894; 27.1 %
     - 0.888; 22.4 %
     - 0.753; 52.6 %
     - 0.751; 54.1 %
     - 0.834; 34.5 %
     - 0.877; 25.9 %
   * - nodes at VDDA / 2, VDDA 0.3 V
     - 0.915; 19.3 %
     - 0.907; 20.2 %
     - 0.777; 48.5 %
     - 0.774; 50.4 %
     - 0.859; 29.5 %
     - 0.888; 22.7 %
   * - nodes at VDDA / 2, VDDA 0.45 V
     - 0.944; 12.6 %
     - 0.933; 14.9 %
     - 0.803; 45.2 %
     - 0.800; 45.0 %
     - 0.880; 22.4 %
     - 0.911; 19.8 %
   * - nodes at VDDA / 2, VDDA 0.6 V
     - 0.948; 10.7 %
     - 0.948; 15.0 %
     - 0.864; 38.3 %
     - 0.855; 34.5 %
     - 0.874; 33.5 %
     - 0.930; 14.5 %
   * - nodes at VDDA / 2, VDDA 0.75 V
     - 0.783; 63.0 %
     - 0.761; 61.8 %
     - 0.910; 24.6 %
     - 0.912; 23.1 %
     - 0.670; 99.1 %
     - 0.759; 77.0 %
   * - nodes at VDDA / 2, VDDA 0.9 V
     - 0.590; 98.2 %
     - 0.567; 98.1 %
     - 0.840; 48.8 %
     - 0.846; 47.1 %
     - 0.514; 97.4 %
     - 0.548; 97.4 %
   * - trip offset, VDDA 0.45 V (sign reversed)
     - 0.561; 81.6 %
     - not run
     - not run
     - not run
     - not run
     - not run
   * - trip offset, VDDA 0.67 V (sign reversed)
     - 0.536; 85.0 %
     - not run
     - not run
     - not run
     - not run
     - not run

The trip offset predicts neither the bit (its sign gives the first bit in 71 % and 67 % of the cells) nor the unstable cells (0.56 and 0.54, little better than chance): the power-up is a race of the charging currents from rest, not a departure from the balance point. Holding both nodes at VDDA / 2 with VDDA from 0.3 to 0.6 V does better than the kept measure at every corner and on both sets of chips, and the best VDDA differs by corner: 0.6 V at tt (0.948 on both sets, masking 11 and 15 % of the cells for 90 % of the unstable ones), 0.75 V at ss (0.910 and 0.912, 25 and 23 %), and at ff 0.45 V on chips 1 to 60 (0.880, 22 %) but 0.6 V on chips 61 to 120 (0.930, 15 %), with 0.874 and 34 % at 0.6 V on the first set. Above that VDDA both inverters conduct and the measure loses the sign, up to 100 % where Iq and Iqb take opposite signs. For a designer, a static measure on the mismatch draw sorts the cells well but does not single out the unstable ones: masking by it costs 11 to 25 % of the cells at its best VDDA to remove nine in ten of the unstable cells, which with three power-ups are 1.9 % of the cells at tt, 3.9 % at ss and 1.8 % at ff. None of these measures gates anything.

Noise ten to a thousand times the model's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell study found that the paper's offset curve implies a noise density 1000 to 4000 times the kit's. The same 50 chips at tt were run with every density of the tt table multiplied by 10, 100 and 1000 (``NOISE_SCALE``), with the table's noise step, solver step and end voltage, which the step and flip tests chose at the model's own noise and which were not tested again at the raised noise. This study gates nothing.

.. list-table:: Intra-chip distance of chips 1 to 50 at tt, from ``make fingerprint CHIPS=50 POWERUPS=3 NOISE_SCALE=S``
   :header-rows: 1

   * - Noise density
     - Intra-chip distance (%), mean of 50 chips (greatest chip)
     - Distance to the 10 % limit (points)
     - Hamming weight, inter-chip distance (%)
     - Unstable cells of 3200
     - CPU a chip (s)
   * - the model's (the first 50 of the 1000 chips)
     - 1.281 (4.69)
     - 8.72 below
     - 50.72, 49.79
     - 61
     - 22.7
   * - 10 times
     - 4.109 (9.38)
     - 5.89 below
     - 50.56, 49.83
     - 190
     - 36.5
   * - 100 times
     - 12.156 (20.31)
     - 2.16 above, the row fails
     - 50.34, 49.68
     - 579
     - 31.0
   * - 1000 times
     - 30.953 (44.53)
     - 20.95 above
     - 49.47, 49.84
     - 1478
     - 27.3

The intra-chip distance grows about as the 0.45th power of the density (a factor of 3.2, 3.0 and 2.5 for each factor of 10), so the binding 10 % row holds up to about 65 times the model's noise (interpolated on a log-log line between the runs at 10 and 100 times) and fails at 100 times. At the noise that the paper's curve implies the array would miss the row by a wide margin; the Hamming weight and the inter-chip distance do not see the noise.

CI with make fingerprint
~~~~~~~~~~~~~~~~~~~~~~~~

The change that added ``make fingerprint`` adds 104 unit tests, among them one live run of two chips of two power-ups, one DC deck of the imbalance by 0 V sources and twelve bad calls of ``make fingerprint``; on one core the new test files took 64 s, 43 s of it in the live run (``pytest --durations``), which is most of the growth of the unit stage. ``.ci/run`` on a clean clone of commit 1754e4c with an empty HOME under ``taskset -c 0,1``, with the other 6 cores idle, ended in 1265 s with exit 0: ``make`` 29 s, unit tests 158 s (529 passed, 1 expected failure), own checks 15 s, ``signoff run`` 1063 s (spec 558 s, faults 505 s). Its samples took 19.4, 10.1 and 73.6 CPU-s at tt, ss and ff, a mean of 34.4 s, over the budget of 33 s, and the states of tt sample 1 are byte-identical to the recorded case. The run on commit ea6f72c under the same conditions ended in 1268 s with samples of 19.2, 9.3 and 74.0 CPU-s. The deck of the two-chip bench is the same as at commit 201aed6 but for the path of the netlist: tt seed 1 outside signoff, the two commits one after the other on one idle core, took 24.9 and 22.8 CPU-s at 201aed6 and 22.5 and 23.2 s at this change, so the machine, not the bench, ran slower than in the run on commit af8d89b (14.4 s a tt sample there). A first ``.ci/run`` of this change, on commit 16b014a while the imbalance probes ran on the other 6 cores, ended in 1741 s with exit 0 (unit tests 226 s, ``signoff run`` 1456 s) and samples of 26.1, 12.5 and 109.5 CPU-s. On the clone of commit 1754e4c, after ``.ci/run``, ``make fingerprint CHIPS=20 POWERUPS=3`` ran no chip and wrote its report in 2.3 s.
