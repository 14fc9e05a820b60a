zarqbp4 supply power at the design codes
.include ../ip/zarqbp4.spice
.include cascade.spice
.param fca_code={bp4_fc_upper} qa_code={q_setting2} fcb_code={bp4_fc_lower} qb_code={q_setting2}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.midp) v(xdut.midn) v(vdd) i(vsupply)
op
write op.raw v(bpp) v(bpn) v(xdut.midp) v(xdut.midn)
* a quiet circuit stays at its operating point, so 20 ns steps over 4 periods of 2 MHz suffice
tran 20n 2u 0 20n
linearize v(vdd) i(vsupply)
write power.raw v(vdd) i(vsupply)
.endc
.end
