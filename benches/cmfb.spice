zarqbp common-mode loop gain from the vcm reference, FC 0 and FC 63, Q settings 1 and 2
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code=0 q_code={q_setting1}
* only vcm is driven; its devices and the sensed outputs meet at the same summing point
.param cm_ac=1 ac_p=0 ac_n=0
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_fc0_q1.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 50 1k 1g
write cmfb_fc0_q1.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)

alterparam q_code={q_setting2}
reset
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_fc0_q2.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 50 1k 1g
write cmfb_fc0_q2.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)

alterparam fc_code=63
reset
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_fc63_q2.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 50 1k 1g
write cmfb_fc63_q2.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)

alterparam q_code={q_setting1}
reset
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
op
write op_fc63_q1.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
ac dec 50 1k 1g
write cmfb_fc63_q1.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
.endc
.end
