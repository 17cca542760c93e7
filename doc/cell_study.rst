Cell offset study
=================

A cell of ``puf`` powers up to the value that its own mismatch favours, unless noise overrides it. This study sizes the power-up noise of ``puf6t`` from the kit's device noise, builds the noise sources that the fingerprint bench will use, and measures how large a threshold offset in one pull-up or one pull-down must be before a cell powers up to the same value nine times in ten. It repeats the simulation study in Section 4 of *SRAM PUF stability improvement using the total ionizing dose effect*, on the kit's models and with the ramp of the specification.

Every figure below was made by the command named beside it or in the last table, each of which ``make study-cell`` runs, from the sources of the commit that added this document. ``make study-cell`` runs outside CI. The tables of the cell study were copied from ``build/study/cell/report.rst``, which the study writes.

Noise model
-----------

Noise density
~~~~~~~~~~~~~

``studies/noise_sizing.py`` holds Q and QB of ``puf6t`` at the cell's trip voltage with 0 V sources, reads the current noise into Q with ``.noise`` from 1 Hz to 100 GHz at 10 points a decade, and fits W + K/f^a + H f^2 to it. The white part W is the density S of the table, and the flicker corner is the frequency at which K/f^a equals W. It runs from 0 V to the corner's full supply, at 25 mV steps up to 1 V and at 50 mV steps above, and writes ``studies/noise/tt.tsv``, ``ss.tsv`` and ``ff.tsv``. A fresh run reproduces the committed tables exactly (``make study-cell`` compares them and stops on a difference).

.. list-table:: S in A2/Hz
   :header-rows: 1

   * - VDDA (V)
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - 0
     - 5.73e-32
     - 7.07e-29
     - 8.30e-36
   * - 0.2
     - 1.89e-31
     - 1.49e-28
     - 3.95e-34
   * - 0.35
     - 7.11e-30
     - 5.37e-28
     - 1.05e-32
   * - 0.45
     - 5.80e-29
     - 1.29e-27
     - 2.80e-31
   * - 0.6
     - 3.05e-28
     - 4.40e-27
     - 2.13e-29
   * - 0.8
     - 2.14e-27
     - 1.95e-26
     - 2.67e-28
   * - 1.2
     - 7.77e-26
     - 3.36e-25
     - 2.51e-26
   * - full supply
     - 2.710e-24 (1.8 V)
     - 2.605e-24 (1.62 V)
     - 3.413e-24 (1.98 V)

The flicker corner is high at full supply and low where the cell decides, because the gate drive that sets the flicker part falls faster than the current that sets the white part. The table below gives the corner from the fit, with the frequency at which the measured density reaches twice W as a second estimate, and the share of flicker power against white power from 100 kHz to 100 MHz, the band in which a 10 us ramp decides the cell.

.. list-table:: Flicker corner (``python studies/noise_sizing.py``)
   :header-rows: 1

   * - Corner
     - At full supply
     - Where the cell decides
     - Flicker over white power, 100 kHz to 100 MHz
   * - tt
     - 134 MHz (133 MHz at twice W)
     - 1151 Hz at 0.6 V
     - 2.3e-4
   * - ss
     - 38.4 MHz (37.7 MHz)
     - 1255 Hz at 0.35 V
     - 2.5e-4
   * - ff
     - 564 MHz (563 MHz)
     - 1663 Hz at 0.8 V
     - 3.2e-4

Flicker noise is left out of the sources, because within the decision window it adds less than 0.04 % of the white power.

Hand check of the table
~~~~~~~~~~~~~~~~~~~~~~~

``checks/noise_table.py`` compares the table with two hand values from the operating point at the trip voltage: 4 k T gamma (gm_n + gm_p) with gamma = 1 at full supply, and 2 q (I_PD + I_PU) at 0.45 V, where the devices are in weak inversion. A table passes when it lies within 0.8 to 1.6 times each hand value. The band is a factor of 2 wide, so the same table scaled by 2 or by 1/2 fails at either point, and ``tests/test_noise.py`` holds both cases. CI runs the check on the tt table.

.. list-table:: ``python checks/noise_table.py studies/noise/<corner>.tsv``
   :header-rows: 1

   * - Corner
     - Table at full supply
     - 4 k T (gm_n + gm_p)
     - Ratio
     - Table at 0.45 V
     - 2 q (I_PD + I_PU)
     - Ratio
   * - tt
     - 2.7095e-24
     - 2.2583e-24
     - 1.200
     - 5.7985e-29
     - 4.0388e-29
     - 1.436
   * - ss
     - 2.6054e-24
     - 1.8377e-24
     - 1.418
     - 1.2930e-27
     - 9.0935e-28
     - 1.422
   * - ff
     - 3.4131e-24
     - 3.3122e-24
     - 1.030
     - 2.8011e-31
     - 2.1556e-30
     - 0.130

The ff table fails the shot-noise point. At -40 C and below about 0.6 V the currents of the cell are mostly junction leakage, for which the kit's BSIM4 model gives no noise, so the table lies under 2 q I there. Only the tt table is required to pass. The effect of the missing noise on the power-up at ff is measured below, under Low-supply noise.

Noise sources
~~~~~~~~~~~~~

``kutsel.noise.source_lines`` writes, for each node of a list, a unit Gaussian voltage ``trrandom(2 NT TD 1 0)`` and a behavioural current source into the node whose gain is sqrt(S(VDDA) / (2 NT)), piecewise linear in the present VDDA. A held sequence of variance S / (2 NT) has the one-sided density S at low frequency. At tt and full supply with NT = 4 ns the amplitude is sqrt(2.710e-24 / 8e-9) = 18.4 nA rms. The gain is gated off until half a step, because ngspice takes u(0) as 0.5 and a second ``tran`` starts ``trrandom`` on the last value of the run before, which would otherwise enter the operating point. The cell study and the fingerprint bench call the same function.

.. list-table:: Sources at tt, PMOS offset 0, noise from 0 V, NT = 4 ns
   :header-rows: 1

   * - Source
     - Power-ups
     - P(1)
     - Variance at 0.5 V (mV2)
     - Time points a power-up
     - CPU-s a power-up
   * - trrandom
     - 400
     - 0.483
     - 15.40
     - 6175
     - 0.22
   * - trnoise
     - 400
     - 0.505
     - 13.59
     - 6175
     - 0.22

Both sources give the same statistics within the error of 400 power-ups. The variance of a sample of 400 has a one-sigma error of about 7 %, so the two differ by 1.2 sigma in variance and by 0.9 sigma in P(1). Both cost the same, because the time step is set by NT and not by the source. A ``trrandom`` delay TD just before the decision window would save time points, but the noise before the window matters (see Other runs, where noise from 0 V against noise from 0.1 V changes the variance at ss by 43 %), so the sources are on from 0 V. A start at 0.1 V saves about 10 % of the points (5580 against 6175 at tt).

``trrandom`` is the source of the project, because it repeats under ``.option seed``, draws a new sequence for each ``tran`` and keeps two sources uncorrelated, so a run with noise can be repeated bit for bit. ``trnoise`` draws anew in every ngspice run (ngspice 45 does not seed it), so no test could compare exact bits with it.

Floating nodes
~~~~~~~~~~~~~~

``studies/floating.py`` drives eight pairs of a resistor and C(Q) = 0.865 fF, the extracted capacitance on Q, with the scaled source of the resistor's thermal noise, 4 k T / R, and measures the rms over 100 us after ten time constants. With 100 Mohm the time constant is 86.5 ns, about 22 NT, and the held samples look white. With 10 Mohm it is about 2 NT, and the rms falls below sqrt(kT/C) by the factor sqrt((1 - (1 - exp(-r)) / r) / (r / 2)), with r = NT / RC, that a held sequence gives through a low pass. The second run compares the source with that hand value. The unpowered cell (VDDA at 0 V) with its scaled sources on Q and QB must stay within sqrt(kT/C) of rest over 5 us.

.. list-table:: ``python studies/floating.py``
   :header-rows: 1

   * - Run
     - Measured
     - Hand value
     - Ratio
   * - ``trrandom`` on 100 Mohm and C(Q), rms
     - 2.176 mV
     - sqrt(kT/C) = 2.189 mV
     - 0.994
   * - ``trnoise`` on 100 Mohm and C(Q), rms
     - 2.157 mV
     - 2.189 mV
     - 0.985
   * - ``trrandom`` on 10 Mohm and C(Q), rms over sqrt(kT/C)
     - 0.936
     - held samples, 0.929
     - 1.008
   * - unpowered cell over 5 us, largest excursion of Q and QB
     - 0.118 mV and 0.144 mV
     - 2.189 mV
     - 0.066
   * - unpowered cell, constant source at 2.71e-24 A2/Hz
     - 448.3 mV and 427.0 mV
     - 2.189 mV
     - 205

The ``trnoise`` figure changes from run to run (0.997 in an earlier call of the same script), because ngspice does not seed it. A source of constant amplitude, sized at the density of full supply, walks the unpowered nodes by over 0.4 V before the cell has any gain, which is why the sources follow VDDA.

The unpowered check passes a density four times S(0 V) as well, because the node's time constant at 0 V is about 0.4 ms, so 5 us of any plausible density stays inside sqrt(kT/C). It is kept as a listed miss (``kutsel:miss:unpowered_density_x4``). The resistor and capacitor check is the one that fails a density scaled by 2 or by 1/2.

Seeds and repeated power-ups
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every deck of the study sets ``.option seed``, and each power-up after the first is a new ``tran`` in the same ngspice process. A ``tran`` starts from the operating point, keeps the mismatch draw of the process and gives fresh ``trrandom`` values. ``test_mismatch_repeats_across_power_ups`` in ``tests/test_cell_study.py`` runs with mismatch on and prints the PU1 drain current at VDDA = 50 mV in the first and the last power-up. It fails when they differ, and it also checks that another seed gives another current.

Noise time step NT
~~~~~~~~~~~~~~~~~~

NT is chosen at ff and -40 C, where the cell regenerates fastest. The study powers up the symmetric study cell with the noise on from 0.1 V and reads V(Q) - V(QB) at VDDA = 0.7 V, just before the cell resolves. NT is the largest step for which the variance holds within 10 % when NT is halved, and also within 10 % of the variance at the finest step, so that a drift under 10 % at each halving cannot add up. The error given is one standard deviation of the ratio of two sample variances.

.. list-table:: NT at ff and -40 C, variance of V(Q) - V(QB) at VDDA = 0.7 V, noise from 0.1 V
   :header-rows: 1

   * - NT (ns)
     - Power-ups
     - Variance (mV2)
     - var(NT/2) / var(NT)
     - var(NT) / var(0.25 ns)
     - Time points
     - CPU-s a power-up
   * - 4
     - 4800
     - 9.07 +- 0.19
     - 1.034 +- 0.030
     - 0.953
     - 6465
     - 0.21
   * - 2
     - 4800
     - 9.38 +- 0.19
     - 1.004 +- 0.029
     - 0.986
     - 12856
     - 0.34
   * - 1
     - 4800
     - 9.42 +- 0.19
     - 1.052 +- 0.030
     - 0.989
     - 25667
     - 0.60
   * - 0.5
     - 4800
     - 9.90 +- 0.20
     - 0.961 +- 0.028
     - 1.040
     - 51781
     - 1.21
   * - 0.25
     - 4800
     - 9.52 +- 0.19
     - 
     - 1
     - 104046
     - 2.29

.. list-table:: The same comparison at tt, variance at VDDA = 0.5 V
   :header-rows: 1

   * - NT (ns)
     - Power-ups
     - Variance (mV2)
     - var(NT/2) / var(NT)
     - var(NT) / var(0.25 ns)
     - Time points
     - CPU-s a power-up
   * - 4
     - 800
     - 15.83 +- 0.79
     - 0.949 +- 0.067
     - 1.006
     - 5580
     - 0.18
   * - 2
     - 800
     - 15.03 +- 0.75
     - 0.956 +- 0.068
     - 0.955
     - 11084
     - 0.29
   * - 1
     - 800
     - 14.37 +- 0.72
     - 1.043 +- 0.074
     - 0.913
     - 22108
     - 0.50
   * - 0.5
     - 800
     - 14.98 +- 0.75
     - 1.051 +- 0.074
     - 0.952
     - 44534
     - 0.98
   * - 0.25
     - 800
     - 15.74 +- 0.79
     - 
     - 1
     - 89631
     - 1.98

Every step holds at both corners, so NT = 4 ns, the largest candidate. A first pass with 1600 power-ups a step at ff gave 0.888 +- 0.044 for the last halving, 2.5 sigma off, and the comparison was repeated with 4800 power-ups a step, which the table shows. At ss, with the noise on from 0 V and the variance read at 0.25 V, NT of 4, 2 and 1 ns gave 30.04, 29.68 and 29.79 mV2 (800 power-ups each). One power-up of one cell at NT = 4 ns costs 0.21 CPU-s at ff and 0.18 CPU-s at tt with the noise from 0.1 V, and 0.22 CPU-s at tt with the noise from 0 V, on this machine with one thread a run.

Offset study
------------

Study cell
~~~~~~~~~~

``studies/powerup.py`` writes the study cell ``puf6t_offset`` from the circuit model of ``puf6t``, with a DC source in series with the gate of PU1 (for the PMOS pair) or PD1 (for the NMOS pair), and adds the extracted capacitances of ``puf6t`` from the netlist that ``signoff extract`` writes. A positive offset weakens PU1 or PD1. A weaker PU1 leaves Q low, so a positive PMOS offset favours 0, and a weaker PD1 favours 1. ``tests/test_cell_study.py`` powers up the cell without noise at +100 mV and -100 mV of PMOS offset and requires opposite values.

VDDA ramps linearly from 0 V to the corner's supply over 12.5 us, which is 10 us from 10 % to 90 %, with the wordline and both bitlines at 0 V. The scaled ``trrandom`` sources with NT = 4 ns are on from 0 V. A power-up ends when VDDA reaches 0.8 V at tt, 0.6 V at ss and 1.0 V at ff, well after the cell has resolved, and its value is the side of Q once the nodes are 80 % of VDDA apart. A power-up that has not resolved by then fails the run.

Each corner and pair is stepped over a grid that places points at 0.5, 1, 1.5, 2 and 3 times the noise-equivalent offset and at 2, 3, 5, 7, 10, 15, 20, 30, 50 and 100 mV, in both signs, with 200 power-ups a step in chunks of 50 per ngspice process. The noise-equivalent offset is the spread of V(Q) - V(QB) at the probe with zero offset, divided by the split that a 1 mV offset gives without noise. The 0.9 offsets are interpolated linearly in P between the two steps around 0.9, with the error from the binomial errors of those two steps, and are also given from a probit fit to all steps of a pair.

.. list-table:: Offset at which the favoured value reaches 0.9, 200 power-ups a step
   :header-rows: 1

   * - Corner
     - Pair
     - Favoured value at + offset, interpolated
     - probit
     - Favoured value at - offset, interpolated
     - probit
     - Probit width
   * - tt
     - PMOS
     - P(0): +0.84 +- 0.06 mV
     - 0.81 +- 0.04 mV
     - P(1): -0.90 +- 0.06 mV
     - 0.81 +- 0.04 mV
     - 0.63 mV
   * - tt
     - NMOS
     - P(1): +10.33 +- 1.22 mV
     - 9.99 +- 0.35 mV
     - P(0): -9.29 +- 0.56 mV
     - 9.15 +- 0.35 mV
     - 7.47 mV
   * - ss
     - PMOS
     - P(0): +2.40 +- 0.24 mV
     - 2.46 +- 0.10 mV
     - P(1): -2.39 +- 0.23 mV
     - 2.56 +- 0.10 mV
     - 1.96 mV
   * - ss
     - NMOS
     - P(1): +8.25 +- 5.30 mV
     - 8.33 +- 0.30 mV
     - P(0): -8.57 +- 0.58 mV
     - 8.04 +- 0.30 mV
     - 6.39 mV
   * - ff
     - PMOS
     - P(0): +0.89 +- 0.04 mV
     - 0.88 +- 0.04 mV
     - P(1): -0.84 +- 0.05 mV
     - 0.80 +- 0.04 mV
     - 0.66 mV
   * - ff
     - NMOS
     - P(1): +6.77 +- 0.20 mV
     - 7.89 +- 0.31 mV
     - P(0): -8.06 +- 0.57 mV
     - 7.66 +- 0.31 mV
     - 6.07 mV

The pull-ups decide the cell, as the paper also finds for its cell. A PMOS offset of under 1 mV at tt and ff, and of 2.5 mV at ss, makes the cell power up to the favoured value nine times in ten, while the NMOS pair needs 7 to 10 mV. At ss (125 C) the noise density from 0.2 to 0.35 V is 75 to 800 times that at tt, and the PMOS curve is three times wider.

The interpolated error comes from the binomial errors of the two steps around 0.9 and the slope between them. It grows where those two steps lie close and straddle 0.9 narrowly, as for ss NMOS at positive offset (0.895 at 7 mV and 0.900 at 8.25 mV). The probit error comes from the covariance of a probit fit to all steps of the pair, and ``tests/test_cell_study.py`` compares it with the spread of the crossing over 400 binomial draws of a known curve. The NMOS curves are not probit shaped (at ff, P(1) rises from 0.745 at 5 mV to 0.92 at 7 mV), so there the two estimates differ by more than their errors. The grid placed its inner steps at multiples of the noise-equivalent offset from the probe, which matches the probit width for the PMOS pair (0.69 against 0.63 mV at tt) but is three to four times too wide for the NMOS pair, because PD1 acts later in the ramp than the probe. The fixed steps at 2, 3, 5, 7, 10, 15, 20, 30, 50 and 100 mV resolve the NMOS transition.

.. image:: cell_study_offset.png

Comparison with the paper
-------------------------

Section 4 of *SRAM PUF stability improvement using the total ionizing dose effect* powers up one cell 1000 times in a transient noise analysis on BSIM3 180 nm models, steps the threshold of one PMOS with the other at zero, and finds that the favoured value passes 0.9 when the offset reaches about 50 mV. The comparison below gates nothing.

.. list-table:: PMOS pair at tt, offset at which P(0) reaches 0.9
   :header-rows: 1

   * - Setting
     - Interpolated
     - probit
     - Made by
   * - Paper, Section 4
     - about 50 mV
     - 
     - (claim)
   * - kit's noise table, 12.5 us ramp (this study)
     - 0.84 +- 0.06 mV
     - 0.81 +- 0.04 mV
     - offset sweep
   * - kit's noise table, 12.5 ns ramp
     - 1.38 +- 0.12 mV
     - 1.23 +- 0.08 mV
     - paper part
   * - kit's noise table times 100, 12.5 us ramp
     - 9.22 +- 0.51 mV
     - 8.61 +- 0.58 mV
     - paper part
   * - kit's noise table times 1000, 12.5 us ramp
     - 38.39 +- 2.67 mV
     - 38.94 +- 2.92 mV
     - paper part
   * - kit's noise table times 4000, 12.5 us ramp
     - 95.24 +- 8.81 mV
     - 87.35 +- 6.84 mV
     - paper part
   * - constant source at 2.71e-24 A2/Hz, 12.5 us ramp
     - never within 100 mV (P(0) = 0.680 at 100 mV)
     - 311 +- 68 mV, extrapolated
     - paper part

The paper's curve is about 60 times wider than the one with the kit's noise, and neither the ramp nor flicker noise explains it. A ramp a thousand times faster widens the curve by 1.6 times. Flicker noise carries 2.3e-4 of the white power from 100 kHz to 100 MHz at tt where the cell decides (``python studies/noise_sizing.py``), so including it cannot change the width. The width follows the noise amplitude. The 0.9 offset grows about as the square root of the density up to 100 times the kit's, and a density between 1000 and 4000 times the kit's (30 to 60 times its rms current) reproduces the paper's 50 mV. A source of constant amplitude at the full-supply density is larger still before the cell has gain, and leaves the offset almost without effect. The paper gives neither its noise amplitude nor its ramp, so its 50 mV is read here as the result of a noise level far above the device noise of the kit, not of the cell or the ramp.

Other runs
----------

.. list-table:: Noise start, low-supply noise and solver tolerances, 0 mV offset
   :header-rows: 1

   * - Run
     - Power-ups
     - P(1)
     - Variance at the probe (mV2)
   * - ss, noise from 0 V
     - 400
     - 0.488
     - 33.28
   * - ss, noise from 0.1 V
     - 400
     - 0.480
     - 23.31
   * - tt, noise from 0 V, kit's table
     - 800
     - 0.518
     - 15.07
   * - tt, noise from 0 V, table raised to 2 q (I_PD + I_PU)
     - 800
     - 0.516
     - 23.32
   * - ff, noise from 0 V, kit's table
     - 800
     - 0.516
     - 9.57
   * - ff, noise from 0 V, table raised to 2 q (I_PD + I_PU)
     - 800
     - 0.483
     - 13.63
   * - tt, noise from 0 V, abstol=1e-15 reltol=1e-4 chgtol=1e-18
     - 400
     - 0.488
     - 16.21

The noise before 0.1 V adds 43 % to the variance at ss, where the density at 0 V is 7.07e-29 A2/Hz, so the sources must be on from 0 V. Tighter solver tolerances change the variance by 5 % against the default run of the source comparison (15.40 mV2), within the error of 400 power-ups.

Low-supply noise
~~~~~~~~~~~~~~~~

Below about 0.45 V the kit's noise lies under the shot noise of the cell's currents at the trip point. The floor runs raise every density of the table to at least 2 q (I_PD + I_PU), with the currents read from an operating point at each VDDA of the table.

.. list-table:: Factor by which 2 q (I_PD + I_PU) raises the kit's table
   :header-rows: 1

   * - Corner
     - 0.2 V
     - 0.3 V
     - 0.45 V
     - 0.6 V and above
   * - tt
     - 6.05
     - 2.90
     - 1
     - 1
   * - ff
     - 176
     - 86.3
     - 7.70
     - 1

At ff and -40 C these currents are mostly junction leakage, for which the kit's model gives no noise. The raise adds 55 % at tt and 42 % at ff to the variance at the probe, which would widen the curves by a fifth to a quarter. The study and its tables use the kit's noise as it stands. The fingerprint bench takes the same tables. Whether they are raised below 0.45 V is an open item, written in the reason of the pending row ``kutsel:study:fingerprint``.

Running the study
-----------------

``make study-cell`` builds the cell, extracts it with ``signoff extract``, compares fresh noise tables with the committed ones, runs the hand check and ``studies/floating.py``, and then ``studies/cell_study.py --jobs $(JOBS)``. Each ngspice run has one thread, the runs share ``JOBS`` workers (default ``nproc``), and every run prints a progress line. A finished run is kept under ``build/study/cell/results`` with a digest of its netlist and of the tables and study cells, so a second call repeats only what changed. The seed of each run is taken from its name, so two calls give the same bits.

The whole study took 10.4 CPU-hours for about 82,000 power-ups on this machine, 7.1 of them for the NT comparison, which is about 1.3 hours of 8 cores. The results are kept, so a call after a change to the report alone takes under a minute.

.. list-table:: Commands
   :header-rows: 1

   * - Command
     - Makes
   * - ``make noise-tables``
     - ``studies/noise/tt.tsv``, ``ss.tsv`` and ``ff.tsv``, and the flicker corners
   * - ``python checks/noise_table.py studies/noise/tt.tsv``
     - the hand check of a table (CI runs it on tt)
   * - ``python studies/floating.py``
     - the floating-node figures
   * - ``python studies/cell_study.py --jobs 8``
     - the NT comparison, the source comparison, the noise start, low-supply and tolerance runs, the offset sweeps and ``doc/cell_study_offset.png``, and the paper settings, with ``build/study/cell/report.rst``
   * - ``make study-cell``
     - all of the above in turn, after ``make``
