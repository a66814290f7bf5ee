file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain kulm_cp.mag kulm_cp_*.mag] { file delete $old }
drc off
snap internal

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# one transistor per cell: source left, drain right, every terminal brought up on metal1
set diffspan 0.8

proc unitcell {name type w l} {
    global diffspan
    load $name -silent
    set right [expr {2 * $diffspan + $l}]
    set gate [expr {$diffspan + $l / 2.0}]
    if {$type eq "p"} {
        set diff pdiff
        set contact pdc
        set fet pfet
        rect nwell -0.3 -0.3 [expr {$right + 0.3}] [expr {$w + 0.3}]
    } else {
        set diff ndiff
        set contact ndc
        set fet nfet
    }
    rect $diff 0 0 $right $w
    rect $fet $diffspan 0 [expr {$diffspan + $l}] $w
    rect poly $diffspan -0.13 [expr {$diffspan + $l}] 0
    rect poly $diffspan $w [expr {$diffspan + $l}] [expr {$w + 0.6}]
    rect poly [expr {$gate - 0.2}] [expr {$w + 0.2}] [expr {$gate + 0.2}] [expr {$w + 0.6}]

    foreach x [list [expr {$diffspan / 2.0}] $gate [expr {$right - $diffspan / 2.0}]] {
        rect li [expr {$x - 0.085}] [expr {$x == $gate ? $w + 0.235 : 0.04}] [expr {$x + 0.085}] [expr {$w + 0.95}]
        rect mcon [expr {$x - 0.085}] [expr {$w + 0.72}] [expr {$x + 0.085}] [expr {$w + 0.89}]
        rect m1 [expr {$x - 0.15}] [expr {$w + 0.66}] [expr {$x + 0.15}] [expr {$w + 0.95}]
    }
    foreach x [list [expr {$diffspan / 2.0}] [expr {$right - $diffspan / 2.0}]] {
        rect $contact [expr {$x - 0.085}] 0.12 [expr {$x + 0.085}] [expr {$w - 0.12}]
    }
    rect pc [expr {$gate - 0.085}] [expr {$w + 0.315}] [expr {$gate + 0.085}] [expr {$w + 0.485}]
    save $name
}

# device cells
set cells {
    psrc  p 32 3
    pcas  p 30 0.5
    pcasr p 30 0.5
    pout  p 3 0.15
    pdiode p 2 1
    pswitch p 1 0.15
    pnand p 1 0.15
    pdrive p 4 0.15
    pnor p 4 0.15
    pcasv p 15 0.5
    nsrc  n 12 3
    ncas  n 10 0.5
    nout  n 1 0.15
    ndiode n 1 1
    ninv  n 0.5 0.15
    nswitch n 1 0.15
    nnand n 1.5 0.15
    nnor n 1.5 0.15
    ncasr n 5 0.5
}
foreach {name type w l} $cells {
    set cellw($name) $w
    set celll($name) $l
    unitcell kulm_cp_$name $type $w $l
}

# rows, bottom to top: each unit is {instance cell source gate drain}, and an instance
# of - leaves the cell's slot empty
proc sourcerow {cell pattern first rail gatenet sourcenet left right} {
    set units [list [list xdum_${cell}_[incr ::dummies] $cell $rail $rail $rail]]
    foreach unit $left { lappend units $unit }
    set seen {}
    foreach s $pattern {
        set k [expr {$first + [llength [lsearch -all $seen $s]]}]
        lappend seen $s
        lappend units [list xs${s}_x${cell}${k} $cell $rail $gatenet [$sourcenet $s]]
    }
    foreach unit $right { lappend units $unit }
    lappend units [list xdum_${cell}_[incr ::dummies] $cell $rail $rail $rail]
    return $units
}
set dummies 0
proc psnet {s} { return ps$s }
proc nsnet {s} { return ns$s }
proc enable {s} { expr {$s == 1 ? "vdd" : "hard"} }
proc enableb {s} { expr {$s == 1 ? "vss" : "hardb"} }

set rows {}

# down sources and the reference leg, two rows of 1 2 3 4 4 3 2 1
lappend rows [list n [sourcerow nsrc {4 3 2 1 1 2 3 4} 3 vss ibias nsnet \
    [list {xnbuf nsrc vss ibias nbf} {xnleg3 nsrc vss ibias nl}] \
    [list {xnleg4 nsrc vss ibias nl} {xnpc nsrc vss ibias pcas}]]]
lappend rows [list n [sourcerow nsrc {1 2 3 4 4 3 2 1} 1 vss ibias nsnet \
    [list {xnref nsrc vss ibias nr} {xnleg1 nsrc vss ibias nl}] \
    [list {xnleg2 nsrc vss ibias nl} {xdum_nsrc_x nsrc vss vss vss}]]]

# down cascodes, each drawn as two halves
set units [list {xdum_ncas_1 ncas vss vss vss} {xnlegc_a ncas nl ncas pbias}]
foreach s {1 2 3 4} { lappend units [list xs${s}_xncas_a ncas ns$s ncas nc$s] }
foreach s {4 3 2 1} { lappend units [list xs${s}_xncas_b ncas ns$s ncas nc$s] }
lappend units {xnlegc_b ncas nl ncas pbias} {xdum_ncas_2 ncas vss vss vss}
lappend rows [list n $units]

# down steering and bias, each slice's switches in the middle of its drive
set units {}
foreach s {1 2 3 4} {
    lappend units {- nout} [list xs${s}_xnout nout nc$s dn_s$s out] \
        [list xs${s}_xndum nout nc$s dnb_s$s dummy] {- nout}
}
lappend units {xnrefc ncasr nr ncas ibias} {xnbufc ncasr nbf ncas bias_buf} \
    {xncd ndiode vss ncas ncas} {xninv ninv vss hard hardb}
lappend rows [list n $units]

# steering drive, four slots a slice in every row, so that all slices are drawn alike
# and each steering net gets a metal3 column of its own inside the slice
set slot [expr {2 * $diffspan + 0.15 + 2.2}]
foreach s {1 2 3 4} {
    set k 0
    foreach net [list dn_s$s dnb_s$s up_s$s upb_s$s] {
        set localcolumn($net) [expr {(4 * ($s - 1) + $k) * $slot + $slot - 1.1}]
        incr k
    }
}

set units {}
foreach s {1 2 3 4} {
    lappend units [list xs${s}_xndn1 nswitch ndn$s dn dnb_s$s] \
        [list xs${s}_xndn2 nswitch vss [enable $s] ndn$s] \
        [list xs${s}_xndnb1 nnor vss dnb dn_s$s] \
        [list xs${s}_xndnb2 nnor vss [enableb $s] dn_s$s]
}
lappend rows [list n $units]

set units {}
foreach s {1 2 3 4} {
    lappend units [list xs${s}_xnup1 nnand nup$s up upb_s$s] \
        [list xs${s}_xnup2 nnand vss [enable $s] nup$s] \
        [list xs${s}_xnupb1 nswitch vss upb up_s$s] \
        [list xs${s}_xnupb2 nswitch vss [enableb $s] up_s$s]
}
lappend rows [list n $units]

set units {}
foreach s {1 2 3 4} {
    lappend units [list xs${s}_xpdn1 pswitch vdd dn dnb_s$s] \
        [list xs${s}_xpdn2 pswitch vdd [enable $s] dnb_s$s] \
        [list xs${s}_xpdnb1 pnor vdd dnb pdnb$s] \
        [list xs${s}_xpdnb2 pnor pdnb$s [enableb $s] dn_s$s]
}
lappend rows [list p $units]

set units {}
foreach s {1 2 3 4} {
    lappend units [list xs${s}_xpup1 pnand vdd up upb_s$s] \
        [list xs${s}_xpup2 pnand vdd [enable $s] upb_s$s] \
        [list xs${s}_xpupb1 pdrive vdd upb pupb$s] \
        [list xs${s}_xpupb2 pdrive pupb$s [enableb $s] up_s$s]
}
lappend rows [list p $units]

# up steering and bias
set units {}
foreach s {1 2 3 4} {
    lappend units {- pout} [list xs${s}_xpout pout pc$s upb_s$s out] \
        [list xs${s}_xpdum pout pc$s up_s$s dummy] {- pout}
}
lappend units {xpcd pdiode vdd pcas pcas} {xpnc pdiode vdd pcas ncas} \
    {xpinv pswitch vdd hard hardb}
lappend rows [list p $units]

# up cascodes, the v-to-i's beside the right dummy
set units [list {xdum_pcas_1 pcas vdd vdd vdd} {xdum_pcasv_1 pcasv vdd vdd vdd} {xprefc_a pcasr pr pcas pbias}]
foreach s {1 2 3 4} { lappend units [list xs${s}_xpcas_a pcas ps$s pcas pc$s] }
foreach s {4 3 2 1} { lappend units [list xs${s}_xpcas_b pcas ps$s pcas pc$s] }
lappend units {xprefc_b pcasr pr pcas pbias} {xpvcoc pcasv pv pcas vco_bias} {xdum_pcas_2 pcas vdd vdd vdd}
lappend rows [list p $units]

# up sources and their reference, two rows of 1 2 3 4 4 3 2 1
# the v-to-i's unit sits beside a dummy, mirrored by a dummy at the other end
lappend rows [list p [sourcerow psrc {1 2 3 4 4 3 2 1} 1 vdd pbias psnet \
    [list {xdum_psrc_a psrc vdd vdd vdd} {xpref1 psrc vdd pbias pr}] \
    [list {xpref2 psrc vdd pbias pr} {xpvco psrc vdd pbias pv}]]]
lappend rows [list p [sourcerow psrc {4 3 2 1 1 2 3 4} 3 vdd pbias psnet \
    [list {xdum_psrc_b psrc vdd vdd vdd} {xpref3 psrc vdd pbias pr}] \
    [list {xpref4 psrc vdd pbias pr} {xdum_psrc_c psrc vdd vdd vdd}]]]

set ports {vdd vss ibias hard up upb dn dnb out dummy bias_buf vco_bias}

# nets that leave their row get a metal3 column on the left
foreach row $rows {
    set used {}
    foreach unit [lindex $row 1] {
        foreach net [lrange $unit 2 4] { if {$net ni $used} { lappend used $net } }
    }
    foreach net $used { incr rowcount($net) }
}
set columns {}
foreach net [lsort [array names rowcount]] {
    if {[info exists localcolumn($net)]} {
        lappend columns $net
        set column($net) $localcolumn($net)
    } elseif {$rowcount($net) > 1 || $net in $ports} {
        lappend columns $net
    }
}
set column(vdd) -1.5
set column(vss) -2.5
set index 3
foreach net $columns {
    if {$net in {vdd vss} || [info exists localcolumn($net)]} { continue }
    set column($net) [expr {-1.5 - $index}]
    incr index
}

load kulm_cp -silent
set gap 2.2
set pitch 0.8
set y 0
foreach net $columns { set columnlow($net) 1e9; set columnhigh($net) -1e9 }

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc touch {net y} {
    global columnlow columnhigh
    if {$y < $columnlow($net)} { set columnlow($net) $y }
    if {$y > $columnhigh($net)} { set columnhigh($net) $y }
}

foreach row $rows {
    lassign $row type units
    set rail [expr {$type eq "p" ? "vdd" : "vss"}]
    set devicey [expr {$y + 1.6}]

    # place the units and collect their terminals
    set x 0
    set wmax 0
    set terminals {}
    set netlist {}
    set gaps {}
    foreach unit $units {
        lassign $unit instance cell source gatenet drain
        set w $cellw($cell)
        set l $celll($cell)
        if {$instance eq "-"} {
            set x [expr {$x + 2 * $diffspan + $l + $gap}]
            lappend gaps [expr {$x - $gap / 2.0}]
            continue
        }
        box [grid $x]um [grid $devicey]um [grid $x]um [grid $devicey]um
        getcell kulm_cp_$cell child 0 0
        identify $instance
        set termtop [expr {$devicey + $w + 0.95}]
        lappend terminals [list [expr {$x + $diffspan / 2.0}] $termtop $source]
        lappend terminals [list [expr {$x + $diffspan + $l / 2.0}] $termtop $gatenet]
        lappend terminals [list [expr {$x + 1.5 * $diffspan + $l}] $termtop $drain]
        foreach net [list $source $gatenet $drain] { if {$net ni $netlist} { lappend netlist $net } }
        if {$w > $wmax} { set wmax $w }
        set x [expr {$x + 2 * $diffspan + $l + $gap}]
        lappend gaps [expr {$x - $gap / 2.0}]
    }
    set rowright [expr {$x - $gap}]
    set gaps [lrange $gaps 0 end-1]

    # body tap along the bottom of the row
    set tapdiff [expr {$type eq "p" ? "nsd" : "psd"}]
    set tapcontact [expr {$type eq "p" ? "nsc" : "psc"}]
    if {$type eq "p"} {
        rect nwell -0.5 [expr {$y - 0.3}] [expr {$rowright + 0.5}] [expr {$devicey + $wmax + 0.3}]
    }
    rect $tapdiff 0 $y $rowright [expr {$y + 0.6}]
    rect li 0.1 [expr {$y + 0.1}] [expr {$rowright - 0.1}] [expr {$y + 1.0}]
    rect $tapcontact 0.2 [expr {$y + 0.215}] [expr {$rowright - 0.2}] [expr {$y + 0.385}]

    # taps between units too, since a 32 um device is taller than the latch-up distance,
    # and wide gaps, since a narrower one lets the implants of diffusion and tap merge
    foreach gx $gaps {
        rect $tapdiff [expr {$gx - 0.25}] $y [expr {$gx + 0.25}] [expr {$devicey + $wmax}]
        rect li [expr {$gx - 0.085}] [expr {$y + 0.5}] [expr {$gx + 0.085}] [expr {$devicey + $wmax - 0.04}]
        rect $tapcontact [expr {$gx - 0.085}] [expr {$devicey + 0.1}] [expr {$gx + 0.085}] [expr {$devicey + $wmax - 0.12}]
    }
    rect mcon 0.2 [expr {$y + 0.7}] [expr {$rowright - 0.2}] [expr {$y + 0.87}]
    rect m1 [expr {$column($rail) - 0.3}] [expr {$y + 0.6}] [expr {$rowright}] [expr {$y + 0.97}]
    set cx $column($rail)
    via1 $cx [expr {$y + 0.785}]
    rect m2 [expr {$cx - 0.25}] [expr {$y + 0.6}] [expr {$cx + 0.25}] [expr {$y + 1.7}]
    via2 $cx [expr {$y + 1.45}]
    touch $rail [expr {$y + 0.785}]

    # metal2 tracks above the row, nets that do not overlap sharing one
    set base [expr {$devicey + $wmax + 1.6}]
    set tracks {}
    foreach net $netlist {
        set left 1e9
        set right -1e9
        foreach terminal $terminals {
            lassign $terminal tx termy tnet
            if {$tnet ne $net} { continue }
            if {$tx < $left} { set left $tx }
            if {$tx > $right} { set right $tx }
        }
        if {$net in $columns} {
            set cx $column($net)
            if {$cx < $left} { set left $cx }
            if {$cx > $right} { set right $cx }
        }
        set track 0
        foreach spans $tracks {
            set free 1
            foreach span $spans {
                lassign $span a b
                if {$left < $b + 1.0 && $right > $a - 1.0} { set free 0; break }
            }
            if {$free} { break }
            incr track
        }
        if {$track == [llength $tracks]} { lappend tracks {} }
        lset tracks $track [concat [lindex $tracks $track] [list [list $left $right]]]
        set tracky [expr {$base + $track * $pitch}]

        foreach terminal $terminals {
            lassign $terminal tx termy tnet
            if {$tnet ne $net} { continue }
            rect m1 [expr {$tx - 0.15}] [expr {$termy - 0.1}] [expr {$tx + 0.15}] [expr {$tracky + 0.23}]
            via1 $tx $tracky
        }
        if {$net in $columns} {
            via2 $column($net) $tracky
            touch $net $tracky
        }
        rect m2 [expr {$left - 0.2}] [expr {$tracky - 0.16}] [expr {$right + 0.2}] [expr {$tracky + 0.16}]
    }
    set y [expr {$base + [llength $tracks] * $pitch + 0.6}]
}

# metal3 columns and port labels
foreach net $columns {
    set cx $column($net)
    rect m3 [expr {$cx - 0.25}] [expr {$columnlow($net) - 0.4}] [expr {$cx + 0.25}] [expr {$columnhigh($net) + 0.4}]
    if {$net in $ports} {
        box [grid [expr {$cx - 0.25}]]um [grid [expr {$columnhigh($net)}]]um [grid [expr {$cx + 0.25}]]um [grid [expr {$columnhigh($net) + 0.4}]]um
        label $net c metal3
        port make
    }
}

select top cell
save kulm_cp
gds write kulm_cp.gds
quit -noprompt
