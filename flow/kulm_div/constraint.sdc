current_design kulm_div

set full_period 1.36

# clocks
create_clock -name full_rate -period $full_period [get_ports clk]
# clk_div's slower edge at the flops, the rise of 65.8 ps (20-80 %) in the vco
# bench at ss_cold on 9b9ab00
set_input_transition 0.066 [get_ports clk]

# The divided clock is defined on the buffer after the toggle flop, because
# the tree builder crashes on a generated clock at a register's own output.
create_generated_clock -name half_rate -source [get_ports clk] -divide_by 2 \
    [get_pins prescaler.half_clk_buf/X]

# modulus is read by the prescaler only while the toggle flop is low, two or
# three full-rate cycles after the half-rate edge that launches it
set_multicycle_path -setup 2 -from [get_clocks half_rate] -to [get_clocks full_rate]
set_multicycle_path -hold 1 -from [get_clocks half_rate] -to [get_clocks full_rate]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The ratio pins n[4:0] are held while the loop runs, and rst_n is released
# through the run_sync and count_sync synchronisers, so neither has a
# cycle-to-cycle path.
set_false_path -from [get_ports {n[*] rst_n}]

# div_out drives the detector's input only
set_load 0.004 [get_ports div_out]
