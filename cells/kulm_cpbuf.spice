.subckt kulm_cpbuf vdd vss in out bias_buf

* bias from the charge pump's 10 uA sink
xpref bias_buf bias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpnref nref bias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate bias
* the 25k source resistors set the current sources' drain-source voltage near 0.25 V
xrcp vdd casp_top vss sky130_fd_pr__res_high_po w=1 l=76
xdcp casp_diode casp_diode casp_top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdcn casn_diode casn_diode casn_bot vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrcn casn_bot vss vss sky130_fd_pr__res_high_po w=1 l=76
xpcasn casn_diode bias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncasp casp_diode nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair, tail and forward body bias
* the pair sits in a deep n-well. 10 uA through 30k holds its p-well about 0.3 V above the
* common source, which lowers the threshold to close the input gap at ss, -40 C, 1.62 V.
* 60 um per side keeps the density near 0.1 uA/sq for the same reason.
xntail tail_n nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpbody_n body_n bias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrbody_n body_n tail_n vss sky130_fd_pr__res_high_po w=1 l=91
xn1a fold_p1 in tail_n body_n sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn1b fold_p1 in tail_n body_n sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn2a fold_p2 out tail_n body_n sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn2b fold_p2 out tail_n body_n sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* pmos pair, tail and forward body bias
* the pair's own n-well is held about 0.3 V below the common source by 10 uA through 30k.
* the tail supplies 40 uA to the pair and 10 uA to the well divider.
xptail tail_p bias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrbody_p tail_p body_p vss sky130_fd_pr__res_high_po w=1 l=91
xnbody_p body_p nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1a fold_n1 in tail_p body_p sky130_fd_pr__pfet_01v8 w=30 l=0.3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1b fold_n1 in tail_p body_p sky130_fd_pr__pfet_01v8 w=30 l=0.3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2a fold_n2 out tail_p body_p sky130_fd_pr__pfet_01v8 w=30 l=0.3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2b fold_n2 out tail_p body_p sky130_fd_pr__pfet_01v8 w=30 l=0.3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* folded cascode, top sources
* 60 uA per side stays above the nmos pair's full 40 uA tail, so a branch never starves
xptop1 fold_p1 bias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xptop2 fold_p2 bias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpc1 mirror casp_diode fold_p1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc2 out casp_diode fold_p2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wide-swing cascoded mirror at the bottom
xnc1 mirror casn_diode fold_n1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc2 out casn_diode fold_n2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnbot1 fold_n1 mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnbot2 fold_n2 mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation
* the output node sets the dominant pole, and the charge pump's steering glitches land on this cap
xccomp out vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends
