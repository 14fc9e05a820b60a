# dac_fc: hand-placed layout of ip/dac_fc.spice, written to build/layout/dac_fc.gds

source layout/draw.tcl

# Unit array, top row first, one letter a finger of W 2 and L 8: 0 to 5 = bit
# units, B = base, C = coarse, F = fine, D = dummy on vss, o and b = dummies
# with every terminal on bit0 and on base. Pairs of one letter share their
# drain, and the lower half is the upper half turned about the centre, so
# every pair has its mirror pair. Bit 1's one pair sits at the centre. The
# centre row is shifted by a finger so that the two odd units, bit 0 and the
# last base unit, can take its ends beside a dummy on their own drain. The
# base pairs that start at its third and ninth fingers bring the base centroid
# back to 0.09 finger right of the centre, and two DD pairs fill the rest.
set unit_map {
    DDDDDDDDDDDDDD
    D4455CC5555FFD
    D33FFBB55FFCCD
    DCC2244FF44BBD
    D55CC5533BB55D
    DCC44FFCC55FFD
    o0BBDD11BBDDBb
    DFF55CCFF44CCD
    D55BB3355CC55D
    DBB44FF4422CCD
    DCCFF55BBFF33D
    DFF5555CC5544D
    DDDDDDDDDDDDDD
}
set legend {0 bit0 1 bit1 2 bit2 3 bit3 4 bit4 5 bit5 B base C coarse F fine}
set tied {o bit0 b base}

# m3 trunks, left to right
set trunk_order {vdd vbt fc6 fine_on vbn vss base coarse bit0 bit1 bit2 bit3 bit4 bit5 fine}
set trunk_x [trunk_columns $trunk_order]
set x_devices [expr {[llength $trunk_order] * 0.8 + 1.0}]
set array_x [expr {$x_devices + 1.0}]
set centre [expr {$array_x + 14 * 8.28 / 2 + 0.145}]


start_cell dac_fc

# tail diode and the range inverter's pMOS
set y [row 1.0 {
    {pfet 12 1 8 vbt vbt vdd}
    {pfet 0.84 0.15 1 fine_on fc6 vdd}
} {vdd vbt fc6 fine_on} vdd]

# switches in bit order, then the fine reference switch and the inverter's nMOS
set y [row [expr {$y + 2.0}] {
    {nfet 1.6 0.15 1 vbt vdd base}
    {nfet 2.25 0.15 1 vbt fc6 coarse}
    {nfet 0.42 0.15 1 vbt fc0 bit0}
    {nfet 0.42 0.15 1 vbt fc1 bit1}
    {nfet 0.5 0.15 1 vbt fc2 bit2}
    {nfet 0.8 0.15 1 vbt fc3 bit3}
    {nfet 1.5 0.15 1 vbt fc4 bit4}
    {nfet 3 0.15 1 vbt fc5 bit5}
    {nfet 2 0.15 1 vbn fine_on fine}
    {nfet 0.42 0.15 1 fine_on fc6 vss}
} {vss vbt vdd fc6 fine_on vbn base coarse bit0 bit1 bit2 bit3 bit4 bit5 fine fc0 fc1 fc2 fc3 fc4 fc5}]

unit_array nfet $array_x [expr {$y + 0.4}] 2 8 $unit_map vbn $legend $tied

draw_wells
wire
trunks
ports {vbn fc0 fc1 fc2 fc3 fc4 fc5 fc6 vbt vdd vss}
finish dac_fc
