* KULM-CLOCK loop-filter resistor: Rseg1 from x to m, Rseg2 from m to vss
* units of 1.4 kohm (w = 1 um, l = 3.14 um), two a segment, drawn a b b a between dummies so both segments share one centre
.subckt kulm_rp x m vss
xdum1 vss vss vss sky130_fd_pr__res_high_po w=1 l=3.14
xa1 x xa vss sky130_fd_pr__res_high_po w=1 l=3.14
xb1 m xb vss sky130_fd_pr__res_high_po w=1 l=3.14
xa2 xa m vss sky130_fd_pr__res_high_po w=1 l=3.14
xb2 xb vss vss sky130_fd_pr__res_high_po w=1 l=3.14
xdum2 vss vss vss sky130_fd_pr__res_high_po w=1 l=3.14
.ends
