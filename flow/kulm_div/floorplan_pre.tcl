source $::env(KULM_ROOT)/flow/kulm_div/prescaler.tcl
keep_prescaler 1
