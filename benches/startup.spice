zarqbp start-up of the 2 MHz tone at bp after a 10 us supply ramp
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code={fc_2mhz} q_code={q_setting2}
.param amplitude=100m frequency=2meg
* the ramp source cancels the supply at 0 and reaches 0 V at 10 us
vsupply vdd ramp {vdd}
vramp ramp 0 pwl(0 {-vdd} 10u 0)

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
* steps of at most 1/32 of a period, kept at 64 points a period, 60 us after the ramp
tran 7.8125n 70u 0 15.625n
linearize v(bpp) v(bpn)
write startup_ramp.raw v(bpp) v(bpn)

* the same deck from its operating point, for the reference amplitude
alter @vramp[pwl] = [ 0 0 7e-5 0 ]
op
write op.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
tran 7.8125n 10u 0 15.625n
linearize v(bpp) v(bpn)
write startup_steady.raw v(bpp) v(bpn)
.endc
.end
