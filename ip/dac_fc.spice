* zarqbp tail-current DAC

.subckt dac_fc vbn fc0 fc1 fc2 fc3 fc4 fc5 fc6 vbt vdd vss

* ad, as, pd and ps assume 0.29 um of contacted diffusion beyond each gate

* Two ranges of a 6-bit code, with fc6 as the range bit, make one 7-bit code whose f_c rises at
* every step. A linear code with steps under 4% at 1 MHz would need 8 bits and a unit under half
* this one, whose carries could step backwards over mismatch.
*   fc6 = 0: I_T = I_c (17 + code) / 2, 3.6 to 16.8 uA at tt
*   fc6 = 1: I_T = I_c (41 + code), 17.1 to 43.4 uA at tt
* I_c = 10 uA * fc_unit_width / 48 um, because the bias reference is 24 devices of W 2.
* The fine range halves I_c by doubling the reference with 24 more of the same device, so every
* unit keeps its model bin and area in both ranges, and each ratio stays a count of units.
* Move I_c here only. Keep L at 8 in both files.
.param fc_unit_width=2
.param fc_unit_ad={0.29*fc_unit_width} fc_unit_pd={2*(fc_unit_width+0.29)}

* tail diode
* Same device as every OTA tail, so each tail carries I_T.
xdiode vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* base of both ranges, 17 units
* Units are L 8 so that the drain voltage moves them by under 0.3 % per 100 mV, and W/L near 0.25
* puts V_GS near that of the bias reference, between the extremes of vbt. Every unit is a separate
* instance for mismatch.
xbase0 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase1 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase2 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase3 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase4 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase5 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase6 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase7 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase8 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase9 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase10 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase11 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase12 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase13 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase14 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase15 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xbase16 base vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
* always-on switch, so the base drains sit where the switched units do
* Switches are scaled with the units they carry, near 0.094 um a unit, for under 30 mV of drop.
xswitch_base vbt vdd base vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* coarse base, 24 units on in the coarse range
* 41 units put the coarse range's first code 2.2 % above the fine range's last (1.8 % in f_c at
* tt), so the step stays positive over mismatch and under 4 % in f_c.
xcoarse0 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse1 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse2 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse3 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse4 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse5 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse6 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse7 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse8 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse9 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse10 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse11 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse12 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse13 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse14 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse15 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse16 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse17 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse18 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse19 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse20 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse21 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse22 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xcoarse23 coarse vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xswitch_coarse vbt fc6 coarse vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* bit 0, 1 unit
xunit0_0 bit0 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xswitch0 vbt fc0 bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, 2 units
xunit1_0 bit1 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit1_1 bit1 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xswitch1 vbt fc1 bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, 4 units
xunit2_0 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit2_1 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit2_2 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit2_3 bit2 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xswitch2 vbt fc2 bit2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, 8 units
xunit3_0 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit3_1 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit3_2 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit3_3 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit3_4 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit3_5 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit3_6 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit3_7 bit3 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xswitch3 vbt fc3 bit3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* bit 4, 16 units
xunit4_0 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_1 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_2 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_3 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_4 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_5 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_6 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_7 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_8 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_9 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_10 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_11 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_12 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_13 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_14 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit4_15 bit4 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xswitch4 vbt fc4 bit4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bit 5, 32 units
xunit5_0 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_1 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_2 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_3 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_4 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_5 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_6 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_7 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_8 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_9 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_10 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_11 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_12 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_13 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_14 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_15 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_16 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_17 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_18 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_19 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_20 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_21 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_22 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_23 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_24 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_25 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_26 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_27 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_28 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_29 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_30 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xunit5_31 bit5 vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xswitch5 vbt fc5 bit5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* fine reference, 24 diode units on vbn in the fine range
* The switch passes 5 uA at under 10 mV, so these units see nearly the reference's own drain voltage.
xfine0 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine1 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine2 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine3 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine4 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine5 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine6 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine7 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine8 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine9 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine10 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine11 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine12 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine13 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine14 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine15 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine16 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine17 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine18 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine19 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine20 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine21 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine22 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xfine23 fine vbn vss vss sky130_fd_pr__nfet_01v8 w={fc_unit_width} l=8 ad={fc_unit_ad} as={fc_unit_ad} pd={fc_unit_pd} ps={fc_unit_pd}
xswitch_fine vbn fine_on fine vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* range inverter, minimum size since it drives one gate
xinvertn fine_on fc6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvertp fine_on fc6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends dac_fc
