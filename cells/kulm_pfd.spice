* KULM-CLOCK phase-frequency detector
* two NAND edge-triggered flops with D held high, cleared together through a reset-delay chain

.subckt kulm_pfd_nand2 vdd vss a b y
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt kulm_pfd_nand3 vdd vss a b c y
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked three high, so wider
xn1 y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3 mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

.subckt kulm_pfd_nand2x2 vdd vss a b y
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* flop with d = 1 and active-low clear
.subckt kulm_pfd_flop vdd vss clk clr_n q
x1 vdd vss s4 s2 s1 kulm_pfd_nand2
x2 vdd vss s1 clk clr_n s2 kulm_pfd_nand3
x3 vdd vss s2 clk s4 s3 kulm_pfd_nand3
x4 vdd vss s3 clr_n s4 kulm_pfd_nand2
x5 vdd vss s2 qb q kulm_pfd_nand2x2
x6 vdd vss q s3 clr_n qb kulm_pfd_nand3
.ends

.subckt kulm_pfd_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* reset line driver: eight gate inputs of the two flops
.subckt kulm_pfd_clear vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* output driver, sized for about 40 fF of steering-switch gates
.subckt kulm_pfd_drive vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* true and complement from one node: the pass gate stands in for the extra inverter's delay
.subckt kulm_pfd_split vdd vss a t c
xi1 vdd vss a ai kulm_pfd_inv
xi2 vdd vss ai at kulm_pfd_inv
xtn a vdd ac vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtp a vss ac vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3 vdd vss ac acb kulm_pfd_inv
xdt vdd vss at c kulm_pfd_drive
xdc vdd vss acb t kulm_pfd_drive
.ends

.subckt kulm_pfd vdd vss ref fb up upb dn dnb
xfup vdd vss ref clr_n qup kulm_pfd_flop
xfdn vdd vss fb clr_n qdn kulm_pfd_flop

* reset chain
xand vdd vss qup qdn both_n kulm_pfd_nand2
xd1 vdd vss both_n delayed kulm_pfd_inv
xd2 vdd vss delayed clr_n kulm_pfd_clear

* outputs
xsup vdd vss qup up upb kulm_pfd_split
xsdn vdd vss qdn dn dnb kulm_pfd_split
.ends
