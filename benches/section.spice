* the section with its source and load
.include pins.spice

.param amplitude=0 frequency=2meg
.param ac_p=0.5 ac_n=0.5

* 50 ohm differential source at vcm
vinp sourcep 0 dc {vcm} ac {ac_p} sin({vcm} {amplitude/4} {frequency})
vinn sourcen 0 dc {vcm} ac {ac_n} 180 sin({vcm} {-amplitude/4} {frequency})
rsourcep sourcep inp 25
rsourcen sourcen inn 25

xdut inp inn 0 0 bpp bpn vcm iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 q0 q1 q2 q3 q4 vdd 0 zarqbp

cloadp bpp 0 2p
cloadn bpn 0 2p
