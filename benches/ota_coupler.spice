zarqbp input coupler of one OTA alone, gate over input from 10 mHz, and gate DC error
.include ../ip/ota.spice
.include ../ip/bias.spice
.include ../ip/dac_fc.spice
.include ../ip/dac_q.spice
.include pins.spice
.param fc_code={fc_2mhz} q_code={q_setting2}
vsupply vdd 0 {vdd}

* bias as in the section at the 2 MHz code
xbias iref vdd 0 bias
xdacfc iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 vbt vdd 0 dac_fc
xdacq vbt q0 q1 q2 q3 vbq vdd 0 dac_q

* 50 ohm differential source at vcm
vinp sourcep 0 dc {vcm} ac 0.5
vinn sourcen 0 dc {vcm} ac 0.5 180
rsourcep sourcep inp 25
rsourcen sourcen inn 25

xdut inp inn inp inn inp inn outp outn vcm vbt vdd 0 ota

* bp load of the section
cloadp outp 0 2p
cloadn outn 0 2p
* The section hangs the inputs of xg2 (on vbt) and xgq (on vbq) on bp, so two whole copies load
* the outputs here. Their outputs are held at vcm, which sets their pairs where they sit in the section.
xloadg2 outp outn outp outn outp outn heldp heldn vcm vbt vdd 0 ota
xloadgq outp outn 0 0 0 0 heldp heldn vcm vbq vdd 0 ota
vheldp heldp 0 {vcm}
vheldn heldn 0 {vcm}

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.gp) v(xdut.gn)
op
write op.raw v(outp) v(outn)
let gate_p = v(xdut.gp) - v(inp)
let gate_n = v(xdut.gn) - v(inn)
write gates.raw gate_p gate_n
ac dec 20 10m 10meg
write coupler.raw v(inp) v(inn) v(xdut.gp) v(xdut.gn)
.endc
.end
