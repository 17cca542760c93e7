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
     - the scaled ``trrandom`` source of the cell study on every ``q_r_c`` and ``qb_r_c``, from the corner's table in ``studies/noise``, with NT = 4 ns and the gain open from half a step
   * - Power-ups
     - two ``tran`` runs from rest in one ngspice process, each ended once VDDA passes 1.0 V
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
* the PU1 current of cell 0,0 of chip A at 1 ns, before the noise gain opens, differs by more than 1 % between the power-ups.

The last case shows that the second ``tran`` keeps the mismatch draw. KLU rounds each ``tran`` a little differently, and that current lies far below abstol, so the two power-ups gave currents up to 8e-4 apart at tt. Another draw moves it by a factor of about 2 (2.8e-15 A against 6.2e-15 A in the first two tt samples). ``test_seeded_runs_repeat_and_keep_their_mismatch`` in ``tests/test_fingerprint_bench.py`` runs the bench with mismatch at tt with seeds 3, 3 and 4. It holds that the two runs of seed 3 write byte-identical power-up states, that the PU1 current agrees within 1 % between the power-ups, and that seed 4 gives another current.

You can run the bench outside signoff at a corner of the specification. It then writes its own header with the kit's mismatch library and ``.option seed``:

.. code-block:: text

   python3 benches/fingerprint.py --corner tt --seed 3 --mismatch -o build/fingerprint/tt_3

Results
-------

.. list-table:: Mean of 10 samples, from ``signoff run signoff/puf.toml`` (least and greatest sample in brackets)
   :header-rows: 1

   * - Corner
     - hw_pct (40 to 60)
     - hd_inter_pct (40 to 60)
     - hd_intra_pct (at most 10)
   * - tt
     - 51.25 (44.5 to 55.5)
     - 50.31 (42.2 to 60.9)
     - 1.25 (0 to 4.7)
   * - ss
     - 50.23 (39.8 to 56.3)
     - 49.84 (39.1 to 59.4)
     - 2.27 (1.6 to 3.1)
   * - ff
     - 50.86 (43.8 to 57.0)
     - 51.09 (43.8 to 57.8)
     - 1.64 (0 to 2.3)

The rows hold hw and hd_inter at every corner and hd_intra at tt. The stretch row hd_intra_corners gives 2.27 % at ss and 1.64 % at ff. The sample standard deviation of one sample's hw is 3.5 to 4.9 points and of its hd_inter 5.4 to 7.2 points, so the mean of 10 samples has a standard error of about 1.1 to 2.3 points. The margin of every mean to its nearest limit is at least 8.7 points (hw and hd_intra at tt).

The noise tables below 0.45 V lie under 2 q (I_PD + I_PU) at the trip point, and raising them to that floor adds 55 % at tt and 42 % at ff to the variance of V(Q) - V(QB) at the probe of the cell study (see the cell study report, Other runs). The bench takes the tables unchanged. Whether to raise them is an open item of the studies.

Fault pullup_widened
--------------------

``tests/faults/pullup_widened.patch`` widens PU1, the pull-up on Q, from 0.42 um to 0.84 um in every bitcell, in the layout, the circuit and the committed views alike. PU2 and the dummy cells are unchanged. The wider diffusion runs upward under the existing gate, and the n-well is raised to enclose it, so LVS passes and the kit's KLayout deck finds nothing. Magic's own rules report diff/tap.9 (the raised well 0.235 um from the pull-down diffusion) and poly.7 at the widened device. The project's signoff configuration does not run Magic's rules. The capacitance symmetry check and ``tests/test_puf6t.py`` see the patch as well, but the fault entry in ``signoff/puf.toml`` names the hw row, which it must fail.

Its build redraws the layouts with ``make layouts``, which runs ``python -m kutsel.cli`` from the copy. The ``kutsel`` script of a copied ``.venv`` would import the sources of the tree it was installed from and build the unpatched cell.

Before the entry was added, ``signoff sim signoff/puf.toml fingerprint --corner tt --samples 2`` ran on a copy with the patch applied and rebuilt. Both samples passed with every node resolved, which needs each noise source on a storage net of the faulted layout, and gave hw_pct 77.3 and 80.5 % with hd_intra_pct up to 1.6 %.

.. list-table:: The hw row under the fault, mean of 10 samples, from the fault run of ``signoff run signoff/puf.toml``
   :header-rows: 1

   * - Corner
     - hw_pct (40 to 60)
     - Least and greatest sample
   * - tt
     - 78.98
     - 77.3 to 83.6
   * - ss
     - 96.17
     - 93.8 to 98.4
   * - ff
     - 31.48
     - 25.0 to 37.5

The fault is caught at every corner, but at ff and -40 C it biases the cells the other way. The wider PU1 adds diffusion capacitance to Q and gate capacitance to QB as well as pull-up current, and at ff the added load seems to outweigh the current. No run separates the two effects.

Second method
-------------

The deck computes the three figures in ngspice from the final node voltages, and writes each power-up state to ``powerup_1.txt`` and ``powerup_2.txt`` (VDDA, then the final voltage of every Q and QB of each chip). ``checks/fingerprint_states.py`` reads those files, derives the bits in Python with ``kutsel.fingerprint``, recomputes the figures and compares them with what the bench printed. ``make test`` runs it on every fingerprint sample after ``signoff run``. On the run above all 30 samples agree. ``tests/test_fingerprint_bench.py`` holds the check on a recorded tt sample, with a printed figure one bit off in either direction, a garbled, missing or short state file, and a missing log or figure, each of which must fail. ``tests/test_fingerprint.py`` holds the metric code on bit vectors made by hand.

Repeatability and spread
------------------------

With the seeded ``trrandom`` sources a second run repeats the first bit for bit. ``signoff sim signoff/puf.toml fingerprint --corner tt --samples 10`` wrote power-up states byte-identical to those of the 10 tt samples of ``signoff run signoff/puf.toml``, and ``python3 studies/fingerprint_spread.py FIRST SECOND`` on the two sample folders shows no change in any figure and 0 of 2560 bits changed. ``test_seeded_runs_repeat_and_keep_their_mismatch`` holds the same for a run outside signoff.

``trnoise`` is not seeded in ngspice 45, so it draws new noise in every run. Two runs of the tt samples with ``trnoise`` in place of ``trrandom`` (``python3 benches/fingerprint.py --kind trnoise`` as the bench command of a scratch copy of ``signoff/puf.toml``, each with ``signoff sim ... --corner tt --samples 10``) keep the mismatch draws of the samples and give the spread from noise alone.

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

The budget of the plan is 33 CPU-s for one sample of two chips and two power-ups, so that CI ends within 60 minutes on 2 cores. The bench takes about six times that.

.. list-table:: CPU time of one sample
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

.. list-table:: Parts of one sample at ss (sample 1 of the ``signoff sim`` run above, its deck cut after loading, after the first power-up and whole, each run with ``/usr/bin/time`` while 11 other ngspice runs shared the 8 cores)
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

``signoff run signoff/puf.toml`` runs 30 fingerprint samples for the rows and 30 more for the pullup_widened fault. On 6 cores (2 were busy with another run) it took 34 minutes and 12170 CPU-s, of which the 60 fingerprint samples took 12075 (the sum of their ``ngspice_cpu_s``).
