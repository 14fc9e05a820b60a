zarqbp4 centre at the code pairs of the lowest and the highest band
.include ../ip/zarqbp4.spice
.include cascade.spice
.param fca_code={bp4_low_upper} qa_code={q_setting2} fcb_code={bp4_low_lower} qb_code={q_setting2}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(inp) v(inn) v(xdut.midp) v(xdut.midn)
op
write op_low.raw v(bpp) v(bpn) v(xdut.midp) v(xdut.midn)
ac dec 50 100k 100meg
write bp4_tune_low.raw v(bpp) v(bpn) v(inp) v(inn)

alterparam fca_code={bp4_high_upper}
alterparam fcb_code={bp4_high_lower}
reset
save v(bpp) v(bpn) v(inp) v(inn) v(xdut.midp) v(xdut.midn)
op
write op_high.raw v(bpp) v(bpn) v(xdut.midp) v(xdut.midn)
ac dec 50 100k 100meg
write bp4_tune_high.raw v(bpp) v(bpn) v(inp) v(inn)
.endc
.end
