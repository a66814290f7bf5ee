# KULM-CLOCK strike bench: both modes from the locked state, strike at 0.2 us, 2.5 us each
#
# Started by signoff in the project's root at one corner. Steps:
#   1. the model's block parameters (benches/blocks.tcl), V480 among them from the VCO fed by
#      the pump's own leg
#   2. in each mode, a run of the macro with vc held at that V480 and the detector's reference
#      input tied to div_out, so the detector and pump do what they do in lock; every node is
#      read 5 ns before a div_out edge after 200 ns (tools/snapshot.py)
#   3. the two modes in parallel from their snapshots, with vc at the macro's own V480 after one
#      Newton step from the held run's frequency, x = m = 0 and the reference edges at
#      5 ns + k x 50 ns, then tools/measure.py
#   4. the loop model with the block parameters, and its recovery against the transistors'

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

set target_mhz 480.0
set release 2e-9

# step settings of the whole-PLL decks, which make step-study varies
set settings {tmax 20p bypass 0 rtol 1e-3 gear 0}
foreach {name default} $settings {
    set key SIGNOFF_[string toupper $name]
    set step($name) [expr {[info exists env($key)] ? $env($key) : $default}]
}
proc step_options {} {
    global step
    set text "option reltol=$step(rtol)\n"
    if {$step(bypass)} {append text "option bypass=1\n"}
    if {$step(gear)} {append text "option method=gear\n"}
    return $text
}

# after each transient, for the run-time profile
set usage {let tran_end_ns = time[length(time) - 1] * 1e9
echo "tran_end_ns $&tran_end_ns"
rusage time tranpoints accept rejected}
source [file join $root benches blocks.tcl]
spice_init

# the macro and its bench surroundings, shared by every deck
proc macro {hard {snapshot ""}} {
    global root release
    set text ".include $root/cells/kulm_clock.spice\n"
    append text {
vbench vdd_bench 0 {vdd}
vmacro vdd_bench vdd 0
rn4 n4 vdd_bench 1k
rn3 n3 vdd_bench 1k
rn2 n2 0 1k
rn1 n1 0 1k
rn0 n0 0 1k
ibias vdd_bench ibias 10u
rbias vdd_bench ibias 10meg
cbias vdd_bench ibias 1p
xpll vdd 0 ref n4 n3 n2 n1 n0 hard rst_n ibias clk_out div_out kulm_clock
xroot clk_out 0 0 vdd_bench vdd_bench clk_root sky130_fd_sc_hd__clkbuf_16
croot clk_root 0 50f
cdiv div_out 0 5f
}
    append text "vhard hard_src 0 [expr {$hard ? {{vdd}} : 0}]\nrhard hard_src hard 1k\n"
    if {$snapshot eq ""} {
        append text "vrst rst_src 0 pwl(0 0 [format %.4gn [expr {$release * 1e9}]] 0 [format %.4gn [expr {$release * 1e9 + 0.1}]] {vdd})\n"
        append text "[ring_start]\n"
    } else {
        append text "vrst rst_src 0 {vdd}\n.include $snapshot\n"
    }
    append text "rrst rst_src rst_n 1k\n"
    return $text
}

# a deterministic start of the ring: its first stage held at ground for the operating point
proc ring_start {} {
    return ".ic v(xpll.xvco.r1)=0\n[detector_start]"
}

# both detector flops cleared and consistent with their clocks at the start: the reference and
# the feedback low (div_out is low while the divider is held in reset)
proc detector_start {} {
    set high $::vdd
    set up [list s1 $high s2 $high s3 $high s4 0 qb $high]
    set down $up
    set text ".ic v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0"
    foreach {node level} $up {append text " v(xpll.xpfd.xfup.$node)=$level"}
    foreach {node level} $down {append text " v(xpll.xpfd.xfdn.$node)=$level"}
    return $text
}

# vc held by a source: the output frequency over one whole divider period after 150 ns. The
# detector's reference input is tied to div_out, so the pump gives only its reset pulses, as in
# lock, and the frequency holds within 0.03 % from the first whole divider period, which ends
# 110 to 145 ns into the run at every corner. With the reference held low instead, the down
# current stayed on from the first div_out edge and the VCO took 300 ns to settle. Every node
# is written to the raw file from 180 ns on.
proc held {name vc hard raw} {
    set half [expr {$::vdd / 2}]
    write_deck $name "strike bench" "[macro $hard]
rtie div_out ref 100
vhold xpll.vc 0 $vc
.control
[step_options]tran 5p 300n 180n $::step(tmax)
$::usage
meas tran ta when v(div_out)=$half rise=1 td=150n
meas tran tb when v(div_out)=$half rise=2 td=150n
let f_mhz = 24/(tb - ta)/1e6
print f_mhz
set wr_singlescale
let vdiv = v(div_out)
wrdata $name.div vdiv
write $raw
.endc"
}

# output frequency over each whole divider period of a held run, and its end time
proc settling {name} {
    set rises {}
    set last {}
    foreach line [split [read_file [file join $::dir $name.div]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]} continue
        lassign $line time level
        if {$last ne "" && [lindex $last 1] < $::vdd / 2 && $level >= $::vdd / 2} {
            lassign $last t0 v0
            lappend rises [expr {$t0 + ($::vdd / 2 - $v0) * ($time - $t0) / ($level - $v0)}]
        }
        set last $line
    }
    set text "settling of $name, MHz over each divider period (edge ns):"
    foreach t0 [lrange $rises 0 end-1] t1 [lrange $rises 1 end] {
        append text [format " %.3f (%.1f)" [expr {24 / ($t1 - $t0) / 1e6}] [expr {$t1 * 1e9}]]
    }
    puts $text
}

# 1. block parameters, the first estimate of V480 among them
set blocks [block_parameters]
set estimate [dict get $blocks v480]
set slope [expr {[dict get $blocks kvco] / 1e6}]
set highest [expr {[dict get $blocks f_top] / 1e6}]

# 2. a snapshot of each mode at the estimate, and one Newton step from its own frequency
foreach mode {hard normal} hard {1 0} {
    held snap_$mode $estimate $hard snap_$mode.raw
}
simulate {snap_hard snap_normal}
foreach mode {hard normal} {
    settling snap_$mode
    set f [figure snap_$mode f_mhz]
    # a frequency at the clamp has no V480
    if {abs($f - $target_mhz) > 0.02 * $target_mhz || ($target_mhz > $highest && $f <= $highest)} {
        puts stderr "strike.tcl: no V480 at this corner, $f MHz at vc = $estimate V"
        exit 1
    }
    set v480($mode) [expr {$estimate + ($target_mhz - $f) / $slope}]
    set taken [exec python3 [file join $root tools snapshot.py] [file join $dir snap_$mode.raw] \
        [file join $dir snap_$mode.ic] --after 200e-9 --before 5e-9 --threshold [expr {$vdd / 2}]]
    # every node for 120 ns is about 150 MB: only the .ic lines are kept
    file delete [file join $dir snap_$mode.raw]
    puts "v480_${mode}_v = [format %.5f $v480($mode)]"
    puts "snapshot_${mode}_ns = [format %.3f [expr {$taken * 1e9}]]"
}

# 3. both modes, strike at 0.2 us on vc with the polarity of a hit on an nmos drain
foreach mode {hard normal} hard {1 0} {
    write_deck strike_$mode "strike bench" "[macro $hard [file join $dir snap_$mode.ic]]
vref ref_src 0 pulse(0 {vdd} 4.95n 100p 100p 24.9n 50n)
rref ref_src ref 100
* 0.2 pc: 1.333 ma x (200 ps - 50 ps)
istrike xpll.vc 0 exp(0 1.3333m 200n 50p 200n 200p)
.ic v(xpll.vc)=$v480($mode) v(xpll.x)=0 v(xpll.m)=0
.control
save v(ref) v(div_out) v(xpll.vc)
[step_options]tran 5p 2.5u 0 $step(tmax)
$usage
set wr_singlescale
set wr_vecnames
let vref = v(ref)
let vdiv = v(div_out)
let vctl = v(xpll.vc)
wrdata strike_$mode.dat vref vdiv vctl
.endc"
}
simulate {strike_hard strike_normal}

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

# 4. the loop model with this bench's own block parameters, V480 and Ip at the macro's V480
dict set blocks v480 $v480(hard)
foreach mode {hard normal} {
    dict set blocks ip_up_$mode [at_level [file join $dir blk_pump_$mode.up] $v480(hard)]
    dict set blocks ip_down_$mode [at_level [file join $dir blk_pump_$mode.down] $v480(hard)]
}
model_build
set strike "+strike_q=-0.2e-12 +strike_time=200e-9 +stop=2.5e-6"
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
