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

The latch is armed only after a delay of about 100 ns from the enable (61 ns at tt in the table below), set by a slow inverter with a 0.42/16 nfet and a 5 by 5 um MOS capacitor, so that the edge of the enable cannot set it. Without the delay, runs with ngspice's default trapezoidal step of up to 20 ns showed the latch jumping to set within a single step of 5 to 8 ns as the enable rose at the end of an off time. Hold and kick were then bypassed, and VDDA dipped to -0.18 V at ss and -0.29 V at ff with R and C high after a 70 ns pulse. A 1 ns step, reltol 1e-4 or gear integration kept the latch clear, and a run of the gate alone with a 1 ns step showed it setting only 0.6 us after the enable. With the delay, the latch stays clear at the default step in all cases of ``make check-ramp``.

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
     - 1.062
   * - kick stops
     - 1.294
   * - latch sets, hold and kick off
     - 1.678
   * - VDDA at 10 % of VDD
     - 2.219
   * - VDDA at 90 % of VDD
     - 14.505
   * - RST released (gate at 0.555 V)
     - 24.101

.. figure:: rampgate_tt.png

   VDDA, the gate and the logic at tt, from one run of ``benches/ramp.sp`` by ``studies/rampgate_figures.py`` with the resistor lengths scaled as ``make check-ramp`` scales them (R by 0.9951). The right-hand side shows the enable up to the latch. The dashed lines mark the latch and the release. VDDA steps by 0.102 V when the hold lets go.

Power-down
~~~~~~~~~~

When PWR_EN falls, the enable latch clears at once, without waiting for the detector. ERASE and RST rise 0.43 to 1.47 ns after PWR_EN falls in the pulse runs at every case (see Short pulses at each case), and READY falls with RST. UP pulls the gate to VDD, DIS empties VDDA and recharges the capacitor for the next power-up, and the detector latch clears. The timer starts at the same time. Its node ``t`` is held at VDD while the gate is enabled, and it now runs down through the timer resistor (32 ``res_xhigh_po_0p35`` segments of 16.98 um, 4.0 Mohm) into six 10 by 10 um nfet gate capacitors. A Schmitt inverter TS on ``t`` raises ``done`` when ``t`` falls through its lower threshold, and its feedback completes the edge however slowly ``t`` falls.

The enable can rise again only when PWR_EN is high, ``done`` is high and a high-threshold inverter sees the gate back near VDD. The timer's charger TCH and its discharge TDS follow the enable through a second Schmitt inverter TG of the same size as TS. Its output ``tcb`` falls only once the enable has passed TG's upper threshold (1.140 V, 0.63 VDD, at tt, where TS switches at 1.140 V rising and 0.553 V falling, as ``test_timer_thresholds_at_tt`` in ``tests/test_rampgate.py`` measures them), and then falls in full. A partly set enable therefore cannot feed ``t``. Once ``done`` has risen, the enable latch sets in full, ``tcb`` falls, TCH charges ``t`` back to VDD and ``done`` falls again, while the latch holds. The set of the enable is regenerative from ``done`` to the latch, and nothing on the way feeds back into ``t``.

A low pulse on PWR_EN therefore gives a full erase and a full ramp however short it is, once it has cleared the enable latch; the benches use 70 ns. ERASE stays high for the whole off time, so the periphery erases the array for at least the minimum off time, however short the pulse was. In the pulse runs at every corner and crossing, with the solver's step under 0.5 ns from the moment the timer ran out until the enable had set, the enable rose once and ERASE fell once after the pulse (see Short pulses at each case). Until the periphery exists, the benches hold the wordlines and bitlines at VSS.

The minimum off time is a provisional 10 us until the remanence bench sizes it from the shortest off time after which a written pattern no longer shows. The timer gave 12.8 to 30.6 us over the corners and crossings (see Short pulses at each case).

RST takes the enable as well as the Schmitt output to cover a fall of PWR_EN late in the ramp, before the release. DIS then empties VDDA to within 10 mV of ground in about 50 ns and drags the gate down through the capacitor, below the threshold of the Schmitt inverter, before UP can pull it back, and the Schmitt output rises for up to a few tens of ns. RST was first an inverter on the Schmitt output alone, and the first pulse runs at ss_cold and ff_rc_high (both at -40 C with R and C high, pulse at 30 us) showed RST falling for 23.4 ns and 13.6 ns, starting about 2 ns after ERASE had risen. With the NAND, RST stays high through the same pulse while the Schmitt output rises for 27.5 and 12.9 ns.

Power-on
~~~~~~~~

PWR_EN must be low while VDD rises. Otherwise the gate starts at ground, and RST can be released before VDDA has reached VDD, so the array is released unpowered. This sequence fails.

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
     - TGN1, TGN2, TGNF, TDS, TSN1, TSN2, TSNF
     - ``nfet_01v8``
     - 0.42/0.15
   * -
     - TGP1, TGP2, TGPF, TSP1, TSP2, TSPF
     - ``pfet_01v8``
     - 0.42/0.5
   * -
     - TCH
     - ``pfet_01v8``
     - 0.84/0.15
   * -
     - CT1, CT2, CT3, CT4, CT5, CT6
     - ``nfet_01v8``
     - 10/10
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

``benches/ramp_pulse.sp`` powers the gate up, lets it reach the ready state, pulls PWR_EN low for 70 ns at ``pulse_at`` and runs on to 10 us after the second release. The deck gives ``.param pulse_at=30u``, after the first release at tt and at ff, 1.98 V, 125 C, but inside the first ramp at ss_cold and ff_rc_high. VDDA is loaded by 0.54 pF, the charge that the extracted ``puf8x8`` draws over a 1 us ramp to 1.8 V at tt, less its leakage, because the pulse run at tt takes about four times as much CPU with the extracted array (see Load of the pulse bench). The deck runs twice in one ngspice run:

* The first run, at the default step of up to 20 ns, finds the moment that the enable rises again after the pulse.
* The second run starts again from rest, with breakpoints 0.8 ns apart from 0.3 us before that moment for 1.8 us. They hold the solver's step under 0.5 ns from the moment the timer runs out until the enable has set, where a coarse step can push a stalled set through numerically. The deck measures the largest step from ``done`` rising through VDD/10 to the enable rising through VDD/2, and counts the edges of the enable, ERASE and RST through VDD/2 after the pulse.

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
   * - ff_hot_highv (pulse only)
     - ff
     - 1.98
     - 125
     - low
     - 0.795
   * - ff_hot_highv_rc_high (pulse study only)
     - ff
     - 1.98
     - 125
     - high
     - 0.765

The rows marked check are from ``make check-ramp``, which ran ``python checks/ramp.py --netlist build/rampgate.spice --array build/extracted/puf8x8.spice --jobs 2`` on 2 cores while other jobs ran on four other cores. The rows marked signoff are from ``signoff sim signoff/puf.toml ramp --corner tt,ss,ff -j 3``, on the kit's model without the coefficient. Both ran on the circuit of this guide. signoff's plain decks print no ngspice CPU time, so the CPU column comes from the check's runs alone.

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
     - 9.597
     - -3.95
     - 0.1020
     - 1.219
     - 1.316
     - 12.46
   * - tt
     - signoff
     - 12.34
     - 9.642
     - -3.95
     - 0.1029
     - 1.152
     - 1.316
     -
   * - ss
     - check
     - 10.72
     - 10.19
     - -4.07
     - 0.0343
     - 1.688
     - 1.314
     - 8.12
   * - ss
     - signoff
     - 13.82
     - 13.52
     - -3.98
     - 0.0418
     - 1.905
     - 1.334
     -
   * - ff
     - check
     - 11.72
     - 8.168
     - -3.80
     - 0.1577
     - 0.568
     - 1.399
     - 12.71
   * - ff
     - signoff
     - 10.14
     - 6.995
     - -3.84
     - 0.1308
     - 0.536
     - 1.391
     -
   * - ss_cold
     - check
     - 24.59
     - 12.25
     - -4.07
     - 0.0760
     - 1.895
     - 0.885
     - 16.02
   * - ff_hot_1v62
     - check
     - 6.414
     - 6.807
     - -1.91
     - 0.0785
     - 0.645
     - 1.474
     - 7.98
   * - ff_rc_high
     - check
     - 20.38
     - 14.54
     - -3.74
     - 0.1974
     - 0.933
     - 1.417
     - 17.49
   * - ss_rc_low
     - check
     - 6.484
     - 6.017
     - -4.19
     - 0.0233
     - 1.159
     - 1.293
     - 8.48

All cases meet their limits. The ramp spans 6.41 to 24.6 us, VDDA never falls below -4.2 mV (ss_rc_low), and the greatest release step is 0.197 V (ff_rc_high). The check and signoff differ only through the coefficient, which matters most at ss and ff. At ss, 125 C, the check's R is 0.765 times signoff's, and the ramp is 10.72 us against 13.82 us.

The pulse cases of ``make check-ramp`` met their limits in the same run. pulse_tt (R scaled by 0.9951) measured ERASE 0.75 ns after PWR_EN fell and ERASE high and the enable low for 20.89 us. The second ramp took 12.28 us with the release 9.577 us after 90 %, VDDA stayed at or above -7.97 mV, and the run took 23.03 CPU-s. pulse_ff_hot_highv (R scaled by 0.795) measured ERASE 0.56 ns after the fall and the enable low for 15.36 us, a second ramp of 5.987 us and the release 7.858 us after 90 %, with VDDA at or above -0.58 mV, in 19.33 CPU-s. In both the enable rose once, ERASE fell once and RST rose and fell once after the pulse, and the largest step from the timer running out to the enable was 0.41 ns in both.

At tt the check compares the ramp with 0.8 VDD C / I_R, where I_R is the resistor current at the gate plateau, and with C and R summed from the devices of the netlist. The ramp of 12.285 us stands against 10.891 us from C = 5.000 pF, R = 1.9906 Mohm and a plateau of 1.316 V, a ratio of 1.128.

Temperature coefficient of the resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit gives the body of ``res_xhigh_po`` a tc1 of -1.47e-3 - 5e-7 rs per K, where rs is the sheet parameter of the resistor corner (2000 ohm nominal, 2300 high, 1700 low), with tc2 = 2.7e-6 and tnom = 25 C. At nominal, tc1 is therefore -2.47e-3. ``checks/ramp.py`` reads both expressions from the kit's model files and evaluates tc1 at each case's resistor corner, which scales R by 0.765 at ss (125 C, high), 0.795 at 125 C with R low, 0.9951 at tt, 1.162 at ff (-40 C, low) and 1.182 at -40 C with R high. The plan first took tc1 as -1.47e-3 alone, which scales R by only 0.880 at 125 C and 1.107 at -40 C.

Short pulses at each case
~~~~~~~~~~~~~~~~~~~~~~~~~

CI runs the 70 ns pulse at tt and at ff, 1.98 V, 125 C. ``python studies/rampgate_figures.py --pulses`` runs the pulse deck outside CI at each corner and crossing and at ff, 1.98 V, 125 C with R and C low and high, with the resistor scaled as the check scales it. It makes these runs from a copy of the deck.

* From the ready state, the line ``.param pulse_at=30u`` is replaced by 55 us in every case, because the first release comes after 30 us at ss_cold (39.75 us) and ff_rc_high (37.00 us). The deck's own control section runs both its runs, with the fine steps, on to 10 us after the second release.
* From the ready state at ff, 1.98 V, 125 C with R and C high (R scaled by 0.765), a crossing of the passives against the transistors.
* Once more from the ready state at ff, 1.98 V, 125 C with R and C low, with PWR_EN driven through two ``sky130_fd_sc_hd__inv_2`` and RST, READY and ERASE each loaded by two ``sky130_fd_sc_hd__inv_1``.
* During the first ramp, at ss_cold and ff_rc_high, the pulse comes at 10 us and at the deck's own 30 us, and the control section is replaced by a plain ``tran 2n`` to 3 us after the pulse, without stops. It measures the ERASE delay and the least gate voltage and VDDA after the fall.

Each run is also judged on RST and READY in the 500 ns after PWR_EN falls. The RST glitch is the time that RST spends below VDD/2 after it has first been above VDD/2 in that window, and the READY glitch is the time that READY spends above VDD/2 after it has first been below. Both must be 0. A run from the ready state must also meet the pulse limits of ``make check-ramp``, and a run during the ramp its limits of ERASE delay and least VDDA. The command exits with status 1 if any run fails.

The tables below are from one run of ``taskset -c 4-7 .venv/bin/python studies/rampgate_figures.py --pulses --jobs 4``, in which all 14 runs passed. Four runs went side by side, so the CPU of each run varies with the load. The RST delay runs from PWR_EN falling to RST rising through VDD/2. The largest step is the solver's, from ``done`` rising through VDD/10 to the enable rising through VDD/2.

.. list-table:: 70 ns pulse on PWR_EN at 55 us, from the ready state
   :header-rows: 1

   * - Case
     - ERASE delay (ns)
     - RST delay (ns)
     - ERASE high (us)
     - Enable low (us)
     - Enable rises
     - ERASE falls
     - Largest step (ns)
     - Second ramp (us)
     - Release after (us)
     - Least VDDA (mV)
     - RST glitch (ns)
     - READY glitch (ns)
     - ngspice CPU (s)
   * - tt
     - 0.75
     - 0.76
     - 20.89
     - 20.89
     - 1
     - 1
     - 0.398
     - 12.28
     - 9.597
     - -7.73
     - 0
     - 0
     - 31.5
   * - ss
     - 1.24
     - 1.27
     - 16.65
     - 16.65
     - 1
     - 1
     - 0.425
     - 10.69
     - 10.2
     - -7.16
     - 0
     - 0
     - 30.9
   * - ff
     - 0.44
     - 0.44
     - 22.21
     - 22.21
     - 1
     - 1
     - 0.410
     - 11.68
     - 8.166
     - -4.22
     - 0
     - 0
     - 32.5
   * - ss_cold
     - 1.47
     - 1.47
     - 29.05
     - 29.05
     - 1
     - 1
     - 0.425
     - 24.58
     - 12.25
     - -5.31
     - 0
     - 0
     - 33.8
   * - ff_hot_1v62
     - 0.71
     - 0.73
     - 14.44
     - 14.45
     - 1
     - 1
     - 0.404
     - 6.141
     - 6.955
     - -1.26
     - 0
     - 0
     - 28.3
   * - ff_rc_high
     - 0.44
     - 0.44
     - 30.55
     - 30.55
     - 1
     - 1
     - 0.410
     - 20.36
     - 14.55
     - -3.82
     - 0
     - 0
     - 36.7
   * - ss_rc_low
     - 1.24
     - 1.27
     - 12.79
     - 12.79
     - 1
     - 1
     - 0.425
     - 6.466
     - 6.026
     - -7.92
     - 0
     - 0
     - 27.1
   * - ff_hot_highv
     - 0.56
     - 0.60
     - 15.36
     - 15.36
     - 1
     - 1
     - 0.409
     - 5.987
     - 7.877
     - -0.76
     - 0
     - 0
     - 29.8
   * - ff_hot_highv_rc_high
     - 0.56
     - 0.60
     - 20.55
     - 20.55
     - 1
     - 1
     - 0.416
     - 9.918
     - 14.06
     - -0.23
     - 0
     - 0
     - 28.8
   * - ff_hot_highv, driven
     - 0.58
     - 0.63
     - 15.35
     - 15.35
     - 1
     - 1
     - 0.410
     - 5.987
     - 7.872
     - -1.22
     - 0
     - 0
     - 29.7

The first release came 15.25 to 40.37 us before the pulse. RST rose 0.44 to 1.47 ns after PWR_EN fell, together with ERASE, and neither RST nor READY glitched. As DIS emptied VDDA, the gate was dragged down to between -0.22 V (ff) and 0.23 V (ff_hot_highv_rc_high) in the 500 ns after the fall. The enable stayed low for 12.8 to 30.6 us, above the provisional 10 us in all ten runs. In every run the enable rose once and ERASE fell once after the pulse, RST rose once and fell once, and the timer ran out (``done`` through VDD/10) 1.8 to 52 ns before the enable rose through VDD/2, with the solver's step at most 0.43 ns in between.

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
     - 0.553
     - 0.906
     - 1.46
     - 0
     - 0.521
     - -0.033
     - 0
     - 0
     - 2.10
   * - ss_cold
     - 30
     - 1.574
     - 0.810
     - 1.45
     - 21.5
     - 0.181
     - -0.643
     - 0
     - 0
     - 4.07
   * - ff_rc_high
     - 10
     - 0.864
     - 1.440
     - 0.43
     - 0
     - 0.880
     - -0.057
     - 0
     - 0
     - 2.30
   * - ff_rc_high
     - 30
     - 1.980
     - 0.916
     - 0.43
     - 10
     - 0.397
     - -0.386
     - 0
     - 0
     - 3.50

The Schmitt output column is the time that ``released`` spent above VDD/2 in the 500 ns after the fall, which RST followed before it took the enable. At 30 us the gate fell from 0.81 to 0.18 V at ss_cold and from 0.92 to 0.40 V at ff_rc_high, and the Schmitt output rose for 21.5 and 10.0 ns while RST stayed high. At 10 us VDDA had risen only to 0.55 V (ss_cold) and 0.86 V (ff_rc_high), the gate stayed above the threshold of the Schmitt inverter and its output did not rise.

Device mismatch after a pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python studies/rampgate_figures.py --mismatch 10`` runs the pulse deck, with its own pulse at 30 us and its fine steps, with the kit's device mismatch under seeds 1 to 10 at ff, 1.98 V, 125 C with R and C low (R scaled by 0.795) and at tt, 1.8 V, 125 C (R scaled by 0.780). Each run must meet the pulse limits of ``make check-ramp``. In one run of ``taskset -c 4-7 .venv/bin/python studies/rampgate_figures.py --mismatch 10 --jobs 4`` all 20 runs passed. In every run the enable rose once and ERASE fell once after the pulse, RST rose and fell once, and the largest step from the timer running out to the enable was 0.35 to 0.41 ns. The enable stayed low for 14.46 to 16.41 us at ff and 15.08 to 16.73 us at tt, and the second ramp took 5.95 to 6.04 us and 7.99 to 8.11 us. Each run took 21.9 to 34.2 CPU-s with four side by side.

Load of the pulse bench
~~~~~~~~~~~~~~~~~~~~~~~

The pulse deck loads VDDA with 0.54 pF in place of the extracted ``puf8x8``. ``python studies/rampgate_figures.py --load-check`` measures the charge that the extracted array, with its wordlines and bitlines at VSS, draws over a 1 us ramp of VDDA to 1.8 V at tt, less its leakage over the ramp, and runs the pulse deck at tt with the capacitor and with the extracted array in its place. In one run of ``taskset -c 2,3 .venv/bin/python studies/rampgate_figures.py --load-check --jobs 2`` the charge gave 0.5362 pF, with 3.3 nA of leakage at VDD.

.. list-table:: 70 ns pulse at 30 us at tt, by the load on VDDA
   :header-rows: 1

   * - Load
     - ERASE delay (ns)
     - Enable low (us)
     - Largest step (ns)
     - Second ramp (us)
     - Release after (us)
     - Least VDDA (mV)
     - ngspice CPU (s)
   * - 0.54 pF
     - 0.75
     - 20.89
     - 0.406
     - 12.28
     - 9.577
     - -7.97
     - 31.6
   * - extracted ``puf8x8``
     - 0.75
     - 20.89
     - 0.410
     - 12.27
     - 9.583
     - -8.62
     - 132

The two loads agree within 0.1 % on every time. The capacitor leaves out the array's leakage, which is larger when hot, and the ramp bench, which carries the rows ``ramp`` and ``release``, keeps the extracted array.

Cost
~~~~

One run of ``taskset -c 2,3 make check-ramp`` took 74 s wall, while other jobs ran on four other cores. Its ramp runs took 7.98 to 17.49 CPU-s each and its two pulse runs 23.03 and 19.33 CPU-s, 126 CPU-s in all. Each ramp run ends at the release that it measures, and each pulse run 10 us after its second release. The pulse deck's two runs and its fine steps cost little because VDDA is loaded by a capacitor (see Load of the pulse bench). The own-check line of the CI budget takes its wall time from CI.

Running it
----------

.. code-block:: shell

   kutsel block rampgate --tau 10u --cap 5p -o build/rampgate.spice
   make check-ramp
   signoff sim signoff/puf.toml ramp --corner tt,ss,ff

``make`` builds ``build/rampgate.spice`` with the first command, and ``make check-ramp`` builds the netlist and the extracted ``puf8x8`` first where they are missing. The command prints the size it chose, for example ``rampgate: C 5 pF (16 units of 12.35 um), R 2 Mohm (16 segments of 16.98 um)``. The output must be named ``rampgate.spice``, after the block.

The pictures of this guide and the device table are written by ``studies/rampgate_figures.py``, which runs the ramp bench once at tt in ``build/rampgate_figures/``. You can run it on cores of your choice, for example with ``taskset -c 4-7 .venv/bin/python studies/rampgate_figures.py``, and add ``--pulses``, ``--mismatch 10`` and ``--load-check`` for the tables above.
