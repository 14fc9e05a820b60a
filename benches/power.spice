zarqbp supply power at the 4 MHz code and Q setting 2
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code={fc_4mhz} q_code={q_setting2}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn) v(vdd) i(vsupply)
op
write op.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
tran 10n 2u 0 10n
linearize v(vdd) i(vsupply)
write power.raw v(vdd) i(vsupply)
.endc
.end
