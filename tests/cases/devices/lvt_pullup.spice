.subckt kulm_stage vdd vss in out nbias pbias
xps p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.18 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
xns n nbias vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.18 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
xpw1 out in p vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnw1 out in n vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
cw out vss 0.6f
.ends
