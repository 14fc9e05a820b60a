zarqbp differential DC at the OTA outputs
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code=0 q_code={q_setting2}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_low.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)

alterparam fc_code={fc_top}
reset
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_high.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
.endc
.end
