* ota: capacitively coupled folded-cascode OTA with DDA common-mode feedback

.subckt ota inp inn inbp inbn incp incn outp outn vcm vbt vdd vss

* input couplers
* unit cap_mim_m3_1 4 x 4 um, C1 of six units against eight of Cw, so a is near 0.37 with the
* pair's Cgg and the drawn wiring. C1 is split into segments of 3, 1 and 2 units on inp, inbp
* and incp (n side alike). The section ties each segment to the input or to vss, which sets the
* OTA's share of a at 6, 4 or 3 sixths while C_T and the pair's current density stay the same.
xc1p0 gp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1p1 gp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1p2 gp inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1p3 gp inbp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1p4 gp incp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1p5 gp incp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwp0 gp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwp1 gp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwp2 gp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwp3 gp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwp4 gp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwp5 gp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwp6 gp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwp7 gp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n0 gn inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n1 gn inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n2 gn inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n3 gn inbn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n4 gn incn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1n5 gn incn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwn0 gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwn1 gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwn2 gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwn3 gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwn4 gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwn5 gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwn6 gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcwn7 gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* pseudo-resistors
* Both devices of a side share one n-well on the driving net. The middle node then has no
* junction to vss, so no well leakage or gmin current flows through the return device, and
* the gate stays on the input's DC where the lvt pMOS is slowest (sf, 0 C).
* corner device, L 5 puts the coupler corner near 3 kHz at fs and 85 C, where lvt is fastest
xprp1 gp gp midp inp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* return device, wide and short so it adds under a tenth of the resistance
xprp2 midp midp inp inp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* corner device, L 5 puts the coupler corner near 3 kHz at fs and 85 C, where lvt is fastest
xprn1 gn gn midn inn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* return device, wide and short so it adds under a tenth of the resistance
xprn2 midn midn inn inn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* DAC reference copy, I_T
xtail cs vbt vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* 25 um2 each for 3 mV gate offset sigma, gm/Id 17 at 5.5 uA
xinp foldn gp cs cs sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xinn foldp gn cs cs sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* folded cascode
* Sinks and cascodes share vbn as self-cascodes of the replica below, so the fold
* node tracks bmid over the whole tail range. Ratios repeat one unit, since a
* device of another width or finger count falls in another model bin and no
* longer scales.
* sink unit at I_T/8, gm/Id 10 at I_T = 11 uA keeps noise and offset below the pair's
xsinkp0 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp3 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp5 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode unit, weak inversion so its V_GS stays under the sink's threshold
xcascp0 outp vbn foldp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcascp1 outp vbn foldp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* sink unit at I_T/8, gm/Id 10 at I_T = 11 uA keeps noise and offset below the pair's
xsinkn0 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn2 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn3 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn4 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn5 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode unit, weak inversion so its V_GS stays under the sink's threshold
xcascn0 outn vbn foldn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcascn1 outn vbn foldn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* top sources
* two units a side, copies of the CMFB load
* source unit at I_T/8, 8 um2 and moderate inversion for matching
xtopp0 topp vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopp1 topp vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode unit, wide and short to leave xtop saturated
xtopcp0 outp vcmfb topp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtopcp1 outp vcmfb topp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* source unit at I_T/8, 8 um2 and moderate inversion for matching
xtopn0 topn vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopn1 topn vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode unit, wide and short to leave xtop saturated
xtopcn0 outn vcmfb topn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xtopcn1 outn vcmfb topn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* sink and cascode bias
* I_T/8 from vbt, same 12 um finger as the tail
xbiasn vbn vbt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascode replica, one unit
xrepc vbn vbn bmid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* sink replica, one unit
xreps bmid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode feedback
* The DDA tails get their own reference because the sink density on vbn
* leaves them no headroom under inputs at 0.8 V.
* I_T/8 from vbt, same 12 um finger as the tail
xbiast vbtail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* tail reference, weak inversion and long for a low V_dsat
xtailref vbtail vbtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* two reference units per DDA tail, I_T/4 each
xddatp0 tailp vbtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xddatp1 tailp vbtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xddatn0 tailn vbtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xddatn1 tailn vbtail vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* DDA inputs, lvt and weak inversion to keep their tails saturated at 0.8 V
xddap dummy outp tailp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xddaqp vcmfb vcm tailp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xddan dummy outn tailn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xddaqn vcmfb vcm tailn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* load, two top units so the top sources mirror 1:1
xload0 loadmid vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload1 loadmid vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadc0 vcmfb vcmfb loadmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xloadc1 vcmfb vcmfb loadmid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* matching load on the sensing side, drains only
xdummy0 dummymid dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy1 dummymid dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummyc0 dummy dummy dummymid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdummyc1 dummy dummy dummymid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends ota
