# ota: hand-placed layout of ip/ota.spice, written to build/layout/ota.gds

source layout/draw.tcl

# pseudo-resistors: pr1 is the corner device at minimum width, pr2 the
# return device at five times its width
set pr1 {w 0.42 l 5}
set pr2 {w 2 l 0.35}

# Coupler array, top row first. p side: A = C1 on inp, B = C1 on inbp, C = C1 on
# incp, W = Cw; n side in lower case; D = dummy. The p side holds the left half
# and the n side is its mirror image, so each gate lane runs over its own units.
# The centre column holds B and one A above a and b, so the array is also
# point-symmetric. The 3-unit segment then sits 2/3 of a pitch left of the
# centre and 1/6 above it, and 1/6 of a pitch from the centroid of all six C1
# units.
set mim_map {
    DDDDDDDDD
    DWWCBcwwD
    DWWAAawwD
    DWWAaawwD
    DWWCbcwwD
    DDDDDDDDD
}

# Input pair fingers on one diffusion: A = xinp, B = xinn, D = dummy on cs.
# The pattern read backwards with A and B exchanged is itself, so both sides
# see the same distances to the diffusion's ends, and both centroids sit at its
# centre. The two inner dummies are what lets both hold with paired drains.
set pair_fingers DDAADBBBBAABBAABBAAAADBBDD

# m3 trunks, left to right, for the ports and every net that joins rows. The
# n-side inputs and gate have trunks of their own right of the array, at the
# mirror image of their p-side trunks.
set trunk_order {vdd outp outn vcm vbt cs foldp foldn vbn bmid vcmfb tailp tailn vbtail dummy topp topn loadmid dummymid incp inbp inp gp vss}
set trunk_mirror {vss vss_right gp gn inp inn inbp inbn incp incn}
set trunk_pitch 0.8
set x_devices [expr {[llength $trunk_order] * $trunk_pitch + 1.0}]
set mim_x [expr {$x_devices + 1.0}]
set centre [expr {$mim_x + 26.0}]

set trunk_x [trunk_columns $trunk_order $trunk_pitch]
foreach {left right} $trunk_mirror {
    dict set trunk_x $right [expr {2.0 * $centre - [dict get $trunk_x $left]}]
}


# Input pair on one diffusion, centred on centre. Drains sit between the two
# fingers of a pair, cs everywhere else, so every dummy has all four
# terminals on cs. Dummies left of the first B finger are strapped below
# and those right of the last A finger above, which leaves the gp strap
# contacted at the left end and the gn strap at the right end, each on the
# side of its own trunk.
proc pair {centre y} {
    global pair_fingers wells
    set kind pfetlvt
    set wf 5
    set l 0.5
    set pitch [expr {$l + 0.28}]
    set fingers [split $pair_fingers ""]
    set nf [llength $fingers]
    set x [expr {$centre - (0.29 + $nf * $pitch) / 2}]
    set cx0 [expr {$x + 0.145}]
    set xr [expr {$cx0 + $nf * $pitch + 0.145}]
    set ytop [expr {$y + $wf + 0.34}]
    set ybot [expr {$y - 0.34}]
    set first_b [lsearch $fingers B]
    set last_a [lindex [lsearch -all $fingers A] end]
    rect pdiff $x $y $xr [expr {$y + $wf}]

    set cols {cs}
    for {set k 0} {$k < $nf} {} {
        set side [lindex $fingers $k]
        if {$side eq "D"} {
            lappend cols cs
            incr k
            continue
        }
        if {[lindex $fingers [expr {$k + 1}]] ne $side} { error "finger $k of the pair has no partner" }
        lappend cols [expr {$side eq "A" ? "foldn" : "foldp"}] cs
        incr k 2
    }

    set edges {}
    for {set k 0} {$k < $nf} {incr k} {
        set side [lindex $fingers $k]
        set gx [expr {$cx0 + $k * $pitch + 0.14}]
        rect $kind $gx $y [expr {$gx + $l}] [expr {$y + $wf}]
        if {$side eq "A" || ($side eq "D" && $k > $last_a)} {
            set up 1
        } elseif {$side eq "B" || ($side eq "D" && $k < $first_b)} {
            set up 0
        } else {
            error "dummy finger $k of the pair lies inside both gate straps"
        }
        if {$up} {
            rect poly $gx [expr {$y + $wf}] [expr {$gx + $l}] [expr {$ytop + 0.35}]
            rect poly $gx [expr {$y - 0.13}] [expr {$gx + $l}] $y
        } else {
            rect poly $gx [expr {$y + $wf}] [expr {$gx + $l}] [expr {$y + $wf + 0.13}]
            rect poly $gx [expr {$ybot - 0.35}] [expr {$gx + $l}] $y
        }
        dict lappend edges $side [list $gx [expr {$gx + $l}]]
    }

    for {set k 0} {$k <= $nf} {incr k} {
        column $kind [lindex $cols $k] [expr {$cx0 + $k * $pitch}] $y $wf
    }

    # straps: gp top left, cs top right, cs bottom left, gn bottom right
    set a_right [lindex [lindex [dict get $edges A] end] 1]
    set b_left [lindex [lindex [dict get $edges B] 0] 0]
    rect poly [expr {$x - 1.115}] $ytop $a_right [expr {$ytop + 0.35}]
    rect poly [expr {$a_right + 0.28}] $ytop [expr {$xr + 0.6}] [expr {$ytop + 0.35}]
    rect poly [expr {$x - 0.6}] [expr {$ybot - 0.35}] [expr {$b_left - 0.28}] $ybot
    rect poly $b_left [expr {$ybot - 0.35}] [expr {$xr + 1.115}] $ybot
    foreach {net cx cy} [list gp [expr {$x - 0.9}] [expr {$ytop + 0.175}] \
                             cs [expr {$xr + 0.385}] [expr {$ytop + 0.175}] \
                             cs [expr {$x - 0.385}] [expr {$ybot - 0.175}] \
                             gn [expr {$xr + 0.9}] [expr {$ybot - 0.175}]] {
        gate_contact $cx $cy
        stub $net $cx $cy
    }

    # a cs tap at each end keeps every part of the well within reach (LU.3)
    tap n [expr {$x - 1.7}] [expr {$y - 0.75}] cs
    tap n [expr {$xr + 1.7}] [expr {$y - 0.75}] cs
    lappend wells [list cs [expr {$x - 2.4}] [expr {$y - 1.45}] [expr {$xr + 2.4}] [expr {$y + $wf + 1.1}]]
}

# Coupler array. A capm must keep 1.34 um from any m3 but its own plate,
# which with the via2 tab beside each plate sets the 6 um pitch. p-side units
# have the tab on the right and n-side units on the left, so the halves are
# mirror images. The tab takes the bottom plate down to its net's m2 lane,
# and each top plate contact sits under its net's m4 lane. A lane runs from
# its own side's trunk to the last unit that needs it and no further, so
# neither gate lane crosses a unit of the other side.
proc mim_array {x0 y0} {
    global mim_map trunk_x trunk_span
    set bottom {A inp B inbp C incp W vss a inn b inbn c incn w vss D vss}
    set top {A gp B gp C gp W gp a gn b gn c gn w gn D vss}
    set lane_m2 {inp 0.5 inn 0.5 inbp 1.5 inbn 1.5 incp 2.5 incn 2.5 vss 3.5}
    set lane_m4 {gp 2.0 gn 2.0 vss 0.9}
    set rows [lmap line $mim_map { string trim $line }]
    set n [llength $rows]
    set middle [expr {([string length [lindex $rows 0]] - 1) / 2}]
    for {set j 0} {$j < $n} {incr j} {
        set y [expr {$y0 + ($n - 1 - $j) * 6.0}]
        set cells [split [lindex $rows $j] ""]
        set lanes [dict create]
        set k 0
        foreach c $cells {
            set x [expr {$x0 + $k * 6.0}]
            if {$c eq "D"} {
                set side [expr {$k <= $middle ? "left" : "right"}]
            } else {
                set side [expr {[string is upper $c] ? "left" : "right"}]
            }
            set bottom_net [dict get $bottom $c]
            set top_net [dict get $top $c]
            set yb [expr {$y + [dict get $lane_m2 $bottom_net]}]
            set yt [expr {$y + [dict get $lane_m4 $top_net]}]
            rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 4.14}] [expr {$y + 4.14}]
            if {$side eq "left"} {
                rect m3 [expr {$x + 4.0}] [expr {$yb - 0.2}] [expr {$x + 4.54}] [expr {$yb + 0.2}]
                set tab [expr {$x + 4.3}]
            } else {
                rect m3 [expr {$x - 0.54}] [expr {$yb - 0.2}] $x [expr {$yb + 0.2}]
                set tab [expr {$x - 0.3}]
            }
            via2 $tab $yb
            rect mimcap $x $y [expr {$x + 4.0}] [expr {$y + 4.0}]
            rect mimcc [expr {$x + 0.5}] [expr {$yt - 0.25}] [expr {$x + 3.5}] [expr {$yt + 0.25}]
            dict lappend lanes [list m2 $side $bottom_net] $tab
            dict lappend lanes [list m4 $side $top_net] [expr {$x + 0.3}] [expr {$x + 3.7}]
            incr k
        }

        # A row of dummies joins the left vss trunk to the right one.
        set joined [expr {[string map {D ""} [lindex $rows $j]] eq ""}]
        dict for {key xs} $lanes {
            lassign $key layer side net
            set trunk [expr {$net eq "vss" && $side eq "right" ? "vss_right" : $net}]
            set tx [dict get $trunk_x $trunk]
            if {$joined} {
                if {$side eq "right"} continue
                set xs [list [dict get $trunk_x vss] [dict get $trunk_x vss_right]]
            } else {
                lappend xs $tx
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {$layer eq "m2"} {
                set ly [expr {$y + [dict get $lane_m2 $net]}]
                rect m2 [expr {$x1 - 0.185}] [expr {$ly - 0.15}] [expr {$x2 + 0.185}] [expr {$ly + 0.15}]
                via2 $tx $ly
            } else {
                set ly [expr {$y + [dict get $lane_m4 $net]}]
                rect m4 [expr {$x1 - 0.2}] [expr {$ly - 0.3}] [expr {$x2 + 0.2}] [expr {$ly + 0.3}]
                via3 $tx $ly
            }
            dict lappend trunk_span $trunk $ly
            if {$joined} {
                via[expr {$layer eq "m2" ? 2 : 3}] [dict get $trunk_x vss_right] $ly
                dict lappend trunk_span vss_right $ly
            }
        }
    }
}

start_cell ota

# DDA tails and tail reference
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

# Pseudo-resistors, gate ends nearest the centre line and the n side the
# mirror image of the p side. Both devices of a side sit in one n-well on the
# driving net, so the middle node has no junction to vss.
set y [expr {$y + 2.5}]
set height [expr {max([dict get $pr1 w], [dict get $pr2 w])}]
set span [expr {[dict get $pr2 l] + [dict get $pr1 l] + 6.54}]
set left [expr {$centre - 1.3 - $span}]
set xr [placed pfetlvt $left $y [dict get $pr2 w] [dict get $pr2 l] 1 midp midp inp inp]
set xr [placed pfetlvt [expr {$xr + 3.0}] $y [dict get $pr1 w] [dict get $pr1 l] 1 gp gp midp inp]
set xr [placed pfetlvt [expr {$centre + 1.3}] $y [dict get $pr1 w] [dict get $pr1 l] 1 gn gn midn inn 1]
set xr [placed pfetlvt [expr {$xr + 3.0}] $y [dict get $pr2 w] [dict get $pr2 l] 1 midn midn inn inn 1]
set well_left [expr {$left - 0.6}]
set well_right [expr {$centre - 0.9}]
lappend wells [list inp $well_left [expr {$y - 0.45}] $well_right [expr {$y + $height + 1.05}]]
lappend wells [list inn [expr {2.0 * $centre - $well_right}] [expr {$y - 0.45}] [expr {2.0 * $centre - $well_left}] [expr {$y + $height + 1.05}]]
set y [tracks [expr {$y + $height + 1.2}] {{gp gn} {midp midn} {inp inn}}]

# Input pair, centred under the coupler array. The cs and fold tracks come in
# from the left trunks alongside gp's track and have no match beside gn's, so
# two empty track heights keep them off gp (a 1 fF difference at 0.2 um).
set y [expr {$y + 2.5}]
pair $centre [expr {$y + 1.0}]
set y [tracks [expr {$y + 7.6}] {{gp gn} {} {} cs foldp foldn}]

draw_wells

wire
mim_array $mim_x [expr {$y + 3.0}]

# The right vss trunk runs down as far as the gn trunk, so that each gate
# trunk has vss beside it over the same length.
dict lappend trunk_span vss_right [tcl::mathfunc::min {*}[dict get $trunk_span gn]]
trunks
ports {inp inn inbp inbn incp incn outp outn vcm vbt vdd vss}
finish ota
