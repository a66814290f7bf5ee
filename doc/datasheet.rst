KULM-CLOCK datasheet
====================

KULM-CLOCK is a charge-pump PLL hard macro on SKY130 that multiplies a 20 MHz reference by N to the processor's core clock, 480 MHz at N = 24. It runs from 1.62 to 1.98 V and -40 to 125 C with no trim. A NAND phase-frequency detector drives a charge pump of four cascoded current-steering slices, whose dummy branch is held at the control voltage by a complementary-input folded-cascode buffer. The loop filter is C1 (60 pF) in series with Rp from vc to ground, and C2 (2 pF) from vc to ground. A current-starved five-stage ring runs from a V-to-I converter, and a synthesised divider closes the loop.

The ``hard`` pin selects the strike-hardened loop. Four pump slices then run in place of one and a transmission gate shorts Rseg2, so Rp halves and Ip quadruples. The damping is kept, the natural frequency doubles, and a single-event charge on vc is removed in about half the time.

Every figure below names the run that made it and what was simulated. Unless a table says otherwise, the figures come from one ``.ci/run`` on a clean clone of commit f7a1619 (the CI run). The README's results table is from the later CI run of 0b57203, whose lock times and strike figures match these; it names the figures that moved (those over the last ten cycles of the lock runs, which now end 0.8 us after lock, and f_top). In that run the charge pump, its buffer, Rp and the mode switch are extracted layouts (capacitance only), the divider is synthesised in the lock, strike and model benches and routed, with each net's extracted capacitance, in the vco bench, and the detector, the capacitors, the V-to-I and the VCO are schematics with estimated wire loads. Figures marked "model" come from the real-number loop model with parameters from block simulations at the same corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - ref
     - in
     - reference clock, 20 MHz, full swing
   * - n4 to n0
     - in
     - divide ratio N, 16 to 31, held while the loop runs
   * - hard
     - in
     - 1 selects the hardened loop
   * - rst_n
     - in
     - divider reset, asserted low, released asynchronously and synchronised inside
   * - ibias
     - in
     - 10 uA bias current into the macro
   * - clk_out
     - out
     - VCO clock, to drive a clock-tree root (a clkbuf_16 in every bench)
   * - div_out
     - out
     - feedback clock, for test

Operation
---------

In lock the detector compares the rising edges of ``ref`` and ``div_out`` and gives an up and a down pulse of 0.27 to 0.49 ns every reference cycle (the reset pulse over the corners), so the pump has no dead zone. The divider divides by N = 2P + S, with P = n[4:1] from 8 to 15 and S = n[0]: a 2/3 prescaler runs at the VCO rate and a loadable 4-bit counter at half rate sets its modulus once an output cycle.

While ``rst_n`` is low, ``div_out`` is still and the detector pumps vc up to the V-to-I's clamp, so every start from reset begins at the VCO's top frequency f_top, which is held within 530 to 660 MHz, under the divider's limit. After the release the loop pulls the VCO down to N times the reference. A strike on an NMOS drain at vc pulls vc down, away from the clamp.

Loop parameters
---------------

Ip is the mean of the up and down currents at V480, Kvco the slope between V480 - 30 mV and V480 + 30 mV, fn = sqrt(Ip Kvco / (N C1)) / 2 pi, zeta = Rp C1 wn / 2, f3 = 1 / (2 pi Rp C2), and the phase margin is that of the continuous third-order loop. The Gardner ratio is fn over Gardner's stability limit of the sampled loop at the corner's own Rp and C1, wn^2 < wi^2 / (pi (wi Rp C1 + pi)), with wi = 2 pi x 20 MHz. The rows hold the hardened fn under 2 MHz and its Gardner ratio under 0.8 at every corner. All figures are from the model bench in the CI run (block simulations at the corner).

.. table loop_parameters, filled by tools/datasheet.py
.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
   * - Ip up / down, normal (uA)
     - 40.48 / 40.52
     - 40.38 / 40.39
     - 40.31 / 40.45
     - 40.59 / 40.63
     - 40.61 / 40.65
   * - Ip up / down, hardened (uA)
     - 161.9 / 162.1
     - 161.5 / 161.5
     - 161.3 / 161.8
     - 162.4 / 162.5
     - 162.4 / 162.6
   * - Rp, normal / hardened (kOhm)
     - 5.599 / 2.823
     - 6.595 / 3.334
     - 6.149 / 3.098
     - 6.149 / 3.094
     - 4.743 / 2.384
   * - C1 / C2 (pF)
     - 60.00 / 2.00
     - 67.15 / 2.24
     - 67.15 / 2.24
     - 67.15 / 2.24
     - 53.20 / 1.77
   * - V480 (V)
     - 0.797
     - 0.831
     - 0.865
     - 0.861
     - 0.819
   * - Kvco at V480 (MHz/V)
     - 813
     - 522
     - 672
     - 818
     - 1013
   * - f_top (MHz)
     - 594.8
     - 552.9
     - 573.2
     - 607.1
     - 564.5
   * - Reset pulse (ps)
     - 337
     - 470
     - 482
     - 327
     - 270
   * - fn, normal / hardened (MHz)
     - 0.761 / 1.523
     - 0.576 / 1.151
     - 0.653 / 1.306
     - 0.723 / 1.446
     - 0.904 / 1.808
   * - zeta, normal / hardened
     - 0.80 / 0.81
     - 0.80 / 0.81
     - 0.85 / 0.85
     - 0.94 / 0.94
     - 0.72 / 0.72
   * - f3, normal / hardened (MHz)
     - 14.2 / 28.2
     - 10.8 / 21.3
     - 11.5 / 22.9
     - 11.5 / 22.9
     - 19.0 / 37.7
   * - Kp, normal / hardened
     - 0.384 / 0.775
     - 0.290 / 0.586
     - 0.348 / 0.701
     - 0.426 / 0.857
     - 0.407 / 0.818
   * - Phase margin, normal / hardened (deg)
     - 64.5 / 64.7
     - 64.4 / 64.7
     - 65.7 / 65.9
     - 67.6 / 67.7
     - 61.3 / 61.5
   * - Gardner ratio, normal / hardened (hardened at most 0.8)
     - 0.454 / 0.667
     - 0.391 / 0.571
     - 0.429 / 0.626
     - 0.475 / 0.693
     - 0.473 / 0.700
   * - Gardner ratio at N = 16, hardened
     - 0.817
     - 0.699
     - 0.767
     - 0.849
     - 0.857

Lock
----

Each lock run starts from vc = 0.8 V and runs 2.5 us in normal mode and 1.8 us hardened. Lock time is the first reference edge of a ten-cycle window in which every phase error is under 100 ps and every cycle-averaged vc is within 3 mV of the lock value, and after which every cycle stays so.

.. table lock, filled by tools/datasheet.py
.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
   * - Lock time, normal / hardened (us), at most 3
     - 1.705 / 0.555
     - 1.555 / 0.805
     - 1.305 / 0.705
     - 1.155 / 0.555
     - 1.555 / 0.655
   * - Output frequency, normal / hardened (MHz), 479.52 to 480.48
     - 480.01 / 480.00
     - 480.02 / 480.00
     - 479.99 / 480.00
     - 480.00 / 480.00
     - 480.00 / 480.00
   * - Phase error, last ten cycles, normal / hardened (ps), at most 100
     - 58.8 / 8.1
     - 37.1 / 15.6
     - 7.2 / 23.9
     - 58.9 / 3.7
     - 73.1 / 25.2
   * - Static phase offset, normal / hardened (ps), stretch at most 50
     - 52.7 / 5.2
     - 29.4 / 14.8
     - 5.7 / 23.4
     - 57.7 / 0.4
     - 70.2 / 16.7

.. image:: img/lock.png

Strike response
---------------

The strike is 0.2 pC in a double exponential (50 ps and 200 ps) into vc at 0.2 us, 5 ns before a reference edge, with the polarity of a hit on an NMOS drain. Recovery is the time from the strike until the cycle-averaged vc last leaves a 3 mV band around the lock value. The transistor runs start from a snapshot of the locked macro; the model runs take their block parameters from the same bench's block simulations.

.. table strike_response, filled by tools/datasheet.py
.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
   * - Recovery, hardened: transistors / model (us), at most 1.2
     - 0.102 / 0.084
     - 0.132 / 0.105
     - 0.116 / 0.095
     - 0.102 / 0.089
     - 0.089 / 0.068
   * - Recovery, normal: transistors / model (us)
     - 0.200 / 0.184
     - 0.239 / 0.217
     - 0.220 / 0.202
     - 0.208 / 0.193
     - 0.161 / 0.155
   * - Model against transistors, hardened / normal (%), hardened at most 20 at tt
     - 16.9 / 7.9
     - 20.7 / 9.5
     - 18.3 / 8.2
     - 13.2 / 7.2
     - 23.5 / 3.5
   * - Recovery ratio, transistors, at most 0.6
     - 0.509
     - 0.550
     - 0.527
     - 0.492
     - 0.554
   * - Peak, hardened / normal (mV), hardened at most 150
     - 76.8 / 80.0
     - 71.0 / 73.3
     - 70.3 / 72.7
     - 70.6 / 73.2
     - 83.1 / 87.5
   * - Last cycle before the strike, hardened (mV / ps)
     - 0.01 / 11.96
     - -0.00 / -11.95
     - -0.02 / -17.44
     - 0.01 / 6.87
     - -0.04 / 20.97
   * - V480 in the macro (V)
     - 0.782
     - 0.815
     - 0.845
     - 0.845
     - 0.804
   * - Model bench, hardened: model / analytic (us)
     - 0.084 / 0.083
     - 0.105 / 0.091
     - 0.095 / 0.088
     - 0.089 / 0.089
     - 0.068 / 0.070
   * - Model bench, normal: model / analytic (us)
     - 0.184 / 0.161
     - 0.217 / 0.176
     - 0.202 / 0.171
     - 0.193 / 0.170
     - 0.155 / 0.139
   * - Model against analytic, hardened / normal (%), hardened at most 10
     - 1.3 / 13.9
     - 15.2 / 22.7
     - 7.0 / 17.6
     - 0.2 / 13.3
     - 2.6 / 11.7

.. image:: img/strike.png

The model's hardened recovery must lie within 20 % of the transistors' at tt (row ``model_agreement``) and within 10 % of the analytic second-order response at every corner (row ``model_analytic``). The analytic response is continuous, while both the model and the transistors correct the phase once a reference period, and recovery is read from cycle averages against a 3 mV band. Where the deviation passes the band close to a reference edge, a small difference moves the crossing by a whole cycle. At ss_hot this puts the model 15.2 % from the analytic response, the one miss of that row (pending list, design failures). The model's peak is 88 mV against the transistors' 77 mV at tt, so the macro's vc node carries about 0.35 pF beyond C2 (0.2 pC over each peak), which the model leaves out.

The model was swept over strike charge at the benches' strike time and over the strike time across one reference period at 0.2 pC, in both modes and both polarities (``make strike-sweep``, block parameters of ``signoff sim ... model --corner tt`` on f7a1619, results in ``strike_sweep.csv``). These sweeps gate nothing.

Recovery rises with the charge from 0 at 0.05 pC (the cycle average never leaves the band) through 84 ns at 0.2 pC to 177 ns at 1 pC in the hardened loop, and from 27 ns through 184 ns to 422 ns in the normal loop, for a hit on an NMOS drain. A hit of the other polarity differs by at most 8 ns at the benches' strike time. Over the strike time at 0.2 pC the hardened recovery spans 65 to 112 ns and the normal one 167 to 202 ns. One hardened case (PMOS polarity, 30 ns before an edge) never leaves the band, because the cycle average falls just inside it; the same cliff is described above.

.. image:: img/strike_sweep.png

VCO
---

.. table vco, filled by tools/datasheet.py
.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
   * - At vc = 0.5 V (MHz), at most 480
     - 293.4
     - 315.9
     - 312.8
     - 284.2
     - 267.3
   * - At vc = 1.1 V (MHz), at least 480
     - 595.5
     - 553.5
     - 573.4
     - 607.5
     - 565.5
   * - f_top, vc = vdd (MHz), 530 to 660
     - 596.2
     - 554.6
     - 576.2
     - 610.8
     - 566.0
   * - V480 (V), 0.65 to 0.95
     - 0.797
     - 0.831
     - 0.865
     - 0.861
     - 0.819
   * - Kvco at V480 (MHz/V)
     - 811
     - 521
     - 671
     - 818
     - 1012
   * - Frequency over 1.62 to 1.98 V at V480 (%), at most 5
     - 3.52
     - 1.85
     - 1.74
     - 1.67
     - 1.38
   * - Routed divider's ratio at f_top, 23.9 to 24.1
     - 23.996
     - 23.994
     - 23.994
     - 23.991
     - 23.991

.. image:: img/vco_tuning.png

Charge pump
-----------

The worst up/down mismatch over vc from 0.5 to 1.1 V, over 30 mismatch samples at each corner, is held under 3 %.

.. table charge_pump, filled by tools/datasheet.py
.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
   * - CP mismatch, normal / hardened (%), at most 3
     - 1.61 / 1.42
     - 1.44 / 1.23
     - 2.11 / 1.88
     - 1.89 / 1.64
     - 1.91 / 1.68
   * - Buffer phase margin, vc 0.5 / 0.8 / 1.1 V (deg), at least 60
     - 85.6 / 79.5 / 79.5
     - 86.1 / 79.6 / 76.5
     - 86.8 / 80.7 / 80.1
     - 86.9 / 79.7 / 79.8
     - 86.4 / 78.9 / 78.5
   * - Buffer tracking (mV), at most 20
     - 0.70
     - 1.16
     - 1.33
     - 0.55
     - 1.01

.. image:: img/cp_mismatch.png

Supply current
--------------

The supply current is the mean over the last ten reference cycles of each lock run, normal / hardened, in mA: tt 0.738 / 0.859, ss_hot 0.713 / 0.835, ss_cold 0.652 / 0.773, ss_cold_hv 0.748 / 0.870, ff_cold 0.773 / 0.895. The row holds the hardened current at tt under 2 mA. It includes the divider and the clock-tree root in the bench.

Area
----

Only the four drawn blocks and the divider have a layout. The other areas are estimates, marked so: the capacitors from their MIM units with 2 um between them, the V-to-I, VCO and detector from the sum of their devices' areas (width plus 0.6 um by length plus 0.9 um) scaled by 7.4, which is the ratio of the drawn charge pump to the same sum of its own devices, with the V-to-I's 2,200 um res_high_po reference at a 1.4 um pitch.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - kulm_cp
     - 31,851
     - drawn layout
   * - kulm_cpbuf
     - 21,760
     - drawn layout
   * - kulm_rp
     - 175
     - drawn layout
   * - kulm_modesw
     - 185
     - drawn layout
   * - kulm_div
     - 2,500 (cells 702)
     - routed by the stock flow, die of 50 by 50 um
   * - kulm_lpfcap
     - 33,400
     - estimated, 12 units of 49.85 um and one of 31.47 um
   * - kulm_vtoi
     - 7,600
     - estimated
   * - kulm_vco
     - 470
     - estimated
   * - kulm_pfd
     - 1,400
     - estimated
   * - macro
     - about 120,000
     - estimated, the blocks' sum of 99,300 and a fifth more for the wiring between them and the guard rings

The loop-filter capacitors are MIM between metal 3 and metal 4 and could be placed over other blocks; the estimate does not assume it.

Divider timing
--------------

The divider is routed by the kit's stock OpenROAD flow (``make div-flow``) and timed one corner at a time with the flow's parasitics and a 5 % derate, early and late (``benches/divider_flow.tcl``, ``signoff sim ... divider_flow`` in the CI run of 0b57203). The full-rate clock is closed at 1.36 ns (735 MHz) and the half-rate clock, created on the buffer after the toggle flop, at 2.72 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - ss_n40C_1v60
     - 0.028
     - 0.266
   * - ss_100C_1v60
     - 0.175
     - 0.312
   * - ff_n40C_1v95
     - 1.003
     - 0.116

The slacks are from the CI run of 0b57203, on the flow with the clock tree and port buffers trimmed (39 cells). The detailed route has no violation. The minimum pulse width at the full-rate flops misses by 0.074 ns at 1.36 ns and ss_n40C_1v60 and passes by 0.004 ns at 1.515 ns (660 MHz, the highest f_top allowed). In ngspice the routed netlist divides by 24 with the VCO at f_top at every corner (VCO table).

Whole PLL on the routed divider
-------------------------------

CI runs the lock and strike benches on the synthesised divider, because the routed netlist makes every whole-PLL run dearer (30 % with its first clock tree and port buffers, 54 cells; 16 % trimmed to 39 cells, run-time record), and CI has no room for it. The CI run of 530e8f7 ran them at every corner on the 54-cell routed netlist with its net capacitances. Its figures follow, with the same definitions as above. That run was stopped once its lock and strike benches had ended, before its model bench, charge-pump samples and faults; its vco bench is the same as CI's. The model's error against the transistors reaches 22.6 % at ss_hot and 25.0 % at ff_cold, where no row judges it (the specification compares them at tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
   * - Lock time, normal / hardened (us)
     - 1.705 / 0.555
     - 1.555 / 0.805
     - 1.355 / 0.705
     - 1.155 / 0.605
     - 1.555 / 0.655
   * - Phase error, normal / hardened (ps)
     - 58.8 / 4.9
     - 38.5 / 16.4
     - 5.2 / 25.8
     - 65.6 / 13.5
     - 80.1 / 23.2
   * - Output frequency, normal / hardened (MHz)
     - 480.01 / 480.00
     - 480.02 / 480.00
     - 479.99 / 480.00
     - 480.00 / 480.00
     - 479.98 / 480.01
   * - Supply current, normal / hardened (mA)
     - 0.874 / 0.995
     - 0.836 / 0.958
     - 0.768 / 0.889
     - 0.894 / 1.016
     - 0.924 / 1.046
   * - Recovery, hardened / normal (us)
     - 0.104 / 0.202
     - 0.135 / 0.242
     - 0.119 / 0.223
     - 0.103 / 0.210
     - 0.091 / 0.163
   * - Recovery ratio
     - 0.513
     - 0.558
     - 0.532
     - 0.493
     - 0.558
   * - Peak, hardened (mV)
     - 76.8
     - 71.0
     - 70.3
     - 70.6
     - 83.1
   * - Model recovery, hardened (us) / against transistors (%)
     - 0.084 / 18.6
     - 0.105 / 22.6
     - 0.095 / 20.3
     - 0.089 / 14.0
     - 0.068 / 25.0

The 39-cell routed netlist was run by ``make routed-pll`` on eeeb275 (2026-12-24) through the lock bench at every corner in both modes; its strike benches were stopped unfinished to free the machine for CI, so the strike figures above stay those of the 54-cell netlist. Every lock row is met on it.

.. list-table::
   :header-rows: 1

   * - Figure, 39-cell routed divider
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
   * - Lock time, normal / hardened (us)
     - 1.705 / 0.555
     - 1.555 / 0.805
     - 1.305 / 0.705
     - 1.155 / 0.555
     - 1.555 / 0.605
   * - Phase error, normal / hardened (ps)
     - 59.1 / 11.8
     - 37.7 / 16.0
     - 27.1 / 30.3
     - 56.1 / 13.5
     - 72.9 / 16.7
   * - Static phase offset, normal / hardened (ps)
     - 52.3 / 6.4
     - 33.2 / 12.4
     - 8.7 / 26.0
     - 55.3 / 3.8
     - 69.5 / 15.7
   * - Output frequency, normal / hardened (MHz)
     - 480.01 / 480.01
     - 480.01 / 480.01
     - 479.97 / 480.00
     - 480.00 / 479.99
     - 479.99 / 480.00
   * - Supply current, hardened (mA)
     - 0.891
     - 0.864
     - 0.800
     - 0.905
     - 0.930

Layout
------

The four drawn blocks, as drawn by their Magic scripts (``make layout-png``):

.. image:: img/kulm_cp.png
.. image:: img/kulm_cpbuf.png
.. image:: img/kulm_rp.png
.. image:: img/kulm_modesw.png
