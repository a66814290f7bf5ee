set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)

source [file join $root benches blocks.tcl]
spice_init

if {$argc != 1} {fail "usage: tclsh benches/pll.tcl lock|lock_reset|mode_change_pll"}
set bench [lindex $argv 0]
set template [file join $root benches $bench.sp]
if {![file exists $template]} {fail "$template is missing"}

# The lock bench at tt keeps the routed divider's transistors, for the typical rows and the
# supply current; every other whole-PLL run co-simulates its logic.
set cosim [divider_cosim [expr {!($bench eq "lock" && $corner eq "tt")}]]

# the deck as written, its title left to write_deck and the macro included from the project
set text [read_file $template]
set title [string trim [lindex [split $text \n] 0]]
set body [join [lrange [split $text \n] 1 end] \n]
if {![regsub -line {^\.include \.\./cells/kulm_clock\.spice$} $body ".include $root/cells/kulm_clock.spice" body]} {
    fail "$template does not include the macro"
}
if {[info exists env(SIGNOFF_HARD)]} {
    if {![regsub -line {^\.param hard=\S+$} $body ".param hard=$env(SIGNOFF_HARD)" body]} {
        fail "$template has no hard parameter"
    }
}
set body "[divider_params $cosim]$body"

set env(ROOT) $root
write_deck $bench [string range $title [string length "KULM-CLOCK "] end] $body [divider_includes $cosim]
simulate [list $bench]

puts "div_cosim = $cosim"
if {$cosim} {puts [reversal_figures [list $bench]]}
if {[catch {exec python3 [file join $root tools measure.py] $bench $dir 2>@ stderr} measured]} {
    fail "measure.py: $measured"
}
puts $measured
