.subckt kulm_vco vdd vss pbias nbias clk_out clk_div
* five current-starved stages
* each pull-up is a standard pfet beside a low-vt one. At ss, -40 C and 1.62 V the standard
* pfet's threshold takes most of what the starving pfet leaves, and the ring slows by 15%
* at a given current; the low-vt half keeps the speed at a given current within about 5%
* over the corners, which the clamp's window needs.
xps1 p1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1:1 with the pbias master; short of headroom at 1.62 V on slow devices
xpw1 r1 r5 p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum length for the least load on the previous stage
xpw1l r1 r5 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ low-vt half of the pull-up, see below
xnw1 r1 r5 n1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ half the pmos width for equal edges
xns1 n1 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1:1 with the nbias master
xps2 p2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpw2 r2 r1 p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpw2l r2 r1 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnw2 r2 r1 n2 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xns2 n2 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps3 p3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpw3 r3 r2 p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpw3l r3 r2 p3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnw3 r3 r2 n3 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xns3 n3 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps4 p4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpw4 r4 r3 p4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpw4l r4 r3 p4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnw4 r4 r3 n4 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xns4 n4 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xps5 p5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpw5 r5 r4 p5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpw5l r5 r4 p5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnw5 r5 r4 n5 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xns5 n5 nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
