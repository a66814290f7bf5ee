KULM-CLOCK PFD reset pulse and output crossings
.param lag=0

vdd vdd 0 {vdd}

* reference and feedback, 100 ps edges through 100 ohm
vref ref_src 0 pulse(0 {vdd} 4.95n 100p 100p 24.9n 50n)
rref ref_src ref 100
vfb fb_src 0 pulse(0 {vdd} {4.95n + lag} 100p 100p 24.9n 50n)
rfb fb_src fb 100

xpfd vdd 0 ref fb up upb dn dnb kulm_pfd

* load: the charge pump's steering switches
xcp vdd 0 ibias hard up upb dn dnb out dummy bias_buf vco_bias kulm_cp
* the v-to-i's reference diode
xvref vco_bias vco_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vhard hard_src 0 {vdd}
rhard hard_src hard 1k
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p
vout out 0 0.8
vdummy dummy 0 0.8
vbuf bias_buf 0 1.0

.control
set num_threads=1
tran 2p 160n 0 10p
let tran_end_ns = time[length(time) - 1] * 1e9
echo "tran_end_ns $&tran_end_ns"
let half = v(vdd)[0]/2
meas tran up_width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran dn_width trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
meas tran up_cross when v(up)=v(upb) rise=2
meas tran upb_cross when v(up)=v(upb) fall=2
meas tran up_level when v(up)={vdd/2} rise=2
meas tran upb_level when v(upb)={vdd/2} fall=2
let reset_ps = 1e12*(up_width + dn_width)/2
let up_skew_ps = 1e12*(up_level - upb_level)
let cross_v = v(up)
print reset_ps
print up_skew_ps
meas tran cross_level find v(up) at=up_cross
print cross_level
rusage time tranpoints accept rejected
shell python3 $ROOT/tools/measure.py cpu
.endc
.end
