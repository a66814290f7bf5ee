* KULM-CLOCK mode switch: a transmission gate from m to vss, on in the hardened mode
.subckt kulm_modesw vdd vss m hard
* gate inverter
xpi hard_n hard vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni hard_n hard vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* m sits within Ip x Rseg2 of ground, so the nmos does the work; 32 um gives 38 ohm at ss_hot, against 140 allowed
xn1 m hard vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 m hard vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 m hard vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 m hard vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pmos half of the gate: little help near ground, kept for a strike that lifts m
xp1 m hard_n vss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
