# ota: hand-placed layout of ip/ota.spice, written to build/layout/ota.gds

# pseudo-resistors: xpr1 is the corner device at minimum width, xpr2 the
# return device at five times its width; count is the devices in series
set pr1 {w 0.42 l 5 count 1}
set pr2 {w 2 l 0.35 count 1}

# coupler array, top row first: C1 segments A, B, C on inp, inbp, incp and Cw
# units W on the p side, a, b, c and w on the n side, D dummy. Each side keeps
# to its own half, mirrored about the centre line, so that each gate's m4
# lanes run over its own units only. In each half C1 and Cw have their
# centroids on the half's centre, and segment A sits a sixth of a column off it.
set mim_map {
    DDDDDD
    DWWwwD
    DWWwwD
    DCAacD
    DABbaD
    DCAacD
    DWWwwD
    DWWwwD
    DDDDDD
}

# m3 trunks, left to right, for the ports and every net that joins rows
set trunk_order {vss vdd inp inn inbp inbn incp incn outp outn vcm vbt cs foldp foldn vbn bmid vcmfb tailp tailn vbtail dummy topp topn loadmid dummymid}
set trunk_pitch 0.8
set x_devices [expr {[llength $trunk_order] * $trunk_pitch + 1.0}]

# The gates join their rows on m3 spines under the coupler array, placed at
# mirror positions about the centre line, and not on trunks
set spine_nets {gp gn}

proc grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { pad m1 $x $y 0.16; pad m2 $x $y 0.16; pad via1 $x $y 0.13 }
proc via2 {x y} { pad m2 $x $y 0.185; pad m3 $x $y 0.2; pad via2 $x $y 0.14 }
proc via3 {x y} { pad m3 $x $y 0.2; pad m4 $x $y 0.2; pad via3 $x $y 0.16 }

# every terminal leaves as an m1 stub going up to its net's track
proc stub {net x y} {
    global stubs
    lappend stubs [list $net $x $y]
}

# MOS island: diffusion along x, nf poly fingers along y.
# cols holds the nf+1 diffusion nets, gates the nf gate nets. Fingers on the
# first gate net are strapped above the island, the others below.
proc mos {kind x y wf l cols gates} {
    if {[string match p* $kind]} { set diff pdiff; set cont pdc } else { set diff ndiff; set cont ndc }
    set nf [llength $gates]
    set pitch [expr {$l + 0.28}]
    set cx0 [expr {$x + 0.145}]
    set xr [expr {$cx0 + $nf * $pitch + 0.145}]
    set ytop [expr {$y + $wf + 0.34}]
    set ybot [expr {$y - 0.34}]
    set top [lindex $gates 0]
    rect $diff $x $y $xr [expr {$y + $wf}]

    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$cx0 + $k * $pitch + 0.14}]
        rect $kind $gx $y [expr {$gx + $l}] [expr {$y + $wf}]
        if {[lindex $gates $k] eq $top} {
            rect poly $gx [expr {$y + $wf}] [expr {$gx + $l}] [expr {$ytop + 0.35}]
            rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] $y
        } else {
            set bottom [lindex $gates $k]
            rect poly $gx [expr {$y + $wf}] [expr {$gx + $l}] [expr {$y + $wf + 0.13}]
            rect poly $gx [expr {$ybot - 0.35}] [expr {$gx + $l}] $y
        }
    }

    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$cx0 + $k * $pitch}]
        rect $cont [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $wf - 0.06}]
        rect li [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $wf + 0.02}]
        rect mcon [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $wf - 0.06}]
        rect m1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] [expr {$y + $wf}]
        stub [lindex $cols $k] $cx $y
    }

    # gate straps, contacted beyond the island's ends
    rect poly [expr {$cx0 + 0.14}] $ytop [expr {$xr + 0.6}] [expr {$ytop + 0.35}]
    gate_contact [expr {$xr + 0.385}] [expr {$ytop + 0.175}]
    stub $top [expr {$xr + 0.385}] [expr {$ytop + 0.175}]
    if {[info exists bottom]} {
        rect poly [expr {$x - 0.6}] [expr {$ybot - 0.35}] [expr {$cx0 + ($nf - 1) * $pitch + 0.14 + $l}] $ybot
        gate_contact [expr {$x - 0.385}] [expr {$ybot - 0.175}]
        stub $bottom [expr {$x - 0.385}] [expr {$ybot - 0.175}]
    }
    return $xr
}

proc gate_contact {x y} {
    pad pc $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    pad mcon $x $y 0.085
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# substrate or well tap with one contact
proc tap {kind x y net} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    pad $diff $x $y 0.25
    pad $cont $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    pad mcon $x $y 0.085
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    stub $net $x $y
}

# one schematic instance as its own island: columns alternate source and drain
proc unit {kind x y wf l nf d g s} {
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$k % 2 ? $d : $s}] }
    return [mos $kind $x $y $wf $l $cols [lrepeat $nf $g]]
}

# Input pair, A = xinp, B = xinn, fingers A BB AA BB AA BB AA BB AA BB A about
# the centre, on one diffusion with two dummy fingers at each end. Each drain
# column is shared by two fingers of one side, so the single A fingers at the
# ends make the pattern common-centroid. The dummies keep every active finger
# at least two pitches from a diffusion edge, since the kit's LOD stress moves
# a 5/0.5 finger at 0.29 um from its edge by about half its current. Their
# diffusion is foldn on both sides and their gates are on cs, so they are off.
proc pair {x y} {
    global pair_dummies
    set wf 5
    set l 0.5
    set pitch [expr {$l + 0.28}]
    set nd $pair_dummies
    set cols [lrepeat $nd foldn]
    for {set k 0} {$k <= 20} {incr k} {
        if {$k % 2} { lappend cols cs } elseif {($k / 2) % 2} { lappend cols foldp } else { lappend cols foldn }
    }
    lappend cols {*}[lrepeat $nd foldn]
    set sides [concat [lrepeat $nd D] [split "ABBAABBAABBAABBAABBA" ""] [lrepeat $nd D]]
    set nf [llength $sides]
    set cx0 [expr {$x + 0.145}]
    set xr [expr {$cx0 + $nf * $pitch + 0.145}]
    set ytop [expr {$y + $wf + 0.34}]
    set ybot [expr {$y - 0.34}]
    rect pdiff $x $y $xr [expr {$y + $wf}]

    # gp fingers strapped above, gn fingers below, dummies to their own
    # straps beyond the active fingers' straps
    set first_a ""
    set last_b ""
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$cx0 + $k * $pitch + 0.14}]
        set side [lindex $sides $k]
        rect pfetlvt $gx $y [expr {$gx + $l}] [expr {$y + $wf}]
        if {$side eq "A" || ($side eq "D" && $k < $nd)} {
            rect poly $gx [expr {$y + $wf}] [expr {$gx + $l}] [expr {$ytop + 0.35}]
            rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] $y
        } else {
            rect poly $gx [expr {$y + $wf}] [expr {$gx + $l}] [expr {$y + $wf + 0.13}]
            rect poly $gx [expr {$ybot - 0.35}] [expr {$gx + $l}] $y
        }
        if {$side eq "A" && $first_a eq ""} { set first_a $gx }
        if {$side eq "B"} { set last_b [expr {$gx + $l}] }
    }

    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$cx0 + $k * $pitch}]
        rect pdc [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $wf - 0.06}]
        rect li [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $wf + 0.02}]
        rect mcon [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $wf - 0.06}]
        rect m1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] [expr {$y + $wf}]
        stub [lindex $cols $k] $cx $y
    }

    # gp above, from the first A finger to a contact past the right end
    rect poly $first_a $ytop [expr {$xr + 0.6}] [expr {$ytop + 0.35}]
    gate_contact [expr {$xr + 0.385}] [expr {$ytop + 0.175}]
    stub gp [expr {$xr + 0.385}] [expr {$ytop + 0.175}]
    # gn below, from a contact past the left end to the last B finger
    rect poly [expr {$x - 0.6}] [expr {$ybot - 0.35}] $last_b $ybot
    gate_contact [expr {$x - 0.385}] [expr {$ybot - 0.175}]
    stub gn [expr {$x - 0.385}] [expr {$ybot - 0.175}]

    # left dummies above and right dummies below, each to cs through a contact
    # beyond the gate contact on its side
    set left_end [expr {$cx0 + ($nd - 1) * $pitch + 0.14 + $l}]
    rect poly [expr {$x - 1.2}] $ytop $left_end [expr {$ytop + 0.35}]
    gate_contact [expr {$x - 0.985}] [expr {$ytop + 0.175}]
    stub cs [expr {$x - 0.985}] [expr {$ytop + 0.175}]
    set right_start [expr {$cx0 + ($nf - $nd) * $pitch + 0.14}]
    rect poly $right_start [expr {$ybot - 0.35}] [expr {$xr + 1.2}] $ybot
    gate_contact [expr {$xr + 0.985}] [expr {$ybot - 0.175}]
    stub cs [expr {$xr + 0.985}] [expr {$ybot - 0.175}]

    tap n [expr {$xr + 1.75}] [expr {$y - 0.75}] cs
    return [expr {$xr + 2.0}]
}

# pseudo-resistor chain from top to bottom, bodies on the well net of the side
proc chain {x y spec top bottom name body} {
    global chain_nets
    set n [dict get $spec count]
    for {set k 1} {$k <= $n} {incr k} {
        set source [expr {$k == $n ? $bottom : "${name}_$k"}]
        if {$k < $n} { lappend chain_nets $source }
        set xr [placed pfetlvt $x $y [dict get $spec w] [dict get $spec l] 1 $top $top $source $body]
        set x [expr {$xr + 3.0}]
        set top $source
    }
    return $x
}

proc chain_width {spec} {
    expr {[dict get $spec count] * (4.47 + [dict get $spec l])}
}

# a unit with its body tap on the left
proc placed {kind x y wf l nf d g s body} {
    tap [expr {[string match p* $kind] ? "n" : "p"}] [expr {$x + 0.25}] [expr {$y + 0.25}] $body
    return [unit $kind [expr {$x + 0.9}] $y $wf $l $nf $d $g $s]
}

# Device row, centred under the coupler array where it fits. Returns the y
# of its top track.
proc row {y devices tracks {well ""}} {
    global stubs rows wells x_devices centre
    set stubs {}
    set width -0.8
    foreach spec $devices {
        lassign $spec kind wf l nf
        set width [expr {$width + 1.99 + $nf * ($l + 0.28)}]
    }
    set x [expr {max($x_devices, $centre - $width / 2)}]
    set x0 $x
    set height 0
    foreach spec $devices {
        lassign $spec kind wf l nf d g s
        set body [expr {[string match p* $kind] ? $well : "vss"}]
        set x [expr {[placed $kind $x $y $wf $l $nf $d $g $s $body] + 0.8}]
        set height [expr {max($height, $wf)}]
    }
    if {$well ne ""} {
        lappend wells [list $well [expr {$x0 - 0.45}] [expr {$y - 0.45}] [expr {$x - 0.3}] [expr {$y + $height + 0.85}]]
    }
    return [tracks [expr {$y + $height + 1.2}] $tracks]
}

proc tracks {y0 names} {
    global stubs rows
    set track [dict create]
    set k 0
    foreach net $names {
        dict set track $net [expr {$y0 + 0.5 * $k}]
        incr k
    }
    lappend rows [list $track $stubs]
    set stubs {}
    return [expr {$y0 + 0.5 * ($k - 1)}]
}

# Stubs, tracks, trunks and their vias, once every row is placed.
proc wire {} {
    global rows trunk_order trunk_pitch trunk_span track_at spine_x spine_span
    set seen {}
    foreach entry $rows {
        foreach net [dict keys [lindex $entry 0]] {
            if {$net in $seen && $net ni $trunk_order && ![dict exists $spine_x $net]} { error "net $net spans rows but has no trunk" }
            lappend seen $net
        }
    }
    foreach entry $rows {
        lassign $entry track list
        set span [dict create]
        foreach terminal $list {
            lassign $terminal net x y
            set ty [dict get $track $net]
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ty
            via1 $x $ty
            dict lappend span $net $x
        }
        dict for {net xs} $span {
            set ty [dict get $track $net]
            set k [lsearch $trunk_order $net]
            if {$k >= 0} {
                set tx [expr {0.5 + $k * $trunk_pitch}]
                lappend xs $tx
                via2 $tx $ty
                dict lappend trunk_span $net $ty
            }
            if {[dict exists $spine_x $net]} {
                set sx [dict get $spine_x $net]
                lappend xs $sx
                via2 $sx $ty
                dict lappend spine_span $net $ty
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            rect m2 [expr {$x1 - 0.16}] [expr {$ty - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$ty + 0.15}]
            dict set track_at $net [list $x1 $ty]
        }
    }
    dict for {net ys} $trunk_span {
        set tx [expr {0.5 + [lsearch $trunk_order $net] * $trunk_pitch}]
        rect m3 [expr {$tx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] [expr {$tx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    }
}

# Coupler array. A capm must keep 1.34 um from any m3 but its own plate,
# which with the via2 tab of each plate sets the 6 um pitch. Each tab faces
# the centre line and takes the bottom plate down to its net's m2 lane, and
# the lanes run to the trunks. Every active unit's top plate contact sits
# under its gate's m4 column lane; the lanes of a side continue over the
# bottom dummies and join below the array, where a via3 meets the gate's
# spine. A dummy ties its top plate to its own bottom plate at the tab.
proc mim_array {x0 y0} {
    global mim_map trunk_order trunk_pitch trunk_span spine_x spine_span
    set bottom {A inp B inbp C incp W vss a inn b inbn c incn w vss D vss}
    set gate {A gp B gp C gp W gp a gn b gn c gn w gn}
    set lane {inp 0.4 inbp 0.95 incp 1.5 vss 2.05 incn 2.6 inbn 3.15 inn 3.7}
    set rows [lmap line $mim_map { string trim $line }]
    set n [llength $rows]
    set m [string length [lindex $rows 0]]
    set middle [expr {$x0 + $m * 3.0 - 1.0}]
    set join_y [expr {$y0 - 1.6}]
    set columns [dict create]
    for {set j 0} {$j < $n} {incr j} {
        set y [expr {$y0 + ($n - 1 - $j) * 6.0}]
        set cells [split [lindex $rows $j] ""]
        set reach [dict create]
        set k 0
        foreach c $cells {
            set x [expr {$x0 + $k * 6.0}]
            set net [dict get $bottom $c]
            set yb [expr {$y + [dict get $lane $net]}]
            # tab side, mirrored about the centre line
            if {$x + 2.0 < $middle} { set tx [expr {$x + 4.3}]; set t1 [expr {$x + 4.0}]; set t2 [expr {$x + 4.54}] } \
                else { set tx [expr {$x - 0.3}]; set t1 [expr {$x - 0.54}]; set t2 $x }
            rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 4.14}] [expr {$y + 4.14}]
            rect m3 $t1 [expr {$yb - 0.2}] $t2 [expr {$yb + 0.2}]
            via2 $tx $yb
            rect mimcap $x $y [expr {$x + 4.0}] [expr {$y + 4.0}]
            if {$c eq "D"} {
                set cx [expr {$tx > $x ? $x + 3.25 : $x + 0.75}]
                pad mimcc $cx $yb 0.25
                rect m4 [expr {min($cx, $tx) - 0.3}] [expr {$yb - 0.3}] [expr {max($cx, $tx) + 0.3}] [expr {$yb + 0.3}]
                via3 $tx $yb
            } else {
                rect mimcc [expr {$x + 1.75}] [expr {$y + 0.5}] [expr {$x + 2.25}] [expr {$y + 3.5}]
                dict set columns $k [list [dict get $gate $c] [expr {$x + 2.0}]]
            }
            dict lappend reach $net $tx
            incr k
        }
        dict for {net xs} $reach {
            set k [lsearch $trunk_order $net]
            set tx [expr {0.5 + $k * $trunk_pitch}]
            set ly [expr {$y + [dict get $lane $net]}]
            rect m2 [expr {$tx - 0.185}] [expr {$ly - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.185}] [expr {$ly + 0.15}]
            via2 $tx $ly
            dict lappend trunk_span $net $ly
        }
    }

    # column lanes from the top inner row to the join, then the join and its via3
    set top [expr {$y0 + ($n - 2) * 6.0 + 4.0}]
    set ends [dict create]
    dict for {k entry} $columns {
        lassign $entry net cx
        rect m4 [expr {$cx - 0.5}] [expr {$join_y - 0.3}] [expr {$cx + 0.5}] $top
        dict lappend ends $net $cx
    }
    dict for {net xs} $ends {
        set sx [dict get $spine_x $net]
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$join_y - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$join_y + 0.3}]
        via3 $sx $join_y
        dict lappend spine_span $net $join_y
    }
}

drc off
snap internal
load ota
set stubs {}
set track_at [dict create]
set rows {}
set wells {}
set trunk_span [dict create]
set spine_span [dict create]

# DDA tails and tail reference
set centre [expr {$x_devices + 24.0}]
set y 1.0
set y [row $y {
    {nfet 8 4 4 tailp vbtail vss}
    {nfet 8 4 4 vbtail vbtail vss}
    {nfet 8 4 4 tailn vbtail vss}
} {vss tailp tailn vbtail}]

# DDA tails and inputs
set y [row [expr {$y + 1.2}] {
    {nfet 8 4 4 tailn vbtail vss}
    {nfet 8 4 4 tailp vbtail vss}
    {nfetlvt 6 1 2 dummy outp tailp}
    {nfetlvt 6 1 2 vcmfb vcm tailp}
    {nfetlvt 6 1 2 vcmfb vcm tailn}
    {nfetlvt 6 1 2 dummy outn tailn}
} {vss tailp tailn vbtail dummy outp vcmfb vcm outn}]

# sinks, interleaved, and the sink replica
set y [row [expr {$y + 1.2}] {
    {nfet 2 6 1 foldp vbn vss}
    {nfet 2 6 1 foldn vbn vss}
    {nfet 2 6 1 foldp vbn vss}
    {nfet 2 6 1 foldn vbn vss}
    {nfet 2 6 1 foldp vbn vss}
    {nfet 2 6 1 foldn vbn vss}
    {nfet 2 6 1 bmid vbn vss}
} {vss foldp foldn vbn bmid}]

set y [row [expr {$y + 1.2}] {
    {nfet 2 6 1 foldn vbn vss}
    {nfet 2 6 1 foldp vbn vss}
    {nfet 2 6 1 foldn vbn vss}
    {nfet 2 6 1 foldp vbn vss}
    {nfet 2 6 1 foldn vbn vss}
    {nfet 2 6 1 foldp vbn vss}
} {vss foldp foldn vbn}]

# cascodes about the cascode replica
set y [row [expr {$y + 1.2}] {
    {nfetlvt 10 0.35 4 outp vbn foldp}
    {nfetlvt 10 0.35 4 outn vbn foldn}
    {nfetlvt 10 0.35 4 vbn vbn bmid}
    {nfetlvt 10 0.35 4 outn vbn foldn}
    {nfetlvt 10 0.35 4 outp vbn foldp}
} {vss outp outn vbn foldp foldn bmid}]

# tail in the middle, then CMFB loads, top sources and bias copies outwards
set y [row [expr {$y + 2.0}] {
    {pfet 12 1 1 vbn vbt vdd}
    {pfetlvt 8 1 1 topp vcmfb vdd}
    {pfetlvt 8 1 1 topn vcmfb vdd}
    {pfetlvt 8 1 1 loadmid vcmfb vdd}
    {pfetlvt 8 1 1 dummymid dummy vdd}
    {pfet 12 1 8 cs vbt vdd}
    {pfetlvt 8 1 1 dummymid dummy vdd}
    {pfetlvt 8 1 1 loadmid vcmfb vdd}
    {pfetlvt 8 1 1 topn vcmfb vdd}
    {pfetlvt 8 1 1 topp vcmfb vdd}
    {pfet 12 1 1 vbtail vbt vdd}
} {vdd cs vbt vbn vbtail vcmfb dummy topp topn loadmid dummymid} vdd]

# top cascodes and load cascodes
set y [row [expr {$y + 0.5}] {
    {pfetlvt 8 0.35 2 outp vcmfb topp}
    {pfetlvt 8 0.35 2 outn vcmfb topn}
    {pfetlvt 8 0.35 2 vcmfb vcmfb loadmid}
    {pfetlvt 8 0.35 2 dummy dummy dummymid}
    {pfetlvt 8 0.35 2 dummy dummy dummymid}
    {pfetlvt 8 0.35 2 vcmfb vcmfb loadmid}
    {pfetlvt 8 0.35 2 outn vcmfb topn}
    {pfetlvt 8 0.35 2 outp vcmfb topp}
} {vdd outp outn vcmfb dummy topp topn loadmid dummymid} vdd]

# pseudo-resistors, gate ends nearest the centre line
set y [expr {$y + 2.5}]
set chain_nets {}
set x [expr {$centre + 1.3 - [chain_width $pr1] - [chain_width $pr2]}]
if {$x < $x_devices} { error "the pseudo-resistors do not fit left of the centre line" }
set height [expr {max([dict get $pr1 w], [dict get $pr2 w])}]

# Both devices of a side sit in one n-well on the driving net, so the middle
# node has no junction to vss
set left $x
set x [chain $x $y $pr2 midp inp prp2 inp]
set x [chain $x $y $pr1 gp midp prp1 inp]
lappend wells [list inp [expr {$left - 0.6}] [expr {$y - 0.45}] [expr {$x - 2.0}] [expr {$y + $height + 1.05}]]
set right [expr {$centre + 1.3}]
set x [chain $right $y $pr1 gn midn prn1 inn]
set x [chain $x $y $pr2 midn inn prn2 inn]
lappend wells [list inn [expr {$right - 0.6}] [expr {$y - 0.45}] [expr {$x - 2.0}] [expr {$y + $height + 1.05}]]
set y [tracks [expr {$y + $height + 1.2}] [list gp gn midp midn inp inn {*}$chain_nets]]

# input pair, centred under the coupler array
set y [expr {$y + 2.5}]
set pair_dummies 2
set pair_x [expr {$centre - (0.29 + 20 * 0.78) / 2 - $pair_dummies * 0.78}]
tap n [expr {$pair_x - 1.75}] [expr {$y + 0.25}] cs
set xr [pair $pair_x [expr {$y + 1.0}]]
lappend wells [list cs [expr {$pair_x - 2.6}] [expr {$y - 0.45}] [expr {$xr + 1.0}] [expr {$y + 7.1}]]
set y [tracks [expr {$y + 7.6}] {gp gn cs foldp foldn}]

# The array sits centred on the device rows, with room below it for the gate
# joins. Its gate spines are set before the rows are wired.
set mim_columns [string length [string trim [lindex $mim_map 0]]]
set mim_x [expr {$centre + 1.0 - $mim_columns * 3.0}]
set mim_y [expr {$y + 3.5}]
set spine_x [dict create gp [expr {$centre - 6.0}] gn [expr {$centre + 6.0}]]

# n-wells
foreach w $wells {
    lassign $w net x1 y1 x2 y2
    rect nwell $x1 $y1 $x2 $y2
}

wire

mim_array $mim_x $mim_y
dict for {net ys} $spine_span {
    set sx [dict get $spine_x $net]
    rect m3 [expr {$sx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] [expr {$sx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
}
dict for {net ys} $trunk_span {
    set tx [expr {0.5 + [lsearch $trunk_order $net] * $trunk_pitch}]
    rect m3 [expr {$tx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] [expr {$tx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
}

# ports on the trunks
foreach net {inp inn inbp inbn incp incn outp outn vcm vbt vdd vss} {
    set tx [expr {0.5 + [lsearch $trunk_order $net] * $trunk_pitch}]
    set ty [tcl::mathfunc::min {*}[dict get $trunk_span $net]]
    box [grid $tx]um [grid [expr {$ty - 0.3}]]um [grid $tx]um [grid [expr {$ty - 0.3}]]um
    label $net c metal3
    port make
}

# Labels, not ports, on every inner net, so that the extraction keeps the
# schematic's names for the benches' probes
dict for {net at} $track_at {
    if {$net in {inp inn inbp inbn incp incn outp outn vcm vbt vdd vss}} continue
    lassign $at x ty
    box [grid [expr {$x + 0.4}]]um [grid $ty]um [grid [expr {$x + 0.4}]]um [grid $ty]um
    label $net c metal2
}

select top cell
file mkdir build/layout
cd build/layout
save ota
gds write ota.gds
cd ../..

if {[info exists env(OTA_DRC)]} {
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC count: [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "DRC $why : [llength $boxes] [lrange [lindex $boxes 0] 0 3]" }
}
quit -noprompt
