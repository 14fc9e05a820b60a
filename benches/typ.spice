zarqbp centre frequency, Q and peak gain at the 2 MHz code and Q setting 2
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code={fc_2mhz} q_code={q_setting2}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 100 100k 100meg
write typ.raw v(bpp) v(bpn)
.endc
.end
