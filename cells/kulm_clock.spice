* KULM-CLOCK top level: the blocks and the estimated loads of the wires between them
.subckt kulm_clock vdd vss ref n4 n3 n2 n1 n0 hard rst_n ibias clk_out div_out
xpfd vdd vss ref div_out up upb dn dnb kulm_pfd
xcp vdd vss ibias hard up upb dn dnb vc dummy bias_buf vco_bias kulm_cp
xbuf vdd vss vc dummy bias_buf kulm_cpbuf
xcap vc x vss kulm_lpfcap
xrp x m vss kulm_rp
xsw vdd vss m hard kulm_modesw
* the v-to-i's own reference, which the mode switch never touches
xvtoi vdd vss vc vco_bias pbias nbias kulm_vtoi
xvco vdd vss pbias nbias clk_out clk_div kulm_vco
xdiv clk_div rst_n n4 n3 n2 n1 n0 div_out vdd vss kulm_div

* wire loads between blocks, about 0.1 fF/um of met1-met2 over the planned floorplan
* the drawn blocks' own wiring is in their extracted netlists
cw_up up vss 8f
cw_upb upb vss 8f
cw_dn dn vss 8f
cw_dnb dnb vss 8f
cw_vc vc vss 15f
cw_dummy dummy vss 10f
cw_x x vss 10f
cw_m m vss 5f
cw_vco_bias vco_bias vss 10f
cw_pbias pbias vss 10f
cw_nbias nbias vss 10f
cw_clk_div clk_div vss 12f
cw_div_out div_out vss 20f
cw_clk_out clk_out vss 15f
cw_ref ref vss 10f
.ends
