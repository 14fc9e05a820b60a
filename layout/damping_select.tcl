# damping_select: hand-placed layout of ip/damping_select.spice, written to build/layout/damping_select.gds

set centre 12.5

# m3 trunks left and right of the devices, the p side's nets mirrored by the
# n side's, and the shared nets outermost, clear of every stub
set trunk_x [dict create vcm [expr {$centre - 11.6}]]
foreach {left right offset} {segp segn 8.4 bpp bpn 9.2 vss vdd 10.0 q4 q4b 10.8} {
    dict set trunk_x $left [expr {$centre - $offset}]
    dict set trunk_x $right [expr {$centre + $offset}]
}

source layout/draw.tcl

proc span {l nf} { expr {1.79 + $nf * ($l + 0.28)} }

# A row of one device on the centre line and pairs outwards of it, each pair
# a p-side device and its mirror image on the n side, given as kind wf l g
# and the source and drain nets of each side. Returns the row's ends.
proc mirrored_row {y middle pairs body} {
    global centre
    lassign $middle kind wf l d g s
    set half [expr {[span $l 1] / 2}]
    placed $kind [expr {$centre - $half}] $y $wf $l 1 $d $g $s $body
    set edge [expr {$centre - $half}]
    foreach pair $pairs {
        lassign $pair kind wf l g s_p s_n d_p d_n
        set x [expr {$edge - 0.8 - [span $l 1]}]
        placed $kind $x $y $wf $l 1 $d_p $g $s_p $body
        placed $kind [expr {2 * $centre - $edge + 0.8}] $y $wf $l 1 $d_n $g $s_n $body 1
        set edge $x
    }
    return [list $edge [expr {2 * $centre - $edge}]]
}

start_cell damping_select

# q4 nMOS, then the nMOS halves of the gates to bp and to vcm
set y 1.0
mirrored_row $y {nfet 0.42 0.15 q4b q4 vss} {
    {nfetlvt 4 0.15 q4 bpp bpn segp segn}
    {nfetlvt 4 0.15 q4b vcm vcm segp segn}
} vss
set y [tracks [expr {$y + 5.2}] {vss {bpp bpn} {segp segn} vcm q4 q4b}]

# q4 pMOS, then the pMOS halves, in one n-well on vdd
set y [expr {$y + 2.0}]
lassign [mirrored_row $y {pfet 0.84 0.15 q4b q4 vdd} {
    {pfetlvt 4 0.35 q4b bpp bpn segp segn}
    {pfetlvt 4 0.35 q4 vcm vcm segp segn}
} vdd] left right
rect nwell [expr {$left - 0.45}] [expr {$y - 0.45}] [expr {$right + 0.45}] [expr {$y + 4.85}]
set y [tracks [expr {$y + 5.2}] {vdd {bpp bpn} {segp segn} vcm q4 q4b}]

wire
trunks
ports {bpp bpn vcm q4 segp segn vdd vss}
finish damping_select
