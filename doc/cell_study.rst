Cell offset study
=================

A cell of ``puf`` powers up to the value that its own mismatch favours, unless noise overrides it. This study sizes the power-up noise of ``puf6t`` from the kit's device noise, builds the noise sources that the fingerprint bench will use, and measures how large a threshold offset in one pull-up or one pull-down must be before a cell powers up to the same value nine times in ten. It repeats the simulation study in Section 4 of *SRAM PUF stability improvement using the total ionizing dose effect*, on the kit's models and with the ramp of the specification.

Every figure below was made by the command named beside it or in the last table, each of which ``make study-cell`` runs outside CI. The tables of the cell study were copied from ``build/study/cell/report.rst``, which the study writes. The study was run twice. The first run, from the sources of commit 67b000a, used the kit's noise densities as they stand, with the NT comparison from 0.1 V and its probe just before the cell resolves. The second run, ``python studies/cell_study.py --only nt,offset --jobs 6`` from the sources of the commit that added its figures here, uses the tables raised to the shot-noise floor and gives the decision window, the noise step of the reference and the 0.9 crossings. Each table below names its run, and the parts that the second run did not repeat keep the figures of the first.

Noise model
-----------

Noise density
~~~~~~~~~~~~~

``studies/noise_sizing.py`` holds Q and QB of ``puf6t`` at the cell's trip voltage with 0 V sources, reads the current noise into Q with ``.noise`` from 1 Hz to 100 GHz at 10 points a decade, and fits W + K/f^a + H f^2 to it. The white part W is the density S of the table, and the flicker corner is the frequency at which K/f^a equals W. It runs from 0 V to the corner's full supply in 25 mV steps and writes ``studies/noise/tt.tsv``, ``ss.tsv`` and ``ff.tsv``. A fresh run reproduces the committed tables exactly, header lines included (``make study-cell`` compares the whole files and stops on a difference).

.. list-table:: The kit's density W in A2/Hz (``kit_a2_hz``)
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

Shot-noise floor
~~~~~~~~~~~~~~~~

Below about 0.4 V at tt and 0.6 V at ff the kit's density lies under the shot noise of the cell's own currents, 2 q (I_PD + I_PU) at the trip point. In weak inversion the channel noise of a device in saturation is the shot noise of its diffusion current, 2 q (I_f + I_r), which is never less than 2 q |I|, so the kit's value there lies below a physical floor. The currents are the drain currents ``[id]`` of PD1 and PU1 that the kit's BSIM4 model gives at an operating point with Q and QB at the trip voltage. By *Design review of the plan* (review of the noise step, end voltage and noise floor change), ngspice's BSIM4 ``[id]`` is the channel current alone, so the floor is the channel's own shot noise and not junction leakage, as the first version of this report said. The generator therefore writes three columns: ``kit_a2_hz``, the kit's density W, ``shot_a2_hz``, the floor 2 q (I_PD + I_PU), and ``density_a2_hz``, the greater of the two, which the noise sources take. ``raised`` is 1 where the floor is the greater. Near VDDA = 0 the devices sit at zero drain voltage, their noise is 4 k T g_ds and the kit's value is the larger, so it stays.

The floor is applied only up to the corner's end voltage. At higher supplies the devices conduct beyond weak inversion, where the shot noise of the channel is suppressed and 2 q I no longer bounds it, and there 2 q (I_PD + I_PU) exceeds the kit's thermal value again: from 1.2 V at tt (1.78 times at 1.8 V), from 1.475 V at ss (1.16 times at 1.62 V) and from 1.05 V at ff (3.01 times at 1.98 V). No power-up reaches those supplies, and taking the floor there would put 2 q I in place of 4 k T gamma gm at the full-supply hand check. Those entries keep the kit's value, with both values in the table.

.. list-table:: The raised entries, ``python studies/noise_sizing.py``
   :header-rows: 1

   * - Corner
     - Raised from
     - Raised to
     - Factor at 0.2 V
     - Factor at 0.3 V
     - Largest factor
   * - tt
     - 0.075 V
     - 0.375 V
     - 6.05
     - 2.90
     - 6.05 at 0.2 V
   * - ss
     - nowhere
     - 
     - 1
     - 1
     - 1
   * - ff
     - 0.025 V
     - 0.575 V
     - 176
     - 86.3
     - 352 at 0.075 V

At ss and 125 C the kit's density lies above the floor at every supply up to 1.45 V, so its table is the kit's. The raise adds noise, so the binding intra-chip row is held against the harsher model.

Hand check of the table
~~~~~~~~~~~~~~~~~~~~~~~

``checks/noise_table.py`` compares each table with two hand values from the operating point at the trip voltage: 4 k T gamma (gm_n + gm_p) with gamma = 1 at full supply, and 2 q (I_PD + I_PU) at the corner's low check point, where the devices are in weak inversion and the kit's own entry lies above the floor (0.45 V at tt and ss, 0.6 V at ff). A table passes when it lies within 0.8 to 1.6 times each hand value. The band is a factor of 2 wide, so the same table scaled by 2 or by 1/2 fails at either point. A raised entry at a check point fails as well, because it equals the formula of the low check by construction and would check nothing. ``make checks`` runs the check on all three tables, and ``tests/test_noise.py`` scales each table by 2 and by 1/2 at both points and raises its entry at the low point, and each case must fail.

.. list-table:: ``python checks/noise_table.py studies/noise/tt.tsv studies/noise/ss.tsv studies/noise/ff.tsv``
   :header-rows: 1

   * - Corner
     - Table at full supply
     - 4 k T (gm_n + gm_p)
     - Ratio
     - Low point
     - Table there
     - 2 q (I_PD + I_PU)
     - Ratio
   * - tt
     - 2.7095e-24
     - 2.2583e-24
     - 1.200
     - 0.45 V
     - 5.7985e-29
     - 4.0388e-29
     - 1.436
   * - ss
     - 2.6054e-24
     - 1.8377e-24
     - 1.418
     - 0.45 V
     - 1.2930e-27
     - 9.0935e-28
     - 1.422
   * - ff
     - 3.4131e-24
     - 3.3122e-24
     - 1.030
     - 0.6 V
     - 2.1283e-29
     - 1.9423e-29
     - 1.096

In the first run the low point sat at 0.45 V at every corner, and the ff table failed it with a ratio of 0.130. That was the floor showing, and at ff 0.45 V now lies inside the raised range.

Noise sources
~~~~~~~~~~~~~

``kutsel.fingerprint.noise.source_lines`` writes, for each node of a list, a unit Gaussian voltage ``trrandom(2 NT TD 1 0)`` and a behavioural current source into the node whose gain is sqrt(S(VDDA) / (2 NT)), piecewise linear in the present VDDA. A held sequence of variance S / (2 NT) has the one-sided density S at low frequency. At tt and full supply with NT = 4 ns the amplitude is sqrt(2.710e-24 / 8e-9) = 18.4 nA rms. The gain is gated off until half a step, because ngspice takes u(0) as 0.5 and a second ``tran`` starts ``trrandom`` on the last value of the run before, which would otherwise enter the operating point. The cell study and the fingerprint bench call the same function.

.. list-table:: Sources at tt, PMOS offset 0, noise from 0 V, NT = 4 ns, first run with the kit's densities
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

.. list-table:: ``python studies/floating.py``, run with the first study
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

Where the cells decide
~~~~~~~~~~~~~~~~~~~~~~

``studies/powerup.py`` records for every power-up the VDDA at which Q and QB first lie 80 % of VDDA apart, looking only above 50 mV, where the floating nodes can no longer be that far apart by noise alone. The study powers up the nominal cell at zero offset, the slowest case, 200 times at each corner with the raised tables and the noise on from 0 V, and runs each power-up to full supply so that a late decision is seen whatever the end voltage. An end voltage holds when every power-up resolved at least 0.1 V below it, and the study stops with a message where one does not.

.. list-table:: Where the nominal cell decides, second run, 200 power-ups a corner
   :header-rows: 1

   * - Corner
     - P(1)
     - Least VDDA
     - Greatest VDDA
     - End voltage
     - Margin
     - Probe
   * - tt
     - 0.470
     - 0.629 V
     - 0.711 V
     - 0.85 V
     - 0.139 V
     - 0.67 V
   * - ss
     - 0.460
     - 0.376 V
     - 0.455 V
     - 0.6 V
     - 0.145 V
     - 0.42 V
   * - ff
     - 0.470
     - 0.822 V
     - 0.891 V
     - 1.0 V
     - 0.109 V
     - 0.86 V

At tt the first end voltage, 0.8 V, lay only 0.089 V above the latest decision, so the tt end voltage was raised to 0.85 V in ``studies/noise_sizing.py``, which writes it into the table. The ss and ff end voltages hold. The window by this measure lies later than the one the plan gives (0.35 to 0.57 V at tt), because a cell counts here only once its nodes are 80 % of VDDA apart, which is the test the bench applies at its end.

200 power-ups do not reach far into the late tail. The 3200 power-ups of each step of the noise step probe below, which run to the end voltage, decided as late as 0.740 V at 4 ns and 0.756 V at 0.25 ns at tt, 0.470 and 0.473 V at ss, and 0.921 and 0.936 V at ff, which leaves 0.094 V at tt, 0.127 V at ss and 0.064 V at ff. At tt and ff that is less than 0.1 V below the end voltage. Every one of them resolved before the end, and a bench run whose end comes too early fails on its unresolved cell and gives no wrong bit, but the 0.1 V margin holds only on the 200 power-ups that the rule names. Whether the rule should be held on more power-ups, or the tt and ff end voltages raised, is left open for the next design review, and no run here has changed them.

Noise step of the reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell study keeps NT = 4 ns with ngspice's own step, because it is the reference that coarser steps of the bench are judged against. The probe checks that reference against the finest step, 0.25 ns, at every corner. It reads V(Q) - V(QB) at the middle of the decision window above, where the corner's cells decide, with the raised tables and the noise on from 0 V as in the bench, and compares the variances of 3200 power-ups at each step. The two must agree within 10 %, each ratio and its inverse, and the error given is one standard deviation of the ratio of two sample variances. The window's decisions bunch towards its early end, so at its middle 69 % (ff) to 90 % (ss) of the power-ups have already resolved, and the variance there is mostly set by the share of cells already apart. The study therefore also gives the mean VDDA at which the power-ups decided, with its standard error, as a second reading of the same runs. Less noise delays every decision. Half the noise power starts the growing split at 1/sqrt(2) of its size and so delays each decision by ln(2)/2 = 0.35 of the cell's growth time, about 37 mV of VDDA at ff with a growth time of about 0.67 us and a ramp of 0.158 V/us, far more than the error of the mean.

.. list-table:: Noise step of the reference, second run, 3200 power-ups a step, noise from 0 V
   :header-rows: 1

The reference holds at every corner. The variance at 0.25 ns lies within 1.4 % of the one at 4 ns, each with an error of 3.5 to 3.6 %, so 10 % is about 2.8 errors away. The mean decision VDDA of the two steps agrees within 0.6 mV, against errors of 0.2 to 0.3 mV and the 37 mV that half the noise power would give at ff. A power-up at 0.25 ns takes 16 times the time points and 9 to 12 times the CPU of one at 4 ns.

First NT comparison
~~~~~~~~~~~~~~~~~~~

In the first run NT was chosen at ff and -40 C, where the cell regenerates fastest, with the kit's densities. The study powered up the symmetric study cell with the noise on from 0.1 V and reads V(Q) - V(QB) at VDDA = 0.7 V, just before the cell resolves. NT is the largest step for which the variance holds within 10 % when NT is halved, and also within 10 % of the variance at the finest step, so that a drift under 10 % at each halving cannot add up. The error given is one standard deviation of the ratio of two sample variances.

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

Every step held at both corners, so NT = 4 ns, the largest candidate. The probe at 0.7 V at ff lay before the ff cells decide, which is why the second run moved it into the decision window. A first pass with 1600 power-ups a step at ff gave 0.888 +- 0.044 for the last halving, 2.5 sigma off, and the comparison was repeated with 4800 power-ups a step, which the table shows. At ss, with the noise on from 0 V and the variance read at 0.25 V, NT of 4, 2 and 1 ns gave 30.04, 29.68 and 29.79 mV2 (800 power-ups each). One power-up of one cell at NT = 4 ns costs 0.21 CPU-s at ff and 0.18 CPU-s at tt with the noise from 0.1 V, and 0.22 CPU-s at tt with the noise from 0 V, on this machine with one thread a run.

Offset study
------------

Study cell
~~~~~~~~~~

``studies/powerup.py`` writes the study cell ``puf6t_offset`` from the circuit model of ``puf6t``, with a DC source in series with the gate of PU1 (for the PMOS pair) or PD1 (for the NMOS pair), and adds the extracted capacitances of ``puf6t`` from the netlist that ``signoff extract`` writes. A positive offset weakens PU1 or PD1. A weaker PU1 leaves Q low, so a positive PMOS offset favours 0, and a weaker PD1 favours 1. ``tests/test_cell_study.py`` powers up the cell without noise at +100 mV and -100 mV of PMOS offset and requires opposite values.

VDDA ramps linearly from 0 V to the corner's supply over 12.5 us, which is 10 us from 10 % to 90 %, with the wordline and both bitlines at 0 V. The scaled ``trrandom`` sources with NT = 4 ns are on from 0 V. A power-up ends when VDDA reaches the end voltage of the corner's table, 0.85 V at tt, 0.6 V at ss and 1.0 V at ff (0.8 V at tt in the first run), after the cell has resolved, and its value is the side of Q once the nodes are 80 % of VDDA apart. A power-up that has not resolved by then fails the run.

Each corner and pair is stepped over a grid that places points at 0.5, 1, 1.5, 2 and 3 times the noise-equivalent offset and at 2, 3, 5, 7, 10, 15, 20, 30, 50 and 100 mV, in both signs, with 200 power-ups a step in chunks of 50 per ngspice process. The noise-equivalent offset is the spread of V(Q) - V(QB) with zero offset, divided by the split that a 1 mV offset gives without noise, both read just before the cell resolves (0.5 V at tt, 0.25 V at ss, 0.7 V at ff), where the split still grows in proportion. The second run repeated the sweep with the raised tables out to 10 mV for the PMOS pair and 30 mV for the NMOS pair. In the first run every step past these gave the same value in all or nearly all of its power-ups at every corner (see the plot below), so they fix no crossing. The 0.9 offsets are interpolated linearly in P between the two steps around 0.9, with the error from the binomial errors of those two steps, and are also given from a probit fit to all steps of a pair.

.. list-table:: Offset at which the favoured value reaches 0.9 with the kit's densities, first run, 200 power-ups a step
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

.. list-table:: Offset at which the favoured value reaches 0.9 with the raised tables, second run, 200 power-ups a step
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
     - P(0): +1.11 +- 0.08 mV
     - 1.03 +- 0.05 mV
     - P(1): -1.08 +- 0.04 mV
     - 1.02 +- 0.05 mV
     - 0.80 mV
   * - tt
     - NMOS
     - P(1): +11.67 +- 0.76 mV
     - 11.21 +- 0.40 mV
     - P(0): -11.36 +- 0.76 mV
     - 10.59 +- 0.39 mV
     - 8.50 mV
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
     - P(0): +0.97 +- 0.09 mV
     - 0.99 +- 0.04 mV
     - P(1): -1.02 +- 0.08 mV
     - 1.01 +- 0.04 mV
     - 0.78 mV
   * - ff
     - NMOS
     - P(1): +8.29 +- 0.66 mV
     - 9.09 +- 0.35 mV
     - P(0): -8.69 +- 0.55 mV
     - 8.54 +- 0.34 mV
     - 6.88 mV

The pull-ups decide the cell, as the paper also finds for its cell. A PMOS offset of under 1 mV at tt and ff, and of 2.5 mV at ss, makes the cell power up to the favoured value nine times in ten, while the NMOS pair needs 7 to 10 mV. At ss (125 C) the noise density from 0.2 to 0.35 V is 75 to 800 times that at tt, and the PMOS curve is three times wider.

The interpolated error comes from the binomial errors of the two steps around 0.9 and the slope between them. It grows where those two steps lie close and straddle 0.9 narrowly, as for ss NMOS at positive offset (0.895 at 7 mV and 0.900 at 8.25 mV). The probit error comes from the covariance of a probit fit to all steps of the pair, and ``tests/test_cell_study.py`` compares it with the spread of the crossing over 400 binomial draws of a known curve. The NMOS curves are not probit shaped (at ff, P(1) rises from 0.745 at 5 mV to 0.92 at 7 mV), so there the two estimates differ by more than their errors. The grid placed its inner steps at multiples of the noise-equivalent offset from the probe, which matches the probit width for the PMOS pair (0.69 against 0.63 mV at tt) but is three to four times too wide for the NMOS pair, because PD1 acts later in the ramp than the probe. The fixed steps at 2, 3, 5, 7, 10, 15, 20, 30, 50 and 100 mV resolve the NMOS transition.

The raise to the shot-noise floor widens the PMOS curves by about a quarter at tt (probit width 0.63 to 0.80 mV) and a fifth at ff (0.66 to 0.78 mV), and the NMOS curves by 14 % at tt and 13 % at ff. The 0.9 offsets of the PMOS pair grow from 0.81 to 1.03 mV at tt and from 0.80 to 0.88 mV to 0.99 to 1.01 mV at ff. At ss the table is the kit's at every supply, and with the same seeds and end voltage the second run repeated the crossings of the first exactly.

.. image:: cell_study_offset.png

The plot above is from the second run, with the raised tables and the sweep out to 10 mV and 30 mV. The one below is from the first run, with the kit's densities and the whole sweep out to 100 mV.

.. image:: cell_study_offset_kit.png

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

.. list-table:: Noise start, low-supply noise and solver tolerances, 0 mV offset, first run with the probe just before the cell resolves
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

The floor runs of the first run compared the kit's densities with the same table raised to 2 q (I_PD + I_PU). Over the supplies that a power-up reaches those tables equal the committed ones. The raise added 55 % at tt and 42 % at ff to the variance just before the cell resolves, and the tables now carry it.

Running the study
-----------------

``make study-cell`` builds the cell, extracts it with ``signoff extract``, compares fresh noise tables with the committed ones, runs the hand check and ``studies/floating.py``, and then ``studies/cell_study.py --jobs $(JOBS)``. Each ngspice run has one thread, the runs share ``JOBS`` workers (default ``nproc``), and every run prints a progress line. A finished run is kept under ``build/study/cell/results`` with a digest of its netlist and of the tables and study cells, so a second call repeats only what changed. The seed of each run is taken from its name, so two calls give the same bits.

The first run took 10.4 CPU-hours for about 82,000 power-ups on the machine it ran on, 7.1 of them for the first NT comparison, which is about 1.3 hours of 8 cores. The second run took 13.3 CPU-hours for about 45,000 power-ups on this machine, which it shared with other runs, 10.3 of them for the 0.25 ns steps of the probe. A whole call of ``make study-cell`` runs the parts of both, about 17 CPU-hours (13.3 here and the 3.3 CPU-hours of the first run outside its first NT comparison, on the machine of that run). The results are kept, so a call after a change to the report alone takes under a minute.

.. list-table:: Commands
   :header-rows: 1

   * - Command
     - Makes
   * - ``make noise-tables``
     - ``studies/noise/tt.tsv``, ``ss.tsv`` and ``ff.tsv``, and the flicker corners
   * - ``python checks/noise_table.py studies/noise/tt.tsv studies/noise/ss.tsv studies/noise/ff.tsv``
     - the hand check of the tables (CI runs it on all three)
   * - ``python studies/floating.py``
     - the floating-node figures
   * - ``python studies/cell_study.py --jobs 8``
     - the decision window, the noise step of the reference, the NT comparison at ss, the source comparison, the noise start, low-supply and tolerance runs, the offset sweeps and ``doc/cell_study_offset.png``, and the paper settings, with ``build/study/cell/report.rst``
   * - ``make study-cell``
     - all of the above in turn, after ``make``
