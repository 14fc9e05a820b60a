# cb: C_B of ip/cb.spice, written to build/layout/cb.gds

# A = a unit on lpp, B = a unit on lpn, D = a dummy with both plates on vss.
# Each side has one unit in each quadrant of the core, so both centroids sit
# at its centre, and each row is its own mirror image.
set mim_map {
    DDDDDD
    DABBAD
    DBAABD
    DDDDDD
}
set size 18.0
set pitch 20.0

# bottom plates on the m2 lane, top plates under their net's m4 lane
set top {A lpp B lpn D vss}
set lane_m2 0.5
set lane_m4 {vss 0.9 lpp 6.0 lpn 12.0}

source layout/draw.tcl

start_cell cb

set rows [lmap line $mim_map { string trim $line }]
set columns [string length [lindex $rows 0]]
set x0 3.0
set y0 1.5
set x_end [expr {$x0 + ($columns - 1) * $pitch + $size}]

# Trunks keep 1.34 um from the outer capm. The lp trunks sit inside the vss
# trunks, each on its own side, so the sides are mirror images.
set trunk_x [dict create lpp [expr {$x0 - 1.8}] vss [expr {$x0 - 2.6}] lpn [expr {$x_end + 1.8}] vss_right [expr {$x_end + 2.6}]]

set n [llength $rows]
for {set j 0} {$j < $n} {incr j} {
    set y [expr {$y0 + ($n - 1 - $j) * $pitch}]
    set k 0
    set core {}
    foreach c [split [lindex $rows $j] ""] {
        set x [expr {$x0 + $k * $pitch}]
        set side [expr {2 * $k < $columns ? "left" : "right"}]
        mim_unit $x $y $size $side [expr {$y + $lane_m2}] [expr {$y + [dict get $lane_m4 [dict get $top $c]]}]
        if {$c ne "D"} { lappend core $x }
        incr k
    }

    # vss lanes from trunk to trunk
    set ly [expr {$y + $lane_m2}]
    rect m2 [expr {[dict get $trunk_x vss] - 0.185}] [expr {$ly - 0.15}] [expr {[dict get $trunk_x vss_right] + 0.185}] [expr {$ly + 0.15}]
    set ly [expr {$y + [dict get $lane_m4 vss]}]
    rect m4 [expr {[dict get $trunk_x vss] - 0.2}] [expr {$ly - 0.3}] [expr {[dict get $trunk_x vss_right] + 0.2}] [expr {$ly + 0.3}]
    foreach trunk {vss vss_right} {
        via2 [dict get $trunk_x $trunk] [expr {$y + $lane_m2}]
        via3 [dict get $trunk_x $trunk] $ly
        dict lappend trunk_span $trunk [expr {$y + $lane_m2}] $ly
    }

    # Each lp lane runs from its own trunk across the whole core, so both
    # lanes cross the same units.
    if {$core eq ""} continue
    set left [expr {[tcl::mathfunc::min {*}$core] + 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$core] + $size - 0.3}]
    foreach {net x1 x2} [list lpp [dict get $trunk_x lpp] $right lpn $left [dict get $trunk_x lpn]] {
        set ly [expr {$y + [dict get $lane_m4 $net]}]
        rect m4 [expr {$x1 - 0.2}] [expr {$ly - 0.3}] [expr {$x2 + 0.2}] [expr {$ly + 0.3}]
        via3 [dict get $trunk_x $net] $ly
        dict lappend trunk_span $net $ly
    }
}

# Substrate taps under both vss trunks, joined to the lowest m2 lane, so that
# the wiring's capacitance to the substrate lands on vss
foreach trunk {vss vss_right} {
    set tx [dict get $trunk_x $trunk]
    set ty [expr {$y0 - 0.6}]
    tap p $tx $ty vss
    via1 $tx $ty
    rect m2 [expr {$tx - 0.16}] $ty [expr {$tx + 0.16}] [expr {$y0 + $lane_m2}]
}

trunks
ports {lpp lpn vss}
finish cb
