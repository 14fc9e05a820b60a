zarqbp gate-referred offset of one OTA as a unity-gain follower
.include ../ip/zarqbp.spice
.include pins.spice
.param fc_code={fc_2mhz} q_code={q_setting2}
vsupply vdd 0 {vdd}

xbias iref vdd 0 bias
xdacfc iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 vbt vdd 0 dac_fc
* outputs crossed back to the inputs
xdut outn outp outn outp outn outp outp outn vcm vbt vdd 0 ota
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(outp) v(outn)
op
write op.raw v(outp) v(outn)
write follower.raw v(outp) v(outn)
.endc
.end
