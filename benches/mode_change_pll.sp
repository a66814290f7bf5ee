KULM-CLOCK loop mode changed while locked
.include ../cells/kulm_clock.spice

* supplies: the macro's own, so that its current is measured alone
vbench vdd_bench 0 {vdd}
vmacro vdd_bench vdd 0

* reference, 100 ps edges through 100 ohm, rising crossings at 5 ns + k x 50 ns
vref ref_src 0 pulse(0 {vdd} 4.95n 100p 100p 24.9n 50n)
rref ref_src ref 100

* static pins through 1 kohm: N = 24
rn4 n4 vdd_bench 1k
rn3 n3 vdd_bench 1k
rn2 n2 0 1k
rn1 n1 0 1k
rn0 n0 0 1k
* hardened from the start, lowered at 1.5 us once locked, raised again at 2.5 us, 200 ps edges
vhard hard_src 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0 2.5u 0 2.5002u {vdd})
rhard hard_src hard 1k

* divider reset, released at 2 ns
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_src rst_n 1k

* bias current, 10 uA into the macro
ibias vdd_bench ibias 10u
rbias vdd_bench ibias 10meg
cbias vdd_bench ibias 1p

xpll vdd 0 ref n4 n3 n2 n1 n0 hard rst_n ibias clk_out div_out kulm_clock

* clock-tree root and the load of div_out's test pin
xroot clk_out 0 0 vdd_bench vdd_bench clk_root sky130_fd_sc_hd__clkbuf_16
croot clk_root 0 50f
cdiv div_out 0 5f

* a known start: the ring from one stage at ground, the detector cleared
.ic v(xpll.vc)=0.8 v(xpll.x)=0 v(xpll.m)=0
.ic v(xpll.xvco.r1)=0 v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0
* the flops' inner nodes agree with their clocks: ref low, div_out low in reset
.ic v(xpll.xpfd.xfup.s1)={vdd} v(xpll.xpfd.xfup.s2)={vdd} v(xpll.xpfd.xfup.s3)={vdd} v(xpll.xpfd.xfup.s4)=0 v(xpll.xpfd.xfup.qb)={vdd}
.ic v(xpll.xpfd.xfdn.s1)={vdd} v(xpll.xpfd.xfdn.s2)={vdd} v(xpll.xpfd.xfdn.s3)={vdd} v(xpll.xpfd.xfdn.s4)=0 v(xpll.xpfd.xfdn.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(div_out) v(xpll.vc) v(clk_out) v(hard)
tran 5p 3.3u 0 20p
let vref = v(ref)
let vdiv = v(div_out)
let vctl = v(xpll.vc)
let vclk = v(clk_out)
let vhard = v(hard)
wrdata mode_change_pll.dat vref vdiv vctl vclk vhard
let tran_end_ns = time[length(time) - 1] * 1e9
echo "tran_end_ns $&tran_end_ns"
rusage time tranpoints accept rejected
.endc
.end
