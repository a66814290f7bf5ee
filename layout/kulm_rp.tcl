# loop-filter resistor: dum a1 b1 b2 a2 dum in one row, 2 um pitch
# The row is a b b a rather than a b a b, because only then do Rseg1 and Rseg2
# share one centre and the tap ratio holds over a linear gradient.
file mkdir build/layout
cd build/layout

# load would otherwise add to the cells left by the last run
file delete -force kulm_rp.mag kulm_rp_unit.mag kulm_rp.gds
set pitch 2.0
set units {xdum1 xa1 xb1 xb2 xa2 xdum2}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc via {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# unit resistor
# The kit's generator only takes its fixed widths, so its draw procedure is called directly for w = 1.
load kulm_rp_unit -silent
box 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge \
    [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {w 1 l 3.14 guard 0 nx 1}]
save kulm_rp_unit

# unit row
load kulm_rp -silent
foreach name $units {
    set at($name) [expr {[lsearch $units $name] * $pitch}]
    box [expr {$at($name) - 0.5}]um -3.65um [expr {$at($name) - 0.5}]um -3.65um
    getcell kulm_rp_unit
    identify $name
}

# Every wire below is placed from the unit positions in at(), so that the
# wiring follows the names given to the units.
proc stub {xc y1 y2} {rect metal1 [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] $y2}

proc track {xs y} {
    set xs [lsort -real $xs]
    foreach xc $xs {via $xc $y}
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# heads sit at y 1.515 to 3.62 and -3.62 to -1.515, metal1 0.9 um wide
# top: x out of a1, m joins b1 and a2, vss out of b2 to the right side
stub $at(xa1) 3.5 5.2
foreach name {xb1 xa2} {stub $at($name) 3.5 4.75}
track [list $at(xb1) $at(xa2)] 4.55
stub $at(xb2) 3.5 5.9
set right [expr {$at(xdum2) + 1.0}]
rect metal1 [expr {$at(xb2) - 0.15}] 5.5 [expr {$right + 0.15}] 5.9

# bottom: xa joins a1 and a2, xb joins b1 and b2
foreach name {xa1 xa2} {stub $at($name) -4.95 -3.5}
track [list $at(xa1) $at(xa2)] -4.75
foreach name {xb1 xb2} {stub $at($name) -5.95 -3.5}
track [list $at(xb1) $at(xb2)] -5.75

# dummies to vss at both ends, down to the substrate tap
set left [expr {$at(xdum1) - 1.0}]
foreach y {3.2 -3.62} {
    rect metal1 [expr {$left - 0.15}] $y $at(xdum1) [expr {$y + 0.42}]
    rect metal1 $at(xdum2) $y [expr {$right + 0.15}] [expr {$y + 0.42}]
}
rect metal1 [expr {$left - 0.15}] -7.25 [expr {$left + 0.15}] 3.62
rect metal1 [expr {$right - 0.15}] -7.25 [expr {$right + 0.15}] 5.9

# substrate tap
rect psd -1.4 -7.35 11.4 -6.65
rect locali -1.4 -7.25 11.4 -6.75
rect psc -1.2 -7.085 11.2 -6.915
rect metal1 -1.4 -7.25 11.4 -6.75
rect viali -1.2 -7.085 11.2 -6.915

# ports
set xm [expr {($at(xb1) + $at(xa2)) / 2.0}]
pin x metal1 [expr {$at(xa1) - 0.15}] 4.8 [expr {$at(xa1) + 0.15}] 5.2
pin m metal2 [expr {$xm - 0.2}] 4.35 [expr {$xm + 0.2}] 4.75
pin vss metal1 4.8 -7.25 5.2 -6.75

select top cell
drc check
drc catchup
puts "magic drc count: [drc list count total]"
save kulm_rp
gds write kulm_rp.gds
quit -noprompt
