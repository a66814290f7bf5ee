file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain kulm_cpbuf.mag kulm_cpbuf_*.mag kulm_cpbuf.gds] { file delete $old }
drc off
snap internal

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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
    nref   n 4 1
    ntail  n 20 1
    ncasd  n 2.5 0.5
    ncas   n 10 0.5
    npair  n 30 0.3
    pref   p 10 1
    pcasd  p 5 0.5
    pcas   p 20 0.5
    ptail  p 50 1
    ptop   p 60 1
    ppair  p 30 0.3
}
foreach {name type w l} $cells {
    set cellw($name) $w
    set celll($name) $l
    unitcell kulm_cpbuf_$name $type $w $l
}

# poly resistors, drawn by the kit's procedure for w = 1 um
foreach {name l} {r76 76 r91 91} {
    load kulm_cpbuf_$name -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p69_defaults] [list w 1 l $l guard 0 nx 1]]
    save kulm_cpbuf_$name
    select top cell
    set reshead($name) [expr {[lindex [select bbox] 3] / 200.0}]
}

# compensation capacitor
# The generator refuses sides above 30 um, so the draw procedure is called directly.
load kulm_cpbuf_ccomp -silent
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 32 l 32}]
save kulm_cpbuf_ccomp

# rows, bottom to top: {type body units}, each unit {instance cell source gate drain}
set rows {}

lappend rows {n vss {
    {xnref nref vss nref nref}
    {xncasp nref vss nref casp_diode}
    {xnbody_p nref vss nref body_p}
    {xntail ntail vss nref tail_n}
    {xdcn ncasd casn_bot casn_diode casn_diode}
    {xnc1 ncas fold_n1 casn_diode mirror}
    {xnc2 ncas fold_n2 casn_diode out}
    {xnbot1 ntail vss mirror fold_n1}
    {xnbot2 ntail vss mirror fold_n2}
}}

# input pairs a b b a, each between two dummies on its own body
lappend rows {n body_n {
    {xdum_n1 npair body_n body_n body_n}
    {xn1a npair tail_n in fold_p1}
    {xn2a npair tail_n out fold_p2}
    {xn2b npair tail_n out fold_p2}
    {xn1b npair tail_n in fold_p1}
    {xdum_n2 npair body_n body_n body_n}
}}

lappend rows {p body_p {
    {xdum_p1 ppair body_p body_p body_p}
    {xp1a ppair tail_p in fold_n1}
    {xp2a ppair tail_p out fold_n2}
    {xp2b ppair tail_p out fold_n2}
    {xp1b ppair tail_p in fold_n1}
    {xdum_p2 ppair body_p body_p body_p}
}}

lappend rows {p vdd {
    {xpref pref vdd bias_buf bias_buf}
    {xpnref pref vdd bias_buf nref}
    {xpcasn pref vdd bias_buf casn_diode}
    {xpbody_n pref vdd bias_buf body_n}
    {xdcp pcasd casp_top casp_diode casp_diode}
    {xpc1 pcas fold_p1 casp_diode mirror}
    {xpc2 pcas fold_p2 casp_diode out}
    {xptail ptail vdd bias_buf tail_p}
    {xptop1 ptop vdd bias_buf fold_p1}
    {xptop2 ptop vdd bias_buf fold_p2}
}}

# resistors {instance cell top bottom}
set resistors {
    {xrcp r76 vdd casp_top}
    {xrcn r76 casn_bot vss}
    {xrbody_n r91 body_n tail_n}
    {xrbody_p r91 tail_p body_p}
}

set ports {vdd vss in out bias_buf}

# nets that leave their row get a metal3 column on the left
set groups {}
foreach row $rows {
    set nets [list [lindex $row 1]]
    foreach unit [lindex $row 2] { lappend nets {*}[lrange $unit 2 4] }
    lappend groups $nets
}
set nets {}
foreach unit $resistors { lappend nets {*}[lrange $unit 2 3] }
lappend groups $nets
lappend groups {vss out vdd}
foreach nets $groups {
    foreach net [lsort -unique $nets] { incr rowcount($net) }
}
set columns {}
foreach net [lsort [array names rowcount]] {
    if {$rowcount($net) > 1 || $net in $ports} { lappend columns $net }
}
set column(vdd) -1.5
set column(vss) -2.5
set index 3
foreach net $columns {
    if {$net in {vdd vss}} { continue }
    set column($net) [expr {-1.5 - $index}]
    incr index
}
foreach net $columns { set columnlow($net) 1e9; set columnhigh($net) -1e9 }

proc touch {net y} {
    global columnlow columnhigh
    if {$y < $columnlow($net)} { set columnlow($net) $y }
    if {$y > $columnhigh($net)} { set columnhigh($net) $y }
}

# strip of metal1 from a column into the block
proc feed {net x2 y1 y2} {
    global column
    set cx $column($net)
    rect m1 [expr {$cx - 0.3}] $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    via1 $cx $yc
    rect m2 [expr {$cx - 0.25}] [expr {$yc - 0.185}] [expr {$cx + 0.25}] [expr {$yc + 0.915}]
    via2 $cx [expr {$yc + 0.665}]
    touch $net $yc
}

# one metal2 track per net above a row of terminals {x top net}
proc tracks {terminals tracky} {
    global columns column pitch
    set nets {}
    foreach terminal $terminals {
        set net [lindex $terminal 2]
        if {$net ni $nets} { lappend nets $net }
    }
    foreach net $nets {
        set left 1e9
        set right -1e9
        foreach terminal $terminals {
            lassign $terminal tx termy tnet
            if {$tnet ne $net} { continue }
            rect m1 [expr {$tx - 0.15}] [expr {$termy - 0.1}] [expr {$tx + 0.15}] [expr {$tracky + 0.23}]
            via1 $tx $tracky
            if {$tx < $left} { set left $tx }
            if {$tx > $right} { set right $tx }
        }
        if {$net in $columns} {
            set left $column($net)
            via2 $left $tracky
            touch $net $tracky
        }
        rect m2 [expr {$left - 0.2}] [expr {$tracky - 0.16}] [expr {$right + 0.2}] [expr {$tracky + 0.16}]
        set tracky [expr {$tracky + $pitch}]
    }
    return $tracky
}

load kulm_cpbuf -silent
set gap 2.2
set pitch 0.8

# capacitor below the rows: bottom plate to vss on metal3, top plate to out on metal4
set capx 17.5
set capy -23.0
box [grid $capx]um [grid $capy]um [grid $capx]um [grid $capy]um
getcell kulm_cpbuf_ccomp child 0 0
identify xccomp
rect m3 [expr {$column(vss) - 0.25}] [expr {$capy - 0.5}] [expr {$capx - 16}] [expr {$capy + 0.5}]
touch vss $capy
set outy [expr {$capy + 6.0}]
rect m4 [expr {$column(out) - 0.3}] [expr {$outy - 0.5}] $capx [expr {$outy + 0.5}]
rect via3 [expr {$column(out) - 0.16}] [expr {$outy - 0.16}] [expr {$column(out) + 0.16}] [expr {$outy + 0.16}]
touch out $outy

set y 0
foreach row $rows {
    lassign $row type body units
    set devicey [expr {$y + 1.6}]
    set isolated [expr {$type eq "n" && $body ne "vss"}]
    if {$isolated} {
        set y [expr {$y + 3.0}]
        set devicey [expr {$y + 1.6}]
    }

    # place the units and collect their terminals
    set x 0
    set wmax 0
    set terminals {}
    set gaps {}
    foreach unit $units {
        lassign $unit instance cell source gatenet drain
        set w $cellw($cell)
        set l $celll($cell)
        box [grid $x]um [grid $devicey]um [grid $x]um [grid $devicey]um
        getcell kulm_cpbuf_$cell child 0 0
        identify $instance
        set termtop [expr {$devicey + $w + 0.95}]
        lappend terminals [list [expr {$x + $diffspan / 2.0}] $termtop $source]
        lappend terminals [list [expr {$x + $diffspan + $l / 2.0}] $termtop $gatenet]
        lappend terminals [list [expr {$x + 1.5 * $diffspan + $l}] $termtop $drain]
        if {$w > $wmax} { set wmax $w }
        set x [expr {$x + 2 * $diffspan + $l + $gap}]
        lappend gaps [expr {$x - $gap / 2.0}]
    }
    set rowright [expr {$x - $gap}]
    set gaps [lrange $gaps 0 end-1]
    set rowtop [expr {$devicey + $wmax}]

    # body tap along the bottom of the row
    set tapdiff [expr {$type eq "p" ? "nsd" : "psd"}]
    set tapcontact [expr {$type eq "p" ? "nsc" : "psc"}]
    if {$type eq "p"} {
        rect nwell -0.5 [expr {$y - 0.3}] [expr {$rowright + 0.5}] [expr {$rowtop + 0.3}]
    }
    rect $tapdiff 0 $y $rowright [expr {$y + 0.6}]
    rect li 0.1 [expr {$y + 0.1}] [expr {$rowright - 0.1}] [expr {$y + 1.0}]
    rect $tapcontact 0.2 [expr {$y + 0.215}] [expr {$rowright - 0.2}] [expr {$y + 0.385}]

    # taps between units too, since a tall device exceeds the latch-up distance,
    # and wide gaps, since a narrower one lets the implants of diffusion and tap merge
    foreach gx $gaps {
        rect $tapdiff [expr {$gx - 0.25}] $y [expr {$gx + 0.25}] $rowtop
        rect li [expr {$gx - 0.085}] [expr {$y + 0.5}] [expr {$gx + 0.085}] [expr {$rowtop - 0.04}]
        rect $tapcontact [expr {$gx - 0.085}] [expr {$devicey + 0.1}] [expr {$gx + 0.085}] [expr {$rowtop - 0.12}]
    }
    rect mcon 0.2 [expr {$y + 0.7}] [expr {$rowright - 0.2}] [expr {$y + 0.87}]
    feed $body $rowright [expr {$y + 0.6}] [expr {$y + 0.97}]

    # deep n-well with its n-well ring, the ring tapped to vdd along the bottom
    if {$isolated} {
        rect dnwell -2.0 [expr {$y - 2.0}] [expr {$rowright + 2.0}] [expr {$rowtop + 2.0}]
        rect nwell -2.4 [expr {$y - 2.4}] [expr {$rowright + 2.4}] [expr {$rowtop + 2.4}]
        box [grid -0.5]um [grid [expr {$y - 0.5}]]um [grid [expr {$rowright + 0.5}]]um [grid [expr {$rowtop + 0.5}]]um
        erase nwell
        paint pwell
        set ringy [expr {$y - 1.9}]
        rect nsd 0 $ringy $rowright [expr {$ringy + 0.6}]
        rect nsc 0.2 [expr {$ringy + 0.215}] [expr {$rowright - 0.2}] [expr {$ringy + 0.385}]
        rect li 0.1 [expr {$ringy + 0.1}] [expr {$rowright - 0.1}] [expr {$ringy + 0.5}]
        rect mcon 0.2 [expr {$ringy + 0.215}] [expr {$rowright - 0.2}] [expr {$ringy + 0.385}]
        feed vdd $rowright [expr {$ringy + 0.115}] [expr {$ringy + 0.485}]
    }

    set tracky [tracks $terminals [expr {$rowtop + 1.6}]]
    if {$isolated} {
        set rowtop [expr {$rowtop + 2.4}]
        set tracky [expr {max($tracky, $rowtop + 1.0) + 3.0}]
    }
    set y [expr {$tracky + 0.6}]
}

# resistors stand upright; each bottom head comes back up on a metal1 wire at its right
set x 0.5
set base [expr {$y + 1.0}]
set terminals {}
foreach unit $resistors {
    lassign $unit instance cell top bottom
    set half $reshead($cell)
    set yc [expr {$base + $half}]
    box [grid $x]um [grid $yc]um [grid $x]um [grid $yc]um
    getcell kulm_cpbuf_$cell child 0 0
    identify $instance
    set headtop [expr {$yc + $half - 0.2}]
    set headlow [expr {$yc - $half + 0.03}]
    rect m1 [expr {$x - 0.45}] $headlow [expr {$x + 1.65}] [expr {$headlow + 0.4}]
    rect m1 [expr {$x + 1.35}] $headlow [expr {$x + 1.65}] $headtop
    lappend terminals [list $x $headtop $top] [list [expr {$x + 1.5}] $headtop $bottom]
    set x [expr {$x + 4.0}]
}
set tracky [tracks $terminals [expr {$headtop + 1.6}]]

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
save kulm_cpbuf
gds write kulm_cpbuf.gds
quit -noprompt
