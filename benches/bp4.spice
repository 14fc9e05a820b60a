zarqbp4 centre, edges, gain, flatness, stopband and internal swing at the design codes
.include ../ip/zarqbp4.spice
.include cascade.spice
.param fca_code={bp4_fc_upper} qa_code={q_setting2} fcb_code={bp4_fc_lower} qb_code={q_setting2}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(inp) v(inn) v(xdut.midp) v(xdut.midn) v(xdut.xa.lpp) v(xdut.xa.lpn) v(xdut.xb.lpp) v(xdut.xb.lpn)
op
write op.raw v(bpp) v(bpn) v(xdut.midp) v(xdut.midn) v(xdut.xa.lpp) v(xdut.xa.lpn) v(xdut.xb.lpp) v(xdut.xb.lpn)
ac dec 100 10k 100meg
write bp4.raw v(bpp) v(bpn) v(inp) v(inn) v(xdut.midp) v(xdut.midn) v(xdut.xa.lpp) v(xdut.xa.lpn) v(xdut.xb.lpp) v(xdut.xb.lpn)
.endc
.end
