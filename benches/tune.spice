zarqbp centre frequency at the lowest and highest fc codes, Q setting 2
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code=0 q_code={q_setting2}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_low.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 100 100k 100meg
write tune_low.raw v(bpp) v(bpn)

alterparam fc_code=63
reset
op
write op_high.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 100 100k 100meg
write tune_high.raw v(bpp) v(bpn)
.endc
.end
