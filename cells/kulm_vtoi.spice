.subckt kulm_vtoi vdd vss vc pbias nbias
* starving bias, 1:1 with the ring
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ l = 0.5 um for the mirror accuracy at the ring
xpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vc branch
* l = 1 um holds the gate-source voltage to about 0.12 V over the corners.
xvc0 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion near v480
xvc1 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc2 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc3 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdeg sdeg vss vss sky130_fd_pr__res_high_po w=1 l=56  $ sets kvco, which then falls as the resistor rises

* share that follows vdd, (vdd - vgs) / r
xrref vdd nref vss sky130_fd_pr__res_high_po w=1 l=1100  $ about 3.4 uA at 1.8 V
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* share that does not follow vdd, vgs / r
* the resistor load keeps this reference self-starting, so no start-up circuit is needed.
xrb vdd d1 vss sky130_fd_pr__res_high_po w=1 l=300
xm1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ wide, so two vgs stack under 1.62 V at ss, -40 C
xm2 pfix d1 g1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrfix g1 vss vss sky130_fd_pr__res_high_po w=1 l=259  $ about 3.3 uA per nfix unit

* vgs / r reference to nfix
xpf0 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpg0 nfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnf0 nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf1 pfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpg1 nfix pfix vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnf1 nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* offset current into pbias
xsv0 pbias nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsf0 pbias nfix vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xsf1 pbias nfix vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98

* clamp current ic, same vdd share as the offset
xcv0 pbias nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvp0 pcl nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcf0 pbias nfix vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26
xcfp0 pcl nfix vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26
xcf1 pbias nfix vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26
xcfp1 pcl nfix vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26
xcf2 pbias nfix vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26
xcfp2 pcl nfix vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=1 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26

* pbias gets ic - max(0, ic - ivc), so the vc branch adds at most ic
* nx takes the excess of ic over ivc; nx2, py and py2 return it into pbias.
xpcl pcl pcl vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpa xa pcl vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnx xa xa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnx2 py xa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpy py py vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpy2 pbias py vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
