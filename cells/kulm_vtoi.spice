.subckt kulm_vtoi vdd vss vc vco_bias pbias nbias
* starving bias, 1:1 with the ring
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.18 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9  $ same size as the ring's starving pfets, so their supply dependence is copied
xpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.18 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.18 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74  $ same size as the ring's starving nfets

* vc branch
* l = 1 um holds the gate-source voltage to about 0.12 V over the corners.
xvc0 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight units, wide enough that 1/gm stays small beside the 16-square degeneration
xvc1 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc2 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc3 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc4 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc5 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc6 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc7 xa vc sdeg vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdeg sdeg vss vss sky130_fd_pr__res_high_po w=1 l=16  $ sets kvco, which then falls as the resistor rises

* offset from vdd, (vdd - vgs) / r
* a small share, because the ring itself now holds its speed within a few percent over the supply
xrref vdd nref vss sky130_fd_pr__res_high_po w=1 l=2200  $ about 1.7 uA a unit at 1.8 V
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv0 xa nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv1 xa nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv2 xa nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv3 xa nref vss vss sky130_fd_pr__nfet_01v8 w=4.64 l=1 nf=1 ad=1.3456 as=1.3456 pd=9.86 ps=9.86

* reference diode, fed 10 uA by the charge pump
xnbias vco_bias vco_bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ the unit of the offset, clamp and sink

* fixed offset, 1.42 x the reference
xof0 xa vco_bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 12/3 units match the reference diode
xof1 xa vco_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ trims v480, 0.707 V at tt with the standard pull-ups

* clamp itop, 5.55 x the reference
* a copy of the bias current, so f_top follows no resistor
* the clamp's gates sit behind a low-pass, 1 MOhm into the 1.8 pF and the twelve gates' own
* 400 um2: 4.7 us at tt, 3.7 at ff_cold, 5.6 at ss_cold (ac of this cell alone, vco_bias fed
* 10 uA, vc 0.8 V, on 2c6242c), so the clamp copies the mean of vco_bias. four slices
* pumping in acquisition lift vco_bias by some 13 mV for about 100 ns, which raised an
* unfiltered clamp by a quarter and ran the ring 13% over f_top.
xrcl vco_bias bias_clamp vss sky130_fd_pr__res_high_po w=1 l=3400  $ about 1 MOhm
xccl bias_clamp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF
xtp0 pcl bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 5.55 units: with the standard pull-ups f_top moves about 0.7 % a percent of clamp current, and 5.55 puts ss_cold and ff_cold, the ends, just inside the window
xtp1 pcl bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtp2 pcl bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtp3 pcl bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtp4 pcl bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtp5 pcl bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=3 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
xtb0 pbias bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ the same 5.55 units, sunk straight from pbias
xtb1 pbias bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtb2 pbias bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtb3 pbias bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtb4 pbias bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtb5 pbias bias_clamp vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=3 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78

* pbias gets itop - max(0, itop - isum), that is min(itop, offset + vc branch)
* nx takes the excess of itop over the sum; nx2, py and py2 return it into pbias.
xpcl pcl pcl vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 55.5 uA at about 2.3 uA/sq
xpa xa pcl vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnx xa xa vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ carries up to itop
xnx2 py xa vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpy py py vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpy2 pbias py vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends
