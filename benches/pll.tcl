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

# Every whole-PLL run co-simulates the divider's logic. With its half-rate state tripled the
# divider has 1,480 transistors, and a lock run that kept them would take about an hour.
set cosim [divider_cosim 1]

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

# The co-simulated divider draws no supply current but that of its clock pins' flops and its
# output buffer. In hardened lock runs the supply current therefore takes the rest from two
# short decks of the divider alone, clocked at 480 MHz with clk_div's 66 ps edges and counting
# N = 24: its routed transistors, less the co-simulated stand-in. Both average over two whole
# output periods.
set hard [expr {[info exists env(SIGNOFF_HARD)] ? $env(SIGNOFF_HARD) : 0}]
set decks [list $bench]
if {$cosim && $bench eq "lock" && $hard == 1} {
    foreach {name cell} {div_alone kulm_div_transistors div_standin kulm_div} {
        write_deck $name "divider alone" "[divider_params 1 0]
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 66p 66p 0.9757n 2.0833n)
rn4 n4 vdd 1k
rn3 n3 vdd 1k
rn2 n2 0 1k
rn1 n1 0 1k
rn0 n0 0 1k
vrst rst_src 0 pwl(0 0 10.4n 0 10.5n {vdd})
rrst rst_src rst_n 1k
xdiv clk rst_n n4 n3 n2 n1 n0 div_out vdd 0 $cell
cdiv div_out 0 5f
.control
set num_threads=1
save i(vsup) v(div_out)
tran 5p 160n 0 20p
meas tran div_current avg i(vsup) from=60n to=160n
meas tran div_edges when v(div_out)=[expr {$vdd / 2}] rise=3
.endc" [divider_includes 1]
        lappend decks $name
    }
}
simulate $decks

puts "div_cosim = $cosim"
if {$cosim} {puts [reversal_figures [list $bench]]}
if {[catch {exec python3 [file join $root tools measure.py] $bench $dir 2>@ stderr} measured]} {
    fail "measure.py: $measured"
}
if {[llength $decks] > 1} {
    set alone [expr {-1e3 * [figure div_alone div_current]}]
    set standin [expr {-1e3 * [figure div_standin div_current]}]
    if {![regexp -line {^idd_ma = (\S+)$} $measured -> cosim_ma] || ![string is double -strict $cosim_ma]} {
        fail "the lock run printed no supply current"
    }
    regsub -line {^idd_ma = \S+$} $measured [format "idd_ma = %.6g" [expr {$cosim_ma + $alone - $standin}]] measured
    append measured [format "\nidd_cosim_ma = %.6g\ndiv_alone_ma = %.6g\ndiv_standin_ma = %.6g" $cosim_ma $alone $standin]
} elseif {$cosim && $bench eq "lock"} {
    regsub -line {^idd_ma = (\S+)$} $measured "idd_ma = missing\nidd_cosim_ma = \\1" measured
}
puts $measured
