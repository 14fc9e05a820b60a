* zarqbp4 fourth-order Butterworth bandpass, two zarqbp sections in cascade

.include zarqbp.spice

.subckt zarqbp4 inp inn bpp bpn vcm iref
+ fca0 fca1 fca2 fca3 fca4 fca5 fca6 qa0 qa1 qa2 qa3 qa4
+ fcb0 fcb1 fcb2 fcb3 fcb4 fcb5 fcb6 qb0 qb1 qb2 qb3 qb4 vdd vss

* ad, as, pd and ps assume 0.29 um of contacted diffusion beyond each gate

* reference copies
* Each section needs a reference node of its own, because its fine range adds 24 diodes to that
* node. One nMOS stage takes the pin's 10 uA and one pMOS diode feeds two equal pMOS outputs, so
* the sections' currents differ only by the mismatch of those two outputs.
* nMOS unit of the bias reference, eight a side at 1.25 uA each
xrefd0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefd1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefd2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefd3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefd4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefd5 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefd6 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefd7 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo0 pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo1 pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo2 pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo3 pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo4 pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo5 pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo6 pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefo7 pref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pMOS unit W 4 L 4, gm/Id near 8 at 1.25 uA, eight a copy for 0.3 % of current sigma
xprefd0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefd1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefd2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefd3 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefd4 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefd5 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefd6 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefd7 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefa0 irefa pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefa1 irefa pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefa2 irefa pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefa3 irefa pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefa4 irefa pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefa5 irefa pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefa6 irefa pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefa7 irefa pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefb0 irefb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefb1 irefb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefb2 irefb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefb3 irefb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefb4 irefb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefb5 irefb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefb6 irefb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprefb7 irefb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sections
* The upper section goes first. The lower section's lp swings 0.8 times its bp at the centre, the
* upper one's 1.36 times, so only this order keeps every lp at or under the output. Both sections
* take their input on all six units (peak gain 2), which puts the passband near 5 dB and the
* upper section's lp at the output's swing.
xa inp inn inp inn midp midn vcm irefa fca0 fca1 fca2 fca3 fca4 fca5 fca6 qa0 qa1 qa2 qa3 qa4 vdd vss zarqbp
xb midp midn midp midn bpp bpn vcm irefb fcb0 fcb1 fcb2 fcb3 fcb4 fcb5 fcb6 qb0 qb1 qb2 qb3 qb4 vdd vss zarqbp

* first section's load
* One 30 x 30 um unit a side (1.82 pF at tt), the second section's input (0.17 pF at 2 MHz) and
* the wire bring mid back to the 2 pF at which the section's f_c, Q and CMFB margin are signed off.
* The top plate is on mid, so the bottom plate's parasitics go to vss.
xloadp midp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xloadn midn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates, until the cascade is drawn
cwire_midp midp vss 20f
cwire_midn midn vss 20f

.ends zarqbp4
