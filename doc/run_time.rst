Run time
========

Most of the sign-off's time is whole-PLL transient simulation: the lock bench at five corners in two modes and the strike bench at five corners. In those runs every one of about 810 MOSFETs, 500 of them in the divider's standard cells, is evaluated at every time step, and the 20 ps step limit sets nearly every step, so a run costs in proportion to the time it simulates. This record gives where CI's time goes, the study of cheaper step settings, and the run lengths that the benches use.

Every deck prints, after each transient, its end time and ngspice's ``rusage`` (analysis time, accepted and rejected time points) and, at its end, the CPU time of its own ngspice process (``measure.py cpu``). ngspice's analysis time is wall-clock time, which a full machine stretches, so the profile's CPU figures come from the process. ``tools/run_time.py`` reads them from a sign-off's run folders.

Profile of CI
-------------

The CI run of 2826eb6 (the same, 2026-12-25), the first with the tripled divider, took 53 minutes from build to verdict and 357 CPU minutes, and failed only its faults check, on a planted patch that no longer applied (611717b regenerates it). Its ngspice processes took at least 323.1 core-minutes (785 of 895 logs print a figure): lock 85.8, strike 76.5, the new upset bench 75.0, vco 41.8, mode change 9.2, model 6.3, pump samples 5.8, the pump's charge bench 5.2, buffer 3.5, the faults 8.7. The lock bench's ten runs now all co-simulate the divider: 6.1 to 15.0 core-minutes each, the two at tt 7.9 and 6.6 against 28.7 and 22.3 with the single divider's transistors in the CI run of 729b01f; the hardened runs' decks of the divider alone, about 2.5 core-minutes each by their own CPU lines, print no ``rusage`` and are outside that sum. The upset bench took 12.5 to 13.8 core-minutes a corner and 22.6 at ff_cold, about what the strike bench takes, whose held runs and block decks it repeats (about 4 core-minutes a corner). The vco bench rose from 39.6 to 41.8 core-minutes, as its deck at f_top runs the tripled divider's 1,480 transistors. The sign-off's 52.1 minutes of wall time held 416.6 core-minutes, of which 93.5 (22 %) were idle or outside ngspice; the upset bench, whose rows come last in the configuration, started about 30 minutes in and ended with the faults.

The CI run of 611717b, the same circuit and benches with the planted patch mended, exited 0 after 60 minutes from build to verdict and 403 CPU minutes. Its ngspice processes took at least 364.6 core-minutes for the same simulations (lock 93.1, strike 87.6, upset 88.3, vco 46.1), 13 % more than an hour earlier on the same machine, and its sign-off's 58.9 minutes of wall time held 23 % idle or outside ngspice. Its figures are those of the CI run of 2826eb6 to the printed digits.

The CI run of 8b95a8d (a clean clone with an empty HOME, 2026-12-26), the same circuit and benches with two more rows on figures that the upset bench already printed, exited 0 after 81 minutes from build to verdict and 580 CPU minutes. Its ngspice processes took at least 529.5 core-minutes (455 of 565 logs print a figure): lock 160.2, strike 146.9, upset 98.1, vco 72.3, mode change 13.0, model 11.4, the pump's charge bench 7.6, pump samples 7.3, buffer 4.7, the faults 8.2. The lock runs took 10.9 to 30.7 core-minutes each, the two at tt 14.1 and 12.4 against 7.9 and 6.6 in the CI run of 2826eb6, and the hardened run at ff_cold 21.8. The sign-off's 79.3 minutes of wall time held 634.4 core-minutes, of which 104.9 (17 %) were idle or outside ngspice; up to 13 ngspice processes ran at once on the 8 cores, as the strike and upset benches start their two modes together. The machine ran slower that day: the mode-change bench's five decks, run alone beforehand on the idle machine (``signoff sim signoff/kulm_clock.toml mode_change`` on the tree committed as 8b95a8d, before its mode-change table was filled), took 11.8 core-minutes and 13.0 in the CI run, against 9.2 in the CI run of 2826eb6. The figures of the README's results table and of the datasheet's corner tables are those of the CI run of 611717b to the printed digits.

The CI run of d474908 (``.ci/run`` on a clean clone with an empty HOME, 2026-12-25, 8 cores; beside it, one bench deck at nice 19 took 22 s of CPU before it was stopped) took 39 minutes from build to verdict and 261 CPU minutes, read by ``python3 tools/run_time.py build/signoff/kulm_clock build/signoff/kulm_cp build/signoff/kulm_cpbuf build/signoff/kulm_modesw build/signoff/kulm_rp --cores 8``. Its ngspice processes took at least 246.5 core-minutes (745 of 820 logs print a figure; the model bench's block decks print none): lock 106.8, strike 75.8, vco 27.8, mode change 8.8, pump samples 5.8, model 5.9, buffer 3.4, the faults 7.9, the drawn blocks' own benches 4.4. The sign-off's wall time, 38.3 minutes by the runs' file times, held 306.0 core-minutes, of which 59.5 (19 %) were idle or outside ngspice. The last run to end was the model bench of fault c1_units_half_size at ff_cold; the faults start once every row is judged, and took 3.7 minutes.

.. list-table:: Whole-PLL runs of the CI run of d474908, core-minutes and core-seconds a simulated nanosecond
   :header-rows: 1

   * - Bench, divider
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
   * - lock normal / hardened; transistors at tt, co-simulated elsewhere
     - 21.2 / 15.2 (0.56 / 0.57)
     - 8.7 / 5.4 (0.23 / 0.21)
     - 6.5 / 6.4 (0.22 / 0.23)
     - 7.7 / 5.9 (0.24 / 0.24)
     - 17.5 / 12.4 (0.48 / 0.48)
   * - strike, co-simulated
     - 13.6 (0.25)
     - 13.0 (0.23)
     - 13.7 (0.24)
     - 14.5 (0.26)
     - 21.0 (0.38)
   * - vco, routed divider's transistors at f_top
     - 5.7
     - 5.0
     - 5.6
     - 5.5
     - 6.0

The CI run of 729b01f (the same, 2026-12-25; beside it ran a one-minute probe deck) took 54 minutes from build to verdict and 359 CPU minutes, and its ngspice processes at least 340.8 core-minutes: lock 149.0, strike 96.8, vco 39.6, mode change 13.5, model 7.8, the pump's new charge bench 7.1 (10 runs), pump samples 6.9, buffer 4.0. Only the charge pump's drive and that bench changed, yet the hardened lock run at ss_cold took 88,407 time points (88,414 in the CI run of d474908) for 552.6 s of CPU against 392.5 s, and the probe deck (the first 300 ns of the hardened strike run of cb6e326 at ss_cold, ``rusage all``) took the same 69,868 Newton iterations in 165 s of analysis against 62 s when it ran earlier that day beside two other runs. The machine, not the change, made most of the difference, and CI then exceeds its 50 minutes (pending row ``ci-time``).

Against the CI run of cb6e326 only the strike bench changed (Run lengths, below): it simulated 3.29 to 3.38 us a corner instead of 5.04, and its CPU fell from 140.6 to 75.8 core-minutes. The lock runs simulated the same time points in both runs (120,281 accepted at ff_cold in normal mode in each) for 13 % less CPU, 106.8 against 123.2 core-minutes, as the machine carried less load. CI fell from 57 to 39 minutes.

Budget of the co-simulated divider. The plan set this step at about 250 to 280 core-minutes saved, to about 370 CPU minutes, with CI within 50 minutes on 8 cores. Against the CI run of 1869548 (648 CPU minutes; strike 350, lock 195 core-minutes) the CI run of cb6e326 saved 297 CPU minutes, strike 209 and lock 72 of them, and took 57 minutes, with a quarter of the cores idle while the strike bench at ff_cold, started last, ran on alone. With the strike runs ended early the CI run of d474908 took 261 CPU minutes and 39 minutes, within both lines. The lock runs at tt keep the transistor divider, 36 of the lock bench's 107 core-minutes.

The co-simulated runs at ff_cold still cost about twice those at the other corners (0.38 to 0.48 core-seconds a nanosecond against 0.21 to 0.26), with more rejected time points (4,848 to 8,908 against 0 to 3,005). A probe on the decks of the CI run of cb6e326 (its snapshot, the first 300 ns of the hardened strike run, ``rusage all``, two runs side by side) took 111,459 Newton iterations over 22,329 time points at ff_cold against 69,868 over 19,373 at ss_cold, 5.0 against 3.6 a point, at 0.88 ms an iteration in both; the held run with vc on a source took 88,248 against 73,194 iterations over 320 ns, and the VCO's block deck 54,867 against 45,651 over 250 ns. The closed loop at ff_cold needs the extra iterations; which node was not traced.

The profile of the CI run of 0b57203 follows, with the runs that came after it.


The profile of the CI run of 0b57203 (``.ci/run`` on a clean clone with an empty HOME, 2026-12-24, 8 cores), read by ``python3 tools/run_time.py build/signoff/kulm_clock build/signoff/kulm_cp build/signoff/kulm_cpbuf build/signoff/kulm_modesw build/signoff/kulm_rp --cores 8``. CPU is in core-minutes of the ngspice processes; faults are listed under their own names.

.. list-table:: Core-minutes per bench and corner
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated
     - tt
     - ss_hot
     - ss_cold
     - ss_cold_hv
     - ff_cold
     - Sum
   * - strike
     - 5
     - 33.0 us
     - 55.8
     - 52.1
     - 53.6
     - 57.9
     - 61.8
     - 281.2
   * - lock
     - 10
     - 18.6 us
     - 30.4
     - 29.8
     - 27.4
     - 26.7
     - 34.3
     - 148.7
   * - cp, 30 samples a mode
     - 300
     - DC
     - 14.9
     - 10.4
     - 17.7
     - 14.5
     - 17.1
     - 74.6
   * - cp_block (kulm_cp), 30 samples a mode
     - 300
     - DC
     - 6.6
     - 2.9
     - 6.6
     - 4.2
     - 4.1
     - 24.3
   * - vco
     - 5
     - 5.1 us
     - 2.1
     - 2.0
     - 2.1
     - 2.2
     - 2.4
     - 10.8
   * - model
     - 5
     - 2.0 us
     - 0.7
     - 0.6
     - 0.6
     - 0.7
     - 0.7
     - 3.3
   * - buffer
     - 20
     - AC, DC
     - 0.6
     - 0.5
     - 0.7
     - 0.5
     - 0.5
     - 2.7
   * - fault c1_units_half_size (model)
     - 5
     - 2.0 us
     - 0.5
     - 0.5
     - 0.5
     - 0.5
     - 0.6
     - 2.6
   * - fault buffer_no_compensation (buffer)
     - 15
     - AC
     - 0.4
     - 0.3
     - 0.5
     - 0.4
     - 0.4
     - 1.9

The whole-PLL runs cost 0.44 to 0.56 core-seconds per simulated nanosecond (lock runs; 0.47 to 0.56 for the strike bench's decks together), highest at ff_cold. The lock runs ran 1.355 to 2.505 us (tt normal the longest). The other benches (pfd, filter, the drawn blocks' own rows) cost under 0.2 core-minutes each. In the model and strike benches the block decks of the pump, Rp, capacitors and detector print no ``rusage`` and are left out, so the sums are lower bounds by a few core-minutes; the divider's logic and flow benches run no ngspice.

The ngspice processes took 550 core-minutes and the whole of CI 578 CPU minutes (``.ci/run``), in 74 minutes of sign-off on 8 cores (593 core-minutes), so the machine was busy for 93 % of the time and CI is bound by its CPU work. The lock runs started first and ended by 49 minutes; the strike benches started at 19 minutes, once the first runs had left cores free, and the last ended at 72 minutes; the charge pump's samples filled the cores in between. The faults ran last for 2.6 minutes, and the last run to finish was the model bench of fault c1_units_half_size at ff_cold, 0.9 minutes long.

The four blocks still to be drawn (detector, capacitors, V-to-I and VCO) will add extracted nodes to every whole-PLL run, which took 430 of the 550 ngspice core-minutes (78 %). A 10 % rise in the cost of a whole-PLL run adds about 43 core-minutes, or 5 minutes of CI on 8 cores.

The CI run of be848cc, with the charge pump's benches on a ramp (below), took 72 minutes from build to verdict and 530 CPU minutes. Its ngspice processes printed, for the PLL's configuration, 311 core-minutes for the strike bench, 174 for the lock bench, 26 for the vco bench, 5 for the model bench and 4.5 for the pump's 300 samples, with 2.9 for the 300 samples of the pump's own configuration and 6.5 for the faults (sums of each deck's ``measure.py cpu`` line; ``tools/run_time.py`` could not read that run's pump logs, whose transients printed no end time, which abb863d mends). The identical whole-PLL runs took 12 to 18 % more CPU than in the CI run of 0b57203, for example 1,389 against 1,177 s for the hardened lock run at tt with the same 126,709 time points, and the vco bench 26 against 22 core-minutes by the same sums. The machine's speed under a full load, with eight whole-PLL runs of about 640 MB each side by side, therefore moves CI by as much as the pump's saving of 92 core-minutes.

The strike bench's two runs with vc held at fixed levels went once the block simulations' V480 agreed with the macro's within 3 mV (0.05 to 0.20 mV over the corners in the CI run of 1869548); they were 0.6 of its 6.6 simulated microseconds a corner.

The CI run of 1869548 took 90 minutes from build to verdict and 648 CPU minutes, while four whole-PLL runs outside CI took about one core beside it at nice 19. By ``tools/run_time.py`` its ngspice processes took at least 609 core-minutes: 350 for the strike bench, 195 for the lock bench, 33 for the vco bench, 9 for the model bench, 7 for the pump's 300 samples and 11 for the faults, and the new mode-change bench 14 by its own CPU lines (its deck printed no end time in that run). Between the two runs the charge pump gained a steering drive in each slice (64 devices and their wiring in the extracted netlist) and the vco bench and block decks gained the pump as the V-to-I's reference. A whole-PLL run at tt now costs 0.67 to 0.70 core-seconds a simulated nanosecond against 0.53 to 0.56 in the CI run of be848cc: the strike bench at tt 6.0 simulated microseconds for 68.9 core-minutes against 6.6 for 61.6, and the hardened lock run at tt the same 1.355 us for 15.9 against 12.0 core-minutes. How much of that rise is the larger netlist and how much the machine's speed under load was not separated.

The pump's sweeps
-----------------

In the CI run of 0b57203 the charge pump's mismatch samples took 15 s of CPU each, for two sweeps of out over 61 points. The sign-off runs ngspice in its HSPICE compatibility mode (``ngbehavior=hsa``), and in that mode the sweeps ran dynamic gmin stepping at every point (123 times in a sample's log, for the operating point and 122 sweep points), as if each point were a new operating point; without the mode it ran 7 times, and raising the iteration limits (``itl1``, ``itl2``) or adding ``rshunt`` did not stop it. The deck without the mode took 2 s and read another mismatch (0.36 % against 0.20 % at tt, sample 1) because the mode draws the mismatch parameters in another order: with mismatch off, the two pump devices compared (threshold, current, gm, gds and capacitances in the operating point) agree between the modes to the printed digits, and with mismatch on their thresholds differ.

The cp and cp_block benches and the pump decks of the model and strike benches therefore ramp out from 0.5 to 1.1 V in 6 ms and read the currents from the linearised transient at the sweep's points. At 100 V/s a picofarad on out draws 0.1 nA, 2.5 ppm of the normal-mode current. Over the 60 samples of each bench at tt (``signoff sim ... cp --corner tt`` and ``cp_block``, before and after 3d5cd10) every mismatch read within 0.0003 % of the dc sweep's, and the worst sample's figure moved from 1.6092 to 1.6096 %; ngspice's CPU at tt fell from 895 to 65 s for cp and from 395 to 45 s for cp_block. The pump decks' currents at tt lie within 3 ppm of the dc sweep's, for 1.3 s of CPU instead of 27.

Run lengths
-----------

The lock bench pauses its run at 1.5 us in normal mode and 0.9 us hardened, reads its own waveforms (``measure.py lock_next``) and goes on in steps of 0.1 us until the locked tail is 0.3 us longer than the ten-cycle window that decides lock, or to 3.5 us. A lock at the row's 3 us therefore still has its window, and a run ends 0.8 us after its lock edge, as the fixed 2.5 us run did for the slowest lock seen (1.705 us at tt). Only a corner that locks late pays for it. The figures read over the last ten cycles (phase error, offset, fout, supply current) then come from a window that ends 0.8 us after lock at every corner, where a fixed run read them later at the fast-locking corners: at tt hardened the phase error reads 11.3 ps at 1.355 us (CI run of 0b57203) where it read 8.1 ps at 1.8 us (CI run of f7a1619). The lock times are the same at every corner in both runs.

The strike bench's runs pause at 1.0 us, read their own waveforms (``measure.py strike_next``) and end once they run 0.3 us past the recovery and the ten-cycle window of the lock value after it, or at 2.0 us, the fixed length they had before, which holds the longest recovery a row allows (1.2 us, hardened) with that window. The rule was tried on the strike waveforms of the CI run of cb6e326, each cut where the rule would have ended it: the runs end at 1.086 to 1.113 us hardened and 1.166 to 1.229 us in normal mode, 57 % of the 2.0 us on average. The peaks are the same to the printed digits. The hardened recoveries move by at most 0.5 ns (ss_cold, 111.6 to 112.1 ns); the normal-mode recoveries lengthen at every corner, by 0.7 ns (ss_cold_hv) to 2.7 ns (ff_cold, 163.0 to 165.7 ns, 1.7 %), because the lock value's window lies 0.8 us earlier on a tail that still rises by about 0.04 mV, as the pre-strike deviation from it shows (at ff_cold -0.143 mV against the 2.0 us window and -0.090 mV against the early one). That is more than the step study's 1 ns tolerance for recovery; the recovery ratio moves by at most 1.7 %, against its row's 0.6 at 0.53 in that run. ``signoff sim signoff/kulm_clock.toml strike --corner tt`` on d474908 read 94.76 and 193.66 ns, where the cut waveforms gave 94.8 and 193.7 ns, and its strike runs ended at 1.095 and 1.194 us.

The strike bench's runs with vc held last 300 ns instead of 420 ns. With the detector's reference input tied to div_out, the ring's frequency holds within 0.03 % from the first whole divider period, which ends 110 to 145 ns into the run (the level runs print each period's frequency; in the CI run of 0b57203 the periods differ by at most 0.03 % at every corner, the most at ff_cold). V480 is read over one divider period after 150 ns and the snapshot is taken before a div_out edge after 200 ns; at tt V480 reads 0.78213 V in hardened mode as with the 420 ns runs of the CI run of f7a1619 (0.782 V), and the other corners agree with that run to its three digits.

The strike bench no longer reads V480 from two held runs at 0.75 and 0.90 V a corner. Its block simulations feed the VCO from the pump's own leg with the macro's wire loads, so their V480 lies within 0.1 mV of the macro's at tt (0.79536 against 0.79530 V, ``signoff sim ... strike --corner tt`` on 11b245f), and the snapshot runs start from it. Each held run was a 300 ns run of the whole macro, so the bench saves two of them at every corner.

The vco bench sweeps vc on the V-to-I and ring with clk_div loaded by the cells on the routed divider's clock net and their wiring (``tools/div_clock_load.py``), and runs the whole routed divider only in a 230 ns deck at vc = vdd for ``divider_at_vco_top``. At tt its CPU fell from 482 s to 193 s, with every figure within 0.05 % of the old bench (``signoff sim ... vco --corner tt`` before and after d82aaa7). The block decks of the model and strike benches load the ring the same way.

Step study
----------

The study ran the lock bench in both modes and the strike bench under named settings at tt and ff_cold with ``make step-study``, whose driver ``tools/step_study.tcl`` ran each bench and setting as a ``signoff sim`` into ``build/step_study/SETTING/BENCH/CORNER``. ``tools/step_compare.py`` compared each run with a reference run of a 5 ps step limit and a relative tolerance of 1e-4. The driver and its make target were removed once the study was recorded here; commit b71de9c holds them (``git show b71de9c:tools/step_study.tcl``). A setting holds where, over the reference's locked tail (from its lock edge to the shorter run's end), every cycle's phase error lies within 2 ps and every cycle average within 0.2 mV of the reference's, the lock time is the same cycle (or one cycle apart where the reference's deciding cycle lies within those tolerances of 100 ps or 3 mV), and the last-ten-cycle phase error, offset and fout lie within 2 ps, 2 ps and 0.01 MHz. For the strike bench, recovery must lie within 1 ns and the peak within 1 mV.

The lock bench was studied on b568c7e. Settings other than the present one were compared at tt only, because each failed there. The runs shared the machine unevenly, so cost is given as time points, which is what a setting changes; settings without bypass evaluate every device at every point and cost about the same per point.

.. list-table:: Lock bench against the reference (maximum difference over the locked tail; figures over the last ten cycles)
   :header-rows: 1

   * - Setting
     - Corner, mode
     - Time points (of reference)
     - Phase, cycle by cycle (ps)
     - Cycle average (mV)
     - Lock time (us)
     - Phase error, offset, fout
     - Holds
   * - reference (5 ps, reltol 1e-4)
     - tt, normal / hardened
     - 501,745 / 271,408
     -
     -
     - 1.705 / 0.555
     - 58.3 ps, 52.7 ps, 480.008 MHz / 11.0 ps, 5.9 ps, 480.007 MHz
     -
   * - reference
     - ff_cold, normal / hardened
     - 478,669 / 285,567
     -
     -
     - 1.555 / 0.605
     - 72.8 ps, 69.8 ps, 479.994 MHz / 16.5 ps, 16.3 ps, 480.001 MHz
     -
   * - present (20 ps)
     - tt, normal / hardened
     - 0.26 / 0.26
     - 3.7 / 4.1
     - 0.41 / 0.43
     - 1.705 / 0.555
     - 2.4, 0.1, 0.001 / 0.4, 0.8, 0.002
     - no
   * - present
     - ff_cold, normal / hardened
     - 0.26 / 0.27
     - 4.9 / 7.3
     - 0.29 / 0.34
     - 1.555 / 0.655
     - 0.5, 1.1, 0.002 / 8.6, 0.4, 0.002
     - no
   * - device bypass, 20 ps
     - tt, hardened
     - 0.26
     - 48.5
     - 1.11
     - 0.555
     - 21.9, 1.9, 0.025
     - no
   * - 50 ps
     - tt, hardened
     - 0.13
     - 34.4
     - 2.96
     - 0.555
     - 20.3, 4.0, 0.021
     - no
   * - reltol 2e-3, 20 ps
     - tt, normal / hardened
     - 0.25 / 0.25
     - 2.5 / 3.6
     - 0.41 / 0.43
     - 1.705 / 0.555
     - 1.4, 0.0, 0.002 / 3.6, 0.1, 0.002
     - no

Bypass in normal mode at tt had not locked by 2.2 us (phase error 111 ps over the last ten cycles), where every other setting locks at 1.705 us. The differences of the last-ten-cycle figures at ff_cold hardened include a window 50 ns later in the present run, which locked a cycle later; the cycle-by-cycle comparison covers the same cycles. During acquisition, before the reference's lock edge, the present setting's phase differed by up to 83 ps and its cycle averages by up to 0.7 mV, as the probes of the plan found.

No candidate holds, so every whole-PLL bench keeps the 20 ps step limit with trapezoidal integration and the default tolerances. The present setting itself lies outside the study's tolerances of the reference by a few picoseconds and a few tenths of a millivolt, and finds the hardened lock at ff_cold one cycle later. Those are a few percent of the rows' margins (phase error 100 ps against at most 73 ps, lock time 3 us against at most 1.705 us); a 10 ps limit would double the cost of every whole-PLL run. The settings that failed are kept in the design failures.

The strike bench was studied on ddd82e0 (``STUDY_BENCHES=strike make step-study SETTINGS="tmax50 tmax100"``), with the CI run of 0b57203 as the present setting; the strike bench's transistor decks did not change between the two commits. Each reference run took about 80 minutes of a core and 500,600 time points for its 2.5 us.

.. list-table:: Strike bench against the reference (differences; recovery in ns, peak in mV)
   :header-rows: 1

   * - Setting
     - Corner
     - Time points (of reference)
     - Recovery, hardened / normal
     - Peak, hardened / normal
     - Holds
   * - reference (5 ps, reltol 1e-4)
     - tt
     - 1,241,472
     - 102.1 / 199.6 ns
     - 77.01 / 80.24 mV
     -
   * - reference
     - ff_cold
     - 1,259,855
     - 88.8 / 161.4 ns
     - 83.39 / 87.76 mV
     -
   * - present (20 ps)
     - tt
     - 0.26
     - 0.50 / 0.13
     - 0.24 / 0.25
     - yes
   * - present
     - ff_cold
     - 0.26
     - 0.21 / 1.02
     - 0.26 / 0.27
     - no, by 0.02 ns
   * - 50 ps
     - tt
     - 0.13
     - 1.60 / 3.12
     - 1.35 / 1.38
     - no
   * - 50 ps
     - ff_cold
     - 0.14
     - 8.06 / 3.26
     - 1.37 / 1.41
     - no
   * - 100 ps
     - tt
     - 0.09
     - missing / 18.7
     - 0.39 / 2.15
     - no

The time points include the bench's four runs with vc held. At 50 ps the ff_cold run also missed the rows recovery_ratio and model_agreement, and at 100 ps the hardened recovery at tt was never found (design failures); the 100 ps run at ff_cold was stopped. The strike bench keeps the 20 ps step limit, which holds at tt and lies 0.02 ns outside the 1 ns tolerance on the normal-mode recovery at ff_cold. That recovery enters the row recovery_ratio, which reads 0.550 in the reference and 0.555 at the present setting against at most 0.6.

The routed divider
------------------

The routed divider was trimmed to 39 cells (from 54; the synthesised netlist has 34): the full-rate clock has no tree, the half-rate tree keeps its root buffer, and the ports are unbuffered, with setup and hold closed at all three flow corners (design failures, divider timing). On 400 ns of the lock deck at tt in normal mode, the routed netlist with its net capacitances took 916 s of analysis against 786 s for the synthesised one, with the same number of time points (20,235 and 20,242; two runs side by side on a shared machine, 2026-12-24): 16 % more a whole-PLL run. On the CI run's 430 core-minutes of whole-PLL runs, the routed divider's transistors would have added about 69 core-minutes (12 % of CI's CPU). Every whole-PLL bench now runs the routed netlist all the same: its transistors in the lock bench at tt and in the vco bench, its gate netlist co-simulated everywhere else (below). ``make transistor-divider`` reruns any whole-PLL bench at any corner on its transistors.

Co-simulated divider
--------------------

Before the benches changed, 400 ns of the lock deck at tt in normal mode ran three ways on the same commit, one core each, side by side: with the routed divider's transistors 349 s of CPU, co-simulated 333 s, and co-simulated with ``set xtrtol=7`` 160 s, 0.46 of the transistor run (design failures, co-simulation as dear as the transistors; the setting went in with 48e427f). ngspice had lowered the truncation tolerance to 1 for the XSPICE bridges, which made every analog step finer. Every whole-PLL deck now sets it, so the two dividers' decks keep the same tolerance. Two further savings were not tried: the clock pins' equivalent capacitance in place of the four flops and their wiring as the ring's load, and a finer step limit at clk_div's edges only.

Equivalence
~~~~~~~~~~~

Each pair below ran one commit's deck twice, once with the routed divider's transistors (``KULM_DIVIDER=transistors signoff sim signoff/kulm_clock.toml BENCH --corner CORNER``) and once co-simulated, side by side on this machine (2026-12-25, the strike pairs among eight runs and the lock pairs among five on 8 cores), and ``python3 tools/step_compare.py TRANSISTOR_RUN COSIMULATED_RUN`` compared them with the step study's tolerances: every locked cycle's phase error within 2 ps and its average within 0.2 mV, the same lock cycle, the first div_out edge, the last-ten-cycle phase error and offset within 2 ps and fout within 0.01 MHz; for the strike bench the recovery within 1 ns and the peak within 1 mV. CPU is the user time of each ``signoff sim`` command (``/usr/bin/time``), which includes its block decks and the layout's extraction.

.. list-table::
   :header-rows: 1

   * - Pair (commit)
     - CPU, transistors / co-simulated (s)
     - First div_out edge
     - Lock time (us)
     - Locked cycles: phase error, average
     - Last ten cycles: phase error, offset (ps)
     - Strike: recovery hardened, normal (us); peak
     - Holds
   * - lock, ss_cold, hardened (ac151e9)
     - 1,167 / 516 (0.44)
     - 3.2 ps apart
     - 0.855 / 0.855
     - up to 20.5 ps, 0.27 mV
     - 10.4 / 27.6, 5.5 / 6.6
     -
     - no
   * - lock, ss_cold, normal (ac151e9)
     - 1,239 / 500 (0.40)
     - 5.1 ps apart
     - 0.955 / 0.955
     - up to 12.1 ps, 0.08 mV
     - 17.1 / 25.4, 1.6 / 0.1
     -
     - no
   * - strike, tt (3ac5454)
     - 3,722 / 1,668 (0.45)
     - -29.7 / -44.7 ps hardened, -29.8 / -43.7 ps normal, from 55 ns
     -
     -
     -
     - 0.09493 / 0.09462, 0.19061 / 0.19188; within 0.001 mV
     - no (normal recovery 1.28 ns apart)
   * - strike, ss_cold (3ac5454)
     - 3,581 / 1,569 (0.44)
     - -50.7 / -42.9 ps hardened, -50.2 / -42.9 ps normal, from 55 ns
     -
     -
     -
     - 0.11245 / 0.11164, 0.22245 / 0.22384; within 0.001 mV
     - no (normal recovery 1.39 ns apart)

The strike bench's decks did not change between 3ac5454 and ac151e9, which changed only the lock bench's release. After the pairs, 939dde5 made that release a smooth held current instead of a switch, 0.11 ns later after the same clk_div fall, and the lock runs' stops watch a ramp of the time (design failures, lock run resumed for ever); on 60 ns copies of the ss_cold decks the first div_out edges of both dividers came at the same times to 1 ps as with the switch. The lock pairs were not rerun on it. No co-simulated run of the table printed a time reversal (``div_reversals = 0``), so the late edges that DR37 found did not occur here. On 3ac5454 the lock pair in normal mode at ss_cold started a VCO cycle apart (first div_out edges 1.9 ns apart, lock at 1.055 and 0.955 us), because the fixed release at 10 ns fell 0.1 ns after a clk_div rising edge; the lock bench now releases at clk_div's first fall after 10 ns (design failures, lock bench released the divider on a clock edge), and the hardened pair of that commit, whose release fell 0.26 ns after an edge, locked at the same 0.855 us in both runs with its first div_out edges 9.3 ps apart.

No pair holds at the step study's tolerances. The lock times and the peaks agree, the recoveries agree within 0.3 % (1.4 ns at most), and the first div_out edges within 15 ps; but each locked cycle's phase error differs by up to 12 to 21 ps, with the sign changing from cycle to cycle, and the last-ten-cycle phase error reads 8 to 17 ps higher co-simulated. The cause is the input bridge: XSPICE's adc_bridge posts clk_div's change at the analog time point at which it finds the input past its threshold, with no interpolation to the crossing, so each clk_div edge reaches Icarus up to one analog step late, and the step near the ring's edges runs to the 20 ps limit at the present tolerance. The div_out edge that a clk_div edge launches moves with it. d_cosim's ``delay`` cancels the mean of that lag at f_top (row ``div_cosim_delay``), not its spread from edge to edge. The co-simulated rows therefore carry it: at ss_cold the last-ten-cycle phase error read 8 to 17 ps above the transistor runs, and the static phase offset 1.1 to 1.5 ps apart; ss_hot, ss_cold_hv and ff_cold were not compared. Neither a step limit at clk_div's edges nor a crossing-interpolating bridge was tried; the miss stands in ``signoff/pending`` (``dr37-bridge-quantisation``).
