set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

source [file join $root benches locked.tcl]
if {!$cosim} {fail "the upset runs flip flops of the co-simulated divider, not of its transistors"}
snapshots

# the divider with its upset inputs, beside the decks
set upset_vvp [file join $root build div kulm_div_upset_cosim.vvp]
if {![file exists $upset_vvp]} {fail "$upset_vvp is missing, run make div"}
if {![file exists [file join $dir kulm_div_upset_cosim.vvp]]} {
    file link -symbolic [file join $dir kulm_div_upset_cosim.vvp] $upset_vvp
}
set includes [list [file join $root build div kulm_div_clock_load.spice] [file join $root benches kulm_div_upset_cosim.spice]]

# The reference as a smooth source, rising at 55 ns + k x 50 ns with the pulse's 80 ps from 10
# to 90 %: at ss_hot in normal mode the pulse's corner at 979.95 ns aborted the run after the
# prescaler flip ("Timestep too small"), as the flip request's pwl corner did at 200 ns.
proc ref_edge {at direction} {
    set phase "(time-54.95n-50n*floor((time-54.95n)/50n)-$at)/0.036n"
    return [expr {$direction eq "rise" ? "(0.5+0.5*tanh($phase))" : "(0.5-0.5*tanh($phase))"}]
}

# Both modes from the snapshot, locked as in the strike bench: copy_a's count[3] flipped at
# 215 ns, mid-count, since a flip in the last half-rate cycle before a reload is overwritten by
# it, then the prescaler's toggle flop at 0.4 us. The flip requests are smooth sources: at
# ss_hot a pwl corner at 200 ns aborted the transient there ("Timestep too small"), as stops
# on time did in the lock bench (design failures). The run pauses at 1 us and then where
# measure.py upset_next says, 0.25 us past the recovery or at 1.85 us, which holds the longest
# recovery a row allows (1.2 us) and that margin.
set measure [file join $root tools measure.py]
foreach mode {hard normal} hard {1 0} {
    write_deck upset_$mode "upset bench" "[macro $hard [file join $dir snap_$mode.ic] [expr {$start_ns($mode) * 1e-9}]]
bref ref_src 0 v={vdd}*(0.5+0.5*tanh((time-54n)/0.1n))*[ref_edge 0.05n rise]*[ref_edge 25.05n fall]
rref ref_src ref 100
bflip_count flip_count 0 v={vdd}*(0.5+0.5*tanh((time-215n)/0.1n))*(0.5-0.5*tanh((time-220n)/0.1n))
bflip_prescaler flip_prescaler 0 v={vdd}*(0.5+0.5*tanh((time-400n)/0.1n))*(0.5-0.5*tanh((time-405n)/0.1n))
vrun run_us 0 pwl(0 0 2u 2)
.ic v(xpll.vc)=$v480($mode) v(xpll.x)=0 v(xpll.m)=0
.control
set wr_singlescale
set wr_vecnames
save v(run_us) v(ref) v(div_out) v(xpll.vc)
[paused_run upset $mode 1.85u]$usage
.endc" $includes
}
simulate {upset_hard upset_normal}
puts "div_cosim = $cosim"
puts [reversal_figures {snap_hard snap_normal upset_hard upset_normal}]

if {[catch {exec python3 $measure upset $dir 2>@ stderr} measured]} {
    fail "measure.py: $measured"
}
puts $measured
