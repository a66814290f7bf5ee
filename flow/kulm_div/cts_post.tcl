# the repair that SKIP_CTS_REPAIR_TIMING holds back, once the flops are kept again
keep_prescaler 1
repair_timing_helper
detailed_placement
check_placement -verbose
