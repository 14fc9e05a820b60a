zarqbp gain of a 2 MHz, 100 mVpp tone at Q setting 2
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code={fc_2mhz} q_code={q_setting2}
.param amplitude=100m frequency=2meg
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(inp) v(inn) v(xdut.lpp) v(xdut.lpn)
op
write op.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
* steps of at most 1/128 of a period, kept at 256 points a period, 12 periods to settle and 8 to measure
tran 1.953125n 10u 0 3.90625n
linearize v(bpp) v(bpn) v(inp) v(inn)
write tone.raw v(bpp) v(bpn) v(inp) v(inn)
.endc
.end
