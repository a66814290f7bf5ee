Design failures
===============

Each failure met while designing is kept here with its cause and its fix.

PFD reset pulse of 1.1 ns
-------------------------

The first reset chain, four inverters with 0.5 um channels, gave a reset pulse of 1.11 ns at tt, twice the 600 ps ceiling. Most of the delay was not in the chain. The clear line drove eight gate inputs of the two flops from a minimum inverter, and the flop's output NAND was minimum size, so the flop alone took 240 ps to clear. The chain was cut to two inverters, the last one sized for the clear line, and the output NAND doubled. The pulse is now 339 ps at tt, 490 ps at ss_cold, 471 ps at ss_hot and 270 ps at ff_cold (pfd bench, ``signoff sim`` at each corner).

Strike bench start phase
------------------------

The plan aligned the first feedback edge with the first reference edge by choosing when the divider's reset is released. The divider counts VCO edges, so a later release moves that edge only in whole VCO periods (2.08 ns), and a misalignment of up to 1 ns was left. In normal mode 1 ns of phase error moves the cycle-averaged Vc by about 4.5 mV (Ip Rp times the error over the reference period), which the loop has not removed by the last cycle before the strike, so the pre-strike gate of 1 mV would fail. The bench now also chooses the ring's starting state. One stage node is held at a rail for the operating point, and the ten choices (five stages, two levels) start the ring a tenth of a period apart. The bench simulates all ten with Vc held at V480, keeps the one whose first feedback edge lies nearest the reference edge, and releases the divider a whole number of periods earlier or later if needed, so the residual error is under a twentieth of a period (about 100 ps).

Detector flops started against their clocks
-------------------------------------------

The first strike runs found vc falling by 0.35 V in the first 10 ns, before any reference edge. The benches cleared the detector's outputs with an initial condition, but the down flop's clock (div_out, high while the divider is held in reset) was already high, and its inner nodes were left in the state of a captured edge. Once released, the flop set itself, and the down current ran until the first reference edge 55 ns later. Every inner node of both flops is now given the state that a cleared flop has with its clock where the bench holds it.

VCO short of 480 MHz at the slow, low-supply corners
----------------------------------------------------

The first-cut VCO tops out at 477 MHz at ss_hot and 380 MHz at ss_cold (vco bench in the CI run), so the PLL cannot lock there. At 1.62 V on slow devices the starving PMOS of each stage, 6 um by 0.5 um, needs most of the supply as gate-source voltage, so the stage runs in triode and the ring is limited by headroom, not by the V-to-I current. One attempt widened the starving devices and their bias masters three times. The ring then became current-starved at tt (f_top 1,486 MHz, the divider failed), and with the master widened further to bring tt back, f_top spread from 485 MHz at ss_cold to 1,156 MHz at tt, worse than before. The attempt was reverted. The ring and its clamp are to be redesigned with the corners, sized from the supply and device corners together, and the rows stay pending until then.

Bench failures met on the way
-----------------------------

The first whole-PLL lock run gave no figures after 25 minutes. Its initial conditions named the detector flops' outputs by their names inside the flop (xfup.q), which do not exist in the flattened netlist, and signoff voids a run on ngspice's warning. The outputs are the detector's own nets (qup, qdn), and the decks now name those.

In the first clean-clone CI run the strike bench measured nothing at ss_cold_hv. Its runs with vc held counted forty VCO periods from the twentieth rising edge in 150 ns, which a VCO near 340 MHz at vc = 0.7 V does not reach. The count is now twenty periods from 50 ns.

In the same run the ff_cold lock run in normal mode was stopped by the bench's 40-minute time-out while eight whole-PLL runs shared the machine. Alone it takes 32 minutes. The lock bench now has 90 minutes and the strike bench 60.
