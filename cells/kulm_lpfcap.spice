* KULM-CLOCK loop-filter capacitors in cap_mim_m3_1: C1 = 60 pF from vc to x, C2 = 2 pF from vc to vss
* the kit's mim model is area only: c = 2 fF/um2 x (w + 0.15)(l + 0.15)
.subckt kulm_lpfcap vc x vss
* c1, twelve units of 5 pF
xc1a vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1b vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1c vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1d vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1e vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1f vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1g vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1h vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1i vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1j vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1k vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1l vc x sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* c2 sets the strike's peak on vc
xc2 vc vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends
