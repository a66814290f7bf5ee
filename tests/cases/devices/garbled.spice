.subckt kulm_case vdd vss a b
xn
+ w=1 l=0.15
.ends
