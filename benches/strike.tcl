set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

source [file join $root benches locked.tcl]

# The strike goes into vc, or into a node of the divider's transistors where KULM_STRIKE_NODE
# names one (make divider-strike), at KULM_STRIKE_NS.
set strike_node xpll.vc
set strike_ns 200
if {[info exists env(KULM_STRIKE_NODE)]} {
    if {$cosim} {fail "a strike into the divider needs its transistors (KULM_DIVIDER=transistors)"}
    set strike_node $env(KULM_STRIKE_NODE)
}
# a divider node to write beside the waveforms, KULM_STRIKE_WATCH, for a strike into the divider
set watch {}
if {[info exists env(KULM_STRIKE_WATCH)]} {set watch $env(KULM_STRIKE_WATCH)}
if {[info exists env(KULM_STRIKE_NS)]} {
    set strike_ns $env(KULM_STRIKE_NS)
    if {![string is double -strict $strike_ns]} {fail "KULM_STRIKE_NS is $strike_ns, not a time in ns"}
}
snapshots

# both modes, strike at 0.2 us on vc with the polarity of a hit on an nmos drain; the divider
# held in reset and the reference still until 55 ns (DR32). The run pauses at 1 us and then
# wherever measure.py strike_next says: it ends once it runs 0.3 us past the recovery and the
# ten cycles of the lock value after it, and without a recovery at 2 us, which holds the
# longest recovery a row allows (1.2 us, hardened) and those ten cycles. The stops watch a ramp
# of the run's time, as in the lock bench (design failures).
foreach mode {hard normal} hard {1 0} {
    write_deck strike_$mode "strike bench" "[macro $hard [file join $dir snap_$mode.ic] [expr {$start_ns($mode) * 1e-9}]]
vref ref_src 0 pulse(0 {vdd} 54.95n 100p 100p 24.9n 50n)
rref ref_src ref 100
* 0.2 pc: 1.333 ma x (200 ps - 50 ps)
istrike $strike_node 0 exp(0 1.3333m ${strike_ns}n 50p ${strike_ns}n 200p)
vrun run_us 0 pwl(0 0 2u 2)
.ic v(xpll.vc)=$v480($mode) v(xpll.x)=0 v(xpll.m)=0
.control
set wr_singlescale
set wr_vecnames
save v(run_us) v(ref) v(div_out) v(xpll.vc)[expr {$watch eq {} ? {} : " v($watch)"}]
[paused_run strike $mode 2.0u [expr {$watch eq {} ? {} : "  let vwatch = v($watch)\n  wrdata strike_$mode.watch vwatch\n"}]]$usage
.endc" [divider_includes $cosim]
}
simulate {strike_hard strike_normal}
puts "div_cosim = $cosim"
if {$cosim} {puts [reversal_figures {snap_hard snap_normal strike_hard strike_normal}]}

if {[catch {exec python3 [file join $root tools measure.py] strike $dir 2>@ stderr} measured]} {
    fail "measure.py: $measured"
}
puts $measured

# V480 of the block simulations against the macro's, in either mode
set v480_block [dict get $blocks v480]
set gap 0
foreach mode {hard normal} {
    set gap [expr {max($gap, abs($v480($mode) - $v480_block))}]
}
puts "v480_block_v = [format %.5f $v480_block]"
puts "v480_gap_mv = [format %.3f [expr {$gap * 1e3}]]"

# the loop model with this bench's own block parameters, V480 and Ip at the macro's V480
dict set blocks v480 $v480(hard)
foreach mode {hard normal} {
    dict set blocks ip_up_$mode [at_level [file join $dir blk_pump_$mode.up] $v480(hard)]
    dict set blocks ip_down_$mode [at_level [file join $dir blk_pump_$mode.down] $v480(hard)]
}
model_build
set strike "+strike_q=-0.2e-12 +strike_time=200e-9 +stop=2.0e-6"
model_runs [list "model_hard [model_args $blocks hard $strike]" "model_normal [model_args $blocks normal $strike]"]
foreach mode {hard normal} {
    set model [dict get [loop_figures model [file join $dir model_$mode]] recovery_us]
    set transistors missing
    regexp -line "^recovery_${mode}_us = (\\S+)$" $measured -> transistors
    puts "recovery_model_${mode}_us = $model"
    if {[string is double -strict $model] && [string is double -strict $transistors] && $transistors > 0} {
        set error [format %.6g [expr {100.0 * abs($model - $transistors) / $transistors}]]
    } else {
        set error missing
    }
    puts [expr {$mode eq "hard" ? "model_error_pct = $error" : "model_error_normal_pct = $error"}]
}
