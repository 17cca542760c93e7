Ramp gate
=========

The ramp gate ``rampgate`` switches the array supply VDDA of ``puf`` on from the always-on VDD with a slow ramp, holds the array in reset until the ramp is over, and keeps the array erased while it is off. A ``pfet_01v8`` switch connects VDD to VDDA. A 5 pF MiM capacitor from the switch gate to VDDA and a 2 Mohm ``res_xhigh_po_0p35`` resistor from the gate to VSS set the slope, so VDDA rises at about I_R / C, where I_R is the resistor current at the gate plateau. A replica of the switch detects the moment the switch starts to conduct. Until then a hold device keeps VDDA at ground and a kick device pulls the gate quickly down to its plateau. A Schmitt inverter on the gate releases RST after VDDA has reached VDD. Each power-up is started by an internal enable rather than by PWR_EN itself, RST is asserted as soon as that enable falls, and a timer keeps the enable low for a minimum off time after PWR_EN falls.

``rampgate.build(tau=10e-6, cap=5e-12)`` returns a ``Block`` that holds the circuit, the three passive arrays it places and their sizes. The layout is not drawn yet, so the block is a netlist alone, and its benches run it on the schematic beside the extracted ``puf8x8``.

.. figure:: rampgate_schematic.png

   Power path and logic of ``rampgate.build()``, drawn from its circuit object by ``studies/rampgate_figures.py``. Each device carries its name and W/L in um. Each block of logic gives its device stems and device count, with its inputs on the left and its outputs on the right.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Use
   * - VDD
     - supply
     - always-on 1.8 V supply
   * - VSS
     - supply
     - ground and substrate
   * - PWR_EN
     - input
     - high to power the array. It must be low while VDD rises.
   * - VDDA
     - output
     - switched array supply
   * - RST
     - output
     - high while the array is held in reset. It rises as soon as the internal enable falls.
   * - READY
     - output
     - inverse of RST
   * - ERASE
     - output
     - high while the internal enable is low. The periphery holds its off state on it.

Operation
---------

Power-up from rest
~~~~~~~~~~~~~~~~~~

In the off state the pull-up UP holds the gate at VDD, the discharge device DIS holds VDDA at VSS and the detector latch is cleared. When PWR_EN rises, the internal enable ``en`` rises with it, provided that the timer has run out and the gate is near VDD. ERASE falls, UP and DIS turn off, and HOLD and KICK turn on. HOLD keeps VDDA at ground, so the capacitor cannot drag VDDA below ground while the gate falls. KICK pulls the gate down towards its plateau. A low-threshold inverter on the detector node ``det`` stops the kick as soon as the replica REP starts to conduct.

The replica has the switch's gate and source and four times its width, and it drives ``det`` up against the long sink device SINK. The detector latch then sets, which turns off HOLD, KICK and SINK for the rest of the ramp. None of them loads the ramp, and the detector draws no static current. From there the resistor alone discharges the gate, and VDDA rises at the rate that R and C set. When the gate falls to the threshold of the Schmitt inverter, its output ``released`` rises. RST is a NAND of ``released`` and the enable, so RST falls and READY rises.

The latch is armed only after a delay of about 100 ns from the enable (64 ns at tt in the table below), set by a slow inverter with a 0.42/16 nfet and a 5 by 5 um MOS capacitor, so that the edge of the enable cannot set it. Without the delay, runs with ngspice's default trapezoidal step of up to 20 ns showed the latch jumping to set within a single step of 5 to 8 ns as the enable rose at the end of an off time. Hold and kick were then bypassed, and VDDA dipped to -0.18 V at ss and -0.29 V at ff with R and C high after a 70 ns pulse. A 1 ns step, reltol 1e-4 or gear integration kept the latch clear, and a run of the gate alone with a 1 ns step showed it setting only 0.6 us after the enable. With the delay, the latch stays clear at the default step in all cases of ``make check-ramp``.

The table gives the events of one power-up at tt, from the waveform run of ``studies/rampgate_figures.py`` that draws the figure below.

.. list-table::
   :header-rows: 1

   * - Event
     - Time (us)
   * - PWR_EN rises
     - 1.000
   * - internal enable rises
     - 1.001
   * - latch armed
     - 1.065
   * - kick stops
     - 1.303
   * - latch sets, hold and kick off
     - 1.669
   * - VDDA at 10 % of VDD
     - 2.204
   * - VDDA at 90 % of VDD
     - 14.489
   * - RST released (gate at 0.556 V)
     - 24.070

.. figure:: rampgate_tt.png

   VDDA, the gate and the logic at tt, from one run of ``benches/ramp.sp`` by ``studies/rampgate_figures.py`` with the resistor lengths scaled as ``make check-ramp`` scales them (R by 0.9951). The right-hand side shows the enable up to the latch. The dashed lines mark the latch and the release. VDDA steps by 0.106 V when the hold lets go.

Power-down
~~~~~~~~~~

When PWR_EN falls, the enable latch clears at once, without waiting for the detector. ERASE and RST rise 0.4 to 1.5 ns after PWR_EN falls in the pulse runs at every case (see Short pulses at each case), and READY falls with RST. UP pulls the gate to VDD, DIS empties VDDA and recharges the capacitor for the next power-up, and the detector latch clears. The timer starts at the same time. Its node ``t`` is held at VDD while the gate is enabled, and it now runs down through the timer resistor (32 ``res_xhigh_po_0p35`` segments of 16.98 um, 4.0 Mohm) into six 10 by 10 um nfet gate capacitors. Its detector inverter raises ``done`` when ``t`` has fallen far enough.

The enable can rise again only when PWR_EN is high, ``done`` is high and a high-threshold inverter sees the gate back near VDD. A low pulse on PWR_EN of any length therefore gives a full erase and a full ramp. ERASE stays high for the whole off time, so the periphery erases the array for at least the minimum off time, however short the pulse was. Until the periphery exists, the benches hold the wordlines and bitlines at VSS.

The minimum off time is a provisional 10 us until the remanence bench sizes it from the shortest off time after which a written pattern no longer shows. The timer gave 12.0 to 26.9 us over the corners and crossings (see Short pulses at each case).

RST takes the enable as well as the Schmitt output to cover a fall of PWR_EN late in the ramp, before the release. DIS then empties VDDA to within 10 mV of ground in about 50 ns and drags the gate down through the capacitor, below the threshold of the Schmitt inverter, before UP can pull it back, and the Schmitt output rises for up to a few tens of ns. RST was first an inverter on the Schmitt output alone, and the first pulse runs at ss_cold and ff_rc_high (both at -40 C with R and C high, pulse at 30 us) showed RST falling for 23.4 ns and 13.6 ns, starting about 2 ns after ERASE had risen. With the NAND, RST stays high through the same pulse while the Schmitt output rises for 27.5 and 12.9 ns.

Power-on
~~~~~~~~

PWR_EN must be low while VDD rises. Otherwise the gate starts at ground, the switch is fully on and VDDA follows VDD without a ramp. This sequence is a case of the crossings study, which has not been run yet.

Sizing
------

``kutsel block rampgate --tau T --cap C -o DIR/rampgate.spice`` and ``rampgate.build(tau, cap)`` size the block from tau = R C and C, as follows.

* C is made of 16 ``cap_mim_m3_1`` units with a side of sqrt(C / (16 x 2.0 fF/um2)) - 0.15 um on the 5 nm grid. The macro keeps C at 5 pF, which gives 12.35 um units and 5.000 pF.
* R = tau / C is drawn from the kit model's 2581.6 ohm per drawn square at 0.35 um width, not from the 2000 ohm sheet value. One segment gives R = 7376.1 ohm/um x l - 236.5 ohm, as measured in ngspice at tt, 27 C, with 1 V across it. The resistor takes the fewest segments of at most 17 um, within 2 to 64 segments of 2 to 17 um. At tau = 10 us that is 16 segments of 16.98 um, 2.000 Mohm.
* With another C the kick's W/L scales with C, so that the gate slews at release as it does at 5 pF. Below 5 pF the kick becomes a series stack of devices no longer than 8 um. Above 5 pF the kick and the hold widen.
* A tau or cap outside the range stops the command with a message that names it and the range. C may lie between 0.148 and 29.09 pF, and tau between 0.145 and 40.05 us at 5 pF. The range of tau scales with C.

.. list-table:: Sizes at tau = 10 us, from ``rampgate.size``
   :header-rows: 1

   * - C (pF)
     - MiM unit (um)
     - Resistor segments
     - Kick (W/L in um)
     - Hold (W/L in um)
   * - 2
     - 7.755
     - 40 of 16.98 um
     - 3 of 0.42/6.67 in series
     - 2/0.15
   * - 5
     - 12.35
     - 16 of 16.98 um
     - 0.42/8
     - 2/0.15
   * - 10
     - 17.53
     - 8 of 16.975 um
     - 0.84/8
     - 4/0.15
   * - 20
     - 24.85
     - 4 of 16.98 um
     - 1.68/8
     - 8/0.15

Only C = 5 pF has been simulated. The release step grows as C shrinks, which is why the macro keeps 5 pF (*Design review*, finding 16).

No nfet of the block is longer than 16 um. An ``nfet_01v8`` of 0.42/20 made the operating point fail at ss with a singular matrix in the resistor chains, while 0.42/16 converges at all corners. The sink and the arm delay's nfet are therefore 16 um long, and a kick longer than 8 um is split into a series stack.

Devices
-------

``studies/rampgate_figures.py`` writes this table from the circuit of ``rampgate.build()`` into ``build/rampgate_figures/devices.rst``, with equal devices of a function in one row. RS is the NAND of ``en`` and ``released`` that drives RST, with RSN0 next to VSS on ``en``.

.. list-table::
   :header-rows: 1
   :widths: 18 40 18 24

   * - Function
     - Devices
     - Model
     - W/L (um)
   * - Switch
     - SW
     - ``pfet_01v8``
     - 20/0.15
   * - Slew capacitor
     - C (rampgate_cap)
     - ``cap_mim_m3_1``
     - 12.35 by 12.35, 16 units in parallel
   * - Slew resistor
     - R (rampgate_res)
     - ``res_xhigh_po_0p35``
     - 0.35/16.98, 16 in series and 2 shorted dummies
   * - Off state
     - UP
     - ``pfet_01v8``
     - 4/0.15
   * -
     - DIS
     - ``nfet_01v8``
     - 4/0.15
   * - Replica and sink
     - REP
     - ``pfet_01v8``
     - 80/0.15
   * -
     - SINK
     - ``nfet_01v8``
     - 0.42/16
   * - Hold and kick
     - HOLD
     - ``nfet_01v8``
     - 2/0.15
   * -
     - KICK
     - ``nfet_01v8``
     - 0.42/8
   * - Enable latch
     - SETN0, SETN1, SETN2, ENN0, ENN1, ENBN0, ENBN1
     - ``nfet_01v8``
     - 0.42/0.15
   * -
     - SETP0, SETP1, SETP2, ENP0, ENP1, ENBP0, ENBP1
     - ``pfet_01v8``
     - 0.84/0.15
   * - ERASE driver
     - ERN
     - ``nfet_01v8``
     - 1/0.15
   * -
     - ERP
     - ``pfet_01v8``
     - 2/0.15
   * - Timer
     - RT (rampgate_timer)
     - ``res_xhigh_po_0p35``
     - 0.35/16.98, 32 in series and 2 shorted dummies
   * -
     - TCH
     - ``pfet_01v8``
     - 0.84/0.15
   * -
     - TDS
     - ``nfet_01v8``
     - 0.42/0.15
   * -
     - CT1, CT2, CT3, CT4, CT5, CT6
     - ``nfet_01v8``
     - 10/10
   * -
     - TDN
     - ``nfet_01v8``
     - 1/0.15
   * -
     - TDP
     - ``pfet_01v8``
     - 0.42/1
   * - Gate high
     - GHN
     - ``nfet_01v8``
     - 0.42/2
   * -
     - GHP
     - ``pfet_01v8``
     - 4/0.15
   * -
     - GHBN
     - ``nfet_01v8``
     - 0.42/0.15
   * -
     - GHBP
     - ``pfet_01v8``
     - 0.84/0.15
   * - Arm delay
     - ADN
     - ``nfet_01v8``
     - 0.42/16
   * -
     - ADP
     - ``pfet_01v8``
     - 0.42/1
   * -
     - CA
     - ``nfet_01v8``
     - 5/5
   * -
     - ARMP0, ARMP1
     - ``pfet_01v8``
     - 0.84/0.15
   * -
     - ARMN0, ARMN1
     - ``nfet_01v8``
     - 0.42/0.15
   * - Detector latch
     - SETDN0, SETDN1, LATN0, LATN1, LATBN0, LATBN1
     - ``nfet_01v8``
     - 0.42/0.15
   * -
     - SETDP0, SETDP1, LATP0, LATP1, LATBP0, LATBP1
     - ``pfet_01v8``
     - 0.84/0.15
   * - Kick stop
     - KSN
     - ``nfet_01v8``
     - 2/0.15
   * -
     - KSP
     - ``pfet_01v8``
     - 0.42/2
   * -
     - KSBN
     - ``nfet_01v8``
     - 0.42/0.15
   * -
     - KSBP
     - ``pfet_01v8``
     - 0.84/0.15
   * - Hold and kick gates
     - HKP0, HKP1, KKP0, KKP1, KKP2
     - ``pfet_01v8``
     - 0.84/0.15
   * -
     - HKN0, HKN1, KKN0, KKN1, KKN2
     - ``nfet_01v8``
     - 0.42/0.15
   * - Schmitt trigger
     - SN1, SN2, SNF
     - ``nfet_01v8``
     - 0.84/0.15
   * -
     - SP1, SP2
     - ``pfet_01v8``
     - 0.42/0.15
   * -
     - SPF
     - ``pfet_01v8``
     - 0.84/0.15
   * - RST and READY drivers
     - RSN0, RSN1
     - ``nfet_01v8``
     - 2/0.15
   * -
     - RSP0, RSP1, RDP
     - ``pfet_01v8``
     - 2/0.15
   * -
     - RDN
     - ``nfet_01v8``
     - 1/0.15

Verification
------------

Benches
~~~~~~~

``benches/ramp.sp`` powers the gate up from rest with the extracted ``puf8x8`` on VDDA and the wordlines and bitlines at VSS. PWR_EN rises at 1 us, and the run stops when RST falls.

``benches/ramp_pulse.sp`` powers the gate up, lets it reach the ready state, pulls PWR_EN low for 70 ns at ``pulse_at`` and runs on to 10 us after the second release. The deck gives ``.param pulse_at=30u``, after the first release at tt and at ff, 1.98 V, 125 C, but inside the first ramp at ss_cold and ff_rc_high. VDDA is loaded by 0.54 pF, the charge that the extracted ``puf8x8`` draws over a 1 us ramp to 1.8 V at tt, less its leakage, because a step under 0.5 ns costs about ten times as much CPU with the extracted array. The deck runs twice in one ngspice run:

* The first run, at the default step of up to 20 ns, finds the moment that the timer runs out, where ``done`` rises through VDD/10 after the pulse.
* The second run starts again from rest, with breakpoints 0.8 ns apart from 0.3 us before that moment for 1.8 us. They hold the solver's step under 0.5 ns while the enable sets, where a coarse step can push a stalled set through numerically. The deck measures the largest step from ``done`` rising through VDD/10 to the enable rising through VDD/2, and counts the edges of the enable, ERASE and RST through VDD/2 after the pulse.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``ramp_us``
     - VDDA from 10 to 90 % of VDD
   * - ``release_after_us``
     - from VDDA at 90 % to RST falling through VDD/2
   * - ``vdda_min_v``
     - least VDDA from the PWR_EN edge to the release
   * - ``release_step_v``
     - rise of VDDA within 100 ns after the latch sets
   * - ``dead_time_us``
     - from PWR_EN rising to VDDA at 10 %
   * - ``gate_plateau_v``
     - gate voltage as VDDA passes 50 %
   * - ``ready_before_pulse_us``
     - from the first release to PWR_EN falling (pulse bench)
   * - ``erase_delay_ns``
     - from PWR_EN falling to ERASE rising (pulse bench)
   * - ``erase_high_us``, ``enable_low_us``
     - time that ERASE stays high and the internal enable stays low after PWR_EN falls (pulse bench)
   * - ``run_out_us``
     - from PWR_EN falling to ``done`` rising through VDD/10 (pulse bench)
   * - ``enable_rises``, ``erase_falls``
     - rises of the enable and falls of ERASE through VDD/2 after PWR_EN falls (pulse bench)
   * - ``resets``, ``releases``
     - rises and falls of RST through VDD/2 after PWR_EN falls (pulse bench)
   * - ``largest_step_ns``
     - largest solver step from ``done`` rising through VDD/10 to the enable rising through VDD/2 (pulse bench)

``signoff run signoff/puf.toml`` holds the rows ``ramp`` and ``release`` with ``benches/ramp.sp`` at tt, ss and ff, on the schematic of ``rampgate`` beside the extracted ``puf8x8``. Both rows stay open in ``signoff/pending`` until the layout lands and the rows are held after extraction.

``make check-ramp`` runs ``checks/ramp.py``. It runs the ramp bench at the three corners and the four crossings and the pulse bench at tt and at ff, 1.98 V, 125 C with R and C low (``pulse_ff_hot_highv``), two at a time, and fails any figure outside the limits below. A case named by a ``kutsel:miss:CASE`` row of ``signoff/pending`` is a listed miss: its failures are printed and do not fail the check, and the check fails if it passes while its row is still there. ngspice does not apply the temperature coefficient of the kit's ``res_xhigh_po`` body, which is a behavioural resistor, so the check scales the length of each ``res_xhigh_po`` segment of the netlist, the timer's included, by 1 + tc1 dT + tc2 dT^2 (see Temperature coefficient of the resistor). signoff simulates the model as the kit gives it, without the coefficient.

.. list-table:: Limits
   :header-rows: 1

   * - Figure
     - Limit
     - Held by
   * - ``ramp_us``
     - 2 to 40 us
     - row ``ramp``, ``make check-ramp``
   * - ``release_after_us``
     - at least 0 us
     - row ``release``, ``make check-ramp``
   * - ``vdda_min_v``
     - at least -0.1 V
     - ``make check-ramp``
   * - ``release_step_v``
     - at most 0.30 V
     - ``make check-ramp``
   * - ``ready_before_pulse_us``
     - at least 0 us
     - ``make check-ramp``
   * - ``erase_delay_ns``
     - at most 100 ns
     - ``make check-ramp``
   * - ``erase_high_us``, ``enable_low_us``
     - at least the minimum off time, 10 us
     - ``make check-ramp``
   * - ``enable_rises``, ``erase_falls``, ``resets``, ``releases``
     - exactly 1
     - ``make check-ramp``
   * - ``largest_step_ns``
     - at most 0.5 ns
     - ``make check-ramp``
   * - ramp at tt against 0.8 VDD C / I_R
     - within 25 %
     - ``make check-ramp``

The pulse cases hold their second ramp to the same limits of ``ramp_us``, ``release_after_us`` and ``vdda_min_v`` as the ramp cases.

Results
~~~~~~~

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
     - R scale in ``make check-ramp``
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - 0.9951
   * - ss
     - ss
     - 1.62
     - 125
     - high
     - 0.765
   * - ff
     - ff
     - 1.98
     - -40
     - low
     - 1.162
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - 1.182
   * - ff_hot_1v62
     - ff
     - 1.62
     - 125
     - low
     - 0.795
   * - ff_rc_high
     - ff
     - 1.98
     - -40
     - high
     - 1.182
   * - ss_rc_low
     - ss
     - 1.62
     - 125
     - low
     - 0.795

The rows marked check are from ``make check-ramp``, which ran ``python checks/ramp.py --netlist build/rampgate.spice --array build/extracted/puf8x8.spice --jobs 2`` on 2 cores while another job loaded two other cores. The rows marked signoff are from ``signoff sim signoff/puf.toml ramp --corner tt,ss,ff -j 3``, on the kit's model without the coefficient. Both ran on the circuit with RST as a NAND. signoff's plain decks print no ngspice CPU time, so the CPU column comes from the check's runs alone.

.. list-table:: Ramp bench
   :header-rows: 1

   * - Case
     - Run
     - Ramp (us)
     - Release after (us)
     - Least VDDA (mV)
     - Release step (V)
     - Dead time (us)
     - Gate plateau (V)
     - ngspice CPU (s)
   * - tt
     - check
     - 12.29
     - 9.581
     - -4.17
     - 0.1060
     - 1.203
     - 1.316
     - 17.79
   * - tt
     - signoff
     - 12.34
     - 9.648
     - -4.16
     - 0.1007
     - 1.199
     - 1.316
     -
   * - ss
     - check
     - 10.72
     - 10.19
     - -4.16
     - 0.0329
     - 1.660
     - 1.314
     - 16.27
   * - ss
     - signoff
     - 13.82
     - 13.51
     - -4.06
     - 0.0460
     - 1.909
     - 1.334
     -
   * - ff
     - check
     - 11.70
     - 8.164
     - -3.79
     - 0.1862
     - 0.547
     - 1.399
     - 17.00
   * - ff
     - signoff
     - 10.15
     - 6.979
     - -3.83
     - 0.1356
     - 0.529
     - 1.391
     -
   * - ss_cold
     - check
     - 24.60
     - 12.24
     - -4.13
     - 0.0853
     - 1.969
     - 0.885
     - 18.18
   * - ff_hot_1v62
     - check
     - 6.414
     - 6.807
     - -1.79
     - 0.0784
     - 0.644
     - 1.474
     - 11.11
   * - ff_rc_high
     - check
     - 20.41
     - 14.56
     - -3.74
     - 0.1654
     - 0.835
     - 1.417
     - 28.73
   * - ss_rc_low
     - check
     - 6.484
     - 6.010
     - -4.29
     - 0.0217
     - 1.133
     - 1.293
     - 10.91

All cases meet their limits. The ramp spans 6.41 to 24.6 us, VDDA never falls below -4.3 mV (ss_rc_low), and the greatest release step is 0.186 V (ff). Before RST took the enable, the same check gave 0.153 V at ff and 0.169 V at ff_rc_high. The check and signoff differ only through the coefficient, which matters most at ss and ff. At ss, 125 C, the check's R is 0.765 times signoff's, and the ramp is 10.72 us against 13.82 us.

The pulse case of ``make check-ramp`` (pulse_tt, R scaled by 0.9951) measured ERASE 0.74 ns after PWR_EN fell, ERASE high for 18.56 us and the enable low for 18.55 us. The second ramp took 12.27 us with the release 9.598 us after 90 %, VDDA stayed at or above -3.46 mV, and the run took 56.86 CPU-s.

At tt the check compares the ramp with 0.8 VDD C / I_R, where I_R is the resistor current at the gate plateau, and with C and R summed from the devices of the netlist. The ramp of 12.285 us stands against 10.891 us from C = 5.000 pF, R = 1.9906 Mohm and a plateau of 1.316 V, a ratio of 1.128.

Temperature coefficient of the resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit gives the body of ``res_xhigh_po`` a tc1 of -1.47e-3 - 5e-7 rs per K, where rs is the sheet parameter of the resistor corner (2000 ohm nominal, 2300 high, 1700 low), with tc2 = 2.7e-6 and tnom = 25 C. At nominal, tc1 is therefore -2.47e-3. ``checks/ramp.py`` reads both expressions from the kit's model files and evaluates tc1 at each case's resistor corner, which scales R by 0.765 at ss (125 C, high), 0.795 at 125 C with R low, 0.9951 at tt, 1.162 at ff (-40 C, low) and 1.182 at -40 C with R high. The plan first took tc1 as -1.47e-3 alone, which scales R by only 0.880 at 125 C and 1.107 at -40 C.

Short pulses at each case
~~~~~~~~~~~~~~~~~~~~~~~~~

CI runs the 70 ns pulse at tt alone. ``python studies/rampgate_figures.py --pulses`` runs the pulse deck outside CI at each corner and crossing, with the resistor scaled as the check scales it. It makes two kinds of run from a copy of the deck.

* From the ready state, the line ``.param pulse_at=30u`` is replaced by 55 us in every case, because the first release comes after 30 us at ss_cold (39.81 us) and ff_rc_high (36.80 us). The deck's own control section runs on to the second release.
* During the first ramp, at ss_cold and ff_rc_high, the pulse comes at 10 us and at the deck's own 30 us, and the control section is replaced by a plain ``tran 2n`` to 3 us after the pulse, without stops. It measures the ERASE delay and the least gate voltage and VDDA after the fall.

Each run is also judged on RST and READY in the 500 ns after PWR_EN falls. The RST glitch is the time that RST spends below VDD/2 after it has first been above VDD/2 in that window, and the READY glitch is the time that READY spends above VDD/2 after it has first been below. Both must be 0. A run from the ready state must also meet the pulse limits of ``make check-ramp``, and a run during the ramp its limits of ERASE delay and least VDDA. The command exits with status 1 if any run fails.

The tables below are from one run of ``taskset -c 4-7 .venv/bin/python studies/rampgate_figures.py --pulses --jobs 4``, in which all 11 runs passed. Four runs went side by side, so the CPU of each run varies with the load. The RST delay runs from PWR_EN falling to RST rising through VDD/2.

.. list-table:: 70 ns pulse on PWR_EN at 55 us, from the ready state
   :header-rows: 1

   * - Case
     - Ready before pulse (us)
     - ERASE delay (ns)
     - RST delay (ns)
     - ERASE high (us)
     - Enable low (us)
     - Second ramp (us)
     - Release after (us)
     - Least VDDA (mV)
     - RST glitch (ns)
     - READY glitch (ns)
     - ngspice CPU (s)
   * - tt
     - 30.93
     - 0.74
     - 0.74
     - 18.56
     - 18.55
     - 12.27
     - 9.590
     - -3.46
     - 0
     - 0
     - 47.8
   * - ss
     - 31.43
     - 1.23
     - 1.22
     - 15.60
     - 15.60
     - 10.72
     - 10.19
     - -3.20
     - 0
     - 0
     - 43.9
   * - ff
     - 33.59
     - 0.44
     - 0.41
     - 19.54
     - 19.54
     - 11.72
     - 8.170
     - -3.77
     - 0
     - 0
     - 43.2
   * - ss_cold
     - 15.19
     - 1.46
     - 1.44
     - 24.18
     - 24.18
     - 24.58
     - 12.24
     - -2.85
     - 0
     - 0
     - 49.4
   * - ff_hot_1v62
     - 40.14
     - 0.70
     - 0.71
     - 13.23
     - 13.23
     - 6.414
     - 6.804
     - -0.00
     - 0
     - 0
     - 39.9
   * - ff_rc_high
     - 18.20
     - 0.44
     - 0.41
     - 26.90
     - 26.90
     - 20.38
     - 14.54
     - -3.72
     - 0
     - 0
     - 66.9
   * - ss_rc_low
     - 40.37
     - 1.23
     - 1.22
     - 11.96
     - 11.97
     - 6.484
     - 6.025
     - -3.55
     - 0
     - 0
     - 44.8

RST rose 0.41 to 1.44 ns after PWR_EN fell, together with ERASE, and neither RST nor READY glitched. As DIS emptied VDDA, the gate was dragged down to between -0.21 V (ff) and 0.08 V (ff_hot_1v62) in the 500 ns after the fall. The enable stayed low for 12.0 to 26.9 us, above the provisional 10 us in all seven cases.

.. list-table:: 70 ns pulse on PWR_EN during the first ramp
   :header-rows: 1

   * - Case
     - Pulse at (us)
     - VDDA at the fall (V)
     - Gate at the fall (V)
     - ERASE delay (ns)
     - Schmitt output high (ns)
     - Least gate (V)
     - Least VDDA (mV)
     - RST low (ns)
     - READY high (ns)
     - ngspice CPU (s)
   * - ss_cold
     - 10
     - 0.551
     - 0.908
     - 1.43
     - 0
     - 0.505
     - -0.13
     - 0
     - 0
     - 8.3
   * - ss_cold
     - 30
     - 1.572
     - 0.812
     - 1.44
     - 27.5
     - 0.188
     - 0.00
     - 0
     - 0
     - 25.6
   * - ff_rc_high
     - 10
     - 0.876
     - 1.434
     - 0.43
     - 0
     - 0.862
     - -0.08
     - 0
     - 0
     - 10.5
   * - ff_rc_high
     - 30
     - 1.980
     - 0.905
     - 0.43
     - 12.9
     - 0.396
     - -0.00
     - 0
     - 0
     - 18.9

The Schmitt output column is the time that ``released`` spent above VDD/2 in the 500 ns after the fall, which RST followed before it took the enable. At 30 us the gate fell from 0.81 to 0.19 V at ss_cold and from 0.91 to 0.40 V at ff_rc_high, and the Schmitt output rose for 27.5 and 12.9 ns while RST stayed high. At 10 us VDDA had risen only to 0.55 V (ss_cold) and 0.88 V (ff_rc_high), the gate stayed above the threshold of the Schmitt inverter and its output did not rise.

Cost
~~~~

One run of ``make check-ramp`` on 2 cores took 98 s wall, before RST took the enable, and the latest run took about the same. In the latest run the ramp runs took 10.9 to 28.7 CPU-s each and the pulse run 56.9 CPU-s, 177 CPU-s in all, while another job loaded two other cores. Each run ends at the release that it measures. The own-check line of the CI budget takes its wall time from CI.

Running it
----------

.. code-block:: shell

   kutsel block rampgate --tau 10u --cap 5p -o build/rampgate.spice
   make check-ramp
   signoff sim signoff/puf.toml ramp --corner tt,ss,ff

``make`` builds ``build/rampgate.spice`` with the first command, and ``make check-ramp`` builds the netlist and the extracted ``puf8x8`` first where they are missing. The command prints the size it chose, for example ``rampgate: C 5 pF (16 units of 12.35 um), R 2 Mohm (16 segments of 16.98 um)``. The output must be named ``rampgate.spice``, after the block.

The pictures of this guide and the device table are written by ``studies/rampgate_figures.py``, which runs the ramp bench once at tt in ``build/rampgate_figures/``. You can run it on cores of your choice, for example with ``taskset -c 4-7 .venv/bin/python studies/rampgate_figures.py``, and add ``--pulses`` for the pulse tables above.
