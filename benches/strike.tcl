# KULM-CLOCK strike bench: both modes from the locked state, strike at 0.2 us, 2.5 us each
#
# Started by signoff in the project's root at one corner. Steps:
#   1. V480 from the macro with vc held by a source (three levels, then one Newton step)
#   2. the ring's start phase, so that the first feedback edge meets the first reference edge
#   3. the two modes in parallel from vc = V480, x = m = 0, then tools/measure.py

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)

set target_mhz 480.0
set first_edge 55e-9
set release 2e-9

# ngspice's own settings, as signoff gives them to its decks
set init [open [file join $dir .spiceinit] w]
puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $init

# the macro and its bench surroundings, shared by every deck
proc macro {hard ring} {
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
    append text "vrst rst_src 0 pwl(0 0 [format %.4gn [expr {$release * 1e9}]] 0 [format %.4gn [expr {$release * 1e9 + 0.1}]] {vdd})\n"
    append text "rrst rst_src rst_n 1k\n"
    append text "[ring_start $ring]\n"
    return $text
}

# a deterministic start of the ring: one stage node held at a rail for the operating point,
# ten choices (five stages, two levels) a tenth of a period apart
proc ring_start {ring} {
    set stage r[expr {$ring % 5 + 1}]
    set level [expr {$ring < 5 ? 0 : {{vdd}}}]
    return ".ic v(xpll.xvco.$stage)=$level\n[detector_start]"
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

# the clock-tree root comes from the kit when the cells' netlist lacks it
proc kit_cell {cell} {
    global netlist
    if {[regexp -nocase "\\.subckt\\s+$cell\\s" [read_file $netlist]]} {return ""}
    set text [read_file $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    set start [string first ".subckt $cell " $text]
    set stop [string first ".ends" $text $start]
    if {$start < 0 || $stop < 0} {
        puts stderr "strike.tcl: the kit has no $cell"
        exit 1
    }
    return [string range $text $start [expr {$stop + 4}]]
}

proc write_deck {name body} {
    global dir header netlist
    set handle [open [file join $dir $name.sp] w]
    puts $handle "KULM-CLOCK strike bench, $name"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle [kit_cell sky130_fd_sc_hd__clkbuf_16]
    puts $handle $body
    puts $handle ".end"
    close $handle
}

# run decks in parallel, one ngspice thread each; any failure ends the bench
proc simulate {names} {
    global dir
    set script ""
    foreach name $names {
        append script "(ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.rc) & "
    }
    append script wait
    exec sh -c "cd [list $dir]; $script"
    foreach name $names {
        set rc [string trim [read_file [file join $dir $name.rc]]]
        set log [read_file [file join $dir $name.log]]
        if {$rc ne "0" || [regexp -line {^Error|simulation interrupted|Transient op failed|timestep too small} $log]} {
            puts stderr "strike.tcl: $name failed (exit $rc), see $dir/$name.log"
            exit 1
        }
    }
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# a figure printed as "name = value" by a deck
proc figure {name key} {
    global dir
    set log [read_file [file join $dir $name.log]]
    if {![regexp -line "^$key\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        puts stderr "strike.tcl: $name printed no $key"
        exit 1
    }
    return $value
}

# vc held by a source: output frequency and the first feedback edge
proc held {name vc ring {frequency 1}} {
    set stop [expr {$frequency ? "150n" : "70n"}]
    set count [expr {$frequency ? "meas tran span trig v(clk_out) val=\\$&half rise=1 td=50n targ v(clk_out) val=\\$&half rise=21 td=50n\nlet f_mhz = 20/span/1e6\nprint f_mhz" : ""}]
    write_deck $name "[macro 1 $ring]
vref ref 0 0
vhold xpll.vc 0 $vc
.control
tran 5p $stop 0 20p
let half = v(vdd_bench)\[0\]/2
meas tran first when v(div_out)=\$&half rise=1
print first
$count
.endc"
}

# 1. V480
set levels {0.70 0.80 0.90}
set names {}
foreach vc $levels {
    set name held_[string map {. p} $vc]
    held $name $vc 0
    lappend names $name
}
simulate $names
set points {}
foreach vc $levels name $names {
    lappend points $vc [figure $name f_mhz]
}

# through the nearest pair, extended at the ends
proc crossing {points target} {
    set best {}
    foreach {v0 f0} [lrange $points 0 end-2] {v1 f1} [lrange $points 2 end] {
        if {$v1 eq ""} break
        set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
        if {$slope <= 0} continue
        set v [expr {$v0 + ($target - $f0) / $slope}]
        if {$best eq "" || ($target >= min($f0, $f1) && $target <= max($f0, $f1))} {
            set best [list $v $slope]
        }
    }
    if {$best eq ""} {
        puts stderr "strike.tcl: no rising stretch of f(vc) in $points"
        exit 1
    }
    return $best
}
lassign [crossing $points $target_mhz] v480 slope

# one Newton step from a run at the estimate
held held_v480 $v480 0
simulate held_v480
set f [figure held_v480 f_mhz]
# past the levels, a frequency that no longer rises is the clamp: there is no V480
set highest [tcl::mathfunc::max {*}[dict values $points]]
if {abs($f - $target_mhz) > 0.02 * $target_mhz || ($target_mhz > $highest && $f <= $highest)} {
    puts stderr "strike.tcl: no V480 at this corner, $f MHz at vc = $v480 V"
    exit 1
}
set v480 [expr {$v480 + ($target_mhz - $f) / $slope}]
set period [expr {1e-6 / $target_mhz}]

# 2. ring start: each of the ten, and the one whose first feedback edge lies nearest the
# first reference edge; a whole period more or less comes from the release
set names {}
for {set ring 0} {$ring < 10} {incr ring} {
    held start_$ring $v480 $ring 0
    lappend names start_$ring
}
simulate $names
set best {}
for {set ring 0} {$ring < 10} {incr ring} {
    set first [figure start_$ring first]
    set shift [expr {round(($first_edge - $first) / $period)}]
    set error [expr {$first + $shift * $period - $first_edge}]
    if {$best eq "" || abs($error) < abs([lindex $best 2])} {
        set best [list $ring $shift $error]
    }
}
lassign $best ring shift error
set release [expr {$release + $shift * $period}]
if {$release < 0.5e-9} {
    set release [expr {$release + 24 * $period}]
    set first_edge [expr {$first_edge + 50e-9}]
}

puts "v480_v = [format %.5f $v480]"
puts "start_error_ps = [format %.1f [expr {$error * 1e12}]]"

# 3. both modes, strike at 0.2 us on vc with the polarity of a hit on an nmos drain
foreach mode {hard normal} hard {1 0} {
    write_deck strike_$mode "[macro $hard $ring]
vref ref_src 0 pulse(0 {vdd} [format %.6gn [expr {$first_edge * 1e9 - 0.05}]] 100p 100p 24.9n 50n)
rref ref_src ref 100
* 0.2 pc: 1.333 ma x (200 ps - 50 ps)
istrike xpll.vc 0 exp(0 1.3333m 200n 50p 200n 200p)
.ic v(xpll.vc)=$v480 v(xpll.x)=0 v(xpll.m)=0
.control
save v(ref) v(div_out) v(xpll.vc)
tran 5p 2.5u 0 20p
set wr_singlescale
set wr_vecnames
let vref = v(ref)
let vdiv = v(div_out)
let vctl = v(xpll.vc)
wrdata strike_$mode.dat vref vdiv vctl
.endc"
}
simulate {strike_hard strike_normal}

exec python3 [file join $root tools measure.py] strike $dir >@ stdout 2>@ stderr
