# KULM-CLOCK

KULM-CLOCK is a charge-pump PLL hard macro for a processor's core clock on SKY130. It multiplies a 20 MHz reference by N = 24 to 480 MHz at 1.62 to 1.98 V and -40 to 125 C, with no trim. The `hard` pin selects a strike-hardened loop: four charge-pump slices instead of one and half of Rp bypassed, so the damping is kept, the natural frequency doubles and a single-event charge on the control voltage is removed about twice as fast.

```
          up, upb                           vc
 ref ─►┌─────┐ ──────►┌──────────┐ out ──────┬──────────┬──────────► V-to-I ─► VCO ─┬─► clk_out
   ┌──►│ PFD │ dn,dnb │ CP       │           │          │                            │
   │   └─────┘ ──────►│ 4 slices │ dummy     C2         C1                           │
   │                  └──────────┘◄─┐        │          │ x                          │
   │               ibias ┘  └ hard  │       vss       Rseg1                          │
   │                           ┌────┴───┐               │ m ──── mode switch ─┐      │
   │                    vc ───►│ buffer │             Rseg2                   │      │
   │                           └────────┘              vss                   vss     │
   └── div_out ◄──────────── divider, N = n[4:0] from 16 to 31 ◄───────────────────────┘
```

## Results

Every figure below is from one `.ci/run` on a clean clone of commit 611717b with an empty HOME, on 2026-12-25 (the CI run), with the four drawn blocks extracted, the ring on the specification's devices, the routed divider in every whole-PLL run (its gate netlist co-simulated in every whole-PLL run, its transistors in the vco bench and in the hardened lock runs' decks of the divider alone), and the other blocks as schematics; `tools/results.py` took the table from the run's folders. The run took 60 minutes from build to verdict and 403 CPU minutes and exited 0. The PLL's configuration ended SIGNOFF OPEN: 42 of its 45 rows passed, the three failures (model_analytic at ff_cold, vco_supply at ss_cold, ss_cold_hv and ff_cold, divider_upset_single_cycles) are on the pending list, and its four planted faults were caught. The rows `upset_count_phase_hard` and `upset_count_phase_normal` came after that run; they judge figures that it printed (8.1 to 64.8 ps against 100). A second `.ci/run` on a clean clone of 8b95a8d with an empty HOME (2026-12-26), on the same circuit and benches with those two rows, exited 0 after 81 minutes and 580 CPU minutes: 44 of its 47 rows passed, the two new rows among them, with the same three failures and the four faults caught. This table and the datasheet's corner tables read from its folders the same as from those of 611717b to the printed digits. The four drawn blocks' configurations ended SIGNOFF PASS. The datasheet (`doc/datasheet.rst`) gives the loop parameters of both modes at every corner, the mode change, the divider's upsets, the model's sweeps and the areas; its corner tables were refilled from this run by `make datasheet`.

| Row | Limit | tt | ss_hot | ss_cold | ss_cold_hv | ff_cold |
|---|---|---|---|---|---|---|
| Lock time, normal / hardened (us) | at most 3 | 1.105 / 0.755 | 1.605 / 0.755 | 0.905 / 1.005 | 1.205 / 0.755 | 1.355 / 0.705 |
| Output frequency, normal / hardened (MHz) | 479.52 to 480.48 | 480.03 / 480.02 | 479.98 / 480.00 | 479.97 / 479.98 | 479.98 / 479.99 | 479.99 / 480.00 |
| Phase error, last ten cycles, normal / hardened (ps) | at most 100 | 61.9 / 35.8 | 27.8 / 47.8 | 86.6 / 67.6 | 27.0 / 16.9 | 38.0 / 43.6 |
| Static phase offset, normal / hardened (ps, stretch) | at most 50 | 38.5 / 7.6 | 12.9 / 21.8 | 66.5 / 52.9 | 12.8 / 10.0 | 29.6 / 21.8 |
| Supply current, hardened (mA) | at most 2 (row at tt) | 1.035 | 0.998 | 0.922 | 1.060 | 1.084 |
| Hardened recovery (us) | at most 1.2 | 0.097 | 0.116 | 0.117 | 0.097 | 0.087 |
| Normal recovery (us) |  | 0.195 | 0.232 | 0.227 | 0.198 | 0.165 |
| Recovery ratio | at most 0.6 | 0.498 | 0.499 | 0.514 | 0.489 | 0.527 |
| Strike peak, hardened / normal (mV) | at most 150 (hardened) | 76.2 / 79.4 | 70.6 / 72.9 | 70.2 / 72.6 | 70.3 / 72.9 | 82.4 / 86.6 |
| Model recovery, hardened (us), strike bench |  | 0.081 | 0.097 | 0.093 | 0.085 | 0.066 |
| Model against transistors, hardened (%) | at most 20 (row at tt) | 16.6 | 16.4 | 20.6 | 12.4 | 24.2 |
| Hardened fn (MHz), model bench | at most 2 | 1.630 | 1.319 | 1.356 | 1.534 | 1.933 |
| Hardened fn over Gardner's limit | at most 0.8 | 0.714 | 0.654 | 0.650 | 0.735 | 0.748 |
| Model against analytic, hardened (%) | at most 10 | 3.6 | 2.1 | 4.0 | 2.5 | 10.9 |
| VCO at Vc = 0.5 V (MHz) | at most 480 | 338.7 | 356.3 | 282.5 | 300.1 | 325.6 |
| VCO at Vc = 1.1 V (MHz) | at least 480 | 654.8 | 620.2 | 529.0 | 623.1 | 655.2 |
| f_top, Vc = vdd (MHz), project row | 530 to 660 | 658.5 | 623.0 | 532.9 | 627.0 | 659.5 |
| V480, vco bench (V), project row | 0.65 to 0.95 | 0.716 | 0.715 | 0.893 | 0.821 | 0.728 |
| V480 in the macro, strike bench (V) |  | 0.716 | 0.715 | 0.893 | 0.821 | 0.728 |
| V480, block simulations against the macro (mV), project row | at most 3 | 0.14 | 0.13 | 0.23 | 0.02 | 0.11 |
| Frequency over 1.62 to 1.98 V at V480 (%), project row | at most 5 | 4.64 | 1.94 | 13.96 | 11.03 | 9.84 |
| Kvco at V480 (MHz/V) |  | 933 | 684 | 723 | 922 | 1164 |
| Routed divider's ratio at f_top | 23.9 to 24.1 | 24.00 | 24.00 | 24.00 | 24.00 | 24.00 |
| CP mismatch, 30 samples, normal / hardened (%) | at most 3 | 1.19 / 1.04 | 1.05 / 0.89 | 1.57 / 1.45 | 1.30 / 1.23 | 1.41 / 1.23 |
| Buffer phase margin, Vc 0.5 / 0.8 / 1.1 V (deg) | at least 60 | 85.6 / 79.6 / 79.8 | 85.7 / 79.8 / 77.2 | 86.6 / 80.9 / 80.4 | 86.9 / 79.8 / 80.0 | 86.5 / 79.0 / 78.8 |
| Buffer tracking (mV) | at most 20 | 0.70 | 1.21 | 1.33 | 0.55 | 1.01 |
| Output period's move at a mode change, vc held (%), project row | at most 1 | 0.16 | 0.12 | 0.19 | 0.25 | 0.25 |
| Slips after divider upsets, hardened / normal, project row | none | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Phase error after a counter upset, hardened / normal (ps), project row | at most 100 | 30.4 / 53.4 | 31.8 / 23.2 | 64.8 / 30.0 | 8.1 / 9.1 | 27.8 / 34.0 |
| Recovery from a prescaler upset, hardened / normal (us), project row | at most 1.2 | 0.355 / 0.805 | 0.355 / 0.905 | 0.355 / 0.805 | 0.355 / 0.805 | 0.305 / 0.705 |

Against the CI run of 729b01f the divider's half-rate state is tripled (design review DR35; Divider, below), every whole-PLL run co-simulates the divider's gate netlist, the lock bench at tt included, and the hardened lock runs add the routed divider's own current from decks of the divider alone (Co-simulated divider, below). The supply current now includes the divider's logic at every corner: 0.922 to 1.084 mA, 1.035 mA at tt against 0.912 mA with the single divider's transistors; before, the corners other than tt printed the co-simulated runs' current without the divider's logic (0.750 to 0.855 mA). At tt the hardened phase error reads 35.8 ps co-simulated against 12.5 ps on the transistors, the input bridge's spread (DR37). The co-simulation delays were re-set for the voter's delay (0.16 to 0.38 ns longer), and the co-simulated runs moved with them: lock times by one reference cycle at tt (hardened) and ss_cold (normal), the phase error by up to 13.2 ps (ss_hot), the static phase offset at ss_cold in normal mode from 61.5 to 66.5 ps, the recoveries by up to 4 ns. The new upset bench finds no slip at any corner and recoveries from a prescaler upset of 0.305 to 0.355 us hardened and 0.705 to 0.905 us normal, and the divider bench's upset test gives the tripled flops no wrong period.

In the CI run of 729b01f, against that of d474908, only the charge pump changed (design review DR19): the pull-downs of the gates that drive its out switches are 1.5 times as wide, so that out's up and down windows match. The new bench cp_charge prints the pump's net charge per locked cycle, driven by the detector with reference and feedback together, at out = 0.65, 0.80 and 0.95 V: drawn, -2.26 to +0.12 fC in normal mode and -7.2 to +3.7 fC hardened over the five corners, at most 55.4 ps of offset (ff_cold, normal, out = 0.65 V; stretch row `pump_charge_offset`), against -4.65 fC and 110 ps at tt before. The lock bench's static phase offset fell at tt, ss_hot and ff_cold (tt 39.2 / 6.6 ps against 67.2 / 53.5) and rose at ss_cold (61.5 / 53.6 against 1.4 / 8.4 ps), where the pump's charge is near nil, so another source sets the offset there; the worst over the corners is 61.5 ps against 67.2 before. The phase error in normal mode at ss_cold rose to 86.4 ps, under its row's 100. The lock times moved by -0.35 to +0.15 us, and the pump's mismatch fell to at most 1.57 %. Against the CI run of cb6e326 the strike bench's runs end 0.3 us after the recovery and its ten-cycle window instead of at 2.0 us (Run time, below), so the lock value of each run is read 0.8 us earlier; the normal recoveries lengthened by 0.7 to 2.7 ns. Against the CI run of 1869548 the ring's pull-ups became pfet_01v8 and the clamp was re-centred (design review DR30), the divider is the routed one everywhere, co-simulated off the tt lock runs (DR31), and the lock bench releases the divider on clk_div's fall. f_top now spans 532.9 to 659.5 MHz and V480 0.715 to 0.893 V; Kvco rose with it (685 to 1,164 MHz/V), so the hardened fn rose to 1.32 to 1.93 MHz and the recoveries fell, hardened by up to 23 ns and normal by up to 29 ns (ss_hot). The lock times moved by -0.25 to +0.55 us (normal mode at ff_cold, 1.405 against 0.855 us). The co-simulated phase error rows carry the input bridge's spread (README, Co-simulated divider). The supply spread at ss_cold, ss_cold_hv and ff_cold misses its 5 % after three recorded attempts, and model_analytic now misses at ff_cold (10.8 %) where it met at ss_hot (2.1 %); both stand in `signoff/pending` with their figures. The static phase offset, a stretch row, misses at ss_cold in both modes (pending row `dr19-fixed-charge`). The supply current at the corners other than tt is from the same hardened lock runs; the row holds at tt. The normal recovery, the normal peak and the model's recovery at corners other than tt are printed by the strike bench and judged by no row.

The vco bench and the block simulations of the model and strike benches feed the V-to-I from the charge pump's own vco_bias leg, with the pump idle and the macro's wire loads. Their V480 then agrees with the macro's: the strike bench prints the gap at every corner (row `v480_agreement`, at most 3 mV), and reads 0.03 to 0.21 mV over the corners in the CI run. Fed from an ideal 10 uA, the VCO read V480 2.3 mV high at tt, because the leg's copy of the reference holds the V-to-I's diode 0.9 mV higher (scratch decks at tt with vc held at 0.80 V, on the circuit of 811d2f2 before the ring's wiring; the decks are not kept in the project; design review DR20).

## Drawn core

The charge pump, its buffer, the Rp segments and the mode switch are drawn by one Magic Tcl script each in `layout/` (`make layout`), and every whole-PLL row runs on their extracted netlists (capacitance only). The other blocks are simulated as schematics, with estimated loads on the wires between blocks. Each drawn block has its own configuration of kind analog, run by CI. The figures are from the CI run, in which all four configurations ended SIGNOFF PASS (DRC, LVS, extraction and every row):

| Block | Area | Row | Worst over the five corners | Centroid rows |
|---|---|---|---|---|
| kulm_cp | 38,052 um2 | mismatch, 30 samples, both modes, out 0.5 to 1.1 V, at most 3 % | 1.57 % (ss_cold, normal) | up and down sources and cascodes, 0.000 pitch |
| kulm_cpbuf | 21,760 um2 | phase margin alone, Vc 0.5, 0.8, 1.1 V, at least 60 deg | 81.0 deg (ff_cold, 0.8 V) | NMOS and PMOS input pairs, 0.000 pitch |
| kulm_rp | 175 um2 | tap ratio, 0.475 to 0.525 | 0.500 | Rseg1 about the common centre, 0.000 pitch |
| kulm_modesw | 185 um2 | on-resistance at m within 50 mV of vss, at most 140 Ohm | 37.9 Ohm (ss_hot) | |

The centroid rows read each matched group's unit positions from the layout with `tools/centroid.py`, because the extracted netlist and ngspice's mismatch draw do not depend on position. The planted fault `tests/faults/rp_segments_at_one_end.patch` (Rseg1's units all at one end of the row) passes DRC, LVS and the tap ratio, and is caught by the centroid row. Pictures of the four layouts are in `doc/img/`, drawn by `make layout-png` with `tools/layout_png.py`.

## Divider

The divider (`rtl/kulm_div.sv`) is a 2/3 prescaler at the VCO rate and a loadable 4-bit counter at half rate, so N = 2P + S with P = n[4:1] and S = n[0]. The prescaler's two flops and two nand2 gates are kit cells placed in the RTL. The half-rate state is tripled against single-event upsets: each of three copies holds its reset synchroniser, count, terminal count, load flag and output flop and counts from its own state, so no voter sits in the counting loop (design review DR35). Each copy's load flag is registered from the majority of the three terminal counts, so a copy put out of step by an upset is rewritten at the next reload, and `div_out` is the majority of the three output flops, buffered by a clkbuf_4. The modulus that the prescaler reads is one flop fed by the majority of the load flags. The prescaler, the modulus flop and the full-rate reset synchroniser stay single, since their 1.36 ns paths have no room for a voter.

`make div-flow` (`tools/div_flow.sh`) runs the kit's stock OpenROAD flow on it, closed at 1.36 ns on the full-rate clock and 2.72 ns on the half-rate one, with a 5 % derate, repaired at ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95, in a 55 um square core (1,229 um2 of cells, 41 % utilisation, against 541 um2 before the tripling). The half-rate clock's root buffer drives the 27 tripled flops, and the modulus flop takes its clock ahead of it on a branch of its own (`flow/kulm_div/cts_post.tcl`). `tools/div_routed.tcl` writes the routed netlist with each net's extracted capacitance to ground, and the vco bench runs it with Vc at vdd, so row `divider_at_vco_top` judges the routed divider at f_top at every corner. The vco bench's sweep and the block benches' VCO runs load the ring with the cells on the routed divider's clock net and their nets' capacitance only, which `tools/div_clock_load.py` takes from the routed netlist. Every whole-PLL bench runs the routed netlist, as transistors or co-simulated (below). The flow bench (`benches/divider_flow.tcl`) times the routed design one corner at a time with the flow's parasitics. The flow takes the clock's transition at the port as 0.066 ns, clk_div's slower edge (its rise) at the full-rate flops at ss_cold in the vco bench on 9b9ab00. On ce99217, after `make div`, `tclsh benches/divider_flow.tcl` gives (the same in the CI run of 611717b):

| Corner | Setup slack (ns) | Hold slack (ns) | Minimum pulse width slack (ns) |
|---|---|---|---|
| ss_n40C_1v60 | 0.036 | 0.236 | 0.048 |
| ss_100C_1v60 | 0.190 | 0.285 | 0.132 |
| ff_n40C_1v95 | 1.007 | 0.112 | 0.497 |

The detailed route has no violation. The full-rate clock has no tree and the ports no buffers, so the routed netlist holds 100 cells against the synthesised 90 (design failures). The pulse width check takes the clock as 50 % high. At ss_n40C_1v60 the low pulse at the full-rate flops needs 0.63 ns at the measured transition, against 0.68 ns at 1.36 ns. With the earlier 0.15 ns it needed 0.754 ns and failed by 0.074 ns.

The vco bench prints clk_div's worst 20-80 % rise and fall at the full-rate flops' clock pins (the kit's slew thresholds) and its shortest low phase, near 480 MHz with the clock net's cells as the load and at f_top with the whole routed divider. It also prints the routed divider's delay at f_top from the rising clk_div edge that launches a div_out edge to that edge, both at mid-supply, for each edge of div_out. The co-simulated divider's delay is set from the rising edge's (below). On the RTL of ce99217 (`signoff sim signoff/kulm_clock.toml vco --corner CORNER`, the five corners run together, with the co-simulation delays of 7dedfec set from it):

| Corner | clk_div rise, worst (ps) | clk_div fall, worst (ps) | Low phase at 480 MHz (%) | Low phase at f_top (%) | Delay to div_out rising (ns) | Delay to div_out falling (ns) |
|---|---|---|---|---|---|---|
| tt | 47.9 | 38.9 | 50.53 | 50.61 | 0.962 | 1.025 |
| ss_hot | 61.0 | 51.7 | 49.76 | 49.63 | 1.474 | 1.563 |
| ss_cold | 65.1 | 42.8 | 51.60 | 51.55 | 1.643 | 1.766 |
| ss_cold_hv | 46.3 | 34.7 | 50.81 | 50.85 | 1.002 | 1.072 |
| ff_cold | 40.9 | 31.7 | 50.65 | 51.08 | 0.697 | 0.738 |

The output voter and the slower half-rate clock add 0.16 to 0.38 ns to the delay against the single divider (0.536 to 1.262 ns rising). The delay sits inside the loop and moves no row.

`tools/div_ceiling.tcl` finds the routed divider's shortest full-rate period in OpenSTA by bisection, once for setup and once for minimum pulse width, with the flow's netlist, extraction and 5 % derate and the clock at the port given a corner's worst measured edge and the shorter of its two low phases. The ceiling is the lower of the two frequencies. The flow has no tt or ss_cold_hv corner, so those rows use the kit's tt_025C_1v80 and ss_n40C_1v76 libraries (the kit has no ss library at 1.98 V, and the one at 1.76 V is slower). ff_cold uses ff_n40C_1v95 against its 1.98 V. On ce99217 (`tclsh tools/div_ceiling.tcl LIBRARY TRANSITION_NS LOW_PCT`):

| Corner | Library | Transition (ns) | Low phase (%) | Setup limit (ns) | Pulse width limit (ns) | Ceiling (MHz) |
|---|---|---|---|---|---|---|
| tt | tt_025C_1v80 | 0.048 | 50.53 | 0.600 | 0.513 | 1667 |
| ss_hot | ss_100C_1v60 | 0.061 | 49.63 | 1.203 | 1.089 | 831.5 |
| ss_cold | ss_n40C_1v60 | 0.065 | 51.55 | 1.324 | 1.224 | 755.6 |
| ss_cold_hv | ss_n40C_1v76 | 0.046 | 50.81 | 0.955 | 0.800 | 1047 |
| ff_cold | ff_n40C_1v95 | 0.041 | 50.65 | 0.384 | 0.288 | 2606 |

Rows `vco_fmax_*` hold the lock bench's shortest single VCO period 5 % inside each ceiling. At ss_cold and ss_cold_hv the ceilings before the tripling (746 and 1040 MHz) were lower, and those rows keep them.

The divider's testbenches run in Icarus with the kit's Verilog models (`make divider-bench`, `benches/divider.tcl`). On the RTL, `tests/divider/kulm_div_tb.sv` counts every output period in VCO cycles for every N from 16 to 31, resets at every VCO edge of a count, changes N at random while running, at 480, 660 and 735 MHz. `tests/divider/kulm_div_lock_tb.sv` closes the loop model through the RTL divider and checks lock at N = 24, and `tests/divider/kulm_div_reset_tb.sv` fails on any unknown output or state after reset. On the routed gate netlist, `tests/divider/kulm_div_upset_tb.sv` flips each flop in turn for one clock: its output nets are forced to their complement just after an edge of its own clock and released just after the next, at four points of an output period, for N = 16, 24 and 31, after a fresh reset each time, and the six periods from the flip are counted. The bench writes the forces from the routed netlist's flops. In the CI run of 611717b it gives:

| Flops | Flips | Wrong periods | Worst period |
|---|---|---|---|
| 27 tripled (three copies of nine) | 324 | none | N |
| modulus, prescaler's hold flop | 24 each | one per flip | N ± 1 |
| prescaler's toggle flop | 12 | one per flip | N - 1, and N - 2 once (N = 31, flipped in the cycle where the modulus holds it) |
| full-rate synchroniser's two flops | 24 | one per flip | N + 1 or N + 2 (the second flop's upset resets the hold flop through the release delay) |

Rows `divider_upset_tripled` (no wrong period) and `divider_upset_single_periods` (one at most) hold; `divider_upset_single_cycles` misses its one cycle with two and stands in `signoff/pending`. The planted faults `tests/faults/div_terminal_one_late.patch` (the terminal count compared one late) and `tests/faults/div_voter_one_copy_twice.patch` (the output voter fed copy b's flop twice, so that its upsets reach div_out) are caught by `divider_bench` and `divider_upset_tripled`.

### Upsets in the locked loop

The upset bench (`benches/upset.tcl`) starts both loop modes locked at N = 24 from the strike bench's snapshots (`benches/locked.tcl`, which both benches source) with the co-simulated divider compiled behind a wrapper (`benches/kulm_div_upset_cosim.sv`) that flips a flop's output nets for one clock of its own on a request from the deck. Copy a's count[3] is flipped at 215 ns, mid-count, and the prescaler's toggle flop at 0.4 us. The bench prints the slips (div_out edges against reference edges from 55 ns, and any phase error over half a reference period), the largest phase error between the two flips, the recovery from the prescaler's flip (until the phase error stays under 100 ps) and its peak. A run pauses at 1 us and goes on 0.25 us past the recovery, looked at every 0.1 us, or ends at 1.85 us. Rows `upset_slip_hard` and `upset_slip_normal` hold no slip, `upset_count_phase_hard` and `upset_count_phase_normal` a phase error under 100 ps between the flips, and `upset_recovery_hard` and `upset_recovery_normal` a recovery within 1.2 us, at every corner.

Before the tripling, the same bench on a copy of 26fe916 with the flip named for that netlist (`\count[3]`; `signoff sim signoff/kulm_clock.toml upset --corner tt`, recorded once) moved the phase by 25.8 ns hardened and 27.5 ns normal at the counter's flip, over half a reference period, so each mode counted one slip, and the loop settled 0.505 and 1.005 us after the prescaler's flip, which came during that recovery. On the tripled divider the counter's flip leaves the phase error at the loop's own spread.

`make divider-strike` puts the specification's 0.2 pC double exponential on the slave latch of copy a's count[3] (node `a_1108_47#` of its dfrtp_1) in the routed divider's transistors at 211.3 ns, while the count holds a 1 there and half_clk is low, locked at tt in both modes, and writes that flop's output beside the waveforms; it runs outside CI. On 0ded547 the strike flipped the flop from 1 to 0 at 211.4 ns in both modes, the macro's phase error stayed within 6.1 ps hardened and 26.2 ps normal after it (22.5 to 28.3 ps before), and vc never left the 3 mV band, so no recovery was counted. The two runs took 66 core-minutes. The same charge on the single divider's count[3] while it held a 1 shortened one output period to 8 VCO cycles and swung vc from 0.33 to 1.07 V (the plan's record, on b71de9c).

### Co-simulated divider

The divider's cell transistors were 60 to 75 % of every whole-PLL run, and no row reads them but the supply current and the divider's own speed. The tripled divider has 1,480 of them against 582. Every whole-PLL run therefore runs the routed gate netlist in Icarus inside ngspice through XSPICE's d_cosim, and the rest of the macro stays on transistors. `rtl/kulm_div_cosim.sv` gives `kulm_div` scalar ports, and make compiles it with the flow's final Verilog and the kit's functional cell models (`build/div/kulm_div_cosim.vvp`, 150 ps on each flop, none on the gates). `benches/kulm_div_cosim.spice` holds the co-simulated divider under the routed netlist's name and ports:

| Part | As | Why |
|---|---|---|
| clock net: the four flops on clk_div and their wiring | transistors (`kulm_div_clock_load`) | the ring's load |
| inputs clk, rst_n, n4 to n0 | adc_bridge at half the corner's supply, 1 ps | XSPICE's 1 ns default would delay every edge |
| logic | d_cosim on the compiled netlist, with its own `delay` at each corner | the routed divider's clk_div to div_out delay |
| output | dac_bridge with 50 ps edges, then the routed clkbuf_4 as transistors (`kulm_div_output_buffer`) | the detector sees the real buffer's edge |

A deck that co-simulates reads a copy of the cells' netlist in which the routed `kulm_div` is renamed, and sets `xtrtol=7`: ngspice otherwise lowers the truncation tolerance to 1 for any XSPICE device, which made a co-simulated run as dear as the transistor one (design failures). The benches choose the divider:

| Bench | Divider | Rows that read it |
|---|---|---|
| lock at every corner | co-simulated | lock_time, lock_typical, fout, fout_typical, lock_phase_error, static_phase_offset, vco_fmax |
| lock, hardened, the divider alone beside it | routed, transistors, and the co-simulated stand-in | supply_current |
| strike at every corner | co-simulated | every strike row |
| vco | routed, transistors, at f_top | divider_at_vco_top, and the co-simulated divider beside it for div_cosim_delay |
| lock from reset, mode change | co-simulated | none |

The co-simulated divider draws only its clock pins' and output buffer's current, so each hardened lock run also simulates the divider alone, clocked at 480 MHz with 66 ps edges and counting N = 24: once as the routed transistors and once as the co-simulated stand-in, each averaged over two output periods. The supply current is the lock run's plus the difference (`idd_ma`; the lock run's own is `idd_cosim_ma`). At tt, before the CI run: 0.830 mA co-simulated, 0.223 mA the routed divider alone, 0.019 mA the stand-in, 1.035 mA in all, against 0.918 mA for the single divider as transistors in the CI run of 729b01f (`signoff sim signoff/kulm_clock.toml lock --corner tt --at hard=0,1` on 43f1ba7). The divider's share is from the kit's cell netlists, which carry no junction areas or wiring inside the cells, so it reads low against extracted cells. The clock-tree root and the 10 uA bias are on the bench's own supply and are not included. The normal-mode runs print no supply current.

`make transistor-divider BENCH=strike CORNER=ss_cold` reruns a whole-PLL bench with the routed divider's transistors (`KULM_DIVIDER=transistors`). Icarus starts every flop at X and no snapshot can restore it. The prescaler's toggle flop has no reset and takes its value on a clk_div edge under reset, so every whole-PLL deck releases rst_n only after the ring's first edges: the lock bench at clk_div's first fall after 10 ns, midway between the rising edges that sample it, and the mode-change runs at 10 ns (design failures). After the release the first div_out edge comes on the ninth clk_div edge. The strike bench therefore holds rst_n low and the reference still until 55 ns, and releases rst_n midway between the clk_div edges that precede, by nine, the one which launches the held run's div_out edge at 55 ns; its held runs co-simulate too, and it prints the first div_out edge's distance from 55 ns. When ngspice rejects a step after Icarus has advanced, the shim applies a clock edge late and prints "time reversal"; every co-simulated bench prints how many (`div_reversals`) and the largest (`div_reversal_max_ps`). The two dividers were compared on one commit, the lock bench at ss_cold in both modes and the strike bench at tt and ss_cold (run-time record, equivalence): the lock times and peaks agree, the recoveries within 1.4 ns and the first div_out edges within 15 ps, and no run printed a time reversal, but each locked cycle's phase error differs by up to 20.5 ps, and the last-ten-cycle phase error reads 8 to 17 ps higher co-simulated. The input bridge posts clk_div's crossing at an analog time point, up to one 20 ps step late, and the co-simulated phase error rows carry that spread: at ss_cold they read 8 to 17 ps above the transistor runs (the other co-simulated corners were not compared). That miss stands in `signoff/pending`. The co-simulated runs took 0.40 to 0.45 of the transistor runs' CPU.

## Loop model

`model/kulm_loop.sv` is a real-number model of the loop in SystemVerilog (detector with its reset pulse, up and down currents, Rp, C1 and C2, the VCO as V480 and Kvco with its clamp), run in Icarus with an ideal divider (`model/kulm_loop_run.sv`) or with the RTL divider. The strike is the transistor benches' double-exponential current. The model bench (`benches/model.tcl`) simulates the blocks at the corner (`benches/blocks.tcl`: pump currents at V480 in both modes, Rp in both modes, C1 and C2, the reset pulse, V480, Kvco between V480 - 30 mV and V480 + 30 mV, f_top), runs the model with a 0.2 pC strike in each mode, and compares its recovery with the analytic second-order response of Investigation of Single-event Transients in Charge Pumps (section 1.3), measured by the same functions of `tools/measure.py` (`tools/loop.py`). The strike bench runs the model with its own block parameters and prints its error against its own transistor recovery. `make strike-sweep` sweeps the model over strike charge and strike time, in both modes and both polarities, into `doc/strike_sweep.csv` and `doc/img/strike_sweep.png`; it gates nothing. The planted fault `tests/faults/c1_units_half_size.patch` (C1's units drawn at half size) is caught by row `fn_hard`.

## Lock from reset

`make lock-from-reset` holds rst_n low for 1 us, so the detector pumps vc up to the clamp (f_top) while div_out is still, then releases the divider. At ss_cold (`signoff sim ... lock_reset --corner ss_cold`):

| Mode | vc at the release | Lock after the release | Phase error | fout | Run |
|---|---|---|---|---|---|
| normal | 1.493 V | 2.555 us | 26.0 ps | 480.00 MHz | commit cf1e162 |
| hardened | 1.614 V | 1.205 us | 12.9 ps | 480.00 MHz | commit cf1e162 |

Both runs are on the circuit of the CI run (2026-12-24). In hardened mode the four slices pump vc to the rail before the release; in normal mode it is still rising at 1.49 V. Both lock from f_top: a reset with the bias settled starts at the VCO's top frequency f_top. After a power-up the ring stays starved, and clk_out slow, until the clamp's gates have charged through their 1 MOhm filter, which takes microseconds to tens of microseconds and longest at ss, -40 C, so a power-up does not reach lock within the lock-from-reset times. The lock-from-reset runs start from a DC operating point. Against the runs before the pump's and V-to-I's changes (ae8e5a6 and 700e7a2), the normal-mode lock came 0.25 us sooner and the hardened one at the same 1.205 us.

## Mode change

`hard` may change while the loop is locked. The idle pump slices keep their sources on pbias and ibias and steer their currents into the dummy branch, and the V-to-I has its own reference diode on vco_bias, which the mode never touches. The mode_change bench holds vc, raises and lowers `hard`, and reads every output period; row `mode_step` holds the largest move under 1 % (results table). `make mode-change` locks the whole PLL hardened, lowers `hard` at 1.5 us and raises it at 2.5 us, at tt and ss_cold:

| Corner | Toggle | Phase error before (ps) | Largest phase error after (ps) | Cycle slips | Back under 100 ps after | Output periods (MHz) |
|---|---|---|---|---|---|---|
| tt | lowered at 1.5 us | 45.5 | 120.8 | 0 | 0.105 us | 478.5 to 481.1 |
| tt | raised at 2.5 us | 51.7 | 82.4 | 0 | never over | 476.7 to 482.1 |
| ss_cold | lowered at 1.5 us | 12.0 | 84.7 | 0 | never over | 478.6 to 480.8 |
| ss_cold | raised at 2.5 us | 24.2 | 38.2 | 0 | never over | 477.7 to 481.1 |

The phase error before a toggle is the largest over its last ten reference cycles. The runs are `make mode-change` on ea71d0c, the circuit of the CI run (2026-12-24). Before the repair, raising `hard` while locked at tt sent the VCO to 65 MHz and then to 694 MHz, and the divider's edges slipped by half a reference period.

## Crossings

`make crossings` runs each block's shortest bench once at the three crossings the corner ranges allow (fast and hot at low supply, and passives against transistors). Every figure was met; the figures are in `doc/crossings.rst`.

## Run time

The CI run of 8b95a8d, the same circuit and benches, took 81 minutes from build to verdict on 8 cores and 580 CPU minutes. Its ngspice processes took at least 529.5 core-minutes: the lock bench 160.2 (the two runs at tt 14.1 and 12.4 core-minutes against 7.9 and 6.6 in the CI run of 2826eb6), the strike bench 146.9, the upset bench 98.1, the vco bench 72.3, the mode-change bench 13.0, the model bench 11.4, the faults 8.2, and 17 % of the sign-off's 79.3 minutes of wall time was idle or outside ngspice. The machine ran slower that day: the mode-change bench's five decks, run alone beforehand on an idle machine (`signoff sim signoff/kulm_clock.toml mode_change` on the tree committed as 8b95a8d, before its mode-change table was filled), took 11.8 core-minutes against 9.2 in the CI run of 2826eb6. The CI run of 611717b took 60 minutes from build to verdict on 8 cores and 403 CPU minutes, over the plan's 50 minutes on the same slow machine, with the tripled divider and the new upset bench; the CI run of 2826eb6, the same simulations an hour earlier, took 53 minutes and 357 CPU minutes. By `tools/run_time.py` on the folders of the CI run of 2826eb6, which ran the same circuit and benches, the ngspice processes took at least 323 core-minutes: the lock bench 86 (149 with the single divider's transistors in its tt runs), the strike bench 77, the upset bench 75, the vco bench 42, the mode-change bench 9, the model bench 6, the faults 9. The upset bench starts about 30 minutes in, as its rows come last, and ends with the faults.

The CI run of 729b01f took 54 minutes from build to verdict on 8 cores and 359 CPU minutes, over the plan's 50 minutes, on a machine that ran slower than for the CI run of d474908: its hardened lock run at ss_cold took the same 88,407 time points (88,414 then) for 553 s of CPU against 392 s, and a one-minute probe deck run beside it (the first 300 ns of a strike run of cb6e326 at ss_cold) took the same 69,868 Newton iterations in 165 s where it had taken 62 s that morning. Its ngspice processes took at least 341 core-minutes: the lock bench 149, the strike bench 97, the vco bench 40, the mode-change bench 13, the model bench 8, the pump's charge bench, new, 7 (10 runs), the pump's 300 samples 7. The CI run of d474908 took 39 minutes from build to verdict on 8 cores and 261 CPU minutes, against 57 minutes and 351 CPU minutes for the CI run of cb6e326 and 90 minutes and 648 CPU minutes for that of 1869548, within the plan's 50 minutes and its budget of about 370 CPU minutes. By `tools/run_time.py` on the run's folders its ngspice processes took at least 247 core-minutes: the lock bench 107, the strike bench 76 (141 before its runs ended early), the vco bench 28, the mode-change bench 9, the model bench 6, the charge pump's 300 samples 6, the faults 8. The sign-off's 38 minutes of wall time held 306 core-minutes, of which 60 (19 %) were idle or outside ngspice; the last runs were the faults, which start once every row is judged. The lock runs simulated the same time points as in the CI run of cb6e326 for 13 % less CPU, as the machine carried less load. The co-simulated lock runs cost 0.21 to 0.24 core-seconds a simulated nanosecond at ss_hot, ss_cold and ss_cold_hv but 0.48 at ff_cold, near the transistor runs at tt (0.56 to 0.57), and the strike bench 0.23 to 0.26 against 0.38 at ff_cold. A probe of the first 300 ns of the hardened strike run found ff_cold taking 5.0 Newton iterations a time point against 3.6 at ss_cold, at the same cost an iteration, and only 1.2 times ss_cold's iterations with vc held; which node needs them was not traced (the run-time record).

The lock bench runs each lock only until 0.8 us after its lock edge, and goes on to 3.5 us where lock is not yet found, so the row's 3 us can always be seen. The strike bench's runs end 0.3 us after the recovery and the ten cycles of the lock value that follow it, and go on to 2.0 us where no recovery is found, which holds a recovery at the row's 1.2 us; they simulate 1.09 to 1.23 us instead of 2.0. The strike bench's runs with vc held last 300 ns, the vco bench runs the routed divider only at vc = vdd, and the charge pump's benches ramp out in 6 ms instead of sweeping it in dc. A study of cheaper step settings against a 5 ps reference (run-time record) found none that holds on the lock or the strike bench, so every whole-PLL run keeps the 20 ps step limit with KLU.

## Running it

Set-up, then the lock bench at the typical corner in both modes, which prints its figures:

    bash .ci/install && make lock-tt

The tests of the measurement, loop, centroid and snapshot code:

    python3 -m pytest -q tests

| Target | What it does |
|---|---|
| `make` | the divider's synthesised and routed netlists and the four drawn layouts, into `build/` |
| `make signoff` | the whole sign-off of the PLL |
| `make div-flow` | the divider's stock OpenROAD flow, into `build/div/flow` (also run by `make`) |
| `make divider-bench` | the divider's testbenches and reset test in Icarus |
| `make strike-sweep` | the loop model over strike charge and timing at tt, for the datasheet |
| `make plots` | the datasheet's plots from a sign-off run (`BUILD=`), into `doc/img/`; the set-up installs matplotlib for it |
| `make lock-from-reset` | the lock run from reset at ss_cold, both modes (`HARD=0` for one) |
| `make crossings` | the crossing runs, outside CI |
| `make transistor-divider BENCH=B CORNER=C` | a whole-PLL bench with the routed divider's transistors where it is co-simulated |
| `make layout-png` | the pictures in `doc/img/` |

The sign-off needs the `signoff` command installed on the machine, besides ngspice, Yosys with read_slang, Magic, OpenSTA, Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME` and the SKY130 kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`, and CI prints that list. CI (`.ci/run`) runs the PLL's configuration with the four drawn blocks' configurations beside it, and prints theirs after its own.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `kulm_clock.spice` |
| `layout/` | Magic Tcl scripts of the drawn blocks: charge pump, buffer, Rp segments, mode switch |
| `rtl/` | the divider in SystemVerilog and the Yosys script that writes its synthesised gate netlist |
| `flow/kulm_div/` | the divider's configuration and constraints for the stock OpenROAD flow |
| `model/` | the real-number loop model and its run with an ideal divider |
| `benches/` | ngspice decks, the block benches of the drawn blocks, and the vco, strike, model, divider and divider-flow benches (Tcl) |
| `tools/loop.py` | loop parameters, the analytic strike response and the model's figures |
| `tools/strike_sweep.py`, `tools/plots.py` | the strike sweep and the datasheet's plots |
| `tools/div_flow.sh`, `tools/div_routed.tcl` | the divider's flow and its routed netlist for ngspice |
| `tools/div_ceiling.tcl` | the routed divider's setup and pulse width limits at a given clock transition and low phase |
| `tools/div_clock_load.py` | the cells and wiring on the routed divider's clock net, the load of the vco bench's sweep and the block benches' ring |
| `tools/measure.py` | waveform and tuning-curve figures of the lock, strike and vco benches, and the lock run's continuation |
| `tools/runs.py` | the figures in a sign-off's run folders, read once for the results table and the datasheet |
| `tools/results.py` | the results table above from a sign-off's run folders |
| `tools/centroid.py` | centroid offsets of matched groups, read from a drawn layout |
| `tools/snapshot.py` | every node voltage of the macro at one instant of a run, as `.ic` lines for the strike bench |
| `tools/crossings.sh` | the crossing runs of `make crossings` |
| `tools/run_time.py` | the run-time profile of a sign-off, from the CPU and time points that each deck prints |
| `tools/step_compare.py` | two whole-PLL runs compared cycle by cycle, as the step study compared each setting with its reference |
| `tests/` | pytest cases of the Python tools and their inputs, the divider's testbenches, and planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `doc/` | the datasheet, the design review table, the design failures, the run-time record, the crossing runs and the strike sweep |
