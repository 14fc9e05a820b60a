zarqbp4 common-mode loop gain of the first section from the vcm reference, read at mid, the design codes
.include ../ip/zarqbp4.spice
.include cascade.spice
.param fca_code={bp4_fc_upper} qa_code={q_setting2} fcb_code={bp4_fc_lower} qb_code={q_setting2}
* only vcm is driven; its devices and the sensed outputs meet at the same summing point
.param cm_ac=1 ac_p=0 ac_n=0
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.midp) v(xdut.midn)
op
write op.raw v(bpp) v(bpn) v(xdut.midp) v(xdut.midn)
ac dec 50 1k 1g
write bp4_cmfb.raw v(xdut.midp) v(xdut.midn)
.endc
.end
