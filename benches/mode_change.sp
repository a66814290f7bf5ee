KULM-CLOCK VCO frequency across a change of loop mode
.include ../build/div/kulm_div_clock_load.spice

vdd vdd 0 {vdd}

* control voltage held near V480 at tt
vvc vc_src 0 0.78
rvc vc_src vc 1k
cvc vc 0 2p

* pump inputs static, no pumping
vup up_src 0 0
rup up_src up 1k
vupb upb_src 0 {vdd}
rupb upb_src upb 1k
vdn dn_src 0 0
rdn dn_src dn 1k
vdnb dnb_src 0 {vdd}
rdnb dnb_src dnb 1k

* mode raised at 0.3 us and lowered at 1.8 us, 200 ps edges
vhard hard_src 0 pwl(0 0 300n 0 300.2n {vdd} 1.8u {vdd} 1.8002u 0)
rhard hard_src hard 1k

* bias current, 10 uA into the macro
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p

* the blocks as in the macro, with their wire loads
xcp vdd 0 ibias hard up upb dn dnb vc dummy bias_buf vco_bias kulm_cp
xbuf vdd 0 vc dummy bias_buf kulm_cpbuf
xvtoi vdd 0 vc vco_bias pbias nbias kulm_vtoi
xvco vdd 0 pbias nbias clk_out clk_div kulm_vco
cw_vc vc 0 15f
cw_dummy dummy 0 10f
cw_vco_bias vco_bias 0 10f
cw_pbias pbias 0 10f
cw_nbias nbias 0 10f
cw_clk_div clk_div 0 12f
cw_clk_out clk_out 0 15f

* clock-tree root and the divider's clock load
xroot clk_out 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_16
croot clk_root 0 50f
xload clk_div vdd 0 kulm_div_clock_load

.ic v(xvco.r1)=0

.control
set num_threads=1
save v(clk_out) v(vdd)
tran 5p 3.3u 0 20p
let half = v(vdd)[0] / 2

* each period of clk_out against the mean of the 100 ns before each toggle
let t_rise = 300e-9
let t_fall = 1.8e-6
let t_stop = 3.29e-6
let sum_rise = 0
let count_rise = 0
let sum_fall = 0
let count_fall = 0
let step_rise = 0
let step_fall = 0
let f_ref_rise = 0
let f_ref_fall = 0
let t_last = -1
let t_next = 10e-9
while t_next < t_stop
  meas tran t_cross when v(clk_out)=half rise=1 td=$&t_next
  if t_last > 0
    let period = t_cross - t_last
    if t_cross > t_rise - 100e-9 & t_cross <= t_rise
      let sum_rise = sum_rise + period
      let count_rise = count_rise + 1
    end
    if t_cross > t_fall - 100e-9 & t_cross <= t_fall
      let sum_fall = sum_fall + period
      let count_fall = count_fall + 1
    end
    if t_last >= t_rise & t_cross <= t_fall
      let f_ref_rise = count_rise / sum_rise
      let move = 100 * abs(1 / period - f_ref_rise) / f_ref_rise
      if move > step_rise
        let step_rise = move
      end
    end
    if t_last >= t_fall
      let f_ref_fall = count_fall / sum_fall
      let move = 100 * abs(1 / period - f_ref_fall) / f_ref_fall
      if move > step_fall
        let step_fall = move
      end
    end
  end
  let t_last = t_cross
  let t_next = t_cross + 0.5e-9
end

let f_normal_mhz = f_ref_rise / 1e6
let f_hardened_mhz = f_ref_fall / 1e6
let mode_step_pct = step_rise
if step_fall > step_rise
  let mode_step_pct = step_fall
end
echo "f_normal_mhz = $&f_normal_mhz"
echo "f_hardened_mhz = $&f_hardened_mhz"
echo "mode_step_rise_pct = $&step_rise"
echo "mode_step_fall_pct = $&step_fall"
echo "mode_step_pct = $&mode_step_pct"
rusage time tranpoints accept rejected
shell python3 $ROOT/tools/measure.py cpu
.endc
.end
