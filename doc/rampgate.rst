Ramp gate
=========

The ramp gate ``rampgate`` switches the array supply VDDA of ``puf`` on from the always-on VDD with a slow ramp, holds the array in reset until the ramp is over, and keeps the array erased while it is off. A ``pfet_01v8`` switch connects VDD to VDDA. A 5 pF MiM capacitor from the switch gate to VDDA and a 2 Mohm ``res_xhigh_po_0p35`` resistor from the gate to VSS set the slope, so VDDA rises at about I_R / C, where I_R is the resistor current at the gate plateau. A replica of the switch detects the moment the switch starts to conduct. Until then a hold device keeps VDDA at ground and a kick device pulls the gate quickly down to its plateau. A Schmitt inverter on the gate releases RST after VDDA has reached VDD. Each power-up is started by an internal enable rather than by PWR_EN itself, and a timer keeps that enable low for a minimum off time after PWR_EN falls.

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
     - high while the array is held in reset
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

The replica has the switch's gate and source and four times its width, and it drives ``det`` up against the long sink device SINK. The detector latch then sets, which turns off HOLD, KICK and SINK for the rest of the ramp. None of them loads the ramp, and the detector draws no static current. From there the resistor alone discharges the gate, and VDDA rises at the rate that R and C set. When the gate falls to the threshold of the Schmitt inverter, RST falls and READY rises.

The latch is armed only after a delay of about 100 ns from the enable (60 ns at tt in the table below), set by a slow inverter with a 0.42/16 nfet and a 5 by 5 um MOS capacitor, so that the edge of the enable cannot set it. Without the delay, runs with ngspice's default trapezoidal step of up to 20 ns showed the latch jumping to set within a single step of 5 to 8 ns as the enable rose at the end of an off time. Hold and kick were then bypassed, and VDDA dipped to -0.18 V at ss and -0.29 V at ff with R and C high after a 70 ns pulse. A 1 ns step, reltol 1e-4 or gear integration kept the latch clear, and a run of the gate alone with a 1 ns step showed it setting only 0.6 us after the enable. With the delay, the latch stays clear at the default step in all cases of ``make check-ramp``.

The table gives the events of one power-up at tt, from the waveform run of the figure below.

.. list-table::
   :header-rows: 1

   * - Event
     - Time (us)
   * - PWR_EN rises
     - 1.000
   * - internal enable rises
     - 1.001
   * - latch armed
     - 1.061
   * - kick stops
     - 1.307
   * - latch sets, hold and kick off
     - 1.652
   * - VDDA at 10 % of VDD
     - 2.188
   * - VDDA at 90 % of VDD
     - 14.473
   * - RST released (gate at 0.555 V)
     - 24.066

.. figure:: rampgate_tt.png

   VDDA, the gate and the logic at tt, from one run of ``benches/ramp.sp`` by ``studies/rampgate_figures.py`` with the resistor lengths scaled as ``make check-ramp`` scales them (R by 0.9951). The right-hand side shows the enable up to the latch. The dashed lines mark the latch and the release. VDDA steps by 0.103 V when the hold lets go.

Power-down
~~~~~~~~~~

When PWR_EN falls, the enable latch clears at once, without waiting for the detector. ERASE rises within 0.4 to 1.4 ns, UP pulls the gate to VDD, DIS empties VDDA and recharges the capacitor for the next power-up, and the detector latch clears. The timer starts at the same time. Its node ``t`` is held at VDD while the gate is enabled, and it now runs down through the timer resistor (32 ``res_xhigh_po_0p35`` segments of 16.98 um, 4.0 Mohm) into six 10 by 10 um nfet gate capacitors. Its detector inverter raises ``done`` when ``t`` has fallen far enough.

The enable can rise again only when PWR_EN is high, ``done`` is high and a high-threshold inverter sees the gate back near VDD. A low pulse on PWR_EN of any length therefore gives a full erase and a full ramp. ERASE stays high for the whole off time, so the periphery erases the array for at least the minimum off time, however short the pulse was. Until the periphery exists, the benches hold the wordlines and bitlines at VSS.

The minimum off time is a provisional 10 us until the remanence bench sizes it from the shortest off time after which a written pattern no longer shows. The timer gave 12.0 to 26.9 us over the corners and crossings (see Short pulses at each case).

Note that a fall of PWR_EN after VDDA has risen but before RST is released lets RST fall for a short time. DIS then empties VDDA to within 10 mV of ground in about 50 ns and drags the gate down through the capacitor, below the threshold of the Schmitt inverter, before UP can pull it back. In the pulse runs at ss_cold and ff_rc_high (both at -40 C with R and C high) RST fell for 23.4 ns and 13.6 ns, starting about 2 ns after ERASE had risen. The periphery must therefore hold its off state on ERASE, whatever READY says.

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

``studies/rampgate_figures.py`` writes this table from the circuit of ``rampgate.build()`` into ``build/rampgate_figures/devices.rst``, with equal devices of a function in one row.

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
     - RSN, RDN
     - ``nfet_01v8``
     - 1/0.15
   * -
     - RSP, RDP
     - ``pfet_01v8``
     - 2/0.15

Verification
------------

Benches
~~~~~~~

``benches/ramp.sp`` powers the gate up from rest with the extracted ``puf8x8`` on VDDA and the wordlines and bitlines at VSS. PWR_EN rises at 1 us, and the run stops when RST falls. ``benches/ramp_pulse.sp`` powers the gate up, lets it reach the ready state, pulls PWR_EN low for 70 ns at 30 us and runs on to the second release.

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

``signoff run signoff/puf.toml`` holds the rows ``ramp`` and ``release`` with ``benches/ramp.sp`` at tt, ss and ff, on the schematic of ``rampgate`` beside the extracted ``puf8x8``. Both rows stay open in ``signoff/pending`` until the layout lands and the rows are held after extraction.

``make check-ramp`` runs ``checks/ramp.py``. It runs the ramp bench at the three corners and the four crossings and the pulse bench at tt, two at a time, and fails any figure outside the limits below. ngspice does not apply the temperature coefficient of the kit's ``res_xhigh_po`` body, which is a behavioural resistor, so the check scales the length of each ``res_xhigh_po`` segment of the netlist, the timer's included, by 1 + tc1 dT + tc2 dT^2 (see Temperature coefficient of the resistor). signoff simulates the model as the kit gives it, without the coefficient.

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
   * - ramp at tt against 0.8 VDD C / I_R
     - within 25 %
     - ``make check-ramp``

The pulse case holds its second ramp to the same limits of ``ramp_us``, ``release_after_us`` and ``vdda_min_v`` as the ramp cases.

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

The rows marked check are from ``make check-ramp``, which ran ``python checks/ramp.py --netlist build/rampgate.spice --array build/extracted/puf8x8.spice --jobs 2``. The rows marked signoff are from ``signoff sim signoff/puf.toml ramp --corner tt,ss,ff``, on the kit's model without the coefficient. signoff's plain decks print no ngspice CPU time, so the CPU column comes from the check's runs alone.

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
     - 9.592
     - -4.43
     - 0.1028
     - 1.188
     - 1.316
     - 18.63
   * - tt
     - signoff
     - 12.34
     - 9.633
     - -4.42
     - 0.1066
     - 1.173
     - 1.316
     -
   * - ss
     - check
     - 10.72
     - 10.18
     - -4.00
     - 0.0293
     - 1.646
     - 1.314
     - 14.56
   * - ss
     - signoff
     - 13.82
     - 13.50
     - -3.90
     - 0.0450
     - 1.925
     - 1.334
     -
   * - ff
     - check
     - 11.73
     - 8.158
     - -3.79
     - 0.1527
     - 0.607
     - 1.399
     - 16.03
   * - ff
     - signoff
     - 10.18
     - 6.984
     - -3.83
     - 0.1535
     - 0.527
     - 1.391
     -
   * - ss_cold
     - check
     - 24.60
     - 12.13
     - -4.91
     - 0.0846
     - 1.808
     - 0.885
     - 26.63
   * - ff_hot_1v62
     - check
     - 6.414
     - 6.781
     - -2.89
     - 0.0792
     - 0.644
     - 1.474
     - 9.20
   * - ff_rc_high
     - check
     - 20.40
     - 14.55
     - -3.73
     - 0.1689
     - 0.954
     - 1.417
     - 20.92
   * - ss_rc_low
     - check
     - 6.484
     - 5.996
     - -4.14
     - 0.0191
     - 1.109
     - 1.293
     - 13.27

All cases meet their limits. The ramp spans 6.41 to 24.6 us, VDDA never falls below -4.9 mV (ss_cold), and the greatest release step is 0.169 V (ff_rc_high). The check and signoff differ only through the coefficient, which matters most at ss and ff. At ss, 125 C, the check's R is 0.765 times signoff's, and the ramp is 10.72 us against 13.82 us.

The pulse case of ``make check-ramp`` (pulse_tt, R scaled by 0.9951) measured ERASE 0.7 ns after PWR_EN fell, ERASE high for 18.56 us and the enable low for 18.55 us. The second ramp took 12.27 us with the release 9.581 us after 90 %, VDDA stayed at or above -3.47 mV, and the run took 39.88 CPU-s.

At tt the check compares the ramp with 0.8 VDD C / I_R, where I_R is the resistor current at the gate plateau, and with C and R summed from the devices of the netlist. The ramp of 12.285 us stands against 10.891 us from C = 5.000 pF, R = 1.9906 Mohm and a plateau of 1.316 V, a ratio of 1.128.

Temperature coefficient of the resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit gives the body of ``res_xhigh_po`` a tc1 of -1.47e-3 - 5e-7 rs per K, where rs is the sheet parameter of the resistor corner (2000 ohm nominal, 2300 high, 1700 low), with tc2 = 2.7e-6 and tnom = 25 C. At nominal, tc1 is therefore -2.47e-3. ``checks/ramp.py`` reads both expressions from the kit's model files and evaluates tc1 at each case's resistor corner, which scales R by 0.765 at ss (125 C, high), 0.795 at 125 C with R low, 0.9951 at tt, 1.162 at ff (-40 C, low) and 1.182 at -40 C with R high. The plan first took tc1 as -1.47e-3 alone, which scales R by only 0.880 at 125 C and 1.107 at -40 C.

Short pulses at each case
~~~~~~~~~~~~~~~~~~~~~~~~~

CI runs the 70 ns pulse at tt alone. ``python studies/rampgate_figures.py --pulses`` runs the same pulse deck at each corner and crossing, with the resistor scaled as the check scales it, outside CI. The rows below are from that command on 4 cores. The CPU of each run was taken while four ran side by side, so it varies with the load. The RST glitch is the time that RST spends below VDD/2 in the 200 ns after PWR_EN falls, counted only where RST was high before the fall.

.. list-table:: 70 ns pulse on PWR_EN at 30 us
   :header-rows: 1

   * - Case
     - Ready before pulse (us)
     - ERASE delay (ns)
     - ERASE high (us)
     - Enable low (us)
     - Second ramp (us)
     - Release after (us)
     - Least VDDA (mV)
     - RST glitch (ns)
     - ngspice CPU (s)
   * - tt
     - 5.935
     - 0.70
     - 18.56
     - 18.55
     - 12.27
     - 9.581
     - -3.47
     - 0
     - 53.8
   * - ss
     - 6.455
     - 1.13
     - 15.60
     - 15.60
     - 10.72
     - 10.18
     - -3.57
     - 0
     - 38.8
   * - ff
     - 8.504
     - 0.40
     - 19.54
     - 19.54
     - 11.72
     - 8.159
     - -3.77
     - 0
     - 55.5
   * - ss_cold
     - -0.003
     - 1.37
     - 24.18
     - 24.22
     - 24.58
     - 12.12
     - -2.79
     - 23.4
     - 50.7
   * - ff_hot_1v62
     - 15.16
     - 0.64
     - 13.23
     - 13.23
     - 6.414
     - 6.805
     - -0.46
     - 0
     - 29.9
   * - ff_rc_high
     - -0.002
     - 0.40
     - 26.90
     - 26.90
     - 20.38
     - 14.54
     - -3.72
     - 13.6
     - 49.8
   * - ss_rc_low
     - 15.41
     - 1.13
     - 11.96
     - 11.96
     - 6.484
     - 6.004
     - -8.81
     - 0
     - 26.7

The enable stayed low for 12.0 to 26.9 us, above the provisional 10 us in all seven cases. At ss_cold and ff_rc_high the first release would come after 30 us, so the pulse falls during the ramp. The deck then reads the glitch on RST as the first release, ``ready_before_pulse_us`` is slightly negative, and the command reports those two cases as failed and exits with status 1. In those two runs the gate fell from 0.81 to 0.19 V (ss_cold) and from 0.91 to 0.40 V (ff_rc_high) as DIS emptied VDDA, which is the glitch described under Power-down.

Cost
~~~~

``make check-ramp`` took 98 s wall on 2 cores. Its ramp runs took 9 to 27 CPU-s each and the pulse run 40 CPU-s, 159 CPU-s in all. Each run ends at the release that it measures.

Running it
----------

.. code-block:: shell

   kutsel block rampgate --tau 10u --cap 5p -o build/rampgate.spice
   make check-ramp
   signoff sim signoff/puf.toml ramp --corner tt,ss,ff

``make`` builds ``build/rampgate.spice`` with the first command, and ``make check-ramp`` builds the netlist and the extracted ``puf8x8`` first where they are missing. The command prints the size it chose, for example ``rampgate: C 5 pF (16 units of 12.35 um), R 2 Mohm (16 segments of 16.98 um)``. The output must be named ``rampgate.spice``, after the block.

The pictures of this guide and the device table are written by ``studies/rampgate_figures.py``, which runs the ramp bench once at tt in ``build/rampgate_figures/``. You can run it on cores of your choice, for example with ``taskset -c 4-7 .venv/bin/python studies/rampgate_figures.py``, and add ``--pulses`` for the pulse table above.
