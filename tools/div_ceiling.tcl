# tclsh tools/div_ceiling.tcl LIBERTY TRANSITION_NS LOW_PCT, after make div-flow
# LIBERTY as in sky130_fd_sc_hd__LIBERTY.lib, and LOW_PCT is clk_div's shortest low phase

if {$argc != 3} {
    puts stderr "usage: tclsh tools/div_ceiling.tcl LIBERTY TRANSITION_NS LOW_PCT"
    exit 2
}
lassign $argv corner transition low_pct

set root [file normalize [file join [file dirname [info script]] ..]]
set results [file join $root build div flow results sky130hd kulm_div base]
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
set work [file join $root build div ceiling]
file mkdir $work

proc fail {message} {
    puts stderr "div_ceiling: $message"
    exit 1
}

foreach path [list $library [file join $results 6_final.v] [file join $results 6_final.sdc] \
                  [file join $results 6_final.spef]] {
    if {![file exists $path]} {fail "$path is missing"}
}
set handle [open [file join $results 6_final.sdc]]
set constraints [read $handle]
close $handle

set timing_script {
    read_liberty $library
    read_verilog $results/6_final.v
    link_design kulm_div
    read_sdc $sdc
    read_spef $results/6_final.spef

    set setup {}
    foreach path [find_timing_paths -path_delay max -group_path_count 1 -endpoint_path_count 1] {
        set slack [expr {[$path slack] * 1e9}]
        if {$setup eq {} || $slack < $setup} {set setup $slack}
    }
    sta::redirect_string_begin
    report_check_types -min_pulse_width -digits 4
    set text [sta::redirect_string_end]
    set pulse {}
    foreach line [split $text \n] {
        if {[regexp {^\S+ \((?:low|high)\)\s+\S+\s+\S+\s+(-?[0-9.]+) \((?:MET|VIOLATED)\)$} $line -> slack]} {
            if {$pulse eq {} || $slack < $pulse} {set pulse $slack}
        }
    }
    if {$setup eq {} || $pulse eq {}} {
        puts "no setup path or pulse width check"
        exit 1
    }
    puts [format "figure setup %.6f" $setup]
    puts [format "figure pulse %.6f" $pulse]
    exit 0
}

# slacks at one period
proc slacks {period} {
    global constraints transition low_pct work library results timing_script
    set high [expr {$period * (1 - $low_pct / 100.0)}]
    set text $constraints
    if {![regsub {create_clock -name full_rate -period \S+} $text \
              "create_clock -name full_rate -period $period -waveform {0 $high}" text]} {
        fail "no full_rate clock in 6_final.sdc"
    }
    if {![regsub {set_input_transition \S+ \[get_ports \{clk\}\]} $text \
              "set_input_transition $transition \[get_ports {clk}\]" text]} {
        fail "no clock transition in 6_final.sdc"
    }
    set sdc [file join $work ceiling.sdc]
    set handle [open $sdc w]
    puts $handle $text
    close $handle
    set script [file join $work ceiling.tcl]
    set handle [open $script w]
    puts $handle [list set library $library]
    puts $handle [list set results $results]
    puts $handle [list set sdc $sdc]
    puts $handle $timing_script
    close $handle
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        fail "sta failed at $period ns: $output"
    }
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^figure (\S+) (-?[0-9.]+)$} $line -> name value]} {dict set found $name $value}
    }
    if {![dict exists $found setup] || ![dict exists $found pulse]} {fail "no slacks at $period ns:\n$output"}
    return $found
}

# Each limit is bisected to 1 ps, because the worst setup path may span two full-rate
# periods and the generated clock's latency does not scale with the period.
set limits [dict create]
foreach check {setup pulse} {
    set short 0.1
    set long 4.0
    if {[dict get [slacks $short] $check] >= 0} {fail "$check passes at $short ns"}
    if {[dict get [slacks $long] $check] < 0} {fail "$check fails at $long ns"}
    while {$long - $short > 0.001} {
        set middle [expr {($short + $long) / 2}]
        if {[dict get [slacks $middle] $check] >= 0} {
            set long $middle
        } else {
            set short $middle
        }
    }
    dict set limits $check $long
}

set setup [dict get $limits setup]
set pulse [dict get $limits pulse]
set period [expr {max($setup, $pulse)}]
puts [format "setup_limit_ns = %.3f" $setup]
puts [format "pulse_width_limit_ns = %.3f" $pulse]
puts [format "ceiling_mhz = %.1f" [expr {1e3 / $period}]]
puts "bound_by = [expr {$setup >= $pulse ? {setup} : {pulse_width}}]"
