# KULM-CLOCK divider bench: the self-checking testbench, the lock at N = 24 with
# the real-number loop model, and the reset test, in Icarus Verilog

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
foreach path [concat $cells [list $rtl $model]] {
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
proc compile {name top sources} {
    global dir cells
    set log [file join $dir $name.compile.log]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o [file join $dir $name.vvp] \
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

compile divider kulm_div_tb [list $rtl $tests/kulm_div_tb.sv]
compile lock kulm_div_lock_tb [list $rtl $model $tests/kulm_div_lock_tb.sv]
compile reset kulm_div_reset_tb [list $rtl $tests/kulm_div_reset_tb.sv]

set checks [run divider bench_failures]
set lock [run lock lock_failures]
set unknowns [run reset reset_unknowns]

# a failed lock counts as one failed check
if {[regexp -line {^phase error .*$} [read_file [file join $dir lock.log]] summary]} {
    puts "lock at N = 24: $summary"
}
puts "bench_failures = [expr {$checks + $lock}]"
puts "reset_unknowns = $unknowns"
