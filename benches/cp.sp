KULM-CLOCK charge pump up/down matching over the output range
.param hard=0

vdd vdd 0 {vdd}

* logic inputs, static through 1 kohm
vup up_src 0 {vdd}
rup up_src up 1k
vupb upb_src 0 0
rupb upb_src upb 1k
vdn dn_src 0 0
rdn dn_src dn 1k
vdnb dnb_src 0 {vdd}
rdnb dnb_src dnb 1k
vhard hard_src 0 {hard*vdd}
rhard hard_src hard 1k

* bias current
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p

xcp vdd 0 ibias hard up upb dn dnb out dummy bias_buf vco_bias kulm_cp
* the v-to-i's reference diode
xvref vco_bias vco_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbuf vdd 0 out dummy bias_buf kulm_cpbuf
* out ramped from 0.5 to 1.1 V in 6 ms and read every 0.1 ms (10 mV), in place of a dc sweep:
* under the sign-off's HSPICE compatibility mode ngspice solves every point of a dc sweep from
* scratch with gmin stepping, 15 s a sample against 1.5 s for the ramp. At 100 V/s, 1 pF on out
* draws 0.1 nA, 2.5 ppm of the 40 uA; over the 60 samples at tt the ramp read within 0.0003 %
* of the dc sweep (0.2039 against 0.2036 % for normal mode, sample 1)
vout out 0 pwl(0 0.5 6m 1.1)

.control
set num_threads=1
op
let vsupply = v(vdd)
set vsup = "$&vsupply"

* up current alone
tran 100u 6m 0 100u
let tran_end_ns = time[length(time) - 1] * 1e9
echo "tran_end_ns $&tran_end_ns"
rusage time tranpoints accept rejected
linearize
let iup = i(vout)
set upplot = $curplot
meas tran iup_at find iup at=3m
let iup_ua = 1e6*iup_at
set iup_text = "$&iup_ua"

* down current alone
alter vup dc = 0
alter vupb dc = $vsup
alter vdn dc = $vsup
alter vdnb dc = 0
tran 100u 6m 0 100u
let tran_end_ns = time[length(time) - 1] * 1e9
echo "tran_end_ns $&tran_end_ns"
rusage time tranpoints accept rejected
linearize
let idn = -i(vout)
meas tran idn_at find idn at=3m
let idn_ua = 1e6*idn_at

let iup = {$upplot}.iup
let mismatch = 100*abs(iup - idn)/((iup + idn)/2)
let mismatch_pct = vecmax(mismatch)
let vout = {$upplot}.v(out)
setscale vout
set wr_singlescale
set wr_vecnames
wrdata cp_mismatch.dat mismatch
echo "iup_ua = $iup_text"
print idn_ua
print mismatch_pct
shell python3 $ROOT/tools/measure.py cpu
.endc
.end
