# mode switch: four 8 um nfets and the 4 um pfet of the gate, then the gate inverter
file mkdir build/layout
cd build/layout

# load would otherwise add to the cells left by the last run
file delete -force kulm_modesw.mag kulm_modesw.gds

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

proc stack {x y} {
    via $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc device {type name xc w} {
    box ${xc}um 0um ${xc}um 0um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l 0.15 nf 1 guard 1
    select cell $name
    set bbox [select bbox]
    set dx [format %.3f [expr {$xc - ([lindex $bbox 0] + [lindex $bbox 2]) / 400.0}]]
    set dy [format %.3f [expr {-([lindex $bbox 1] + [lindex $bbox 3]) / 400.0}]]
    # move by drops the x step here, so the two steps are made apart
    if {$dx < 0} {move left [expr {-$dx}]um} elseif {$dx > 0} {move right ${dx}um}
    if {$dy < 0} {move down [expr {-$dy}]um} elseif {$dy > 0} {move up ${dy}um}
    select clear
}

# drain strips sit at xc -0.335 to -0.105, sources at 0.105 to 0.335
proc left {xc y} {via [expr {$xc - 0.45}] $y}
proc right {xc y} {via [expr {$xc + 0.45}] $y}

# body tie from the source strip to the guard ring
proc tie {xc h} {rect locali [expr {$xc + 0.135}] -$h [expr {$xc + 0.875}] $h}

load kulm_modesw -silent
set nfets {xn1 0 xn2 2.5 xn3 5 xn4 7.5}
foreach {name xc} $nfets {device nfet $name $xc 8}
device pfet xp1 10.5 4
device nfet xni 13.5 0.5
device pfet xpi 16.5 1

# switch nfets: drains to m, sources and rings to vss, gates joined on top
foreach {name xc} $nfets {
    left $xc 1.5
    right $xc -1.5
    tie $xc 0.5
    rect metal1 [expr {$xc - 0.145}] -4.6 [expr {$xc + 0.145}] -4.16
}
rect metal1 -0.145 4.16 7.645 4.39
via 7.5 4.5

# switch pfet: drain to m, source to vss, gate from hard_n, ring to vdd
left 10.5 1.5
right 10.5 -1.5
via 10.5 -2.5
stack 10.5 -2.5
rect viali 9.625 -1.8 9.795 -1.0
rect metal1 9.56 -3.8 9.86 -0.94
via 9.71 -3.6

# inverter
left 13.5 0
right 13.5 0
tie 13.5 0.1
via 13.5 0.8
stack 13.05 0
left 16.5 0
right 16.5 0
tie 16.5 0.1
via 16.5 1.05
stack 16.05 0

# spare gate contacts, metal grown to the minimum area
rect metal1 10.355 2.205 10.645 2.6
rect metal1 13.355 -0.8 13.645 -0.41
rect metal1 16.355 -1.1 16.645 -0.705

# m and vss on metal2
rect metal2 -0.65 1.3 10.25 1.7
rect metal2 0.25 -1.7 14.15 -1.3
rect metal2 13.75 -1.7 14.15 0.2

# hard on metal2
rect metal2 7.3 4.3 16.7 4.7
rect metal2 13.3 0.6 13.7 4.7
rect metal2 16.3 0.85 16.7 4.7

# vdd on metal2
rect metal2 9.51 -3.8 17.15 -3.4
rect metal2 16.75 -3.8 17.15 0.2

# hard_n on metal3
rect metal3 10.25 -2.75 16.3 -2.25
rect metal3 12.8 -2.75 13.3 0.25
rect metal3 15.8 -2.75 16.3 0.25

# ports
pin vdd metal2 12.0 -3.8 12.4 -3.4
pin vss metal2 4.8 -1.7 5.2 -1.3
pin m metal2 4.8 1.3 5.2 1.7
pin hard metal2 12.0 4.3 12.4 4.7

select top cell
drc check
drc catchup
puts "magic drc count: [drc list count total]"
save kulm_modesw
writeall force
gds write kulm_modesw.gds
quit -noprompt
