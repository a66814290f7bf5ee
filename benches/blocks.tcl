# Block simulations that give the loop model its parameters at one corner, and the
# procedures that the model and strike benches share. Sourced with root, dir, header,
# netlist and vdd set.

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# ngspice's own settings, as signoff gives them to its decks. With any XSPICE device in a deck
# ngspice lowers the truncation tolerance from 7 to 1 unless xtrtol is set; the co-simulated
# divider's bridges would then cost its decks as much as the divider's transistors save, and
# they would be solved more finely than the transistor decks that they stand in for.
proc spice_init {} {
    set init [open [file join $::dir .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\nset xtrtol=7"
    close $init
}

# kit cells that a deck uses and the cells' netlist lacks
proc kit_cells {text} {
    set netlist [read_file $::netlist]
    set kit ""
    set cells ""
    foreach cell [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]] {
        if {[regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} continue
        if {$kit eq ""} {
            set kit [read_file $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
        }
        set start [string first ".subckt $cell " $kit]
        set stop [string first ".ends" $kit $start]
        if {$start < 0 || $stop < 0} {fail "the kit has no $cell"}
        append cells [string range $kit $start [expr {$stop + 4}]] \n
    }
    return $cells
}

# a deck on the cells' netlist, with more netlists included after it
proc write_deck {name title body {includes {}}} {
    set used $body
    foreach path $includes {
        if {![file exists $path]} {fail "$path is missing, run make div"}
        append used [read_file $path]
    }
    set handle [open [file join $::dir $name.sp] w]
    puts $handle "KULM-CLOCK $title, $name"
    puts $handle ".include $::header"
    puts $handle ".include $::netlist"
    foreach path $includes {puts $handle ".include $path"}
    puts $handle [kit_cells $used]
    # the process's CPU seconds last, for the run-time profile
    set end [string last ".endc" $body]
    if {$end >= 0} {
        set body [string replace $body $end $end+4 "shell python3 [file join $::root tools measure.py] cpu\n.endc"]
    }
    puts $handle $body
    puts $handle ".end"
    close $handle
}

# run decks in parallel, one ngspice thread each; any failure ends the bench but that of a
# measure named in may_fail, which a deck checks itself
proc simulate {names {may_fail {}}} {
    set script ""
    foreach name $names {
        append script "(ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.rc) & "
    }
    append script wait
    exec sh -c "cd [list $::dir]; $script"
    foreach name $names {
        set rc [string trim [read_file [file join $::dir $name.rc]]]
        set log [read_file [file join $::dir $name.log]]

        # the co-simulated divider's late clock edges (DR37), counted and then no failure
        set ::reversals($name) {}
        foreach {line from to} [regexp -all -line -inline \
                {^Error: time reversal \(([-+.eE0-9]+)->([-+.eE0-9]+)\) in Icarus Shim VPI!$} $log] {
            lappend ::reversals($name) [expr {$from - $to}]
        }
        regsub -all -line {^Error: time reversal \(.*$} $log "" log
        # a 'stop when' breakpoint, where the lock bench reads its waveforms and goes on, prints
        # 'simulation interrupted' as well; only more interruptions than breakpoints fail. The
        # breakpoint's line may follow other output on the same line, as 'Name: next20: condition
        # met' did when the raw file's loading printed beside it (design failures)
        set stops [llength [regexp -all -line -inline {\d+\s*: condition met: stop} $log]]
        set interrupts [llength [regexp -all -line -inline {simulation interrupted} $log]]
        if {$interrupts <= $stops} {
            regsub -all -line {^(tran )?simulation interrupted$} $log "" log
        }
        foreach measure $may_fail {
            regsub -all -line "^Error: measure +$measure +.*$" $log "" log
        }
        if {$rc ne "0" || [regexp -line {^Error|simulation interrupted|Transient op failed|[Tt]imestep too small|simulation\(s\) aborted} $log]} {
            fail "$name failed (exit $rc), see $::dir/$name.log"
        }
    }
}

# The routed divider's clk_div to div_out delay at each corner, in seconds, as the vco bench
# measures it at f_top, and d_cosim's own delay, which makes the co-simulated divider's the
# same (DR33): the vco bench prints what is left as div_cosim_gap_ps.
# The adc bridge takes clk_div's crossing at an analog time point, up to the 20 ps step late,
# so the mean over the deck's edges moves with the ring's frequency: at ss_cold_hv 0.346, 0.350
# and 0.354 ns gave 3.5, 7.5 and 11.1 ps on the present ring, and 0.343 ns gave -19.3 ps with
# the clamp at 5.75 units instead of 5.55. Re-set these after any change to the ring.
array set div_delay {
    tt         0.962e-9
    ss_hot     1.474e-9
    ss_cold    1.643e-9
    ss_cold_hv 1.002e-9
    ff_cold    0.697e-9
}
array set div_cosim_delay {
    tt         0.543n
    ss_hot     1.004n
    ss_cold    1.176n
    ss_cold_hv 0.567n
    ff_cold    0.298n
}

# the divider of a whole-PLL deck: co-simulated (1) or the routed netlist's transistors (0),
# KULM_DIVIDER=cosim or transistors overriding the bench's choice
proc divider_cosim {default} {
    if {![info exists ::env(KULM_DIVIDER)]} {return $default}
    switch -- $::env(KULM_DIVIDER) {
        cosim {return 1}
        transistors {return 0}
    }
    fail "KULM_DIVIDER is cosim or transistors, not $::env(KULM_DIVIDER)"
}

# The divider's delay parameter in a deck. For the co-simulated divider, the compiled netlist
# goes beside the deck, where d_cosim looks for it, and the decks read a copy of the cells'
# netlist whose routed kulm_div is renamed, so that benches/kulm_div_cosim.spice stands in
# under its name. ngspice's .if would choose the same in the macro, but with the kit's models
# it leaves their parameters undefined.
proc divider_params {cosim {rename 1}} {
    set corner $::env(SIGNOFF_CORNER)
    if {![info exists ::div_cosim_delay($corner)]} {fail "no co-simulation delay for corner $corner"}
    if {$cosim && ![file exists [file join $::dir kulm_div_cosim.vvp]]} {
        set vvp [file join $::root build div kulm_div_cosim.vvp]
        if {![file exists $vvp]} {fail "$vvp is missing, run make div"}
        file link -symbolic [file join $::dir kulm_div_cosim.vvp] $vvp
    }
    if {$cosim && $rename && [file tail $::netlist] ne "cells_cosim.spice"} {
        set text [read_file $::netlist]
        set renamed [regsub -all -line {^(\.subckt|\.ends)\s+kulm_div(\s|$)} $text {\1 kulm_div_transistors\2} text]
        if {$renamed != 2} {fail "$::netlist holds no single kulm_div subcircuit with a named .ends"}
        set ::netlist [file join $::dir cells_cosim.spice]
        set handle [open $::netlist w]
        puts -nonewline $handle $text
        close $handle
    }
    return ".param div_cosim_delay=$::div_cosim_delay($corner)\n"
}

# netlists that the co-simulated divider adds to a deck
proc divider_includes {cosim} {
    if {!$cosim} {return {}}
    return [list [file join $::root build div kulm_div_clock_load.spice] [file join $::root benches kulm_div_cosim.spice]]
}

# late clock edges of the co-simulated divider over the named decks: how many, and the largest
proc reversal_figures {names} {
    set all {}
    foreach name $names {lappend all {*}$::reversals($name)}
    set largest [expr {[llength $all] ? [tcl::mathfunc::max {*}$all] : 0}]
    return "div_reversals = [llength $all]\ndiv_reversal_max_ps = [format %.3f [expr {$largest * 1e12}]]"
}

# a figure printed as "name = value" by a deck
proc figure {name key} {
    set log [read_file [file join $::dir $name.log]]
    if {![regexp -line "^$key\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "$name printed no $key"
    }
    return $value
}

# pump currents over the output range in one mode, written for interpolation at V480; out is
# ramped at 100 V/s and read every 5 mV, in place of a dc sweep that the sign-off's HSPICE
# compatibility mode solves from scratch at every point (benches/cp.sp)
proc pump_deck {name hard} {
    write_deck $name "pump currents" "
vdd vdd 0 {vdd}
vup up_src 0 {vdd}
rup up_src up 1k
vupb upb_src 0 0
rupb upb_src upb 1k
vdn dn_src 0 0
rdn dn_src dn 1k
vdnb dnb_src 0 {vdd}
rdnb dnb_src dnb 1k
vhard hard_src 0 [expr {$hard ? {{vdd}} : 0}]
rhard hard_src hard 1k
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p
xcp vdd 0 ibias hard up upb dn dnb out dummy bias_buf vco_bias kulm_cp
xvref vco_bias vco_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbuf vdd 0 out dummy bias_buf kulm_cpbuf
vout out 0 pwl(0 0.5 6m 1.1)
.control
op
let vsupply = v(vdd)
set vsup = \"\$&vsupply\"
set wr_singlescale
tran 50u 6m 0 50u
linearize
let iup = i(vout)
let vout = v(out)
setscale vout
wrdata $name.up iup
alter vup dc = 0
alter vupb dc = \$vsup
alter vdn dc = \$vsup
alter vdnb dc = 0
tran 50u 6m 0 50u
linearize
let idn = -i(vout)
let vout = v(out)
setscale vout
wrdata $name.down idn
.endc"
}

# current at vc from a two-column table
proc at_level {path level} {
    set points {}
    foreach line [split [read_file $path] \n] {
        if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]} {lappend points {*}$line}
    }
    foreach {v0 i0} [lrange $points 0 end-2] {v1 i1} [lrange $points 2 end] {
        if {$v1 eq ""} break
        if {$level >= $v0 && $level <= $v1} {
            return [expr {$i0 + ($i1 - $i0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    fail "$path does not reach $level V"
}

# Rp in both modes: Rseg1 + Rseg2, and Rseg1 + the mode switch, with x at 50 mV (x sits near ground in lock)
proc resistor_deck {name} {
    write_deck $name "loop resistor" "
vdd vdd 0 {vdd}
vxn xs 0 0.05
vin_n xs xn 0
vxh xs2 0 0.05
vin_h xs2 xh 0
xrp_n xn mn 0 kulm_rp
xsw_n vdd 0 mn 0 kulm_modesw
xrp_h xh mh 0 kulm_rp
xsw_h vdd 0 mh vdd kulm_modesw
.control
op
let rp_normal = v(xn) / i(vin_n)
let rp_hard = v(xh) / i(vin_h)
print rp_normal
print rp_hard
.endc"
}

# C1 + C2 from vc with x grounded, and C1 from x with vc grounded, at 1 MHz
proc capacitor_deck {name} {
    write_deck $name "loop capacitors" "
vvc vc 0 dc 0 ac 1
xtotal vc 0 0 kulm_lpfcap
vx x 0 dc 0 ac 1
xseries 0 x 0 kulm_lpfcap
.control
ac lin 1 1meg 1meg
let c_total = -imag(i(vvc)) / (2 * pi * 1e6)
let c1 = -imag(i(vx)) / (2 * pi * 1e6)
let c2 = c_total - c1
print c1
print c2
.endc"
}

# detector reset pulse with coincident edges, loaded by the pump
proc detector_deck {name} {
    write_deck $name "detector reset pulse" "
vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 4.95n 100p 100p 24.9n 50n)
rref ref_src ref 100
vfb fb_src 0 pulse(0 {vdd} 4.95n 100p 100p 24.9n 50n)
rfb fb_src fb 100
xpfd vdd 0 ref fb up upb dn dnb kulm_pfd
xcp vdd 0 ibias hard up upb dn dnb out dummy bias_buf vco_bias kulm_cp
xvref vco_bias vco_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
vhard hard_src 0 {vdd}
rhard hard_src hard 1k
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p
vout out 0 0.8
vdummy dummy 0 0.8
vbuf bias_buf 0 1.0
.control
tran 2p 110n 0 10p
let half = v(vdd)\[0\] / 2
meas tran up_width trig v(up) val=\$&half rise=1 td=50n targ v(up) val=\$&half fall=1 td=50n
meas tran dn_width trig v(dn) val=\$&half rise=1 td=50n targ v(dn) val=\$&half fall=1 td=50n
let t_reset = (up_width + dn_width) / 2
print t_reset
.endc"
}

# V-to-I, ring and clock-tree root as in the macro, and the routed divider's clock load, vc
# stepped every 50 ns through 1 kohm and 2 pF; each level's frequency over 12 cycles after 10 ns
# The V-to-I's reference from the pump's own leg, with the pump idle, and the macro's wire
# loads. Fed from an ideal 10 uA instead, V480 read 2.3 mV high at tt, because the leg's copy
# of the reference holds the V-to-I's diode 0.9 mV higher.
proc vco_feed {} {
    return {vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhard hard 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg
cbias vdd ibias 1p
xcp vdd 0 ibias hard up upb dn dnb vc dummy bias_buf vco_bias kulm_cp
xbuf vdd 0 vc dummy bias_buf kulm_cpbuf
xvtoi vdd 0 vc vco_bias pbias nbias kulm_vtoi
xvco vdd 0 pbias nbias clk_out clk_div kulm_vco
cw_vco_bias vco_bias 0 10f
cw_pbias pbias 0 10f
cw_nbias nbias 0 10f
cw_clk_div clk_div 0 12f
cw_clk_out clk_out 0 15f
xroot clk_out 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_16
croot clk_root 0 50f}
}

proc vco_deck {name levels} {
    set pwl "0 [lindex $levels 0]"
    set k 0
    foreach level $levels {
        if {$k > 0} {append pwl " [expr {$k * 50}]n [lindex $levels [expr {$k - 1}]] [expr {$k * 50}].1n $level"}
        incr k
    }
    append pwl " [expr {$k * 50}]n [lindex $levels end]"
    set measures ""
    for {set i 0} {$i < $k} {incr i} {
        append measures "meas tran ta$i when v(clk_out)=\$&half rise=1 td=[expr {$i * 50 + 10}]n\n"
        append measures "meas tran tb$i when v(clk_out)=\$&half rise=13 td=[expr {$i * 50 + 10}]n\n"
        append measures "let f$i = 12 / (tb$i - ta$i)\nprint f$i\n"
    }
    write_deck $name "VCO tuning" "
vsup vdd 0 {vdd}
vvc vc_src 0 pwl($pwl)
rvc vc_src vc 1k
cvc vc 0 2p
[vco_feed]
xload clk_div vdd 0 kulm_div_clock_load
.ic v(xvco.r1)=0
.control
save v(clk_out) v(vdd)
tran 5p [expr {$k * 50}]n 0 20p
[tran_profile]
let half = v(vdd)\[0\] / 2
$measures.endc" [list [file join $::root build div kulm_div_clock_load.spice]]
}

# end time and cost of the last tran, for the profile
proc tran_profile {} {
    return "let tran_end_ns = time\[length(time) - 1\] * 1e9
echo \"tran_end_ns \$&tran_end_ns\"
rusage time tranpoints accept rejected"
}

# first crossing of 480 MHz through (vc, f) pairs, linear between them
proc crossing {points target} {
    foreach {v0 f0} [lrange $points 0 end-2] {v1 f1} [lrange $points 2 end] {
        if {$v1 eq ""} break
        if {$f0 < $target && $f1 >= $target} {
            return [expr {$v0 + ($v1 - $v0) * ($target - $f0) / ($f1 - $f0)}]
        }
    }
    fail "no crossing of [expr {$target / 1e6}] MHz in $points"
}

# Every block parameter of the model at this corner: Ip up and down at V480 in both modes,
# Rp in both modes, C1, C2, the reset pulse, V480, Kvco from V480 +/- 30 mV and f_top.
# A bench's own decks, written beforehand, can run beside the first or the second VCO run,
# and start first, being the longer.
proc block_parameters {{first {}} {second {}}} {
    set target 480e6
    set coarse [list 0.7 0.8 0.9 1.0 $::vdd]
    pump_deck blk_pump_hard 1
    pump_deck blk_pump_normal 0
    resistor_deck blk_rp
    capacitor_deck blk_cap
    detector_deck blk_pfd
    vco_deck blk_vco_coarse $coarse
    simulate [concat $first blk_vco_coarse blk_pump_hard blk_pump_normal blk_rp blk_cap blk_pfd]

    set points {}
    set k 0
    foreach level $coarse {
        lappend points $level [figure blk_vco_coarse f$k]
        incr k
    }
    set estimate [crossing $points $target]

    set fine [list [expr {$estimate - 0.03}] $estimate [expr {$estimate + 0.03}]]
    vco_deck blk_vco_fine $fine
    simulate [concat $second blk_vco_fine]
    set fine_points {}
    set k 0
    foreach level $fine {
        lappend fine_points $level [figure blk_vco_fine f$k]
        incr k
    }
    lassign $fine_points vlow flow vmid fmid vhigh fhigh
    set v480 [crossing $fine_points $target]

    dict set p v480 $v480
    dict set p kvco [expr {($fhigh - $flow) / ($vhigh - $vlow)}]
    dict set p f_top [figure blk_vco_coarse f[expr {[llength $coarse] - 1}]]
    foreach mode {hard normal} {
        dict set p ip_up_$mode [at_level [file join $::dir blk_pump_$mode.up] $v480]
        dict set p ip_down_$mode [at_level [file join $::dir blk_pump_$mode.down] $v480]
        dict set p rp_$mode [figure blk_rp rp_$mode]
    }
    dict set p c1 [figure blk_cap c1]
    dict set p c2 [figure blk_cap c2]
    dict set p t_reset [figure blk_pfd t_reset]
    dict for {name value} $p {
        if {$value <= 0} {fail "block parameter $name = $value is not positive"}
    }
    return $p
}

# the model compiled once into dir
proc model_build {} {
    set sources [list [file join $::root model kulm_loop.sv] [file join $::root model kulm_loop_run.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $::dir kulm_loop_run.vvp] {*}$sources} message]} {
        fail "iverilog: $message"
    }
}

# model runs in parallel, each a list: output prefix, mode, then plusargs
proc model_runs {runs} {
    set script ""
    foreach run $runs {
        set prefix [lindex $run 0]
        set args [lrange $run 1 end]
        append script "(vvp -n kulm_loop_run.vvp +out=$prefix $args > $prefix.log 2>&1; echo \$? > $prefix.rc) & "
    }
    append script wait
    exec sh -c "cd [list $::dir]; $script"
    foreach run $runs {
        set prefix [lindex $run 0]
        set rc [string trim [read_file [file join $::dir $prefix.rc]]]
        if {$rc ne "0" || [regexp -line {FATAL|ERROR} [read_file [file join $::dir $prefix.log]]]} {
            fail "model run $prefix failed (exit $rc), see $::dir/$prefix.log"
        }
    }
}

# plusargs of one mode from the block parameters; the VCO's phase puts its first
# rising edge, and so the first feedback edge, on the reference edge at 5 ns
proc model_args {p mode {extra ""}} {
    set phase [expr {-480e6 * 5e-9}]
    set args "+mode=$mode +ip_up=[dict get $p ip_up_$mode] +ip_down=[dict get $p ip_down_$mode]"
    append args " +rp=[dict get $p rp_$mode] +c1=[dict get $p c1] +c2=[dict get $p c2]"
    append args " +v480=[dict get $p v480] +kvco=[dict get $p kvco] +f_top=[dict get $p f_top]"
    append args " +t_reset=[dict get $p t_reset] +vc_start=[dict get $p v480] +phase_start=$phase"
    return "$args $extra"
}

# figures printed by tools/loop.py as a dict
proc loop_figures {args} {
    if {[catch {exec python3 [file join $::root tools loop.py] {*}$args} text]} {
        fail "loop.py $args: $text"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return $figures
}
