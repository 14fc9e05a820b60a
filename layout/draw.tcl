# Drawing primitives shared by the cell scripts: rectangles on the 5 nm grid, vias, MOS
# islands with their contacts, and substrate or well taps. Sourced from the project's root.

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

# source and drain column with its contacts
proc column {kind net cx y wf} {
    rect [expr {[string match p* $kind] ? "pdc" : "ndc"}] [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $wf - 0.06}]
    rect li [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $wf + 0.02}]
    rect mcon [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $wf - 0.06}]
    rect m1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] [expr {$y + $wf}]
    stub $net $cx $y
}

# MOS island: diffusion along x, nf poly fingers along y.
# cols holds the nf+1 diffusion nets, gates the nf gate nets. Fingers on the
# first gate net are strapped above the island, the others below. The top
# strap is contacted right of the island and the bottom one left of it, or
# the other way round when flip is set.
proc mos {kind x y wf l cols gates {flip 0}} {
    set diff [expr {[string match p* $kind] ? "pdiff" : "ndiff"}]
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
        column $kind [lindex $cols $k] [expr {$cx0 + $k * $pitch}] $y $wf
    }

    # gate straps, contacted beyond the island's ends
    set first [expr {$cx0 + 0.14}]
    set last [expr {$cx0 + ($nf - 1) * $pitch + 0.14 + $l}]
    if {$flip} {
        rect poly [expr {$x - 0.6}] $ytop $last [expr {$ytop + 0.35}]
        set top_x [expr {$x - 0.385}]
        set bottom_x [expr {$xr + 0.385}]
    } else {
        rect poly $first $ytop [expr {$xr + 0.6}] [expr {$ytop + 0.35}]
        set top_x [expr {$xr + 0.385}]
        set bottom_x [expr {$x - 0.385}]
    }
    gate_contact $top_x [expr {$ytop + 0.175}]
    stub $top $top_x [expr {$ytop + 0.175}]
    if {[info exists bottom]} {
        if {$flip} {
            rect poly $first [expr {$ybot - 0.35}] [expr {$xr + 0.6}] $ybot
        } else {
            rect poly [expr {$x - 0.6}] [expr {$ybot - 0.35}] $last $ybot
        }
        gate_contact $bottom_x [expr {$ybot - 0.175}]
        stub $bottom $bottom_x [expr {$ybot - 0.175}]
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
proc unit {kind x y wf l nf d g s {flip 0}} {
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$k % 2 ? $d : $s}] }
    if {$flip} { set cols [lreverse $cols] }
    return [mos $kind $x $y $wf $l $cols [lrepeat $nf $g] $flip]
}

# A unit with its body tap on the left, returning the island's right edge.
# Flipped, it is drawn as its own mirror image in the same span, tap on the
# right, and returns where the unflipped island would end.
proc placed {kind x y wf l nf d g s body {flip 0}} {
    set tap_kind [expr {[string match p* $kind] ? "n" : "p"}]
    if {!$flip} {
        tap $tap_kind [expr {$x + 0.25}] [expr {$y + 0.25}] $body
        return [unit $kind [expr {$x + 0.9}] $y $wf $l $nf $d $g $s]
    }
    set xr [unit $kind [expr {$x + 0.6}] $y $wf $l $nf $d $g $s 1]
    tap $tap_kind [expr {$xr + 0.65}] [expr {$y + 0.25}] $body
    return [expr {$xr + 0.3}]
}


# Device row, centred on centre where it fits and never left of x_devices.
# Returns the y of its top track.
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

# Tracks from y0 up, 0.5 um apart. An entry may list several nets that share
# one track height, each on its own stretch of it.
proc tracks {y0 levels} {
    global stubs rows
    set track [dict create]
    set k 0
    foreach level $levels {
        foreach net $level { dict set track $net [expr {$y0 + 0.5 * $k}] }
        incr k
    }
    lappend rows [list $track $stubs]
    set stubs {}
    return [expr {$y0 + 0.5 * ($k - 1)}]
}

# Stubs and tracks of every row, with their vias to the trunks.
proc wire {} {
    global rows trunk_x trunk_span track_at
    set seen {}
    foreach entry $rows {
        foreach net [dict keys [lindex $entry 0]] {
            if {$net in $seen && ![dict exists $trunk_x $net]} { error "net $net spans rows but has no trunk" }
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
        set taken [dict create]
        dict for {net xs} $span {
            set ty [dict get $track $net]
            if {[dict exists $trunk_x $net]} {
                set tx [dict get $trunk_x $net]
                lappend xs $tx
                via2 $tx $ty
                dict lappend trunk_span $net $ty
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {[dict exists $taken $ty]} {
                foreach other [dict get $taken $ty] {
                    lassign $other o1 o2
                    if {$x1 < $o2 + 0.7 && $o1 < $x2 + 0.7} { error "track of $net overlaps another at y $ty" }
                }
            }
            dict lappend taken $ty [list $x1 $x2]
            rect m2 [expr {$x1 - 0.16}] [expr {$ty - 0.15}] [expr {$x2 + 0.16}] [expr {$ty + 0.15}]
            dict set track_at $net [list $x1 $ty]
        }
    }
}

# Unit fingers on one diffusion, from one line of a placement map. legend
# gives the drain net of each unit letter and tied the net of each dummy
# letter whose terminals all sit on one net; D is a dummy on vss. Units have
# their gate on gate and source on vss, and two neighbouring units of one net
# share the drain column between them. Unit gates are strapped above the
# island and contacted right of it, and each dummy gate is contacted below
# its own finger. A substrate tap strip runs under the row. Returns the y of
# its top track.
proc array_row {kind x y wf l line gate legend tied} {
    global stubs
    set stubs {}
    set fingers [split $line ""]
    set nf [llength $fingers]
    set pitch [expr {$l + 0.28}]
    set cx0 [expr {$x + 0.145}]
    set xr [expr {$cx0 + $nf * $pitch + 0.145}]
    set ytop [expr {$y + $wf + 0.34}]
    set ybot [expr {$y - 0.34}]
    rect [expr {[string match p* $kind] ? "pdiff" : "ndiff"}] $x $y $xr [expr {$y + $wf}]

    set cols {}
    set first_unit -1
    for {set k 0} {$k < $nf} {incr k} {
        set c [lindex $fingers $k]
        set left [lindex $cols end]
        if {[dict exists $legend $c]} {
            set net [dict get $legend $c]
            if {$left eq ""} { set left vss; lappend cols vss }
            if {$left eq $net} {
                lappend cols vss
            } elseif {$left eq "vss"} {
                lappend cols $net
            } else {
                error "unit $k of $line sits on $left"
            }
            if {$first_unit < 0} { set first_unit $k }
            continue
        }
        set net [expr {$c eq "D" ? "vss" : [dict get $tied $c]}]
        if {$left eq ""} { set left $net; lappend cols $net }
        if {$left ne $net} { error "dummy $k of $line sits on $left" }
        lappend cols $net
    }

    for {set k 0} {$k < $nf} {incr k} {
        set c [lindex $fingers $k]
        set gx [expr {$cx0 + $k * $pitch + 0.14}]
        rect $kind $gx $y [expr {$gx + $l}] [expr {$y + $wf}]
        if {[dict exists $legend $c]} {
            rect poly $gx [expr {$y + $wf}] [expr {$gx + $l}] [expr {$ytop + 0.35}]
            rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] $y
        } else {
            rect poly $gx [expr {$y + $wf}] [expr {$gx + $l}] [expr {$y + $wf + 0.13}]
            rect poly $gx [expr {$ybot - 0.35}] [expr {$gx + $l}] $y
            set gcx [expr {$gx + $l / 2}]
            gate_contact $gcx [expr {$ybot - 0.175}]
            stub [expr {$c eq "D" ? "vss" : [dict get $tied $c]}] $gcx [expr {$ybot - 0.175}]
        }
    }
    for {set k 0} {$k <= $nf} {incr k} {
        column $kind [lindex $cols $k] [expr {$cx0 + $k * $pitch}] $y $wf
    }

    if {$first_unit >= 0} {
        rect poly [expr {$cx0 + $first_unit * $pitch + 0.14}] $ytop [expr {$xr + 0.6}] [expr {$ytop + 0.35}]
        gate_contact [expr {$xr + 0.385}] [expr {$ytop + 0.175}]
        stub $gate [expr {$xr + 0.385}] [expr {$ytop + 0.175}]
    }

    # tap strip, joined to the vss track left of the island
    set ty [expr {$y - 1.3}]
    rect psd [expr {$x - 0.85}] [expr {$ty - 0.25}] $xr [expr {$ty + 0.25}]
    rect li [expr {$x - 0.85}] [expr {$ty - 0.085}] [expr {$xr - 0.1}] [expr {$ty + 0.085}]
    for {set cx [expr {$x - 0.6}]} {$cx < $xr - 0.3} {set cx [expr {$cx + 2.0}]} {
        pad psc $cx $ty 0.085
    }
    pad mcon [expr {$x - 0.6}] $ty 0.085
    rect m1 [expr {$x - 0.715}] [expr {$ty - 0.145}] [expr {$x - 0.485}] [expr {$ty + 0.145}]
    stub vss [expr {$x - 0.6}] $ty

    set levels {}
    foreach terminal $stubs {
        set net [lindex $terminal 0]
        if {$net ni $levels} { lappend levels $net }
    }
    return [tracks [expr {$y + $wf + 1.2}] $levels]
}

# Array rows from a placement map, top line first, each row's tracks above
# it. Returns the y of the top track.
proc unit_array {kind x y wf l map gate legend tied} {
    set lines [lmap line $map { string trim $line }]
    foreach line [lreverse $lines] {
        set y [expr {[array_row $kind $x [expr {$y + 1.6}] $wf $l $line $gate $legend $tied] + 0.4}]
    }
    return [expr {$y - 0.4}]
}

# n-wells of the rows
proc draw_wells {} {
    global wells
    foreach w $wells {
        lassign $w net x1 y1 x2 y2
        rect nwell $x1 $y1 $x2 $y2
    }
}

# m3 trunks over the span of their tracks
proc trunks {} {
    global trunk_x trunk_span
    dict for {trunk ys} $trunk_span {
        set tx [dict get $trunk_x $trunk]
        rect m3 [expr {$tx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] [expr {$tx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    }
}

# Ports in the schematic's order, on the foot of their trunk or, for a net
# of one row, on its track. Every other net gets a label, not a port, so
# that the extraction keeps the schematic's names for the benches' probes.
proc ports {ports} {
    global trunk_x trunk_span track_at
    foreach net $ports {
        if {[dict exists $trunk_span $net]} {
            set x [dict get $trunk_x $net]
            set y [expr {[tcl::mathfunc::min {*}[dict get $trunk_span $net]] - 0.3}]
            set layer metal3
        } else {
            lassign [dict get $track_at $net] x y
            set layer metal2
        }
        box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        label $net c $layer
        port make
    }
    dict for {net at} $track_at {
        if {$net in $ports} continue
        lassign $at x ty
        box [grid [expr {$x + 0.4}]]um [grid $ty]um [grid [expr {$x + 0.4}]]um [grid $ty]um
        label $net c metal2
    }
}

# Save the cell and write build/layout/CELL.gds. LAYOUT_DRC=1 also runs
# Magic's full rules and prints what they find.
proc finish {cell} {
    global env
    select top cell
    file mkdir build/layout
    cd build/layout
    save $cell
    gds write $cell.gds
    cd ../..
    if {[info exists env(LAYOUT_DRC)]} {
        drc on
        drc style drc(full)
        drc check
        drc catchup
        puts "DRC count: [drc list count total]"
        foreach {why boxes} [drc listall why] { puts "DRC $why : [llength $boxes] [lrange [lindex $boxes 0] 0 3]" }
    }
    quit -noprompt
}

# One cap_mim_m3_1 unit of size um a side at x y, with its bottom plate's
# via2 tab right of the plate for a left-side unit and left of it otherwise,
# at height yb, and its top plate contact under a lane at height yt. Returns
# the tab's x.
proc mim_unit {x y size side yb yt} {
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $size + 0.14}] [expr {$y + $size + 0.14}]
    if {$side eq "left"} {
        rect m3 [expr {$x + $size}] [expr {$yb - 0.2}] [expr {$x + $size + 0.54}] [expr {$yb + 0.2}]
        set tab [expr {$x + $size + 0.3}]
    } else {
        rect m3 [expr {$x - 0.54}] [expr {$yb - 0.2}] $x [expr {$yb + 0.2}]
        set tab [expr {$x - 0.3}]
    }
    via2 $tab $yb
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcc [expr {$x + 0.5}] [expr {$yt - 0.25}] [expr {$x + $size - 0.5}] [expr {$yt + 0.25}]
    return $tab
}

# x of each net's m3 trunk, left to right in order
proc trunk_columns {order {pitch 0.8}} {
    set columns [dict create]
    set k 0
    foreach net $order {
        dict set columns $net [expr {0.5 + $k * $pitch}]
        incr k
    }
    return $columns
}

# a new top cell, with the wiring state that the procedures above gather emptied
proc start_cell {cell} {
    global stubs track_at rows wells trunk_span
    drc off
    snap internal
    load $cell
    set stubs {}
    set track_at [dict create]
    set rows {}
    set wells {}
    set trunk_span [dict create]
}
