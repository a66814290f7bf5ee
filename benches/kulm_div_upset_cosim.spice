* the co-simulated divider of benches/kulm_div_cosim.spice with its upset inputs, which the
* deck drives on two global nodes
.global flip_count flip_prescaler

.subckt kulm_div clk rst_n n4 n3 n2 n1 n0 div_out vdd vss
xload clk vdd vss kulm_div_clock_load

aclk [clk rst_n n4 n3 n2 n1 n0 flip_count flip_prescaler] [clk_d rst_d n4_d n3_d n2_d n1_d n0_d flip_count_d flip_prescaler_d] div_adc
.model div_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

adiv [clk_d rst_d n4_d n3_d n2_d n1_d n0_d flip_count_d flip_prescaler_d] [div_d] div_logic
.model div_logic d_cosim(simulation="ivlng" sim_args=["kulm_div_upset_cosim.vvp"] delay={div_cosim_delay})

adac [div_d] [div_q] div_dac
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

xbuf div_q div_out vdd vss kulm_div_output_buffer
.ends
