# global_connect skips dont_touch cells, which would leave the prescaler unpowered
source $::env(KULM_ROOT)/flow/kulm_div/prescaler.tcl
keep_prescaler 0
