zarqbp bias reference, one dac_fc unit's current against its share of iref
.include ../ip/bias.spice

* defaults for a run by hand; signoff appends each corner's values
.param vdd=1.8 iref=10u
* the DAC units' drains sit near vbt, 0.78 V at the 2 MHz code at tt
.param unit_drain=0.78
vsupply vdd 0 {vdd}
iiref vdd iref {iref}
xdut iref vdd 0 bias

vunit drain 0 {unit_drain}
* the dac_fc unit
xunit drain iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(iref) i(vunit) i(vsupply)
op
* vsupply carries iref alone
let unit_ratio = 24 * i(vunit) / i(vsupply)
let iref_v = v(iref)
echo "unit_ratio = $&unit_ratio"
echo "iref_v = $&iref_v"
.endc
.end
