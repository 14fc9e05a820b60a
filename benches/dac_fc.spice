zarqbp dac_fc tail current at every fc code, an operating point each
.include ../ip/bias.spice
.include ../ip/dac_fc.spice

* defaults for a run by hand; signoff appends each corner's values
.param vdd=1.8 iref=10u
vsupply vdd 0 {vdd}
iiref vdd iref {iref}

* the DAC's own supply carries exactly its diode's current, I_T
vdac vdddac 0 {vdd}
xbias iref vdd 0 bias
xdacfc iref bfc0 bfc1 bfc2 bfc3 bfc4 bfc5 bfc6 vbt vdddac 0 dac_fc

* code pins follow the integer part of v(code), swept at half-integer values
vcode code 0 0.5
bfc0 bfc0 0 v = v(vdd) * (floor(v(code)/1) - 2*floor(v(code)/2))
bfc1 bfc1 0 v = v(vdd) * (floor(v(code)/2) - 2*floor(v(code)/4))
bfc2 bfc2 0 v = v(vdd) * (floor(v(code)/4) - 2*floor(v(code)/8))
bfc3 bfc3 0 v = v(vdd) * (floor(v(code)/8) - 2*floor(v(code)/16))
bfc4 bfc4 0 v = v(vdd) * (floor(v(code)/16) - 2*floor(v(code)/32))
bfc5 bfc5 0 v = v(vdd) * (floor(v(code)/32) - 2*floor(v(code)/64))
bfc6 bfc6 0 v = v(vdd) * (floor(v(code)/64) - 2*floor(v(code)/128))

.control
set num_threads=1
save i(vdac) v(vbt)
dc vcode 0.5 127.5 1
write dac_fc.raw i(vdac) v(vbt)
.endc
.end
