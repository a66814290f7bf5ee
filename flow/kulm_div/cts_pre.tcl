# The tree builder reconnects every clock pin, which a dont_touch flop refuses.
source $::env(KULM_ROOT)/flow/kulm_div/prescaler.tcl
keep_prescaler 0 {prescaler.toggle_reg prescaler.hold_reg}
