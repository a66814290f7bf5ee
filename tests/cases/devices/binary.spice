.subckt kulm_case vdd vss a
xn a ÿþ vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
