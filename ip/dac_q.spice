* zarqbp damping-tail DAC

.subckt dac_q vbt q0 q1 q2 q3 vbq vdd vss

* ad, as, pd and ps assume 0.29 um of contacted diffusion beyond each gate

* k = q_unit_width / 2.6 um, the ratio of each switched unit to one diode unit below.
* Move k here only. k = 1 gives the damping tail I_T at Q code 6, where its cell runs at the
* integrators' current density and Q is set by the coupler segments alone.
* The code stops at 17/8 I_T. A top code near 2.8 I_T left the damping tail 32 mV above V_dsat at
* sf_cold and FC 127, so the low Q codes come from damping_select, which doubles G_q at the same
* current.
.param q_unit_width=2.6

* I_T/2 copy, four fingers of the tail diode
* Four fingers give mid four times the gm of one, so it still settles fast at FC 0 with the larger units.
xcopy0 mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcopy1 mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcopy2 mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcopy3 mid vbt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* intermediate diode, four units at I_T/8 each, 2.1 to 22 uA in all
* W/L near 0.33 keeps V_GS between the extremes of vbt and vbq, which holds the copy and the units
* within 5 % of their ratios. 21 um2 a unit leaves the unit ratio at 0.5 % sigma, under the pMOS copies.
xmid0 mid mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmid1 mid mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmid2 mid mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmid3 mid mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=8 ad=0.754 as=0.754 pd=5.78 ps=5.78

* damping tail diode
* Same device as the OTA tail that takes vbq.
xdiode vbq vbq vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* base, 2 units, L 8 like the diode units
* Two base units give I_T (2 + Q code) / 8, so Q code 0 is Q 8 and not 16, which the integrators'
* excess phase would leave with too little damping at fs and 85 C.
xbase0 base mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xbase1 base mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
* always-on switch, as wide as bit 1's for the same two units
xswitch_base vbq vdd base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
xunit0_0 bit0 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
* Switches are scaled with their bit, the widest for 44 uA at FC 127 and Q code 15.
xswitch0 vbq q0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, 2 units
xunit1_0 bit1 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit1_1 bit1 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xswitch1 vbq q1 bit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4 units
xunit2_0 bit2 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit2_1 bit2 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit2_2 bit2 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit2_3 bit2 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xswitch2 vbq q2 bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3, 8 units
xunit3_0 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_1 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_2 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_3 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_4 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_5 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_6 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xunit3_7 bit3 mid vss vss sky130_fd_pr__nfet_01v8 w={q_unit_width} l=8 ad={0.29*q_unit_width} as={0.29*q_unit_width} pd={2*(q_unit_width+0.29)} ps={2*(q_unit_width+0.29)}
xswitch3 vbq q3 bit3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dac_q
