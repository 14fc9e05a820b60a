zarqbp common-mode loop gain from the vcm reference, the lowest and top fc codes, Q setting 2 and the top Q code
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code=0 q_code={q_top}
* only vcm is driven; its devices and the sensed outputs meet at the same summing point
.param cm_ac=1 ac_p=0 ac_n=0
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_fc0_qtop.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 50 1k 1g
write cmfb_fc0_qtop.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)

alterparam q_code={q_setting2}
reset
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_fc0_q2.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 50 1k 1g
write cmfb_fc0_q2.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)

alterparam fc_code={fc_top}
reset
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_fctop_q2.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 50 1k 1g
write cmfb_fctop_q2.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)

alterparam q_code={q_top}
reset
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_fctop_qtop.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 50 1k 1g
write cmfb_fctop_qtop.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
.endc
.end
