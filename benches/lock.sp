KULM-CLOCK lock from Vc = 0.8 V
.include ../cells/kulm_clock.spice
.param hard=0

* supplies: the macro's own, so that its current is measured alone
vbench vdd_bench 0 {vdd}
vmacro vdd_bench vdd 0

* reference, 100 ps edges through 100 ohm, rising crossings at 5 ns + k x 50 ns
vref ref_src 0 pulse(0 {vdd} 4.95n 100p 100p 24.9n 50n)
rref ref_src ref 100

* static pins through 1 kohm: N = 24, mode from the row
rn4 n4 vdd_bench 1k
rn3 n3 vdd_bench 1k
rn2 n2 0 1k
rn1 n1 0 1k
rn0 n0 0 1k
vhard hard_src 0 {hard*vdd}
rhard hard_src hard 1k

* divider reset, released at 10 ns, after the ring's first clk_div rising edges: the prescaler's
* toggle flop has no reset and takes its value from hold_n on a clock edge under reset, and the
* co-simulated divider's flops start unknown, so a release before any edge (the first comes
* at 2.3 ns at tt) leaves its output unknown for the whole run. The release waits for clk_div's
* first fall after 10 ns, midway between the rising edges that sample it: a release 0.1 ns after
* a rising edge (normal mode, ss_cold) started the co-simulated and the transistor divider a VCO
* cycle apart. After 10 ns a smooth current charges rst_q while clk_div is low, at about 10 V/ns
* and saturating at vdd, and nothing discharges it but 1 GOhm, so it holds the release.
varm rst_arm 0 pwl(0 0 10n 0 10.01n 1)
brst 0 rst_q i=10m*v(rst_arm)*(0.5+0.5*tanh((0.5*{vdd}-v(xpll.clk_div))/0.05))*(1-v(rst_q)/{vdd})
crst rst_q 0 1p
rrstl rst_q 0 1g
erst rst_src 0 rst_q 0 1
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

* step settings (the run-time record has their study)
.param tmax=20p bypass=0 rtol=1e-3 gear=0
.csparam step_limit={tmax}
.csparam device_bypass={bypass}
.csparam relative_tolerance={rtol}
.csparam use_gear={gear}

* The run pauses first at 1.5 us (0.9 us hardened), then wherever measure.py lock_next
* says, and ends once the locked tail is 0.3 us longer than its ten-cycle window, or at 3.5 us.
* The stops watch run_us, a ramp of the run's time in microseconds, and not time itself: at
* ss_hot in normal mode a stop on time at 1.5 us left a transient that aborted on resuming
* (design failures); stopped on the ramp it went on.
.csparam first_stop={1.5 - 0.6*hard}
vrun run_us 0 pwl(0 0 3.5u 3.5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(run_us) v(ref) v(div_out) v(xpll.vc) v(clk_out) i(vmacro)
option reltol=$&relative_tolerance
if $&device_bypass > 0
  option bypass=1
end
if $&use_gear > 0
  option method=gear
end
shell rm -f next.raw lock_next.end
stop when v(run_us) > $&first_stop
tran 5p 3.5u 0 $&step_limit
set lock_plot = $curplot
set next_stop = 1
while $next_stop > 0
  let vref = v(ref)
  let vdiv = v(div_out)
  let vctl = v(xpll.vc)
  let vclk = v(clk_out)
  let idd = i(vmacro)
  wrdata lock.dat vref vdiv vctl vclk idd
  delete all
  shell python3 $ROOT/tools/measure.py lock_next .
  load next.raw
  let stop_time = stop_at
  let stop_us = stop_at * 1e6
  set next_stop = "$&stop_time"
  set stop_us = "$&stop_us"
  setplot $lock_plot
  if $next_stop > 0
    stop when v(run_us) > $stop_us
    resume
  end
end
let tran_end_ns = time[length(time) - 1] * 1e9
echo "tran_end_ns $&tran_end_ns"
rusage time tranpoints accept rejected
.endc
.end
