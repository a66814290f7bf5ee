.subckt kulm_vco vdd vss pbias nbias clk_out clk_div
* five current-starved stages
* the starving devices are drawn at l = 0.18 um on purpose. Their output conductance lifts the
* current with the supply, most at ff, which offsets the stronger crowbar there; at l = 0.5 um
* the ring held its speed at ss, -40 C but slowed 17% from 1.62 to 1.98 V at ff.
* the pull-ups are standard pfets at the shortest length. at 1.6 um wide the stage's delay matches the
* old low-vt pull-up's at ss, -40 C and 1.62 V (f_top 586 against 581 MHz, v480 0.882 against 0.879 V);
* at 1.0 um the ring ran 9% faster, since its gate loads the stage before it less.
xps1 p1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.18 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9  $ 1:1 with the pbias master; small, so p1 stores little charge
xpw1 r1 r5 p1 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnw1 r1 r5 n1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ minimum length for the least load on the previous stage
xns1 n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.18 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74  $ 1:1 with the nbias master
xps2 p2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.18 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xpw2 r2 r1 p2 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnw2 r2 r1 n2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xns2 n2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.18 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
xps3 p3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.18 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xpw3 r3 r2 p3 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnw3 r3 r2 n3 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xns3 n3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.18 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
xps4 p4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.18 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xpw4 r4 r3 p4 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnw4 r4 r3 n4 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xns4 n4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.18 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
xps5 p5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.18 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xpw5 r5 r4 p5 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnw5 r5 r4 n5 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xns5 n5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.18 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74

* level restorer on the last stage
xpr rs r5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr rs r5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* matching loads on the inner stages
xpd2 dum2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 dum2 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd3 dum3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 dum3 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd4 dum4 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4 dum4 r4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* estimated wire loads until the ring is drawn
cw_r1 r1 vss 0.6f
cw_r2 r2 vss 0.6f
cw_r3 r3 vss 0.6f
cw_r4 r4 vss 0.6f
cw_r5 r5 vss 1.2f  $ at least 10 um back to the first stage's gates
cw_rs rs vss 0.6f
cw_p1 p1 vss 0.2f
cw_p2 p2 vss 0.2f
cw_p3 p3 vss 0.2f
cw_p4 p4 vss 0.2f
cw_p5 p5 vss 0.2f
cw_n1 n1 vss 0.2f
cw_n2 n2 vss 0.2f
cw_n3 n3 vss 0.2f
cw_n4 n4 vss 0.2f
cw_n5 n5 vss 0.2f

* clock-tree root buffer
xpout1 bout rs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout1 bout rs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpout2 clk_out bout vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ drives the root input and its wire
xnout2 clk_out bout vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* divider clock buffer, kept apart so the root does not load it
xpdiv1 bdiv rs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiv1 bdiv rs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiv2 clk_div bdiv vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ drives 20 to 30 fF of flip-flop clock pins
xndiv2 clk_div bdiv vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends
