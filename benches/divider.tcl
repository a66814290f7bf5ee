# KULM-CLOCK divider bench: the self-checking testbench, the lock at N = 24 with
# the real-number loop model and the reset test on the RTL, and the upset test
# on the routed gate netlist, in Icarus Verilog

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] divider_bench_[pid]]
}
file mkdir $dir

# seconds per simulation; the lock run takes about 4 s on this machine
set limit 600

proc fail {message} {
    puts stderr "divider.tcl: $message"
    exit 1
}

# tools and sources
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on the PATH"}
}
if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set cells [list $kit/primitives.v $kit/sky130_fd_sc_hd.v]
set rtl [file join $root rtl kulm_div.sv]
set model [file join $root model kulm_loop.sv]
set tests [file join $root tests divider]
set routed [file join $root build div flow results sky130hd kulm_div base 6_final.v]
foreach path [concat $cells [list $rtl $model $routed]] {
    if {![file readable $path]} {fail "cannot read $path"}
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The kit's models give each cell a delay of 50 ps, well under the 1.36 ns
# period at 735 MHz, so the testbenches count cycles, not timing.
proc compile {name top sources {options {}}} {
    global dir cells
    set log [file join $dir $name.compile.log]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 {*}$options -o [file join $dir $name.vvp] \
            -s $top {*}$cells {*}$sources >& $log}]} {
        fail "$name does not compile, see $log"
    }
}

# a run's figure, checked against the failures it listed
proc run {name key} {
    global dir limit
    set log [file join $dir $name.log]
    set status [catch {exec timeout $limit vvp -n [file join $dir $name.vvp] >& $log} result options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {fail "$name timed out after $limit s, see $log"}
        fail "$name ended with an error ($result), see $log"
    }
    set text [read_file $log]
    if {![regexp -line "^$key = (\\d+)\$" $text -> value]} {
        fail "$name printed no $key, see $log"
    }
    set listed [regexp -all -line {^FAIL } $text]
    if {$listed != $value} {
        fail "$name printed $key = $value but listed $listed failures, see $log"
    }
    # the first failures here, every one in the log
    set shown 0
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line] && [incr shown] <= 20} {puts "$name: $line"}
    }
    if {$shown > 20} {puts "$name: [expr {$shown - 20}] more failures in $log"}
    return $value
}

# The upset test's flops, from the routed netlist: for each, its name, whether it is one of
# the tripled half-rate copies (copy_a, copy_b and copy_c), its clock net and its output nets.
proc verilog_name {name} {
    return [expr {[string index $name 0] eq "\\" ? "$name " : $name}]
}
proc upset_flops {netlist} {
    set text [read_file $netlist]
    set flops {}
    foreach {all cell instance pins} [regexp -all -inline {sky130_fd_sc_hd__(df\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
        set clock {}
        set outputs {}
        foreach {all pin net} [regexp -all -inline {\.(\w+)\(([^()]*?)\s*\)} $pins] {
            if {$pin eq "CLK"} {set clock $net}
            if {$pin in {Q Q_N}} {lappend outputs $pin $net}
        }
        if {$clock eq {} || $outputs eq {}} {fail "flop $instance of $cell has no clock or no output"}
        regsub {^\\} $instance {} name
        regsub {\$_DFF.*$} $name {} name
        set tripled [regexp {^copy_[abc]\.} $name]
        lappend flops [list $name $tripled $clock $outputs]
    }
    if {[llength $flops] == 0} {fail "no flops in $netlist"}
    return $flops
}

proc write_upset_flops {flops path} {
    set names "  function automatic string flop_name(input int k);\n    case (k)\n"
    set tripled "  function automatic bit flop_tripled(input int k);\n    case (k)\n"
    set flip "  task flip(input int k);\n    logic q, q_n;\n    case (k)\n"
    set k 0
    foreach flop $flops {
        lassign $flop name is_tripled clock outputs
        append names "      $k: return \"$name\";\n"
        append tripled "      $k: return 1'b$is_tripled;\n"
        set clk "dut.[verilog_name $clock]"
        set force {}
        set release {}
        foreach {pin net} $outputs {
            set target "dut.[verilog_name $net]"
            set value [expr {$pin eq "Q" ? "q" : "q_n"}]
            append force "        $value = $target;\n        force $target = ~$value;\n"
            append release "        release $target;\n"
        }
        append flip "      $k: begin\n        @(posedge $clk);\n        #100;\n$force        @(posedge $clk);\n        #100;\n$release      end\n"
        incr k
    }
    append names "      default: return \"none\";\n    endcase\n  endfunction\n"
    append tripled "      default: return 1'b0;\n    endcase\n  endfunction\n"
    append flip "    endcase\n  endtask\n"
    set handle [open $path w]
    puts $handle "// written by benches/divider.tcl from [file tail $::routed]; do not edit"
    puts $handle "  localparam int FLOPS = $k;"
    puts -nonewline $handle "$names$tripled$flip"
    close $handle
}

set flops [upset_flops $routed]
write_upset_flops $flops [file join $dir upset_flops.svh]

compile divider kulm_div_tb [list $rtl $tests/kulm_div_tb.sv]
compile lock kulm_div_lock_tb [list $rtl $model $tests/kulm_div_lock_tb.sv]
compile reset kulm_div_reset_tb [list $rtl $tests/kulm_div_reset_tb.sv]
compile upset kulm_div_upset_tb [list $routed $tests/kulm_div_upset_tb.sv] [list -I $dir]

set checks [run divider bench_failures]
set lock [run lock lock_failures]
set unknowns [run reset reset_unknowns]
set upset_failures [run upset upset_failures]

# a failed lock counts as one failed check
if {[regexp -line {^phase error .*$} [read_file [file join $dir lock.log]] summary]} {
    puts "lock at N = 24: $summary"
}
puts "bench_failures = [expr {$checks + $lock}]"
puts "reset_unknowns = $unknowns"

# the upset test's figures
set text [read_file [file join $dir upset.log]]
foreach key {upset_flops upset_flips upset_tripled_wrong_periods upset_single_wrong_periods
             upset_single_cycles upset_single_slip_cycles} {
    if {![regexp -line "^$key = (\\d+)\$" $text -> value]} {
        fail "upset printed no $key, see [file join $dir upset.log]"
    }
    puts "$key = $value"
}
if {[lindex [regexp -inline -line {^upset_flops = (\d+)$} $text] 1] != [llength $flops]} {
    fail "the upset test ran over other flops than the netlist's [llength $flops]"
}
