zarqbp4 start-up of the 2 MHz tone at the output after a 10 us supply ramp, the design codes
.include ../ip/zarqbp4.spice
.include cascade.spice
.param fca_code={bp4_fc_upper} qa_code={q_setting2} fcb_code={bp4_fc_lower} qb_code={q_setting2}
.param amplitude=100m frequency=2meg
* the ramp source cancels the supply at 0 and reaches 0 V at 10 us
vsupply vdd ramp {vdd}
vramp ramp 0 pwl(0 {-vdd} 10u 0)

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.midp) v(xdut.midn)
* steps of at most 1/8 of a period, kept at 32 points a period; 25 us after the ramp reports a
* settling time up to 20 us, with the 5 us of the 10 tail periods after it. The coarse step reads
* the tone 0.4 dB low at tt, in both runs alike, and takes 0.6 of the time of steps of 1/16 of a period
tran 15.625n 35u 0 62.5n
linearize v(bpp) v(bpn)
write startup_ramp.raw v(bpp) v(bpn)

* the same deck from its operating point, for the reference amplitude
alter @vramp[pwl] = [ 0 0 3.5e-5 0 ]
op
write op.raw v(bpp) v(bpn) v(xdut.midp) v(xdut.midn)
* 4 periods to settle and the 10 of the steadiness check
tran 15.625n 7u 0 62.5n
linearize v(bpp) v(bpn)
write startup_steady.raw v(bpp) v(bpn)
.endc
.end
