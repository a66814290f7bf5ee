Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

PFD reset pulse of 1.1 ns
-------------------------

The first reset chain, four inverters with 0.5 um channels, gave a reset pulse of 1.11 ns at tt, twice the 600 ps ceiling. Most of the delay was not in the chain. The clear line drove eight gate inputs of the two flops from a minimum inverter, and the flop's output NAND was minimum size, so the flop alone took 240 ps to clear. The chain was cut to two inverters, the last one sized for the clear line, and the output NAND doubled. The pulse is now 339 ps at tt, 490 ps at ss_cold, 471 ps at ss_hot and 270 ps at ff_cold (pfd bench, ``signoff sim`` at each corner).

Strike bench start phase
------------------------

The plan aligned the first feedback edge with the first reference edge by choosing when the divider's reset is released. The divider counts VCO edges, so a later release moves that edge only in whole VCO periods (2.08 ns), and a misalignment of up to 1 ns was left. In normal mode 1 ns of phase error moves the cycle-averaged Vc by about 4.5 mV (Ip Rp times the error over the reference period), which the loop has not removed by the last cycle before the strike, so the pre-strike gate of 1 mV would fail. The bench then chose among ten starting states of the ring, a tenth of a period apart, by simulating all ten with Vc held at V480; those ten runs, at five corners at once, were a large part of why every strike bench ran past its time-out in the CI run of ae8e5a6.

Started from V480 with the ten starts removed, the present design still did not start locked at any corner: the phase error of the last cycle before the strike was 240 to 680 ps (``signoff sim ... strike`` at tt, ss_hot, ss_cold and ff_cold, 1.3 us runs, 2026-12-23). V480 had been read from 20 VCO periods at 50 to 92 ns of runs with Vc held, and the VCO is not settled then. With the reference held low, the down current comes on at the first div_out edge and the pump's dummy branch slews to the rail; ibias, which the pump and the V-to-I share, moves by up to 4 mV over the first 300 ns, and the VCO's frequency with it by up to 1.3 % from its settled value (478.6, then 489.4, settling at 483.2 MHz over successive divider periods at fixed Vc, tt, an 800 ns run with the reference held low). V480 was 4.7 mV too high at tt and 5 mV too low at ss_cold against the Vc at which the loop itself settles. The bench now ties the detector's reference input to div_out in its held runs, so the pump gives only its reset pulses as in lock, reads the frequency over one whole divider period after 290 ns, and starts each mode from a snapshot: every node voltage of the macro, read 5 ns before a div_out edge of a held run in that mode (``tools/snapshot.py``), so the reference edges stay at 5 ns + k x 50 ns. V480 then reads 0.78211 V at tt and 0.80446 V at ff_cold (``signoff sim ... strike`` on the new bench), against 0.78213 and 0.80442 V for the cycle-averaged Vc at which the loop settled in the last ten cycles of the earlier 1.3 us strike runs.

Detector flops started against their clocks
-------------------------------------------

The first strike runs found vc falling by 0.35 V in the first 10 ns, before any reference edge. The benches cleared the detector's outputs with an initial condition, but the down flop's clock (div_out, high while the divider is held in reset) was already high, and its inner nodes were left in the state of a captured edge. Once released, the flop set itself, and the down current ran until the first reference edge 55 ns later. Every inner node of both flops is now given the state that a cleared flop has with its clock where the bench holds it.

VCO short of 480 MHz at the slow, low-supply corners
----------------------------------------------------

The first-cut VCO topped out at 477 MHz at ss_hot and 380 MHz at ss_cold (vco bench in the CI run of 6c3777b), so the PLL could not lock there. One attempt widened the starving devices and their bias masters three times. The ring then ran far from the starved law at tt (f_top 1,486 MHz, the divider failed), and with the master widened further to bring tt back, f_top spread from 485 MHz at ss_cold to 1,156 MHz at tt. The attempt was reverted.

The ring was then measured alone, fed with a fixed starving current. At 1.62 V and ss, -40 C it reached 600 MHz at 30 uA, so the ring itself was not short of speed. The V-to-I was: its clamp, built from vdd and resistor shares, gave far less current at ss_cold than at tt. At a given current the ring still ran 15 % slower at ss_cold than at tt and 3 % faster at ff, 125 C, 1.62 V, a spread of 1.20 against the 1.245 of the 530 to 660 MHz window. The pull-up of each stage is the cause. At ss, -40 C and 1.62 V the standard pfet's threshold takes most of what the starving pfet leaves. A standard pfet of 1.0 um beside a low-vt pfet of 0.6 by 0.35 um in each pull-up kept the ring's speed at a given current within 9 % over the five corners at their own supplies (521 to 570 MHz at 30 uA), against 20 % before. The clamp became a multiple of ibias, mirrored from the charge pump's reference diode, so f_top follows no resistor, and f_top was 567 to 609 MHz over the five corners. The ring was reworked once more for its supply dependence (next section), and its pull-ups are now wholly low-vt.

Ring speed against supply
-------------------------

With the first corrected ring (standard and low-vt pull-ups side by side, starving devices 6 by 0.5 um) the frequency at the lock point moved by 5.1 % at tt, 5.4 % at ss_hot, 9.0 % at ss_cold, 7.4 % at ss_cold_hv and 6.5 % at ff_cold over 1.62 to 1.98 V, against a limit of 5 % (row ``vco_supply``). Measured alone at a fixed starving current, that ring slowed with the supply at tt and ff, close to the starved law (f(1.98 V) over f(1.62 V) of 0.80 to 0.90), but held its speed at ss, -40 C (0.99 to 1.04), where the pull-up has little headroom at 1.62 V. A share of the V-to-I current from vdd corrects one sign only, so no share could meet the row at every corner.

Fourteen rings were then measured alone at a fixed current over the supply (pull-ups all low-vt, wider or narrower starving devices, a low-vt switch). Doubling the starving widths stored charge on their drain nodes and ran the ring far from the starved law. The channel length of the starving devices turned out to set the spread between corners: at 0.5 um ff slowed most with the supply, at 0.15 um ff sped up most through the devices' output conductance, and at 0.18 um the ratio stayed within 0.91 to 0.99 at every corner. The ring now has starving devices of 2.16 by 0.18 um and 1.08 by 0.18 um (1:1 with their masters) and single low-vt pull-ups of 1.2 by 0.35 um. The V-to-I was rescaled to suit in three steps: the vdd share halved, a fixed offset of 1.35 times ibias added to place V480, the Vc branch widened to eight 4/1 devices over 20 squares of degeneration for the Kvco, and the clamp raised to 5.4 times ibias. The spread is now 1.4 to 3.5 % over the five corners (vco bench, README). Kvco now spans 521 MHz/V at ss_hot to 1,010 MHz/V at ff_cold, and the small starving devices mirror with more mismatch than the long ones did; no mismatch run covers the VCO.

Divider timing at the slow corner
---------------------------------

The first divider, a down-counter that compared and reloaded in one VCO cycle, needed 2.74 ns at ss_n40C_1v60 against the 2.08 ns of 480 MHz. It was rebuilt as a 2/3 prescaler at the VCO rate and a loadable 4-bit counter at half rate with a registered terminal count. Synthesis took the complement of the toggle flop through an inverter, which left no room for the nand2 at the slow corner, so the prescaler's two flops and two nand2 gates are kit cells placed in the RTL. The first version of the prescaler then failed its removal check by 63 ps at ss_n40C_1v60, because the hold flop's reset was released by a synchroniser flop whose clock-to-Q (0.71 ns) is shorter than the removal time (0.77 ns). A delay gate on the release fixed it. Mapped at tt, abc chose or4 gates that took 1.40 ns at the slow corner; it now maps at ss_n40C_1v60 without three- and four-high stacks. Unplaced, the full-rate stage then needed 1.19 ns raw and 1.25 ns derated at ss_n40C_1v60 (OpenSTA on the synthesised netlist, before the flow existed).

OpenSTA also reports a minimum clock pulse width of 1.51 ns at ss_n40C_1v60 for a 50 % duty cycle, above the 1.36 ns target. The kit's pulse-width tables have three slew points, from 0.55 ns at 0.01 ns slew to 4.17 ns at 2.5 ns, and the figure is their interpolation at 0.15 ns. The gate netlist divides correctly up to 1 GHz in ngspice at ss_cold, so the table was taken as pessimistic. On the routed divider (``make div-flow``, the flow's SPEF, 5 % derate) the check still fails at 1.36 ns and ss_n40C_1v60: the low pulse at the full-rate flops is 0.536 ns against 0.604 ns, because the clock loses 0.14 ns of its low phase in the tree. At 1.515 ns, the period of the highest f_top allowed (660 MHz), OpenSTA finds no violator, and the routed netlist divides by 24 at f_top in ngspice at every corner (row ``divider_at_vco_top``). No row prints the pulse width, so the miss at 1.36 ns stands in the pending list.

Rp units drawn a b a b
----------------------

The plan drew Rseg1 and Rseg2 interleaved unit by unit as a b a b between dummies. Their centres then lie half a pitch either side of the common centre, so a linear gradient moves the tap ratio to first order, and the centroid row reads 0.5 pitch. The row is drawn a b b a, which puts both centres on the common one.

Bench failures met on the way
-----------------------------

The first whole-PLL lock run gave no figures after 25 minutes. Its initial conditions named the detector flops' outputs by their names inside the flop (xfup.q), which do not exist in the flattened netlist, and signoff voids a run on ngspice's warning. The outputs are the detector's own nets (qup, qdn), and the decks now name those.

In the first clean-clone CI run the strike bench measured nothing at ss_cold_hv. Its runs with vc held counted forty VCO periods from the twentieth rising edge in 150 ns, which a VCO near 340 MHz at vc = 0.7 V does not reach. The count is now twenty periods from 50 ns.

In the same run the ff_cold lock run in normal mode was stopped by the bench's 40-minute time-out while eight whole-PLL runs shared the machine. Alone it takes 32 minutes. The lock bench now has 90 minutes and the strike bench 60.

Phase offset at ss_cold from a slow feedback edge
-------------------------------------------------

In the first run of every corner on the rebuilt divider, the PLL locked at ss_cold to 480.00 MHz but with a static phase error of 118 ps in normal mode and 148 ps in hardened mode, over the 100 ps of the lock criterion, so its lock time was missing (CI run on commit ee42fa8, stopped once the lock runs had ended). The charge pump with the detector, driven with aligned edges at ss_cold, pumps a net charge of 0.3 to 0.8 fC a cycle, under 7 ps of offset, so the loop was not the cause. The divider's last flop drove the div_out pin, its wire and the detector's input itself, and its edge took 808 ps from 10 to 90 % at ss_cold against the reference's 80 ps. The detector fires at its own threshold on that slow edge, 117 ps from the pin's mid-point, where the bench measures the phase. div_out is now driven by a clkbuf_4 behind the flop.

Planted buffer fault missed once the buffer was drawn
-----------------------------------------------------

The planted fault that leaves out the buffer's compensation capacitor patched the schematic only. Once the buffer was drawn, every whole-PLL and buffer row ran on its extracted layout, so the patch changed nothing that was simulated, and the CI run of ae8e5a6 reported the fault as not caught. The patch now leaves the capacitor out of the schematic and of the layout script together, and the fault rebuilds the layouts; on the extracted netlist the phase margin then falls to 47.8 degrees at tt (``signoff sim ... buffer --corner tt`` on a patched copy).

CI past its two-hour limit
--------------------------

The CI run of ae8e5a6 did not finish within the two hours that CI allows. Its whole-PLL work was ten lock runs of 3.5 us, and at each corner ten ring-start runs, four runs with Vc held and two strike runs of 2.5 us; the five strike benches started up to ten simulations each at once, on eight cores already full. Each whole-PLL run costs 0.6 to 0.7 s of a core per simulated nanosecond when the machine is full, so that work alone needed about 100 minutes of the whole machine. The ring-start runs are gone (see the strike bench's start above), the lock runs are 2.5 us in normal mode and 1.8 us hardened, and KLU takes a fifth off each run; the CI run of 700e7a2 took 71 minutes.

Stock flow on the divider
-------------------------

Three traps of the stock flow were met on the first routed divider. The two slow Liberty files (ss_n40C_1v60 and ss_100C_1v60) share their cell names, and read into one corner OpenSTA kept only the last, so the slack changed with the order of reading. Each slow library now has a corner of its own (``CORNERS = slow hot fast``). The prescaler's cells are kept as drawn with ``set_dont_touch``, but ``global_connect`` then left them unpowered (ODB-0383) and the tree builder stopped on a dont_touch flop (ODB-0370). The flag is lifted around the power grid and the tree and set again after them, and the supply pins of those cells were checked in the final database. With three corners loaded at once, the flow's own last report gives -0.04 ns on the path from ``modulus`` to the prescaler's hold flop, while the bench, one corner at a time, gives +0.011 ns at ss_n40C_1v60. The half-rate clock's latency then mixes the corners, as the sign-off notes on a stock flow warn, and the bench's figure stands.

Detector reset pulse read from the wrong edge
---------------------------------------------

The first model bench read the detector's reset pulse from the second rising and the second falling edge of each output. At ss_cold the first down pulse did not reach half the supply, so the second falling edge belonged to the next cycle and the pulse read -24.5 ns. The model then ran with a negative reset delay and measured nothing (``signoff sim ... model`` at five corners). Both edges are now taken after 50 ns, and the bench stops on any block parameter that is not positive. The pulse reads 482 ps at ss_cold.

Model against the analytic response at ss_hot
----------------------------------------------

The model's hardened recovery meets the analytic second-order response within 0.2 to 7.1 % at tt, ss_cold, ss_cold_hv and ff_cold, and misses by 15.2 % at ss_hot (0.1045 us against 0.0907 us, ``signoff sim ... model`` at five corners, 2026-12-23). The analytic response has no sampling. The sampled loop corrects the phase once a reference period, and its cycle-averaged deviation decays a little later than the continuous one. At ss_hot the cycle averages 105 ns after the strike are 2.987 mV (model) and 2.73 mV (analytic), on either side of the 3 mV band only by a small margin, so the interpolated crossing falls in a different cycle for each. Delaying the analytic response by half a reference period gives 0.1156 us, so the model lies between the two.

Two attempts were recorded. A step of 1 ps in place of 5 ps and a vc sample every 5 ps in place of 20 ps gave 0.104518 us against 0.104519 us, so the figure is not a numerical error of the model. An ideal detector (reset pulse 20 ps, equal up and down currents) gave 0.104516 us, so it is not the detector's reset pulse or the pump mismatch either. A change to the loop that moves the crossing into the other cycle was not tried, because it would tune the loop to the measurement rather than to a requirement. The row stays in the pending list with its best figure, 15.2 %.

Model against the analytic response at ff_cold
----------------------------------------------

Since the ring's pull-ups changed, row model_analytic misses at ff_cold (10.8 %: model 65.8 ns, analytic 73.8 ns, hardened, CI runs of cb6e326 and d474908) and meets at ss_hot (2.1 %). At ff_cold the hardened loop is the fastest of the five corners (fn 1.93 MHz, about a tenth of the reference), so the response is back near the band within one or two reference cycles, and a 0.2 pC strike leaves 3.3 mV on C1 alone, just over the 3 mV band: the recovery is decided by whether the first cycle averages after the strike land just over or just under 3 mV.

Against strike phase. Scratch runs of the loop model and of the analytic response with the block parameters of the CI run of d474908's model bench (a script outside the project that calls ``tools/strike_sweep.py``'s model run and ``tools/loop.py``'s analytic response, at nice 19 beside the CI run of 6fe6131), hardened, the strike moved across one reference period in 5 ns steps: at ff_cold the model's recovery reads 99.1, 92.9, 86.5, 79.4 and 63.0 ns for strikes 50 to 30 ns before a reference edge, 0 for strikes 25 to 10 ns before it (no cycle average after the strike leaves the band), and 65.8 ns at the bench's 5 ns, while the analytic response reads 73.0 to 73.8 ns at every phase. At tt the model reads 40.4 to 102.7 ns against 81.7 to 84.0 ns, at ss_hot 83.9 to 118.8 ns against 93.2 to 95.5 ns. The sampled loop corrects at the reference edges, so its recovery ends at an edge and falls by about the strike's advance between edges, a sawtooth a reference period long; the continuous response has no edges and follows the strike. How far the sampled correction lags the continuous one therefore runs from about -25 ns to +25 ns with the phase at ff_cold's loop parameters, and at the bench's phase the model leads. The error at the bench's phase is 10.8 % at ff_cold, 3.6 % at tt and 2.1 % at ss_hot, and over the phases 8.4 to 100 %, 1.1 to 51.5 % and 0.8 to 26.4 %.

Third attempt, in the analytic response: C2 added, as a continuous third-order loop integrated numerically (the same scratch script, 5 ps steps), gave 84.3 ns at ff_cold, further from the model's 65.8 ns (22 %) and near the transistors' 86.1 ns; the second-order response the row names stays at 73.8 ns. C2 does not explain the gap; the sampling does. No change of the model, the analytic response or the loop that a requirement asks for closes it, and one chosen to move the crossing into the other cycle would tune the loop to the measurement. The row stays in the pending list with its best figure, 10.8 % at ff_cold, after three recorded attempts.

CI past two hours with the routed divider
-----------------------------------------

With the routed divider in every whole-PLL bench, the clean-clone CI run of 530e8f7 could not finish within the two hours that CI allows. After 114 minutes its last strike run (ff_cold) was at 2.0 of its 2.5 us, and the model bench, most of the charge-pump samples and the faults had not run, so the run was stopped there. The routed netlist holds 54 cells against the synthesised 34: a clock tree of six clkbuf_8 and two load cells, six port buffers and upsized half adders, about 280 more MOSFETs, which raised the macro's count from about 810 to about 1,090. A hardened lock run at tt took 19.7 minutes against 15.2 in the CI run of ce565fe, a normal one 27 against 21, and the 2.5 us strike runs about 60 minutes with fourteen processes on the eight cores. A trial of the flow with no port buffers and one cluster for the clock tree gave nine clkbuf_4 and a setup slack of -0.017 ns, and was dropped. The routed netlist now stands in the vco bench, where row ``divider_at_vco_top`` judges it at f_top at every corner, and the lock and strike benches run the synthesised netlist. The lock and strike figures of that run, on the routed divider at every corner, are kept in the datasheet.

Divider clock tree removed whole
--------------------------------

The routed divider's clock tree and port buffers were trimmed to make every whole-PLL run cheaper (54 cells down to 39). Removing every tree buffer, the half-rate root included, left half_clk_buf (clkbuf_1) alone on the nine half-rate flops. Its slower edge delays the launch of modulus, so at ss_n40C_1v60 the path from modulus to the prescaler's hold flop missed setup by 0.229 ns, and count[0] to count[3] by 0.045 ns (37 cells, 0 route violations, ``benches/divider_flow.tcl``). The root clkbuf_8 of the half-rate tree is kept; the full-rate clock has no tree, no dummy loads and no port buffers, and setup repair only resizes and swaps pins. The worst setup slack is then 0.028 ns and the worst hold slack 0.116 ns over the three corners.

Cheaper step settings for the whole-PLL benches
-----------------------------------------------

Three settings were tried on the lock bench to make CI cheaper, against a reference run with a 5 ps step limit and a relative tolerance of 1e-4 (``make step-study`` on b568c7e, lock runs at tt and ff_cold from vc = 0.8 V, compared by ``tools/step_compare.py`` over the reference's locked tail). None held, so the whole-PLL benches keep the 20 ps step limit, trapezoidal integration and the default tolerances.

Device bypass (``option bypass=1``) keeps the number of time points, because the 20 ps limit sets them, and skips the evaluation of devices whose terminals barely moved. In the hardened run at tt the locked phase error moved from 11.0 ps (reference) to 32.8 ps and fout from 480.007 to 479.982 MHz, and cycle by cycle the phase error differed by up to 48 ps and the cycle average by 1.1 mV. In normal mode the run at 2.2 us had not locked (phase error 111 ps over the last ten cycles), where the present setting locks at 1.705 us. The ring's frequency with vc held also wandered by up to 0.07 % from one divider period to the next, against 0.002 % without bypass. That points to the cause: a bypassed device keeps its last currents while its terminal voltages move by less than the tolerances, and the loop integrates the ring's resulting frequency error as phase.

A 50 ps step limit halves the time points (34,437 against 69,370 in the hardened run at tt). The locked phase error moved to 31.3 ps against 11.0 ps, fout to 480.028 MHz, and cycle by cycle the phase error differed by up to 34 ps and the cycle average by 3.0 mV. The ring's frequency depends on the step, and the loop absorbs the shift into vc and the phase.

A relative tolerance of 2e-3 in place of 1e-3 saved 2 % of the time points (68,107), because the step limit, not the truncation error, sets almost every step; it moved the locked phase error by 3.6 ps. It costs as much as the present setting and was dropped.

Step limits of 50 and 100 ps were then tried on the strike bench (``STUDY_BENCHES=strike make step-study SETTINGS="tmax50 tmax100"`` on ddd82e0, at tt and ff_cold). Against the reference (5 ps, reltol 1e-4), 50 ps moved the hardened recovery at tt by 1.6 ns (103.7 against 102.1 ns) and the hardened peak by 1.35 mV (75.7 against 77.0 mV), beyond the study's 1 ns and 1 mV; at ff_cold the hardened recovery read 96.9 ns against 88.8 ns, which missed the rows recovery_ratio (0.612 against at most 0.6) and model_agreement (29.8 % against at most 20 %). At 100 ps vc at tt never came back within 3 mV of the V480 that the bench had read with the same step limit, so recovery was missing; the 100 ps run at ff_cold was stopped once that was seen. V480 itself moved with the step (0.7842 V at 50 ps and 0.7883 V at 100 ps against 0.7821 V at 20 ps, at tt), which is the ring's frequency shifting with the step, as on the lock bench. The 50 ps runs took 56,500 time points against 126,400 at 20 ps. The strike bench keeps the 20 ps step limit.

The present setting itself lies outside the study's tolerances of the reference: cycle by cycle its locked phase error differs by up to 4.1 ps at tt and 7.3 ps at ff_cold and its cycle average by up to 0.43 mV, and at ff_cold the hardened lock is found one cycle later (0.655 against 0.605 us). Those differences are a few percent of the rows' limits (phase error 100 ps, lock time 3 us), and a 10 ps limit would double the cost of every whole-PLL run, so the present setting stands, with its difference from the reference recorded in the run-time record.

Mode change while locked
------------------------

The first pump switched the gates of slices 2 to 4 between the rails and the bias lines. Raising ``hard`` connected several picofarads of idle gate (about 430 um2 of NMOS and 1,150 um2 of PMOS) straight onto ibias and pbias, which a 10 uA reference holds. ibias was also the reference of the V-to-I's offset, clamp and sink, so the VCO lost its current. Locked in normal mode at tt with ``hard`` raised at 2.5 us, the VCO fell to 65 MHz within 40 ns, the divider's edges slipped by half a reference period, vc was pumped to 1.20 V, and the VCO then ran at up to 694 MHz, 45 % over 480 MHz, for about 150 ns. With vc held, the mode-change bench read a move of 79.8 % at tt on the schematic.

Slices 2 to 4 now keep their sources on pbias and ibias in both modes. In normal mode a NAND and NOR drive in each slice steers both their currents into the dummy branch, where up and down cancel, and the mode selects only where the current goes. The V-to-I has its own reference diode on a new port, vco_bias, fed by a cascoded 10 uA leg of the pump that the mode never touches. The mode-change bench now reads at most 0.19 % over the five corners on the extracted pump, where the bench's own floor (the spread of single periods with the mode still) is about 0.07 % (``signoff sim ... mode_change`` on 811d2f2).

f_top margin after the ring's wiring
------------------------------------

The ring's estimated wiring (1.2 fF on the loop-back from stage 5, 0.6 fF on each other ring node, 0.2 fF on each starved source) took f_top from 596.2 to 544.1 MHz at tt, and below 530 MHz at ss_hot (506.1), ss_cold (517.9) and ff_cold (518.3 MHz). Raising the clamp from 5.4 to 6.45 units and the offset from 1.35 to 1.78 units brought every corner back inside the window, but not with 6 % left at each end. The spread of f_top over the corners grows with the clamp current, because the ring runs short of headroom at ss, 125 C and 1.62 V: from 5.4 to 6.45 units f_top rose 9.3 % at ss_hot and 14.2 % at ss_cold_hv, and the spread went from 9.3 % to 14.3 %, where 6 % at each end allows 10.3 %. With the VCO fed by the pump's own leg (DR20) the clamp was set to 6.4 units, the centre of the window, and f_top spans 553.1 to 633.9 MHz (``signoff sim ... vco`` on 908e465), 4.4 % and 4.1 % from the ends. A wider margin needs the clamp to track the ring's speed over the corners, or a ring with more headroom, not a new trim.

Kvco lost to the offset
-----------------------

The first re-centring after the ring's wiring raised the V-to-I's fixed offset from 1.35 to 1.78 units to hold V480 at 0.795 V at tt. The vc branch then carried less current at V480, where its transconductance is lower, so Kvco fell from 811 to 690 MHz/V at tt and from 521 to 412 MHz/V at ss_hot. The damping fell with it (zeta 0.75 at tt and 0.68 at ff_cold, hardened), and the model's recovery moved away from the analytic second-order response at four corners instead of one: 13.3 % at tt, 62.1 % at ss_hot, 22.7 % at ss_cold and 17.2 % at ff_cold (``signoff sim ... model`` on 908e465). The vc branch's degeneration was cut from 20 to 16 squares and the offset to 1.42 units, which restores Kvco to 838 MHz/V at tt (497 to 1,083 MHz/V over the corners) with V480 at 0.799 V, and row model_analytic then misses only at ss_hot, as before the wiring (19.9 %, ``signoff sim ... vco model`` on ea71d0c).

Low-vt pull-ups in the ring
---------------------------

The ring's five switching pull-ups were drawn as pfet_01v8_lvt (1.2 by 0.35 um) for headroom at ss, -40 C and 1.62 V, a device outside the specification's list. They are now pfet_01v8 at the shortest length, 0.15 um, and a pytest case reads every cell file and fails on any other device. The width was set at ss_cold, where the headroom is least. At 1.0 um the ring ran faster than with the low-vt pull-ups (f_top 633.6 against 580.8 MHz, V480 0.814 against 0.879 V), because the narrower gate loads the stage before it less. At 1.6 um f_top read 586.0 MHz and V480 0.882 V, and at 2.4 um 513.0 MHz and 0.982 V, so 1.6 um was kept (``signoff sim ... vco --corner ss_cold`` on 38fe497, the other widths on copies of it).

The standard pull-up does not follow the corners as the low-vt one did. With the V-to-I unchanged, the vco bench reads as follows (``signoff sim ... vco`` at each corner, on 38fe497 at ss_cold and ff_cold and on c2c3fb5 at the others, which differ only in a filter that moves no DC level).

========== ============== ======== ========================== ==================
Corner     f_top (MHz)    V480 (V) Spread, 1.62 to 1.98 V     Kvco (MHz/V)
========== ============== ======== ========================== ==================
tt         727.4 (619.7)  0.707    3.4 %                      908
ss_hot     673.4 (553.3)  0.705    1.8 %                      664
ss_cold    586.0 (580.8)  0.882    12.7 %                     713
ss_cold_hv 695.8 (633.9)  0.815    10.0 %                     906
ff_cold    738.9 (609.0)  0.722    8.6 %                      1,135
========== ============== ======== ========================== ==================

The figures in parentheses are those of the low-vt ring, whose spread over the supply was 1.3 to 2.6 %. f_top now spreads by 1.26 over the corners, against 1.245 for the 530 to 660 MHz window, so no scaling of the clamp, which copies a fixed current, centres every corner. The slowest corners run at 1.62 V and the fastest at 1.98 V, so a clamp whose current falls with the supply would narrow the spread. At ss_cold the frequency at V480 rises with the supply (480.2, 516.0 and 541.1 MHz at 1.62, 1.8 and 1.98 V). Wider pull-ups did not reduce the spread (13.2 % at 2.4 um), and a pull-up with its n-well tied to its own source gave 11.1 % at ss_cold and 2.8 % at tt, with f_top at 610.8 and 750.3 MHz (the same command on copies of 38fe497). The rows vco_top and vco_supply are not met on this circuit, and the V-to-I has not been re-centred for it.

Supply spread of the standard pull-ups
--------------------------------------

A third attempt at the ring's spread over the supply looked at its bias. An operating point of the V-to-I and the pump's leg at ss_cold with vc at the 0.882 V of V480 (a scratch deck, not kept) gave the pbias diode 47.0, 46.7 and 46.5 uA at 1.62, 1.8 and 1.98 V, and its copy into nbias 38.6, 40.7 and 42.8 uA: the 2.16 by 0.18 um copy's drain moves with the supply, and at that length it gains 11 % over the range. The pbias diode needs 1.28 V of gate drive at 1.62 V. Each variant below ran ``signoff sim signoff/kulm_clock.toml vco`` on a copy of the ring with the V-to-I's clamp and offset unchanged (6.4 and 1.42 units):

- the switching devices at the rails and the starving devices at the output, with a pbias master of half the width: f_top 448.3 MHz at ss_cold, far under the window;
- starving pfets and their masters at 4.32 by 0.18 um: 14.6 % at ss_cold, f_top 607.8 MHz;
- starving pfets and their masters at 6 by 0.5 um: 7.7 % at ss_cold, f_top 705.6 MHz;
- both starving pairs at 0.5 um (6 and 3 um wide): 5.7 % at ss_cold, f_top 794.8 MHz, V480 0.642 V;
- the same without the offset's supply-proportional part (xsv0 to xsv3): 1.7 % at ss_cold and at ss_cold_hv, but 17.9 % at tt, 21.7 % at ss_hot and 17.0 % at ff_cold, where the frequency at V480 now falls with the supply (505, 480 and 419 MHz at tt), and f_top from 795 to 1,129 MHz over the corners, 1.42 apart;
- both starving pairs at 1 um: f_top 1,093 MHz at ss_cold and no 480 MHz crossing above 0.5 V.

With the longer starving devices the ring is current-limited at the warm corners, where its frequency goes as the current over the supply and needs a current that rises with the supply, and at ss, -40 C it still runs out of headroom and its frequency rises with the supply by itself. The one supply coefficient of the offset cannot serve both; the low-vt pull-ups left the cold corners current-limited as well. A bias whose supply share follows temperature, or a regulated supply for the ring, was not tried. The ring keeps the 1.6 um pull-ups and the 0.18 um starving devices, whose spread over the corners is the narrowest of those tried, and the clamp went from 6.4 to 5.55 units to centre f_top: f_top moved about 0.7 % for each percent of clamp current (546.8 to 679.6 MHz at 5.75 units and 529.0 to 653.8 MHz at 5.5, ``signoff sim ... vco`` at each corner on copies of the ring). At 5.55 units f_top spans 532.9 to 659.5 MHz, inside the window with under 1 % to spare at ss_cold and ff_cold. Row vco_supply stays missed at ss_cold (14.0 %), ss_cold_hv (11.0 %) and ff_cold (9.8 %), after three recorded attempts (the width, the n-well and this one), and stands in signoff/pending with those figures.

Clamp lifted by the pump in acquisition
---------------------------------------

In a hardened lock run at tt from vc = 0.8 V (N = 28, on b71de9c, recorded in the design review), the ring ran at 686 to 700 MHz for about ten periods from 60 to 77 ns, 13 % over the 619.7 MHz that the vco bench read with vc held at vdd. vco_bias, the V-to-I's reference from the pump's leg, rose from 0.677 to 0.690 V over the first 60 ns of four-slice pumping and decayed over the next 100 ns. The clamp was a copy of vco_bias, so its current rose by about a quarter. No row saw it, because the run still locked.

The clamp mirror's gates now sit behind a low-pass from vco_bias, a res_high_po of 3,400 squares (about 1 MOhm) and a cap_mim_m3_1 of 30 by 30 um (about 1.8 pF), so the clamp copies the mean of vco_bias over several microseconds, as the clamp's own gates, about 400 um2, add to the 1.8 pF (a pole of 4.7 us at tt, 3.7 us at ff_cold and 5.6 us at ss_cold in an ac run of the V-to-I alone on 2c6242c, vco_bias fed 10 uA, vc 0.8 V, a deck not kept in the project). The offset still copies vco_bias directly, because the loop corrects whatever it does below the clamp. The filter moves no DC level: with vc held, f_top and V480 read 727.4 MHz and 0.707 V at tt before and after it (``signoff sim ... vco --corner tt`` on 38fe497 and c2c3fb5). In the hardened lock run at tt on c2c3fb5 (``signoff sim signoff/kulm_clock.toml lock --corner tt --at hard=1``, N = 24, locked at 0.755 us) the shortest single period of clk_out was 1,379.9 ps (724.7 MHz) at 25.6 ns, under that f_top. The same run on 5a696da, without the filter, gave 1,380.3 ps (724.5 MHz) over its first 0.9 us, so this run at N = 24 does not reproduce the overshoot, and it shows only that the filter does no harm. The N = 28 case has not been rerun on the new circuit.

Co-simulated divider chosen inside the macro
--------------------------------------------

The first co-simulated decks chose the divider with ``.if (div_cosim == 1)`` around the divider's instance in ``cells/kulm_clock.spice``. With the kit's models included, every deck that reached the ``.if`` reported the capacitor and resistor models' parameters as undefined (``crdlm3``, ``cp1f`` and others), and the lock deck at ss_cold stopped with a fatal error (``signoff sim ... lock --corner ss_cold --at hard=1`` on c946f9b). The same deck with the ``.if`` removed ran. The macro now always instantiates ``kulm_div``, and a co-simulated deck reads a copy of the cells' netlist in which the routed ``kulm_div`` is renamed, so that ``benches/kulm_div_cosim.spice`` stands in under that name.

Co-simulation as dear as the transistors
----------------------------------------

The first co-simulated run of 400 ns of the lock deck at tt in normal mode took 333 s of CPU against 349 s with the routed divider's transistors (one core each, side by side on a shared machine). ngspice lowers the transient's truncation tolerance from 7 to 1 in any deck with an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"), so the bridges made every analog step finer and took back what the divider's transistors had cost. With ``set xtrtol=7`` the same run took 160 s, 0.46 of the transistor run's. Every whole-PLL deck of the Tcl benches now sets it, which also keeps the co-simulated decks at the tolerance of the transistor decks that they are compared with.

Co-simulated divider released before its clock ran
--------------------------------------------------

The first co-simulated strike run at tt failed in its held runs: div_out rose 1.7 ns after the release and stayed high for the whole 320 ns, and the co-simulated lock run at ss_cold, hardened, did not lock by 1.8 us where the same run on the transistors locked by 1.1 us (``signoff sim ... strike --corner tt`` and ``lock --corner ss_cold --at hard=1``, each with ``KULM_DIVIDER=transistors`` and without, on 4acbf1d). The dac bridge behind the divider's logic read unknown (half the supply), and the output buffer took that as high. The held runs and the lock bench released rst_n at 2 ns, and the ring's first clk_div rising edge came at 2.3 ns. The prescaler's toggle flop has no reset and takes its value from hold_n on a clock edge under reset; in Icarus every flop starts unknown, so with no edge under reset the toggle flop stayed unknown, and with it the whole count. The transistor flop starts at some definite level, so the transistor runs locked. Released at 3 ns, after one rising edge, the same held deck divided by 24 (a 30 ns run of the held deck, outside the benches). The lock bench, the mode-change run and the strike bench's held runs now release at 10 ns.

Lock bench failed by its own breakpoints
----------------------------------------

Once the lock bench ran through ``benches/pll.tcl``, its decks went through the same check of the log as the block decks, which fails on "simulation interrupted". ngspice prints that at each ``stop when`` breakpoint, where the lock deck reads its waveforms and goes on, so every lock run that went past its first stop failed after it had run to the end: the co-simulated hardened run at ss_cold (``signoff sim ... lock --corner ss_cold --at hard=1`` on ae331ab) ran to 1.555 us, wrote its waveforms and was reported as failed. The check now passes as many interruptions as the log has breakpoints and fails on any more.

Lock bench released the divider on a clock edge
-----------------------------------------------

The lock bench released rst_n at a fixed 10 ns. In normal mode at ss_cold the ring's clk_div rose at 9.925 ns, 0.1 ns before the release, so the divider's reset synchroniser sampled rst_n inside its setup and hold window: the routed divider's transistors and the co-simulated divider resolved it one VCO cycle apart, their first div_out edges came 1.9 ns apart, and the two runs locked two reference cycles apart (1.055 and 0.955 us; ``signoff sim signoff/kulm_clock.toml lock --corner ss_cold --at hard=0``, with ``KULM_DIVIDER=transistors`` and without, on 3ac5454). Either resolution is one the macro may take, but a bench whose start depends on it compares nothing. The lock bench now releases rst_n at clk_div's first fall after 10 ns, midway between the rising edges that sample it. On 60 ns of the same decks the release then fell 0.9 to 1.0 ns before the next rising edge, and the two dividers' first div_out edges came within 5 ps of each other (29.474 and 29.469 ns normal, 28.236 and 28.233 ns hardened; copies of the run folders' decks, not kept).

Lock run resumed for ever
-------------------------

In the CI run of cb9c7c0 the co-simulated lock run at ss_hot in normal mode aborted when it resumed from its first stop at 1.5 us ("Timestep too small", at a step of 2.5e-23 s). The deck's loop then resumed the aborted transient 1,779 times at the same point, and the bench check did not see the abort, because ngspice writes "Timestep" with a capital; CI was stopped after 54 minutes. Copies of that deck stopped first at 100 ns aborted the same way, with the release latched by a switch, by a smooth current into a held capacitor, and with the fixed release of 3ac5454 alike; a copy stopped at 100.0013 ns resumed, and so did its later stops (copies of the run folder's deck, not kept). The other lock runs of the equivalence record had resumed from the same 1.5 us and 0.9 us. A stop 1.3 ps past 1.5 us aborted the same way in the full run. The cause inside ngspice was not found; every abort came exactly at the time of a stop on ``time``. The stops now watch a ramp of the run's time (``v(run_us)``), and a copy at ss_hot so stopped at 100 ns resumed at each of its 0.1 us stops (``stop when v(run_us) > 0.1``, the run folder's deck, not kept). ``measure.py lock_next`` fails the run when its waveforms end where they ended at the last pause (``test_stalled_resume_fails_instead_of_looping``). Its first form compared the end with the stop asked for, and in the CI run of 939dde5 it failed three sound lock runs at ss_cold and ss_cold_hv, whose stops ngspice met a hair before the asked time because the deck passes the stop as printed digits; that CI run was stopped at 22 minutes, and the bench check matches the abort with either capital. The release is the smooth current, which needs no switch model.

Pump's down window longer than its up window
--------------------------------------------

The pump's net charge per locked cycle, with reference and feedback edges together so that the detector gives up and down its reset pulse at once (``benches/cp_charge.sp``, ``signoff sim signoff/kulm_clock.toml cp_charge --corner tt`` on the commit before 7ab802f, with a 50 ps step limit, which reads the schematic's charge 7 % larger than 20 ps), was -3.70 fC at out = 0.80 V on the drawn pump in normal mode, -4.65 fC at 0.65 V and -2.98 fC at 0.95 V, an offset of 70 to 110 ps at 42 uA; hardened -9.7 to -17.8 fC at 165 uA, 58 to 108 ps. The schematic alone gave -2.4 to -2.6 fC (59 to 65 ps). Cause: out's up switch, a pmos whose source sits near 1.13 V, conducts only once upb_s has fallen below about 0.6 V, and out's down switch, an nmos whose source sits near 0.67 V, only once dn_s has risen above about 1.1 V (waveforms of the schematic at tt), so with drive edges of equal speed the down window at out opens earlier and shuts later. The drawn steering lines (about 15 fF each) slow the edges and widen the gap.

Scratch runs on the schematic at tt varied one drive device at a time: the out switches' drives (the nand of upb_s, the nor of dn_s) moved the charge most, the dummy switches' drives and the switches' own widths little. Halving the pull-ups of upb_s and dn_s and doubling their pull-downs cancelled the schematic's charge at four corners (within 0.6 fC), but drawn it gave +12.4 fC at tt and 0.80 V, because a 0.5 um pull-up on the drawn line lets upb_s rise late and holds the up window open. Doubling the pull-downs alone (nand of upb_s and nor of dn_s, 2 um) gave, drawn, -0.72 to +1.58 fC over out = 0.65 to 0.95 V in normal mode at tt (17 to 39 ps) and +0.44 to +10.7 fC hardened (3 to 66 ps), with the 20 ps step of the bench (``signoff sim ... cp_charge --corner tt`` on 7ab802f). The drawn charge still rises with out, by about 8 fC a volt for each slice that steers into out, which the schematic does not show; its source in the layout was not found.

Twice the pull-down width was taken into the CI run of 6fe6131. There the lock bench's static phase offset fell from 67.2 / 53.5 ps (normal / hardened) to 13.0 / 17.3 ps at tt and from 57.5 / 48.3 to 18.4 / 5.1 ps at ff_cold, but rose at ss_cold, where it had been 1.4 / 8.4 ps, to 71.5 / 79.5 ps, and the phase error in normal mode at ss_cold to 85.4 ps against the row's 100. The charge bench of that run showed why: at ss_cold and ss_hot the drawn pump now gave +1.4 to +2.0 fC in normal mode and +8 to +13.7 fC hardened, up to 83.6 ps (ss_hot, hardened, out = 0.95 V). Pull-down widths tried drawn at tt, ss_cold and ss_hot in both modes (scratch copies of the project, ``signoff sim ... cp_charge``): 1.5 and 1.5 um for the nand of upb_s and the nor of dn_s, 2 and 1.5, 1.5 and 2, and, at tt, 4 and 4 with pull-ups of 2 and 8 um and 3 and 3 with 1.5 and 6 um, which left the charge's rise with out as it was. 1.5 and 1.5 um gave the smallest worst case: -2.26 to +0.12 fC in normal mode and -7.2 to +3.7 fC hardened over the five corners and out = 0.65 to 0.95 V, an offset of at most 55 ps (ff_cold, normal, out = 0.65 V), against 110 ps before and 84 ps with 2 um; it is the one drawn.

Lock run failed by a breakpoint printed mid-line
------------------------------------------------

In the CI run of 6fe6131 the hardened lock run at ss_cold failed its bench although ngspice exited 0 and the run had locked (1.605 us, read afterwards from its waveforms). Its log held 14 interruptions and 14 breakpoints, but the last breakpoint was printed on the line of the raw file's loading, as ``Name: next20: condition met``, and the check counted breakpoints only at the start of a line, so it found 13. The check now counts a breakpoint anywhere in a line.

Tripled divider: copies merged, tree removed, modulus upset
-----------------------------------------------------------

The first synthesis of the tripled half-rate state gave 24 flops instead of 32: the three copies see the same inputs, and synthesis merged them into one. Each copy's flops now carry ``keep``. The first flow run then put all 28 half-rate flops on ``half_clk_buf``, a clkbuf_1, with a half-rate latency of 2.43 ns and 1.59 ns of negative setup slack at ss_n40C_1v60, because the net that the buffer drives took a copy's port name and the post-tree script kept only a root buffer of the old name; it now keeps the root buffer named after whatever net ``half_clk_buf`` drives, and fails if there is none. The same run filled 83 % of the 39 um core and took five minutes in detailed routing; the core is now 55 um square.

In the first form of the upset test the prescaler read its modulus from copy a, which registered it from its own load flag. At N = 31 an upset of copy a's load flag or reset synchroniser then reached the prescaler and lengthened one period by a VCO cycle, 11 wrong periods in 384 flips of tripled flops (``tclsh benches/divider.tcl``). The modulus is now one flop at the top, fed by the majority of the three load flags. Gated by the majority of the copies' reset releases it missed setup by 0.149 ns at ss_n40C_1v60, as that voter sat on a path launched from the clock tree and captured on the modulus flop's early branch; an or of the releases (an upset can only clear one) closes it at 0.036 ns. The load flag is held inverted so that its flop resets: as a set flop it took 1.6 ns from clock to output on its load at that corner.

Upset bench: a masked flip and an abort at a source corner
-----------------------------------------------------------

The first upset runs flipped copy a's count[3] at 0.2 us, 5 ns before a reference edge, where the count sits in its last half-rate cycle before the reload: the reload overwrote the flipped bit, and the same run on the single divider moved the phase by 16 ps, no more than the hardened one (``signoff sim ... upset --corner tt`` on 538501e, and on a copy of 26fe916 with the bench added). The flip now comes at 215 ns, mid-count. In the same batch the hardened run at ss_hot aborted at 200 ns ("Timestep too small", at a step of 2.5e-23 s), exactly at the corner of the flip request's pwl source, as stops on time had aborted the lock bench there. The flip requests are now smooth sources with no breakpoint. In the next batch the normal-mode run at ss_hot aborted the same way at 979.95 ns, at a falling corner of the reference pulse, after the prescaler flip; the strike bench's runs pass the same corners. The upset bench's reference is now a smooth source with the pulse's 80 ps edges, and both modes ran at ss_hot (``signoff sim ... upset --corner ss_hot`` on the commit before 30aa902). The cause inside ngspice was not found.

Planted patch left behind by the RTL
------------------------------------

The planted terminal-count bug was regenerated when the divider was first tripled, and the RTL then changed again (the load flag held inverted as ``counting``). In the CI run of 2826eb6 its patch no longer applied, and the faults check failed on it while every row was judged. The patch was regenerated against the present RTL and checked with ``patch --dry-run`` beside the other planted patches, and the divider bench on a patched copy counted 1,603 failed checks; the CI run of 611717b caught all four faults.
