# tclsh benches/divider_flow.tcl, after make div-flow
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set flow [file join $root build div flow]
set results [file join $flow results sky130hd kulm_div base]
set route_log [file join $flow logs sky130hd kulm_div base 5_2_route.json]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95}
set derate_pct 5

proc fail {message} {
    puts stderr "divider_flow: $message"
    exit 1
}

foreach name {6_final.v 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "[file join $results $name] is missing, run make div-flow"
    }
}
if {![file exists $route_log]} {
    fail "$route_log is missing, run make div-flow"
}

# one corner
# Each corner runs in its own sta process, because the corners' Liberty files
# share their cell names, and so that the generated clock's latency is taken
# from the loaded corner only.
set timing_script {
    read_liberty $library
    read_verilog $results/6_final.v
    link_design kulm_div
    read_sdc $results/6_final.sdc
    set_timing_derate -early [expr {1 - $derate_pct / 100.0}]
    set_timing_derate -late [expr {1 + $derate_pct / 100.0}]
    read_spef $results/6_final.spef

    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3

    foreach {name delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -group_path_count 1 -endpoint_path_count 1]
        if {$paths eq {}} {
            puts "no $delay path"
            exit 1
        }
        set $name {}
        foreach path $paths {
            set slack [expr {[$path slack] * 1e9}]
            if {[set $name] eq {} || $slack < [set $name]} {
                set $name $slack
            }
        }
    }

    # worst minimum pulse width
    sta::redirect_string_begin
    report_check_types -min_pulse_width -digits 4
    set text [sta::redirect_string_end]
    set pulse {}
    foreach line [split $text \n] {
        if {[regexp {^\S+ \((?:low|high)\)\s+\S+\s+\S+\s+(-?[0-9.]+) \((?:MET|VIOLATED)\)$} $line -> slack]} {
            if {$pulse eq {} || $slack < $pulse} {
                set pulse $slack
            }
        }
    }
    if {$pulse eq {}} {
        puts "no pulse width check in:\n$text"
        exit 1
    }
    puts [format "figure period_ns %.4f" [get_property [get_clocks full_rate] period]]
    puts [format "figure pulse_width_slack_ns %.4f" $pulse]
    puts [format "figure setup_slack_ns %.4f" $setup]
    puts [format "figure hold_slack_ns %.4f" $hold]
    exit 0
}

set worst [dict create]
foreach corner $corners {
    set script [file join $flow divider_flow_$corner.tcl]
    set handle [open $script w]
    puts $handle [list set library $kit/sky130_fd_sc_hd__$corner.lib]
    puts $handle [list set results $results]
    puts $handle [list set derate_pct $derate_pct]
    puts $handle $timing_script
    close $handle

    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        puts stderr $output
        fail "sta failed at $corner"
    }
    set handle [open [file join $flow divider_flow_$corner.log] w]
    puts $handle $output
    close $handle

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^figure (\S+) (-?[0-9.]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {period_ns setup_slack_ns hold_slack_ns pulse_width_slack_ns} {
        if {![dict exists $figures $name]} {
            fail "$name not found at $corner"
        }
        set value [dict get $figures $name]
        if {$name eq "period_ns"} {
            if {[dict exists $worst period_ns] && $value != [dict get $worst period_ns]} {
                fail "the full-rate period differs between corners"
            }
            dict set worst period_ns $value
        } elseif {![dict exists $worst $name] || $value < [dict get $worst $name]} {
            dict set worst $name $value
        }
    }
    puts stderr [format "%s setup_slack_ns %.3f hold_slack_ns %.3f pulse_width_slack_ns %.3f" $corner \
        [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] [dict get $figures pulse_width_slack_ns]]
}

# detailed-route violations
set handle [open $route_log]
set metrics [json::json2dict [read $handle]]
close $handle
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "no detailed-route violation count in $route_log"
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} {
    fail "unreadable violation count '$violations' in $route_log"
}

puts [format "period_ns = %.4f" [dict get $worst period_ns]]
puts "derate_pct = $derate_pct"
puts [format "setup_slack_ns = %.4f" [dict get $worst setup_slack_ns]]
puts [format "hold_slack_ns = %.4f" [dict get $worst hold_slack_ns]]
puts [format "pulse_width_slack_ns = %.4f" [dict get $worst pulse_width_slack_ns]]
puts "route_violations = $violations"
