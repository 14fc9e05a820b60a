zarqbp damping_select alone, on-resistance from bp to each segment net with q4 high
.include ../ip/damping_select.spice
vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm}
vq4 q4 0 {vdd}

* bp swept over its swing about vcm and beyond (about 0.15 V a side at the 1 dB compression of
* Q setting 2), a test current into each segment net
vbp bp 0 {vcm}
vbpp bpp bp 0
vbpn bpn bp 0
isegp 0 segp 10u
isegn 0 segn 10u
xdut bpp bpn vcm q4 segp segn vdd 0 damping_select

.control
set num_threads=1
dc vbp 0.6 1.0 0.01
write ron.raw v(bpp) v(bpn) v(segp) v(segn)
.endc
.end
