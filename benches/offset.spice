zarqbp differential DC at the OTA outputs and tail headroom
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

* tail headroom at the top codes, with the damping tail at its largest
* Each tail's V_dsat is read on its reference diode in the DAC, the same device at the same
* V_SG, because the drawn cell's devices lose their names in extraction.
alterparam q_code={q_top}
reset
save v(vdd) v(xdut.xgin.cs) v(xdut.xg2.cs) v(xdut.xg1.cs) v(xdut.xgq.cs) v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
save @m.xdut.xdacfc.xdiode.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xdacq.xdiode.msky130_fd_pr__pfet_01v8[vdsat]
op
let vdsat_fc = @m.xdut.xdacfc.xdiode.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_q = @m.xdut.xdacq.xdiode.msky130_fd_pr__pfet_01v8[vdsat]
let margin_gin = v(vdd) - v(xdut.xgin.cs) - vdsat_fc
let margin_g2 = v(vdd) - v(xdut.xg2.cs) - vdsat_fc
let margin_g1 = v(vdd) - v(xdut.xg1.cs) - vdsat_fc
let margin_gq = v(vdd) - v(xdut.xgq.cs) - vdsat_q
write op_top.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
write margin.raw margin_gin margin_g2 margin_g1 margin_gq
.endc
.end
