* zarqbp damping OTA segment select

.subckt damping_select bpp bpn vcm q4 segp segn vdd vss

* ad, as, pd and ps assume 0.29 um of contacted diffusion beyond each gate

* Each side's segment net carries the damping OTA's 1 and 2 unit C1 segments. q4 puts them on
* bp beside its 3 units, so G_q doubles at the same tail current, or else on vcm. Both nets sit
* at 0.8 V, so a change of q4 steps no DC onto the floating gates, which would take up to a
* second to return through the pseudo-resistors.

* q4 inverter, minimum size since it drives four gates
xinvertn q4b q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvertp q4b q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* segments to bp
* lvt transmission gates, since an nfet_01v8 alone has little overdrive at 0.8 V and 1.7 V. W 4
* gives 1.04 kohm with bp at vcm and 3.26 kohm at 1.0 V (ss, 0 C, extracted), which against the
* three units' 0.12 pF lags by under 1 degree at 6.2 MHz.
xbpn segp q4 bpp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpp segp q4b bpp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnn segn q4 bpn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnp segn q4b bpn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* segments to vcm
xcpn segp q4b vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpp segp q4 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnn segn q4b vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp segn q4 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends damping_select
