KULM-CLOCK dummy-branch buffer, loop gain and tracking
.param vc=0.8

vdd vdd 0 {vdd}

* control voltage, stiff as the 62 pF filter node, with the charge pump's out tied to it
vvc vc 0 dc {vc} ac 1
vout out vc 0

* charge pump, hardened mode, all current steered to the dummy branch
xcp vdd 0 ibias hard up upb dn dnb out dummy bias_buf vco_bias kulm_cp
* the v-to-i's reference diode
xvref vco_bias vco_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vhard hard_src 0 {vdd}
rhard hard_src hard 1k
vup up_src 0 0
rup up_src up 1k
vupb upb_src 0 {vdd}
rupb upb_src upb 1k
vdn dn_src 0 0
rdn dn_src dn 1k
vdnb dnb_src 0 {vdd}
rdnb dnb_src dnb 1k
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p

xbuf vdd 0 vc dummy bias_buf kulm_cpbuf

.control
set num_threads=1
save v(vc) v(dummy)

* loop gain from the closed-loop response, T = H/(1 - H)
ac dec 50 1k 10G
let h = v(dummy)/v(vc)
let loop = h/(1 - h)
let gain = mag(loop)
let phase = 180/pi*cph(loop)

* every falling unity crossing, interpolated in log gain, the worst one kept
let n = length(gain)
let k = 1
let found = 0
let worst = 1000
while k < n
  if gain[k] <= 1
    if gain[k-1] > 1
      let r = ln(gain[k-1])/(ln(gain[k-1]) - ln(gain[k]))
      let margin = 180 + phase[k-1] + r*(phase[k] - phase[k-1])
      let margin = margin - 360*floor((margin + 180)/360)
      if margin < worst
        let worst = margin
      end
      let found = 1
    end
  end
  let k = k + 1
end
if found = 1
  let phase_margin_deg = worst
  print phase_margin_deg
else
  echo "loop gain never reaches unity, phase_margin_deg missing"
end

* tracking over the control range
dc vvc 0.5 1.1 0.01
let error = abs(v(dummy) - v(vc))
let track_error_mv = 1000*vecmax(error)
print track_error_mv
rusage time tranpoints accept rejected
shell python3 $ROOT/tools/measure.py cpu
.endc
.end
