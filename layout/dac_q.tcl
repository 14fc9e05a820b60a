# dac_q: hand-placed layout of ip/dac_q.spice, written to build/layout/dac_q.gds

source layout/draw.tcl

# Unit array, top row first, one letter a finger of W 2.6 and L 8: 0 to 3 =
# bit units, B = base, M = mid diode unit, D = dummy on vss, o = dummy with
# every terminal on bit0. Pairs of one letter share their drain, and the
# bottom row is the top row turned about the centre. The centre row is
# shifted by a finger so that bit 0's one unit takes its left end beside a
# dummy on its own drain; the base pair sits at the centre and bit 1 right
# of it, which puts the centroid of bits 0 and 1 together 0.17 finger right
# of the centre, and the DD left of the base fills the pair left over.
set unit_map {
    DDDDDDDDDD
    D33MM2233D
    o0DDBB11DD
    D3322MM33D
    DDDDDDDDDD
}
set legend {0 bit0 1 bit1 2 bit2 3 bit3 B base M mid}
set tied {o bit0}

# m3 trunks, left to right
set trunk_order {vdd vbt vbq vss mid base bit0 bit1 bit2 bit3}
set trunk_x [trunk_columns $trunk_order]
set x_devices [expr {[llength $trunk_order] * 0.8 + 1.0}]
set array_x [expr {$x_devices + 1.0}]
set centre [expr {$array_x + 10 * 8.28 / 2 + 0.145}]


start_cell dac_q

# I_T/2 copies about the damping tail diode
set y [row 1.0 {
    {pfet 12 1 1 mid vbt vdd}
    {pfet 12 1 1 mid vbt vdd}
    {pfet 12 1 8 vbq vbq vdd}
    {pfet 12 1 1 mid vbt vdd}
    {pfet 12 1 1 mid vbt vdd}
} {vdd vbt vbq mid} vdd]

# switches in bit order
set y [row [expr {$y + 2.0}] {
    {nfet 1 0.15 1 vbq vdd base}
    {nfet 0.5 0.15 1 vbq q0 bit0}
    {nfet 1 0.15 1 vbq q1 bit1}
    {nfet 2 0.15 1 vbq q2 bit2}
    {nfet 4 0.15 1 vbq q3 bit3}
} {vss vbq vdd base bit0 bit1 bit2 bit3 q0 q1 q2 q3}]

unit_array nfet $array_x [expr {$y + 0.4}] 2.6 8 $unit_map mid $legend $tied

draw_wells
wire
trunks
ports {vbt q0 q1 q2 q3 vbq vdd vss}
finish dac_q
