# sta -no_init -exit rtl/kulm_div_timing.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist [file join $root build div kulm_div.v]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 tt_025C_1v80}
set derate 1.05
set script [file normalize [info script]]

proc fail {message} {
    puts stderr "kulm_div_timing: $message"
    exit 1
}

# worst setup slack of the paths captured by one clock, in ns
proc capture_slack {capture {launch {}}} {
    set options [list -path_delay max -group_path_count 1000 -endpoint_path_count 1 \
                     -to [get_clocks $capture]]
    if {$launch ne {}} {
        lappend options -from [get_clocks $launch]
    }
    set worst {}
    foreach path_end [find_timing_paths {*}$options] {
        set slack [expr {[$path_end slack] * 1e9}]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

proc set_period {period} {
    create_clock -name full_rate -period $period [get_ports clk]
    create_generated_clock -name half_rate -source [get_ports clk] -divide_by 2 \
        [get_pins prescaler.toggle_reg/Q]
    set_propagated_clock [all_clocks]

    # modulus is read by the prescaler only while the toggle flop is low, two
    # or three full-rate cycles after the half-rate edge that launches it
    set_multicycle_path -setup 2 -from [get_clocks half_rate] -to [get_clocks full_rate]
    set_multicycle_path -hold 1 -from [get_clocks half_rate] -to [get_clocks full_rate]
}

# shortest full-rate period at which every path of the group meets setup
proc shortest_period {capture launch} {
    set low 0.1
    set high 10.0
    set_period $high
    set slack [capture_slack $capture $launch]
    if {$slack eq {}} {
        fail "no path captured by $capture"
    }
    if {$slack < 0} {
        fail "$capture fails at a $high ns period"
    }
    while {$high - $low > 0.0005} {
        set middle [expr {($low + $high) / 2}]
        set_period $middle
        if {[capture_slack $capture $launch] >= 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

# shortest period at which every clock pin meets its minimum pulse width
proc shortest_pulse_period {} {
    set low 0.1
    set high 10.0
    set_period $high
    sta::redirect_string_begin
    report_check_types -min_pulse_width -violators
    if {[regexp {VIOLATED} [sta::redirect_string_end]]} {
        fail "pulse width fails at a $high ns period"
    }
    while {$high - $low > 0.0005} {
        set middle [expr {($low + $high) / 2}]
        set_period $middle
        sta::redirect_string_begin
        report_check_types -min_pulse_width -violators
        set report [sta::redirect_string_end]
        if {[regexp {VIOLATED} $report]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# one corner
if {[info exists ::env(KULM_DIV_CORNER)]} {
    set corner $::env(KULM_DIV_CORNER)
    if {![file exists $netlist]} {
        fail "$netlist is missing, run make div"
    }
    read_liberty $kit/sky130_fd_sc_hd__$corner.lib
    read_verilog $netlist
    link_design kulm_div

    set_period 10.0
    set_input_transition 0.15 [all_inputs]
    set_load 0.004 [all_outputs]

    # the ratio pins are static and rst_n is synchronised on chip
    set_false_path -from [get_ports {n[*] rst_n}]

    set full [shortest_period full_rate {}]
    set half [expr {2 * [shortest_period half_rate half_rate]}]

    set pulse [shortest_pulse_period]

    set_period $full
    set hold {}
    foreach path_end [find_timing_paths -path_delay min -group_path_count 1000 -endpoint_path_count 1] {
        set slack [expr {[$path_end slack] * 1e9}]
        if {$hold eq {} || $slack < $hold} {
            set hold $slack
        }
    }
    if {$hold eq {}} {
        fail "no hold check found"
    }

    puts [format "figure full_rate_ns %.3f" $full]
    puts [format "figure half_rate_ns %.3f" $half]
    puts [format "figure hold_slack_ns %.3f" $hold]
    puts [format "figure pulse_width_ns %.3f" $pulse]
    exit 0
}

# all corners
# Each corner runs in its own sta process, because the Liberty files of the
# corners share their cell names and the first one read would be linked.
foreach corner $corners {
    set ::env(KULM_DIV_CORNER) $corner
    if {[catch {exec sta -no_init -exit $script 2>@1} output]} {
        puts stderr $output
        fail "sta failed at $corner"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^figure (\S+) (-?[0-9.]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {full_rate_ns half_rate_ns hold_slack_ns pulse_width_ns} {
        if {![dict exists $figures $name]} {
            fail "$name not found at $corner"
        }
    }
    set full [dict get $figures full_rate_ns]
    set half [dict get $figures half_rate_ns]
    puts [format "%s full_rate_ns = %.3f" $corner $full]
    puts [format "%s full_rate_derated_ns = %.3f" $corner [expr {$full * $derate}]]
    puts [format "%s half_rate_ns = %.3f" $corner $half]
    puts [format "%s half_rate_derated_ns = %.3f" $corner [expr {$half * $derate}]]
    puts [format "%s hold_slack_ns = %.3f" $corner [dict get $figures hold_slack_ns]]
    puts [format "%s pulse_width_ns = %.3f" $corner [dict get $figures pulse_width_ns]]
}
unset ::env(KULM_DIV_CORNER)
exit 0
