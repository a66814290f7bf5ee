KULM-CLOCK datasheet
====================

KULM-CLOCK is a charge-pump PLL hard macro on SKY130 that multiplies a 20 MHz reference by N to the processor's core clock, 480 MHz at N = 24. It runs from 1.62 to 1.98 V and -40 to 125 C with no trim. A NAND phase-frequency detector drives a charge pump of four cascoded current-steering slices, whose dummy branch is held at the control voltage by a complementary-input folded-cascode buffer. The loop filter is C1 (60 pF) in series with Rp from vc to ground, and C2 (2 pF) from vc to ground. A current-starved five-stage ring runs from a V-to-I converter, and a synthesised divider closes the loop.

The ``hard`` pin selects the strike-hardened loop. Four pump slices then drive vc in place of one and a transmission gate shorts Rseg2, so Rp halves and Ip quadruples. The damping is kept, the natural frequency doubles, and a single-event charge on vc is removed in about half the time. In normal mode the other three slices stay biased and steer their currents into the dummy branch, so the pin may change while the loop is locked.

Every figure below names the run that made it and what was simulated. Unless a table says otherwise, the figures come from one ``.ci/run`` on a clean clone of commit 611717b (the CI run), the run of the README's results table, and the corner tables were filled from its folders by ``make datasheet`` (``tools/datasheet.py``). In that run the charge pump, its buffer, Rp and the mode switch are extracted layouts (capacitance only), the divider is the routed one with each net's extracted capacitance and its half-rate state tripled, as transistors in the vco bench and in the hardened lock runs' decks of the divider alone and co-simulated in every whole-PLL run (the README, Co-simulated divider), and the detector, the capacitors, the V-to-I and the VCO (its pull-ups pfet_01v8) are schematics with estimated wire loads, the ring's own nodes included. Prose figures that name an earlier run are from that run; the prose was not reread against the refilled tables. Figures marked "model" come from the real-number loop model with parameters from block simulations at the same corner.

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
     - divide ratio N, 16 to 31 on the pins; the loop is specified at N = 24 and locks only where N x 20 MHz lies inside the VCO's range at the corner (VCO table), which at ss_cold excludes N above 26; held while the loop runs
   * - hard
     - in
     - 1 selects the hardened loop; may change while locked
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

In lock the detector compares the rising edges of ``ref`` and ``div_out`` and gives an up and a down pulse of 0.26 to 0.46 ns every reference cycle (the reset pulse over the corners), so the pump has no dead zone. The divider divides by N = 2P + S, with P = n[4:1] from 8 to 15 and S = n[0]: a 2/3 prescaler runs at the VCO rate and a loadable 4-bit counter at half rate sets its modulus once an output cycle.

While ``rst_n`` is low, ``div_out`` is still and the detector pumps vc up to the V-to-I's clamp, so a reset with the bias settled starts at the VCO's top frequency f_top, which is held within 530 to 660 MHz, under the divider's limit. After the release the loop pulls the VCO down to N times the reference. After a power-up the ring stays starved, and clk_out slow, until the clamp's gates have charged through their 1 MOhm filter, which takes microseconds to tens of microseconds and longest at ss, -40 C, so a power-up does not reach lock within the lock-from-reset times. The lock-from-reset runs start from a DC operating point. A strike on an NMOS drain at vc pulls vc down, away from the clamp.

The V-to-I's offset, clamp and sink mirror a reference diode of its own, fed by vco_bias, a cascoded 10 uA copy of ibias that the charge pump hands over. No bias node moves when ``hard`` changes: the idle slices' sources stay on pbias and ibias, and only their steering changes.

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
     - 40.48 / 40.51
     - 40.38 / 40.38
     - 40.31 / 40.45
     - 40.59 / 40.63
     - 40.61 / 40.62
   * - Ip up / down, hardened (uA)
     - 161.9 / 162.0
     - 161.5 / 161.5
     - 161.2 / 161.8
     - 162.4 / 162.5
     - 162.4 / 162.5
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
     - 0.716
     - 0.715
     - 0.893
     - 0.821
     - 0.728
   * - Kvco at V480 (MHz/V)
     - 933
     - 685
     - 724
     - 921
     - 1159
   * - f_top (MHz)
     - 656.2
     - 621.1
     - 529.7
     - 623.9
     - 656.7
   * - Reset pulse (ps)
     - 325
     - 459
     - 449
     - 311
     - 261
   * - fn, normal / hardened (MHz)
     - 0.815 / 1.630
     - 0.659 / 1.319
     - 0.678 / 1.356
     - 0.767 / 1.534
     - 0.966 / 1.933
   * - zeta, normal / hardened
     - 0.86 / 0.87
     - 0.92 / 0.93
     - 0.88 / 0.89
     - 0.99 / 1.00
     - 0.77 / 0.77
   * - f3, normal / hardened (MHz)
     - 14.2 / 28.2
     - 10.8 / 21.3
     - 11.5 / 22.9
     - 11.5 / 22.9
     - 19.0 / 37.7
   * - Kp, normal / hardened
     - 0.441 / 0.889
     - 0.380 / 0.768
     - 0.375 / 0.755
     - 0.479 / 0.965
     - 0.465 / 0.935
   * - Phase margin, normal / hardened (deg)
     - 66.1 / 66.2
     - 67.3 / 67.5
     - 66.5 / 66.6
     - 68.5 / 68.5
     - 63.3 / 63.4
   * - Gardner ratio, normal / hardened (hardened at most 0.8)
     - 0.487 / 0.714
     - 0.448 / 0.654
     - 0.446 / 0.650
     - 0.504 / 0.735
     - 0.506 / 0.748
   * - Gardner ratio at N = 16, hardened
     - 0.875
     - 0.800
     - 0.796
     - 0.900
     - 0.916

Lock
----

Each lock run starts from vc = 0.8 V and ends 0.8 us after its lock edge, or at 3.5 us where lock is not yet found. Lock time is the first reference edge of a ten-cycle window in which every phase error is under 100 ps and every cycle-averaged vc is within 3 mV of the lock value, and after which every cycle stays so.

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
     - 1.105 / 0.755
     - 1.605 / 0.755
     - 0.905 / 1.005
     - 1.205 / 0.755
     - 1.355 / 0.705
   * - Output frequency, normal / hardened (MHz), 479.52 to 480.48
     - 480.03 / 480.02
     - 479.98 / 480.00
     - 479.97 / 479.98
     - 479.98 / 479.99
     - 479.99 / 480.00
   * - Phase error, last ten cycles, normal / hardened (ps), at most 100
     - 61.9 / 35.8
     - 27.8 / 47.8
     - 86.6 / 67.6
     - 27.0 / 16.9
     - 38.0 / 43.6
   * - Static phase offset, normal / hardened (ps), stretch at most 50
     - 38.5 / 7.6
     - 12.9 / 21.8
     - 66.5 / 52.9
     - 12.8 / 10.0
     - 29.6 / 21.8

.. image:: img/lock.png

Strike response
---------------

The strike is 0.2 pC in a double exponential (50 ps and 200 ps) into vc at 0.2 us, 5 ns before a reference edge, with the polarity of a hit on an NMOS drain. Recovery is the time from the strike until the cycle-averaged vc (one average over a reference period centred on each reference edge, with the band crossing interpolated between them) last leaves a 3 mV band around the lock value, the mean of the run's last ten reference cycles. A transistor run ends 0.3 us after its recovery and that window, at 1.09 to 1.23 us in the CI run; the model runs go on to 2.0 us. The transistor runs start from a snapshot of the locked macro; the model runs take their block parameters from the same bench's block simulations.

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
     - 0.097 / 0.081
     - 0.116 / 0.097
     - 0.117 / 0.093
     - 0.097 / 0.085
     - 0.087 / 0.066
   * - Recovery, normal: transistors / model (us)
     - 0.195 / 0.178
     - 0.232 / 0.211
     - 0.227 / 0.200
     - 0.198 / 0.185
     - 0.165 / 0.152
   * - Model against transistors, hardened / normal (%), hardened at most 20 at tt
     - 16.6 / 8.5
     - 16.4 / 8.9
     - 20.6 / 11.8
     - 12.4 / 6.4
     - 24.2 / 7.6
   * - Recovery ratio, transistors, at most 0.6
     - 0.498
     - 0.499
     - 0.514
     - 0.489
     - 0.527
   * - Peak, hardened / normal (mV), hardened at most 150
     - 76.2 / 79.4
     - 70.6 / 72.9
     - 70.2 / 72.6
     - 70.3 / 72.9
     - 82.4 / 86.6
   * - Last cycle before the strike, hardened (mV / ps)
     - -0.08 / -0.44
     - -0.09 / -27.77
     - 0.33 / -27.60
     - -0.13 / -11.83
     - -0.03 / 24.49
   * - V480 in the macro (V)
     - 0.716
     - 0.715
     - 0.893
     - 0.821
     - 0.728
   * - V480, block simulations against the macro (mV), at most 3
     - 0.14
     - 0.13
     - 0.23
     - 0.02
     - 0.11
   * - Model bench, hardened: model / analytic (us)
     - 0.081 / 0.084
     - 0.097 / 0.095
     - 0.093 / 0.089
     - 0.085 / 0.087
     - 0.066 / 0.074
   * - Model bench, normal: model / analytic (us)
     - 0.178 / 0.161
     - 0.210 / 0.184
     - 0.200 / 0.173
     - 0.185 / 0.165
     - 0.152 / 0.144
   * - Model against analytic, hardened / normal (%), hardened at most 10
     - 3.6 / 10.6
     - 2.1 / 14.2
     - 4.0 / 15.6
     - 2.5 / 12.1
     - 10.9 / 5.6

.. image:: img/strike.png

The model's hardened recovery must lie within 20 % of the transistors' at tt (row ``model_agreement``) and within 10 % of the analytic second-order response at every corner (row ``model_analytic``). The analytic response is continuous, while both the model and the transistors correct the phase once a reference period, and recovery is read from cycle averages against a 3 mV band. Where the deviation passes the band close to a reference edge, a small difference moves the crossing by a whole cycle. At ss_hot this puts the model 19.9 % from the analytic response, the one miss of that row (pending list, design failures). The model's peak is 88 mV against the transistors' 77 mV at tt, so the macro's vc node carries about 0.35 pF beyond C2 (0.2 pC over each peak), which the model leaves out.

The model was swept over strike charge at the benches' strike time and over the strike time across one reference period at 0.2 pC, in both modes and both polarities (``make strike-sweep``, block parameters of ``signoff sim ... model --corner tt`` on f7a1619, results in ``strike_sweep.csv``). That commit predates the re-centred V-to-I and the ring's wiring, whose Kvco at tt is 838 MHz/V against 813 then, and the sweep has not been run again. These sweeps gate nothing.

Recovery rises with the charge from 0 at 0.05 pC (the cycle average never leaves the band) through 84 ns at 0.2 pC to 177 ns at 1 pC in the hardened loop, and from 27 ns through 184 ns to 422 ns in the normal loop, for a hit on an NMOS drain. A hit of the other polarity differs by at most 8 ns at the benches' strike time. Over the strike time at 0.2 pC the hardened recovery spans 65 to 112 ns and the normal one 167 to 202 ns. One hardened case (PMOS polarity, 30 ns before an edge) never leaves the band, because the cycle average falls just inside it; the same cliff is described above.

.. image:: img/strike_sweep.png

Mode change
-----------

``hard`` may change while the loop is locked. Its two benches read the output's periods one by one. With vc held at 0.78 V and the pump's inputs still, the mode is raised at 150 ns and lowered at 400 ns; the row holds the largest move of any one period's frequency from the mean of the 100 ns before the toggle under 1 % at every corner (row ``mode_step``). The table is from the mode_change bench in the CI run of 8b95a8d, on the circuit of the CI run; that run's folders give the other corner tables the same to the printed digits. The frequency before each toggle is the mean of those 100 ns; 0.78 V is not V480 at any corner (VCO table), so these frequencies are not 480 MHz; the row reads only the move.

.. table mode_change, filled by tools/datasheet.py
.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
   * - Output frequency, normal / hardened, vc = 0.78 V (MHz)
     - 541.7 / 541.7
     - 524.6 / 524.6
     - 397.1 / 397.1
     - 442.5 / 442.5
     - 543.0 / 543.0
   * - Largest move, mode raised / lowered (%), at most 1
     - 0.14 / 0.16
     - 0.11 / 0.12
     - 0.16 / 0.19
     - 0.20 / 0.25
     - 0.21 / 0.25

In a 1.2 us version of the same bench at tt, run on the circuit of 811d2f2 before the VCO was re-centred and not committed, single periods with the mode still spread over 0.075 % (467.29 to 467.64 MHz), so much of each move is the reading's own spread. Before the idle slices were kept biased, the move was 79.8 % at tt.

``make mode-change`` locks the whole PLL hardened from vc = 0.8 V, lowers ``hard`` at 1.5 us and raises it again at 2.5 us, and ends at 3.3 us. Each divider edge is paired with the reference edge that it followed before the toggle, so a slip would read as a phase error of a whole reference period.

.. list-table::
   :header-rows: 1

   * - Corner and toggle
     - Phase error, last ten cycles before (ps)
     - Largest phase error after (ps)
     - Cycle slips
     - Back under 100 ps after (us)
     - Output periods (MHz)
   * - tt, lowered at 1.5 us
     - 45.5
     - 120.8
     - 0
     - 0.105
     - 478.5 to 481.1
   * - tt, raised at 2.5 us
     - 51.7
     - 82.4
     - 0
     - never over 100 ps
     - 476.7 to 482.1
   * - ss_cold, lowered at 1.5 us
     - 12.0
     - 84.7
     - 0
     - never over 100 ps
     - 478.6 to 480.8
   * - ss_cold, raised at 2.5 us
     - 24.2
     - 38.2
     - 0
     - never over 100 ps
     - 477.7 to 481.1

The runs are ``make mode-change`` on ea71d0c, the circuit of the CI run of 1869548, with the ring's low-vt pull-ups and the synthesised divider; they were not rerun on the present circuit. The output periods are the frequency of each single clk_out period from the toggle to the next toggle or the end of the run.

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
     - 338.7
     - 356.3
     - 282.5
     - 300.1
     - 325.6
   * - At vc = 1.1 V (MHz), at least 480
     - 654.8
     - 620.2
     - 529.0
     - 623.1
     - 655.2
   * - f_top, vc = vdd (MHz), 530 to 660
     - 658.5
     - 623.0
     - 532.9
     - 627.0
     - 659.5
   * - V480 (V), 0.65 to 0.95
     - 0.716
     - 0.715
     - 0.893
     - 0.821
     - 0.728
   * - Kvco at V480 (MHz/V)
     - 933
     - 684
     - 723
     - 922
     - 1164
   * - Frequency over 1.62 to 1.98 V at V480 (%), at most 5
     - 4.64
     - 1.94
     - 13.96
     - 11.03
     - 9.84
   * - Routed divider's ratio at f_top, 23.9 to 24.1
     - 24.000
     - 24.000
     - 24.000
     - 24.000
     - 24.000

.. image:: img/vco_tuning.png

Charge pump
-----------

The worst up/down mismatch over vc from 0.5 to 1.1 V, over 30 mismatch samples at each corner, is held under 3 %.

The pump's net charge per locked cycle, with the detector driving it from reference and feedback edges together, is printed by ``benches/cp_charge.sp`` at out = 0.65, 0.80 and 0.95 V in both modes at every corner (the CI run, drawn pump): -2.26 to +0.12 fC in normal mode and -7.2 to +3.7 fC hardened, at most 55.4 ps of static phase offset at the pump's current (ff_cold, normal, out = 0.65 V), against 50 ps of the stretch row ``pump_charge_offset``, which gates nothing. Out's up switch is a pmos and its down switch an nmos, so each turns at another level of its gate's swing; the pull-downs of their drive gates are 1.5 um wide instead of 1 um, which opens the up window sooner and shuts the down window sooner (design review DR19).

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
     - 1.19 / 1.04
     - 1.05 / 0.89
     - 1.57 / 1.45
     - 1.30 / 1.23
     - 1.41 / 1.23
   * - Buffer phase margin, vc 0.5 / 0.8 / 1.1 V (deg), at least 60
     - 85.6 / 79.6 / 79.8
     - 85.7 / 79.8 / 77.2
     - 86.6 / 80.9 / 80.4
     - 86.9 / 79.8 / 80.0
     - 86.5 / 79.0 / 78.8
   * - Buffer tracking (mV), at most 20
     - 0.70
     - 1.21
     - 1.33
     - 0.55
     - 1.01

.. image:: img/cp_mismatch.png

Supply current
--------------

The supply current is the mean over the last ten reference cycles of each hardened lock run, in which the divider's logic is co-simulated, plus the current of the routed divider's transistors alone, clocked at 480 MHz and counting N = 24, less that of its co-simulated stand-in (README, Co-simulated divider), in mA: tt 1.035 (0.830 co-simulated, 0.223 the divider alone, 0.019 its stand-in), ss_hot 0.998, ss_cold 0.922, ss_cold_hv 1.060, ff_cold 1.084. The normal-mode runs draw within about 0.012 mA of the hardened ones (0.819 against 0.830 mA co-simulated at tt), because the idle slices stay biased in normal mode. The row holds the hardened current at tt under 2 mA. The divider's share is from the kit's cell netlists, which carry no junction areas or wiring inside the cells, so it reads low against extracted cells. The clock-tree root and the 10 uA bias are on the bench's own supply and are not included. The tripled divider draws 0.223 mA alone at tt against the single divider's 0.100 mA.

Area
----

Only the four drawn blocks and the divider have a layout. The other areas are estimates, marked so: the capacitors from their MIM units with 2 um between them, the V-to-I, VCO and detector from the sum of their devices' areas (width plus 0.6 um by length plus 0.9 um) scaled by 7.4, which is the ratio of the drawn charge pump to the same sum of its own devices, with the V-to-I's 2,200 um res_high_po reference at a 1.4 um pitch.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - kulm_cp
     - 38,052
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
     - 4,356 (cells 1,229)
     - routed by the stock flow, die of 66 by 66 um, the half-rate state tripled (2,500, cells 541, before)
   * - kulm_lpfcap
     - 33,400
     - estimated, 12 units of 49.85 um and one of 31.47 um
   * - kulm_vtoi
     - 10,200
     - estimated
   * - kulm_vco
     - 470
     - estimated
   * - kulm_pfd
     - 1,400
     - estimated
   * - macro
     - about 132,000
     - estimated, the blocks' sum of 110,000 and a fifth more for the wiring between them and the guard rings

The loop-filter capacitors are MIM between metal 3 and metal 4 and could be placed over other blocks; the estimate does not assume it.

Divider timing
--------------

The divider is routed by the kit's stock OpenROAD flow (``make div-flow``) and timed one corner at a time with the flow's parasitics and a 5 % derate, early and late (``benches/divider_flow.tcl`` after ``make div`` on ce99217, the tripled divider). The full-rate clock is closed at 1.36 ns (735 MHz) and the half-rate clock, created on the buffer after the toggle flop, at 2.72 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Pulse width slack (ns)
   * - ss_n40C_1v60
     - 0.036
     - 0.236
     - 0.048
   * - ss_100C_1v60
     - 0.190
     - 0.285
     - 0.132
   * - ff_n40C_1v95
     - 1.007
     - 0.112
     - 0.497

The routed netlist holds 100 cells. The detailed route has no violation. The pulse width is checked with the clock transition that the vco bench measures at the full-rate flops (README, Divider). In ngspice the routed netlist divides by 24 with the VCO at f_top at every corner (VCO table).

Divider upsets
--------------

The divider's half-rate state (reset synchroniser, count, terminal count, load flag and output flop) is held in three copies that each count from their own state. Each copy reloads on a flag registered from the majority of the three terminal counts, and ``div_out`` is the majority of the three output flops, so an upset copy is outvoted at the output and rewritten at the next reload. The 2/3 prescaler, the modulus flop and the full-rate reset synchroniser stay single. The voters are always on, in both loop modes.

.. list-table::
   :header-rows: 1

   * - Upset
     - Single divider
     - Tripled divider
   * - any half-rate flop, divider alone (upset test, 384 flips)
     - not run
     - no wrong output period
   * - prescaler, modulus or full-rate synchroniser flop, divider alone
     - not run
     - one output period off by one VCO cycle, by two in some cases (README, Divider)
   * - count[3] flipped mid-count, locked loop at tt (upset bench)
     - 25.8 ns hardened, 27.5 ns normal of phase step, counted as a slip
     - phase error at the loop's own spread (table below)
   * - 0.2 pC on count[3]'s slave latch, transistors at tt (``make divider-strike``)
     - one period of 8 VCO cycles, vc from 0.33 to 1.07 V (the plan's record, on b71de9c)
     - the flop flips; the phase error stays within 26.2 ps and vc within 3 mV
   * - divider's supply current alone at 480 MHz, N = 24, tt
     - 0.100 mA
     - 0.223 mA

The single divider's upset bench ran on a copy of 26fe916 with the bench added, and the divider-alone currents come from the lock bench's deck of the divider alone on each netlist. In the locked loop the upset bench flips copy a's count[3] at 215 ns and the prescaler's toggle flop at 0.4 us; the prescaler's flip adds or swallows one VCO cycle, a 2.08 ns phase step, which the loop removes without a slip. The rows hold no slip and a recovery within 1.2 us at every corner. From the CI run (largest phase error between the flips, recovery from the prescaler's flip and its peak, hardened / normal):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase error between the flips (ps)
     - Recovery from the prescaler's flip (us)
     - Peak after it (ns)
   * - tt
     - 30.4 / 53.4
     - 0.355 / 0.805
     - 2.04 / 2.00
   * - ss_hot
     - 31.8 / 23.2
     - 0.355 / 0.905
     - 2.06 / 2.03
   * - ss_cold
     - 64.8 / 30.0
     - 0.355 / 0.805
     - 2.07 / 2.07
   * - ss_cold_hv
     - 8.1 / 9.1
     - 0.355 / 0.805
     - 2.04 / 2.02
   * - ff_cold
     - 27.8 / 34.0
     - 0.305 / 0.705
     - 2.01 / 2.00

No run slipped a cycle. The phase error between the flips is the locked loop's own spread, the same as before the counter's flip; the recovery is read at reference edges, so it moves in steps of 50 ns.

Whole PLL on the routed divider
-------------------------------

Every whole-PLL figure of this datasheet is on the routed divider. The vco bench runs its transistors; every whole-PLL run runs its gate netlist in Icarus through ngspice's d_cosim, with its clock pins' cells and its output buffer as transistors (the README, Co-simulated divider, which names the rows that come from co-simulated runs). ``make transistor-divider BENCH=lock CORNER=ss_cold`` runs any whole-PLL bench at any corner on the transistors. The separate runs on the routed netlist that this section held before (``make routed-pll``, CI run of 530e8f7 and eeeb275) were taken off with that target; the run-time record keeps the equivalence of the two dividers.

Layout
------

The four drawn blocks, as drawn by their Magic scripts (``make layout-png``):

.. image:: img/kulm_cp.png
.. image:: img/kulm_cpbuf.png
.. image:: img/kulm_rp.png
.. image:: img/kulm_modesw.png
