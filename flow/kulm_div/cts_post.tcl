# The full-rate clock runs without a tree: the VCO's own clk_div driver feeds clk.
# The root buffer of the half-rate tree stays, because half_clk_buf alone on the
# half-rate flops leaves modulus to hold_reg short at ss_n40C_1v60. The tree builder
# names it after the net that half_clk_buf drives, whose name synthesis chooses.
set half_net [get_full_name [get_nets -of_objects [get_pins prescaler.half_clk_buf/X]]]
set root clkbuf_0_$half_net
set tree [lmap cell [get_cells clkbuf_*] {get_full_name $cell}]
if {[lsearch -exact $tree $root] < 0} {
    error "no half-rate root buffer $root among the tree's buffers: $tree"
}
remove_buffers {*}[lsearch -all -inline -exact -not $tree $root]

# The modulus flop, which the prescaler reads, takes its clock ahead of the root buffer on a
# branch of its own: behind the root, loaded by the 27 tripled flops, its path to hold_reg
# missed by 0.065 ns at ss_n40C_1v60.
set modulus [get_cells modulus*]
if {[llength $modulus] != 1} {
    error "no single modulus flop: [lmap cell $modulus {get_full_name $cell}]"
}
set modulus_clk [get_pins -of_objects $modulus -filter "name == CLK"]
set tree_net [get_nets -of_objects $modulus_clk]
disconnect_pin [get_full_name $tree_net] $modulus_clk
connect_pin $half_net $modulus_clk

# the repair that SKIP_CTS_REPAIR_TIMING holds back, once the flops are kept again
keep_prescaler 1
repair_timing_helper
detailed_placement
check_placement -verbose
