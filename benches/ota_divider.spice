zarqbp coupler divider of each side of one OTA, from each input driven alone at 1 MHz
.include ../ip/ota.spice
.include ../ip/bias.spice
.include ../ip/dac_fc.spice
.include pins.spice
.param fc_code={fc_2mhz} q_code={q_setting2}
.param drive_p=1 drive_n=0
vsupply vdd 0 {vdd}

xbias iref vdd 0 bias
xdacfc iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 vbt vdd 0 dac_fc

* every segment on its input, as in the integrators
vinp inp 0 dc {vcm} ac {drive_p}
vinn inn 0 dc {vcm} ac {drive_n}
xdut inp inn inp inn inp inn outp outn vcm vbt vdd 0 ota
cloadp outp 0 2p
cloadn outn 0 2p

* A side's share of a differential input is what its own input gives its gate less what the
* other input gives it through the gate-to-gate and crossing capacitances.
.control
set num_threads=1
save v(outp) v(outn) v(xdut.gp) v(xdut.gn)
op
write op.raw v(outp) v(outn)
ac lin 1 1meg 1meg
let direct_p = mag(v(xdut.gp))
let cross_n = mag(v(xdut.gn))
alterparam drive_p=0
alterparam drive_n=1
reset
save v(outp) v(outn) v(xdut.gp) v(xdut.gn)
ac lin 1 1meg 1meg
let a_p = ac1.direct_p - mag(v(xdut.gp))
let a_n = mag(v(xdut.gn)) - ac1.cross_n
let mismatch = 200 * abs(a_p - a_n) / (a_p + a_n)
echo "a_p = $&a_p"
echo "a_n = $&a_n"
echo "side_mismatch_pct = $&mismatch"
.endc
.end
