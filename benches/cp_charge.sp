KULM-CLOCK charge pump: net charge into out per locked reference cycle
.param hard=0

vdd vdd 0 {vdd}

* reference and feedback together, 100 ps edges through 100 ohm: the detector gives up and down
* its reset pulse at once, as in lock
vref ref_src 0 pulse(0 {vdd} 4.95n 100p 100p 24.9n 50n)
rref ref_src ref 100
vfb fb_src 0 pulse(0 {vdd} 4.95n 100p 100p 24.9n 50n)
rfb fb_src fb 100

xpfd vdd 0 ref fb up upb dn dnb kulm_pfd
xcp vdd 0 ibias hard up upb dn dnb out dummy bias_buf vco_bias kulm_cp
xbuf vdd 0 out dummy bias_buf kulm_cpbuf
* the v-to-i's reference diode
xvref vco_bias vco_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the macro's estimated wire loads on the lines between detector, pump and buffer
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_dummy dummy 0 10f
cw_vco_bias vco_bias 0 10f
vhard hard_src 0 {hard*vdd}
rhard hard_src hard 1k
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p
* out held where the loop would hold vc; the three levels span the window that row vco_v480
* allows V480 (0.65 to 0.95 V)
vout out 0 0.8

.control
set num_threads=1
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
* a 20 ps step limit: on the schematic at tt the charge read -2.29 fC at 20 ps and -2.30 fC at 5 ps,
* with the trapezoidal rule or gear, and -2.47 fC at 50 ps
* the up current, with the feedback 2 ns late and out at 0.80 V: the up current alone for the
* 2 ns more, which turns a charge into a phase offset
set worst_fc = 0
set worst_ps = 0
* a transient that ends short of its window would still give a number from meas, so every run
* is checked and the figures print as missing if one did not reach 80 ns
set short = 0
save vout#branch
alter @vfb[pulse] = [ 0 $vsup 6.95n 100p 100p 24.9n 50n ]
tran 2p 80n 0 20p
let tran_end_ns = time[length(time) - 1] * 1e9
echo "tran_end_ns $&tran_end_ns"
rusage time tranpoints accept rejected
if tran_end_ns < 79.999
  set short = 1
end
meas tran q_late integ i(vout) from=30n to=80n
set q_late_text = "$&q_late"
alter @vfb[pulse] = [ 0 $vsup 4.95n 100p 100p 24.9n 50n ]
foreach level 0.80 0.65 0.95
  alter vout dc = $level
  * the second reference cycle, 30 to 80 ns, which holds the edge at 54.95 ns: the first
  * settles the buffer and the detector from the operating point
  tran 2p 80n 0 20p
  let tran_end_ns = time[length(time) - 1] * 1e9
  echo "tran_end_ns $&tran_end_ns"
  rusage time tranpoints accept rejected
  if tran_end_ns < 79.999
    set short = 1
  end
  meas tran q_locked integ i(vout) from=30n to=80n
  if $level = 0.80
    let ip = ($q_late_text - q_locked) / 2n
    let ip_ua = ip * 1e6
    set ip_text = "$&ip_ua"
  end
  let q_fc = q_locked * 1e15
  * the static phase offset that this charge alone gives: the loop locks where the net is nil
  let offset_ps = q_locked / ($ip_text * 1e-6) * 1e12
  echo "charge with out at $level V: $&q_fc fC, offset $&offset_ps ps at $ip_text uA"
  if abs(q_fc) > abs($worst_fc)
    set worst_fc = "$&q_fc"
  end
  if abs(offset_ps) > abs($worst_ps)
    set worst_ps = "$&offset_ps"
  end
end
* the largest charge of the three levels, with its sign (positive: up gives more), and the
* largest offset that a charge gives
if $short > 0
  echo "charge_fc = missing"
  echo "charge_offset_ps = missing"
else
  echo "charge_fc = $worst_fc"
  let worst_offset = abs($worst_ps)
  set worst_ps = "$&worst_offset"
  echo "charge_offset_ps = $worst_ps"
end
shell python3 $ROOT/tools/measure.py cpu
.endc
.end
