Design review
=============

The plan was read against the specification before any circuit existed, by reviewers with no part in it, who worked failing cases through by hand and with an event-driven linear model of the loop. Each finding below is kept with its fix and the test or run that covers it. Where that test belongs to a part not built yet, the part stands in ``signoff/pending`` and the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Presetting both vc and x to the lock voltage empties C1, so vc collapses to tens of millivolts and the strike lands in acquisition.
     - blocks every strike row
     - The strike bench presets vc to V480 and x and m to 0 V; every other node starts from a snapshot of a run with vc held at V480 and the detector's reference input tied to div_out.
     - ``benches/strike.tcl`` (its ``.ic`` lines), ``tools/snapshot.py`` with ``tests/test_snapshot.py``, and the pre-strike figures that the bench prints at every corner.
   * - DR2
     - Only four reference cycles precede the strike, too few for a ten-cycle lock value.
     - blocks every strike row
     - The lock value is the mean of the last ten cycles of the run; recovery is missing when the last cycle before the strike is off by more than 1 mV or 100 ps.
     - ``strike_figures`` in ``tools/measure.py``; ``test_late_settling_leaves_recovery_missing``.
   * - DR3
     - The hardened sampled loop can limit-cycle with a fast Kvco although fn_hard passes.
     - blocks ratio and lock at the slow corners
     - zeta centred at 0.8; the V-to-I is degenerated in res_high_po so Kvco falls as Rp rises.
     - Rows ``fn_hard`` and ``loop_stability`` at every corner (model bench, ``benches/model.tcl``, with Ip, Rp, C1, C2, V480, Kvco and f_top from block simulations at the corner; it also prints the Gardner ratio at N = 16); ``recovery_ratio``; ``tests/test_loop.py`` for Gardner's limit and fn.
   * - DR4
     - A sliding cycle average puts hardened recovery on a cliff that moves 25 % with 0.25 ns of strike timing.
     - blocks ``model_analytic``
     - One cycle average per reference edge, centred on it; the band crossing is interpolated; reference edges at 5 ns + k x 50 ns in every bench.
     - ``test_recovery_at_two_strike_phases``; row ``model_analytic`` at every corner, met at four and missed at ss_hot by the same cliff (15.2 %, pending, design failures); row ``model_agreement`` at tt; ``make strike-sweep`` over strike charge and phase.
   * - DR5
     - The divider misses counts at ss_cold, loses feedback edges and pumps vc to the rail.
     - blocks lock at ss_cold
     - Terminal count registered one cycle ahead; the VCO's top frequency clamped under the divider's limit.
     - Row ``divider_at_vco_top`` (vco bench, routed divider) at every corner; row ``divider_setup_slack`` (``benches/divider_flow.tcl``) at ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95; the divider testbench at 660 and 735 MHz.
   * - DR6
     - At ss, -40 C, 1.62 V the buffer's two input pairs leave a gap from 0.53 to 0.82 V.
     - blocks the buffer rows at ss_cold
     - Forward body bias on both pairs and a low current density; the buffer bench is run at ss_cold first.
     - Rows ``buffer_tracking`` and ``buffer_phase_margin`` at ss_cold, run there first (83.5 degrees at 0.8 V and 1.3 mV; with the bodies tied to the sources the margin was about the same and tracking 3.0 mV, so the gap did not show with these wide, low-density pairs).
   * - DR7
     - Current sources sized per device leave a 1.2 % sigma of the up/down difference, so one of 30 samples likely exceeds 3 %.
     - likely fails ``cp_mismatch``
     - Sources sized for a 0.75 % sigma of the difference.
     - Row ``cp_mismatch``, 30 samples at every corner.
   * - DR8
     - The down-side source drops into triode at vc = 0.5 V at ss_hot, not ss_cold.
     - costs a redesign
     - Down-side compliance budgeted at ss_hot, up side at ss_cold.
     - Row ``cp_mismatch`` at ss_hot, whose sweep reaches 0.5 V.
   * - DR9
     - Normal-mode lock at ss_hot takes 2.6 to 2.95 us and misses 3 us with 50 ps of offset.
     - margin
     - zeta at 0.8, the resistor tracking of DR3, and V480 within 0.65 to 0.95 V at every corner.
     - Row ``lock_time`` at every corner.
   * - DR10
     - Sixteen whole-PLL runs do not fit the CI budget as planned.
     - CI time
     - The strike bench runs its modes in parallel and prepares each corner in four 420 ns runs; every PLL simulation uses KLU; the lock bench runs 2.5 us in normal mode and 1.8 us hardened; the drawn blocks' configurations run beside the PLL's.
     - The README's run-time section: CI took 71 minutes on a clean clone (commit 700e7a2), one lock run 16 to 32 minutes with the machine full, both over the plan's 45 and 15 minutes (not met).
   * - DR11
     - A start from reset begins at the VCO's top frequency, where a routed divider may miss counts and hold vc at the rail.
     - PLL never locks from reset
     - f_top bounded to 530 to 660 MHz by a clamp mirrored from ibias; the divider is routed by the kit's stock OpenROAD flow, closed at 1.36 ns with a 5 % derate, and its routed netlist, with each net's extracted capacitance to ground (``tools/div_routed.tcl``), replaces the synthesised one in the vco bench; a lock run from reset at ss_cold. In the lock and strike benches the routed netlist kept CI from finishing in two hours, so they run the synthesised one (pending list, design failures).
     - Rows ``vco_top`` and ``divider_at_vco_top`` at every corner on the routed netlist; rows ``divider_period`` and ``divider_setup_slack``; the lock and strike benches at every corner on the routed netlist once, in the CI run of 530e8f7 (datasheet); ``make lock-from-reset`` at ss_cold in both modes (README: 2.555 us normal, 1.205 us hardened after the release, on the synthesised netlist, cf1e162).
   * - DR12
     - A slow chip at 1.98 V and -40 C cannot reach 480 MHz when the V-to-I current does not follow vdd.
     - lock fails at high supply
     - The ring was measured alone at a fixed current over the supply at each corner, and its starving devices were shortened to 0.18 um until its speed moved alike at every corner. A small share of the V-to-I current then flows from vdd through res_high_po, so the frequency at the lock point moves by at most 3.5 % over the supply at every corner. The corner ss_cold_hv runs every row.
     - Row ``vco_supply`` (the vco bench holds Vc at V480 and runs 1.62, 1.8 and 1.98 V) at every corner and the crossing runs; rows ``vco_high_end``, ``vco_v480``, ``lock_time`` and ``fout`` at ss_cold_hv. The attempts are in the design failures (Ring speed against supply).
   * - DR13
     - The first divider closes at 365 MHz at ss_cold.
     - PLL cannot lock at the slow corners
     - A 2/3 prescaler and a half-rate counter (DR14).
     - Row ``divider_setup_slack`` (+0.011 ns at 1.36 ns and ss_n40C_1v60, routed); row ``divider_at_vco_top`` at ss_cold.
   * - DR14
     - No full-rate counter closes at 1.45 ns at ss_n40C_1v60.
     - divider limit under f_top
     - Only a 2/3 prescaler runs at the VCO rate, its two flops and two nand2 gates placed as kit cells; a loadable counter at half rate with a registered terminal count sets its modulus, so N = 2P + S.
     - Rows ``divider_period`` (1.36 ns), ``divider_derate`` (5 %), ``divider_setup_slack``, ``divider_hold_slack`` and ``divider_route`` from the stock flow (``make div-flow``, ``benches/divider_flow.tcl``). Its minimum pulse width misses by 0.068 ns at 1.36 ns and ss_n40C_1v60 and has no violator at 660 MHz (pending, design failures).
   * - DR15
     - Kvco taken from the range end points reads 458 instead of 800 MHz/V and misleads the model.
     - model rows pass on wrong numbers
     - Kvco is the slope between V480 - 30 mV and V480 + 30 mV, computed in ``tools/measure.py`` from the points the vco bench prints.
     - ``kvco_mhz_per_v`` of the vco bench; ``test_kvco_at_the_lock_point_not_the_end_points`` (floor, 800 MHz/V, clamp); the model and strike benches take Kvco from their own runs at V480 - 30 mV and V480 + 30 mV (``benches/blocks.tcl``), which feed rows ``fn_hard``, ``loop_stability`` and ``model_agreement``.
   * - DR16
     - No clamp fits f_top into 530 to 620 MHz over the corners.
     - VCO range
     - The ceiling is 660 MHz once the prescaler sets the divider's limit. The clamp is 5.4 times ibias, so it follows no resistor, and the ring's pull-ups are low-vt, so its speed at a given current varies little over the corners.
     - Row ``vco_top`` at every corner; the crossing runs (Crossings).
   * - DR17
     - A share from vdd makes V480 follow the resistor corner and leave the 0.65 to 0.95 V window.
     - V480 out of window
     - Vc branch with L = 1 um and V480 centred at 0.79 V at tt.
     - Row ``vco_v480`` at every corner and the crossing runs.
   * - DR18
     - The drawn blocks' DC rows repeat the schematic for any layout that passes LVS.
     - layout matching unchecked
     - ``tools/centroid.py`` reads each matched group's unit positions from the drawn layout and prints the offset of its centroid from the array's centre in unit pitches.
     - Rows ``cp_upsrc_centroid``, ``cp_dnsrc_centroid``, ``cp_upcas_centroid``, ``cp_dncas_centroid`` (kulm_cp), ``buffer_nmos_pair_centroid``, ``buffer_pmos_pair_centroid`` (kulm_cpbuf) and ``rp_centroid`` (kulm_rp); ``tests/test_centroid.py``; the planted fault ``rp_segments_at_one_end``, caught by ``rp_centroid``.
   * - DR19
     - The drawn pump adds a fixed charge per cycle: the static phase offset in normal mode is 52.7 ps at tt and 70.2 ps at ff_cold against 11.0 ps with every block a schematic.
     - stretch offset missed, phase-error margin
     - The bench ``benches/cp_charge.sp`` prints the pump's net charge per locked cycle, driven by the detector, at out = 0.65, 0.80 and 0.95 V. It found the source in the circuit, not only the layout: out's pmos up switch and nmos down switch turn at different levels of their drives' swing, so the down window was the longer (-2.4 to -2.6 fC on the schematic at tt, -3.0 to -4.65 fC drawn). The pull-downs of the out switches' drive gates became 1.5 um: drawn, -2.26 to +0.12 fC in normal mode and -7.2 to +3.7 fC hardened over the corners, at most 55.4 ps at the pump's current (CI run of 729b01f), against 110 ps before. Attempts with weaker pull-ups and with 2 um are in the design failures. The lock bench's offset fell at tt, ss_hot and ff_cold and rose at ss_cold (61.5 / 53.6 ps), where the pump's charge is at most 3.6 fC hardened and 0.42 fC in normal mode, so that offset has another source, not found. The drawn charge still rises with out by about 8 fC a volt for each slice on out, which the schematic does not show.
     - Stretch rows ``static_phase_offset`` (lock bench; missed at ss_cold in both modes in the CI run of 729b01f) and ``pump_charge_offset`` (``cp_charge``; missed at ff_cold and ss_cold_hv in normal mode, out = 0.65 V), at every corner in both modes; the pending row ``dr19-fixed-charge``.
   * - DR20
     - The vco bench reads V480 15 to 20 mV above where the macro settles, so the model's block parameters are off.
     - model parameters, model error
     - Most of the gap went with DR27's repair. What was left was isolated at tt with vc held at 0.80 V, in scratch decks on the circuit of 811d2f2 (before the ring's wiring) that are not kept in the project: fed from an ideal 10 uA, the VCO ran 1.87 MHz slower than fed by the pump's own leg (2.3 mV of V480), the macro's wire loads took 0.5 MHz off, and the deck's settling moved V480 by 0.13 mV. The VCO deck of the block simulations now takes its reference from the pump's leg, with the pump idle, and carries the macro's wire loads; its V480 reads 0.79536 V at tt against 0.7953 V for the macro. The strike bench takes its first V480 from that deck in place of two held runs a corner.
     - Row ``v480_agreement`` (``v480_gap_mv``, printed by the strike bench at every corner); row ``model_agreement``.
   * - DR21
     - model_analytic is missed at ss_hot, where the 3 mV band sits on the tail of the response.
     - binding row pending
     - Analysed in the design failures: the sampled loop's recovery runs a sawtooth over the strike's phase (at ff_cold 0 to 99 ns against the analytic 73.0 to 73.8 ns), because it corrects at reference edges, and 0.2 pC leaves 3.3 mV on C1 against the 3 mV band. Three attempts recorded (finer model steps, an ideal detector, C2 in the analytic response); none closes it. Since the ring's pull-ups changed the miss is at ff_cold (10.8 %), not ss_hot (2.1 %).
     - Row ``model_analytic`` (model bench, every corner), in the pending list with its best figure and its three attempts.
   * - DR22
     - The divider's full-rate flops miss their minimum pulse width at the 1.36 ns closure period.
     - divider limit under its budget
     - The flow takes the clock transition that the vco bench measures at the full-rate flops' pins at ss_cold (0.066 ns, clk_div's rise) in place of an assumed 0.15 ns, so the low pulse needs 0.63 ns against the 0.68 ns of 1.36 ns at 50 % (DR34).
     - Row ``divider_pulse_width_slack`` (``benches/divider_flow.tcl``, the worst slack over the flow's three corners, 0.048 ns at ss_n40C_1v60 on c18dd1d); the vco bench's clk_div transition and low phase at 480 MHz and f_top at every corner.
   * - DR23
     - A mode change while locked moves pbias and ibias: the VCO falls to 65 MHz and then overshoots to 694 MHz.
     - cycle slips, core clock 45 % fast
     - Slices 2 to 4 keep their sources on pbias and ibias in both modes and, in normal mode, steer both currents into the dummy branch through a NAND and NOR drive of their own. The V-to-I takes its reference from vco_bias (DR27). With vc held, the largest move of one output period is at most 0.19 % over the five corners on the extracted pump, against 79.8 % before.
     - Row ``mode_step`` (``benches/mode_change.sp``, ``mode_change_figures`` in ``tools/measure.py`` with its cases in ``tests/test_measure.py``) at every corner; ``make mode-change``, the locked loop's mode lowered and raised at tt and ss_cold (datasheet).
   * - DR24
     - CI took 104.5 minutes on 8 cores, 87 % of the two hours after which a submission does not land.
     - CI time
     - A profile of one clean-clone CI run in core-minutes per bench and corner; lock runs only as long as their figures need; the strike bench's held runs cut to what the start-up needs; the vco bench's sweep and the block benches' ring on the divider's clock load; a convergence study of cheaper step settings. The charge pump's benches ramp out instead of sweeping it in dc (99 core-minutes to 7). The CI run of be848cc took 72 minutes on 8 cores and 530 CPU minutes, against 75 for 0b57203 and 98 for f7a1619; 60 minutes was not reached, and the record names where the rest goes (the strike and lock benches, 485 core-minutes).
     - The run-time record (from ``tools/run_time.py`` on the CI run's folders, ``tests/test_run_time.py``) and the minutes and CPU minutes that ``.ci/run`` prints.
   * - DR25
     - The levers of the plan reach about 0.64 of the cost where 45 minutes needs 0.45.
     - CI budget, room for the blocks still to be drawn
     - The study tried device bypass, a 50 ps step limit and a looser tolerance on the lock bench, and 50 and 100 ps step limits on the strike bench; none held against the 5 ps reference (design failures). The vco bench runs the routed divider only at vc = vdd. The routed divider's clock tree and port buffers were trimmed (54 cells to 39) with its timing closed. The whole-PLL benches run the routed divider, co-simulated wherever no row reads its transistors (DR31).
     - The step study's tables in the run-time record, run by ``tools/step_study.tcl`` (held by commit b71de9c) and compared by ``tools/step_compare.py``; the profile and budget there.
   * - DR26
     - Loose study tolerances could pass a setting that fails model_agreement, and a lock time moves in 50 ns steps.
     - a wrong setting chosen
     - Recovery within 1 ns of the reference at tt; the lock runs compared cycle by cycle over the reference's locked tail (phase error within 2 ps, cycle average within 0.2 mV); a one-cycle move of the lock time accepted only where the reference's deciding cycle lies within those tolerances of 100 ps or 3 mV; static phase offset 2 ps, strike peak 1 mV, fout 0.01 MHz; reference runs at tt and ff_cold.
     - ``tools/step_compare.py`` (its tolerances) and the study's table in the run-time record.
   * - DR27
     - The V-to-I has no reference diode of its own: its offset, clamp and sink gate on the pump's ibias.
     - DR23's repair, V-to-I layout check
     - A cascoded 10 uA leg of the pump (one 32/3 unit on pbias under a quarter of the slice cascode) feeds the new port vco_bias. The V-to-I's own 12/3 diode sits on it, with its offset, clamp and sink units of the same size beside it, so that they can be drawn common-centroid. The vco bench and the block simulations' VCO deck take vco_bias from the leg itself, with the pump idle (DR20).
     - Row ``mode_step``; the vco rows at every corner; row ``v480_agreement``.
   * - DR28
     - The ring carries no estimated wiring, and f_top at ss_hot has 4.6 % left.
     - vco_top fails on the first drawn ring
     - The ring's nodes carry estimated wiring in the schematic (1.2 fF on the loop-back, 0.6 fF on each other ring node, 0.2 fF on each starved source), which took 8.7 % off f_top at tt. The clamp went from 5.4 to 6.4 units, the offset from 1.35 to 1.42 units and the vc branch's degeneration from 20 to 16 squares, which keeps Kvco near the loop's design values (design failures). f_top spans 553 to 634 MHz over the corners and V480 reads 0.799 V at tt. That leaves 4.4 % to 530 MHz and 4.1 % to 660 MHz, short of the 6 % sought at each end, because f_top's spread over the corners grows with the clamp current (14.6 %, where 6 % at each end allows 10.3 %).
     - Rows ``vco_top``, ``vco_v480``, ``vco_supply``, ``vco_low_end``, ``vco_high_end`` and ``divider_at_vco_top`` at every corner; the pending row ``dr28-ring-wiring`` for the margin.
   * - DR29
     - A fixed run length capped the lock time that a run could find at 2.0 us normal and 1.3 us hardened, under the row's 3 us.
     - a lock at 2.1 us failed falsely
     - The lock run pauses at 1.5 us (0.9 us hardened) and, until its locked tail is 0.3 us longer than the ten-cycle window, goes on in 0.1 us steps from where it stopped, up to 3.5 us, so a lock at 3 us still has its window.
     - ``next_stop`` in ``tools/measure.py`` and the stops in ``benches/lock.sp``; ``test_late_lock_is_found_by_continuation`` and the other continuation cases in ``tests/test_measure.py``; rows ``lock_time`` and ``lock_typical``.
   * - DR30
     - The ring's five switching pull-ups were drawn as pfet_01v8_lvt, a device the specification does not allow.
     - every VCO figure on a forbidden device
     - The pull-ups are pfet_01v8 at 1.6 by 0.15 um, sized at ss_cold to the old stage's delay, and the clamp went from 6.4 to 5.55 units, which puts f_top at 532.9 to 659.5 MHz over the corners; V480 reads 0.715 to 0.893 V. The ring's speed now rises with the supply at ss, -40 C and falls with it at the warm corners, and three recorded attempts (the pull-up's width, its n-well tied to its source, the starving devices' length with the offset's supply share) left the spread over the supply at 9.8 to 14.0 % at ss_cold, ss_cold_hv and ff_cold against 5 % (design failures).
     - ``tests/test_devices.py`` with its planted low-vt cell in ``tests/cases/devices``; rows ``vco_top``, ``vco_v480``, ``vco_low_end``, ``vco_high_end`` and ``divider_at_vco_top`` at every corner; the pending row ``kulm_clock:spec:vco_supply``. The VCO's crossings, rerun on the new ring (crossings record), miss f_top and V480 at ff_hot_lv and the supply spread at the two cold crossings.
   * - DR31
     - The divider's cell transistors cost 60 to 75 % of every whole-PLL run, and CI took 90 minutes.
     - CI time, no room for the rest of the core
     - The routed divider's gate netlist runs in Icarus inside ngspice through d_cosim (``rtl/kulm_div_cosim.sv``, compiled by make with the kit's functional cell models) behind a subcircuit with kulm_div's ports (``benches/kulm_div_cosim.spice``): bridges at half the corner's supply, the clock net's cells and wiring and the output buffer as transistors. Every whole-PLL run uses it since the divider was tripled; the vco bench keeps the routed divider's transistors, and the hardened lock runs add the current of the routed divider alone (README, Co-simulated divider). ``make transistor-divider BENCH=... CORNER=...`` reruns any whole-PLL bench on the transistors.
     - The equivalence record in the run-time record (strike at tt and ss_cold, lock at ss_cold in both modes, each both ways on one commit, compared by ``tools/step_compare.py``): lock times, peaks and recoveries agree, the locked cycles' phase error does not (DR37, pending row ``dr37-bridge-quantisation``); the co-simulated runs took 0.40 to 0.45 of the transistor runs' CPU; the CI time that ``.ci/run`` prints.
   * - DR32
     - A co-simulated strike run cannot restore the divider's state from a snapshot, and its first div_out edge comes nine clk_div edges after the release.
     - every strike row
     - The strike runs hold rst_n low and the reference still until 55 ns; the held run that makes the snapshot is co-simulated too, and the release falls midway between the clk_div edges nine and ten before the one that launches the held run's 55 ns div_out edge (``measure.py held``).
     - The strike bench's ``firstedge_normal_ps`` and ``firstedge_hard_ps`` beside the pre-strike phase error and Vc; ``test_release_nine_edges_before_the_launch`` and ``test_release_needs_the_launching_edge``; the equivalence record.
   * - DR33
     - The co-simulated divider's clk_div to div_out delay differed from the routed one's by 1 to 2 ns, which a lock from a fixed start sees as a phase step.
     - equivalence fails at ss_cold
     - d_cosim's ``delay`` is set at each corner (``div_cosim_delay`` in ``benches/blocks.tcl``) from the gap that the vco bench measures between the co-simulated and the routed divider on the ring at f_top; the release falls midway between two clk_div edges (DR32), in the lock bench at clk_div's first fall after 10 ns, since a fixed release 0.1 ns after a rising edge started the two dividers a VCO cycle apart at ss_cold (design failures).
     - Row ``div_cosim_delay`` (the gap within 5 ps at every corner); the equivalence record's first div_out edges, 3.2 to 15 ps apart.
   * - DR34
     - At the flow's assumed 0.15 ns clock transition the full-rate flops' minimum pulse width caps the divider at 664 MHz at ss_cold, and no closure at 1.36 ns passes at 50 % duty.
     - divider pulse width, the room over f_top
     - The vco bench measures clk_div's transition and low phase at the full-rate flops' pins at 480 MHz and at f_top; the flow takes the measured 0.066 ns. The flow bench prints the worst pulse-width slack over its corners (0.048 ns at ss_n40C_1v60), and ``tools/div_ceiling.tcl`` gives each corner's ceiling as the lower of the setup and pulse-width limits.
     - Rows ``divider_pulse_width_slack`` and ``vco_fmax_*`` at every corner; the vco bench's clk_div figures.
   * - DR35
     - Voters in the counting loop of a hardened divider do not fit the half-rate period at ss_n40C_1v60.
     - the hardened divider
     - Each of three copies of the half-rate state (reset synchroniser, count, terminal count, load flag, output flop) counts from its own state; each load flag is registered from the majority of the three terminal counts, and div_out is the majority of the three output flops, so no voter sits in the counting loop. The modulus is one flop fed by the majority of the load flags, clocked ahead of the half-rate root buffer; the prescaler and the full-rate synchroniser stay single. The flow closes at 1.36 ns with 0.036 ns of setup slack at ss_n40C_1v60 (README, Divider).
     - Rows ``divider_setup_slack``, ``divider_hold_slack`` and ``divider_pulse_width_slack`` on the tripled netlist at the flow's three corners; the upset test of the divider bench (``tests/divider/kulm_div_upset_tb.sv``, rows ``divider_upset_tripled``, ``divider_upset_single_periods`` and ``divider_upset_single_cycles``, the last pending); the planted fault ``div_voter_one_copy_twice``; the whole-PLL upset bench (``benches/upset.tcl``, rows ``upset_slip_*`` and ``upset_recovery_*`` at every corner), all in the CI run of 611717b, and rows ``upset_count_phase_*``, added after it on figures that it printed; the same bench on the single divider and ``make divider-strike``, recorded once (README, Upsets in the locked loop). Two findings of the upset test stay open in ``kulm_clock:spec:divider_upset_single_cycles``: an upset of the full-rate synchroniser's second flop resets the prescaler's hold flop and costs two VCO cycles, and so does the toggle flop flipped in the cycle where the modulus holds it.
   * - DR36
     - The co-simulation keeps 122 of the divider's transistors and costs 0.36 to 0.44 of a transistor run, not a quarter, so CI would not close after the rest of the core.
     - CI budget
     - Measured first: 400 ns of the lock deck at tt, co-simulated as it runs, took 333 s of one core against 349 s with the transistor divider, because ngspice lowers the truncation tolerance to 1 in a deck with XSPICE devices; with ``set xtrtol=7`` it took 160 s, 0.46 (design failures). The clock pins' equivalent capacitance as the ring's load was not tried.
     - The profile and budget line in the run-time record; the CI time that ``.ci/run`` prints: 39 minutes and 261 CPU minutes in the CI run of d474908, within the plan's 50 minutes and 370 CPU minutes, once the strike bench's runs end 0.3 us after the recovery and its window (57 minutes and 351 CPU minutes in the CI run of cb6e326, when they ran to 2.0 us). The CI runs of 729b01f and 5d284ea took 54 and 52 minutes on a machine that ran the same decks about 40 % slower (pending row ``ci-time``). With the tripled divider every lock run co-simulates it, which saved about as much as the new upset bench costs: the CI run of 611717b took 60 minutes and 403 CPU minutes on the same machine, and that of 8b95a8d, the same circuit, 81 minutes and 580 CPU minutes on a day the machine ran slower.
   * - DR37
     - When ngspice rejects a step after Icarus has advanced, the shim takes the clock edge late by 5 to 15 ps.
     - equivalence cycles off, phase error rows
     - Every co-simulated run counts the shim's time-reversal lines, takes them out of the log and prints the count and the largest (``div_reversals``, ``div_reversal_max_ps``). ``set xtrtol=7`` was tried for its cost (DR36); a step limit at clk_div's edges was not tried. No run of the equivalence record printed a reversal, yet its locked cycles differ by up to 20.5 ps, because the input bridge posts clk_div's crossing at an analog time point, up to one step late; that stays open (``dr37-bridge-quantisation`` in ``signoff/pending``).
     - The printed counts of every co-simulated bench; ``tools/step_compare.py``, which lists each cycle that differs by more than 2 ps with the late edges before it (``test_differing_cycles_carry_the_late_edges_before_them``); the equivalence record.
   * - DR38
     - In a hardened lock at tt, N = 28, from 0.8 V, the ring ran up to 700 MHz for about ten periods against an f_top of 619.7 MHz: vco_bias rose by 13 mV with the pump's pumping in acquisition, and the clamp copied it.
     - divider miscount in acquisition
     - The clamp mirror's gates sit behind a 1 MOhm (res_high_po, 3,400 squares) and 1.8 pF (cap_mim_m3_1) low-pass from vco_bias, so the clamp copies its mean over several microseconds (the 1.8 pF and the clamp's own gates behind 1 MOhm: a pole of 4.7 us at tt and 5.6 us at ss_cold in an ac run of the V-to-I alone on 2c6242c, vco_bias fed 10 uA, vc 0.8 V, a deck not kept in the project) and no node that the pump moves in acquisition; the clamp is not lowered for it. The held-out case rerun on the present ring (a copy of the lock bench with N = 28, ``KULM_DIVIDER=cosim signoff sim signoff/kulm_clock.toml lock --corner tt --at hard=1`` on be81d95, not kept in the project) locked at 0.605 us to 560.00 MHz with a shortest single period of 657.7 MHz, against the vco bench's f_top of 658.5 MHz at tt; its bias nodes were not saved.
     - Rows ``vco_fmax_tt``, ``vco_fmax_ss_hot``, ``vco_fmax_ss_cold``, ``vco_fmax_ss_cold_hv`` and ``vco_fmax_ff_cold`` (the lock bench's shortest single period in both modes, 5 % inside the divider's ceiling at the corner); the held-out N = 28 run above.
