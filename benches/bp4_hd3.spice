zarqbp4 third harmonic of a 2 MHz, 100 mVpp tone at the output and at mid, the design codes
.include ../ip/zarqbp4.spice
.include cascade.spice
.param fca_code={bp4_fc_upper} qa_code={q_setting2} fcb_code={bp4_fc_lower} qb_code={q_setting2}
.param amplitude=100m frequency=2meg
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(inp) v(inn) v(xdut.midp) v(xdut.midn)
op
write op.raw v(bpp) v(bpn) v(xdut.midp) v(xdut.midn)
* steps of 1/64 of a period, 5 periods to settle and 8 to measure (the output's tone changes by
* 0.002 dB across the window at tt with 4.5 periods to settle)
tran 7.8125n 6.5u 0 7.8125n
linearize v(bpp) v(bpn) v(inp) v(inn) v(xdut.midp) v(xdut.midn)
write bp4_hd3.raw v(bpp) v(bpn) v(inp) v(inn) v(xdut.midp) v(xdut.midn)
.endc
.end
