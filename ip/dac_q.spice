* zarqbp damping-tail DAC

.subckt dac_q vbt q0 q1 q2 q3 vbq vdd vss

* ad, as, pd and ps assume 0.29 um of contacted diffusion beyond each gate

* k = q_unit_width / 1.3 um, the ratio of each switched unit to the diode below.
* Move k here only. k = 0.95 gives Q = 2.0 at Q code 3 and the 2 MHz code at typical,
* since the pair's G grows more slowly than its current in moderate inversion.
.param q_unit_width=1.23

* I_T/8 copy, one finger of the tail diode
xcopy mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* intermediate diode, 0.4 to 5.5 uA
* W/L near 0.33 keeps V_GS between the extremes of vbt and vbq, which holds the copy and the units
* within 5 % of their ratios. L 4 keeps the gate area small, so mid settles in about 0.5 us at FC 0.
xmid mid mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18

* damping tail diode
* Same device as the OTA tail that takes vbq.
xdiode vbq vbq vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* base, 1 unit, same geometry as the diode
xbase base mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
* always-on switch
xswitch_base vbq vdd base vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 0, 1 unit
xunit0_0 bit0 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
* Switches are scaled with their bit, the widest for 44 uA at FC 63 and Q code 15.
xswitch0 vbq q0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, 2 units
xunit1_0 bit1 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit1_1 bit1 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xswitch1 vbq q1 bit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
xunit2_0 bit2 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit2_1 bit2 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit2_2 bit2 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit2_3 bit2 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xswitch2 vbq q2 bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3, 8 units
xunit3_0 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_1 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_2 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_3 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_4 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_5 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_6 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_7 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=4 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xswitch3 vbq q3 bit3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dac_q
