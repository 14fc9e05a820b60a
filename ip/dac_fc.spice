* zarqbp tail-current DAC

.subckt dac_fc vbn fc0 fc1 fc2 fc3 fc4 fc5 vbt vdd vss

* ad, as, pd and ps assume 0.29 um of contacted diffusion beyond each gate

* I_u = 10 uA * fc_unit_width / 32 um, because the bias reference is 16 devices of W 2.
* Move I_u here only. Keep L at 8 in both files.
.param fc_unit_width=2.08

* tail diode
* Same device as every OTA tail, so each tail carries I_T.
xdiode vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* base, 5 units
* Units are L 8 so that the drain voltage moves them by under 0.3 % per 100 mV, and W/L near 0.26
* puts V_GS near 0.7 V, between the extremes of vbt. Every unit is a separate instance for mismatch.
xbase0 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xbase1 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xbase2 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xbase3 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xbase4 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
* always-on switch, so the base drains sit where the switched units do
xswitch_base vbt vdd base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0, 1 unit
xunit0_0 bit0 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
* Switches are scaled with their bit for under 80 mV of drop. All six off leak 0.15 nA at ff and 85 C.
xswitch0 vbt fc0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
xunit1_0 bit1 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit1_1 bit1 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xswitch1 vbt fc1 bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
xunit2_0 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit2_1 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit2_2 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit2_3 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xswitch2 vbt fc2 bit2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, 8 units
xunit3_0 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit3_1 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit3_2 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit3_3 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit3_4 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit3_5 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit3_6 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit3_7 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xswitch3 vbt fc3 bit3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 4, 16 units
xunit4_0 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_1 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_2 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_3 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_4 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_5 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_6 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_7 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_8 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_9 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_10 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_11 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_12 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_13 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_14 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit4_15 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xswitch4 vbt fc4 bit4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bit 5, 32 units
xunit5_0 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_1 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_2 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_3 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_4 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_5 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_6 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_7 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_8 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_9 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_10 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_11 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_12 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_13 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_14 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_15 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_16 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_17 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_18 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_19 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_20 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_21 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_22 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_23 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_24 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_25 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_26 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_27 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_28 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_29 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_30 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xunit5_31 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={0.29*fc_unit_width} as={0.29*fc_unit_width} pd={2*(fc_unit_width+0.29)} ps={2*(fc_unit_width+0.29)}
xswitch5 vbt fc5 bit5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends dac_fc
