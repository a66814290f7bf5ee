KULM-CLOCK VCO frequency across a change of loop mode
.include ../build/div/kulm_div_clock_load.spice

vdd vdd 0 {vdd}

* control voltage held at 0.78 V, inside the corners' spread of V480 but at none of them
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

* mode raised at 150 ns and lowered at 400 ns, 200 ps edges; measure.py mode_change finds the
* toggles in v(hard) and reads each clk_out period against the 100 ns before each toggle
vhard hard_src 0 pwl(0 0 150n 0 150.2n {vdd} 400n {vdd} 400.2n 0)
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
set wr_singlescale
set wr_vecnames
save v(clk_out) v(hard)
tran 5p 650n 0 20p
let vclk = v(clk_out)
let vhard = v(hard)
wrdata mode_change.dat vclk vhard
let tran_end_ns = time[length(time) - 1] * 1e9
echo "tran_end_ns $&tran_end_ns"
rusage time tranpoints accept rejected
shell python3 $ROOT/tools/measure.py cpu
.endc
.end
