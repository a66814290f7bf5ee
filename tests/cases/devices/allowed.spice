.subckt kulm_case vdd vss a b c
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xr a c vss sky130_fd_pr__res_high_po_0p35 l=4
xc c vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xinv b c vss vss vdd vdd sky130_fd_sc_hd__inv_1
xsub vdd vss c kulm_vco
cw c vss 2f
.ends
