zarqbp centre frequency and Q over the ranges of the fc and Q codes
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code=0 q_code={q_setting2}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)

* lowest and top fc codes at Q setting 2
op
write op_low.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 100 100k 100meg
write tune_low.raw v(bpp) v(bpn)

alterparam fc_code={fc_top}
reset
op
write op_high.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 100 100k 100meg
write tune_high.raw v(bpp) v(bpn)

* top Q code at the top, 2 MHz and lowest fc codes
alterparam q_code={q_top}
reset
op
write op_top_high.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 100 100k 100meg
write tune_top_high.raw v(bpp) v(bpn)

alterparam fc_code={fc_2mhz}
reset
op
write op_top_mid.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 100 100k 100meg
write tune_top_mid.raw v(bpp) v(bpn)

alterparam fc_code=0
reset
op
write op_top_low.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 100 100k 100meg
write tune_top_low.raw v(bpp) v(bpn)

* Q setting 1 at the 2 MHz code
alterparam fc_code={fc_2mhz}
alterparam q_code={q_setting1}
reset
op
write op_setting1.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 100 100k 100meg
write tune_setting1.raw v(bpp) v(bpn)
.endc
.end
