zarqbp C_B alone, each side's capacitance and the match of the sides at 2 MHz
.include ../ip/cb.spice

* lp pair at vcm, driven differentially as the filter drives it
vlpp lpp 0 dc {vcm} ac 1
vlpn lpn 0 dc {vcm} ac 1 180
xdut lpp lpn 0 cb

.control
set num_threads=1
ac lin 1 2meg 2meg
write cb.raw i(vlpp) i(vlpn)
.endc
.end
