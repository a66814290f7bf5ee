export DESIGN_NAME = kulm_div
export DESIGN_NICKNAME = kulm_div
export PLATFORM = sky130hd

export VERILOG_FILES = $(KULM_ROOT)/rtl/kulm_div.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KULM_ROOT)/flow/kulm_div/constraint.sdc

# The kit's ss_n40C_1v60 and ss_100C_1v60 share their cell names, and OpenSTA
# keeps only the last Liberty read into one corner, so each slow library gets
# a corner of its own.
export CORNERS = slow hot fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export HOT_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan: the tripled half-rate state (34 flops) fills 83 % of a 39 um square core, where
# the detailed router took five minutes; this core is 55 um square
export DIE_AREA = 0 0 66 66
export CORE_AREA = 5.52 5.44 60.26 59.84
export PLACE_DENSITY = 0.5

# prescaler kept as drawn
export PRE_FLOORPLAN_TCL = $(KULM_ROOT)/flow/kulm_div/floorplan_pre.tcl
export PRE_PDN_TCL = $(KULM_ROOT)/flow/kulm_div/pdn_pre.tcl
export POST_PDN_TCL = $(KULM_ROOT)/flow/kulm_div/pdn_post.tcl
export PRE_CTS_TCL = $(KULM_ROOT)/flow/kulm_div/cts_pre.tcl
export POST_CTS_TCL = $(KULM_ROOT)/flow/kulm_div/cts_post.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# no port buffers, since n and rst_n are false paths and div_out_buf drives div_out
export DONT_BUFFER_PORTS = 1

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100

# Setup repair resizes and swaps pins only. The endpoints it leaves short are in
# the dont_touch prescaler, and the buffers it added to the counter meanwhile
# are not needed for the per-corner sign-off in benches/divider_flow.tcl.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap
