# bias: hand-placed layout of ip/bias.spice, written to build/layout/bias.gds

# Reference array, top row first: R = reference unit on iref, D = dummy on
# vss. The rows are dac_fc's rows, fourteen fingers of W 2 and L 8 with a
# dummy at each end and dummy rows above and below, so every reference unit
# has the neighbours and diffusion ends of a DAC unit.
set unit_map {
    DDDDDDDDDDDDDD
    DRRRRRRRRRRRRD
    DRRRRRRRRRRRRD
    DDDDDDDDDDDDDD
}

# m3 trunks, left to right
set trunk_x [dict create vdd 0.5 iref 1.3 vss 2.1]
set array_x 4.4

source layout/draw.tcl

start_cell bias

set y [unit_array nfet $array_x 0 2 8 $unit_map iref {R iref} {}]
wire

# vdd has no device here, so its trunk is bare metal for the level above to join
dict set trunk_span vdd [list 1.0 $y]
trunks
ports {iref vdd vss}
finish bias
