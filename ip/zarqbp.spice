* zarqbp Gm-C bandpass biquad section

.include ota.spice
.include bias.spice
.include dac_fc.spice
.include dac_q.spice

.subckt zarqbp inp inn bpp bpn vcm iref fc0 fc1 fc2 fc3 fc4 fc5 q0 q1 q2 q3 vdd vss

* bias and tuning
xbias iref vdd vss bias
xdacfc iref fc0 fc1 fc2 fc3 fc4 fc5 vbt vdd vss dac_fc
xdacq vbt q0 q1 q2 q3 vbq vdd vss dac_q

* two-integrator loop
* The integrators take all six C1 units, the input OTA four and the damping OTA three, so
* G_in = 2/3 G and G_q = G/2 at equal tail currents. Q and the peak gain then follow only
* unit ratios, and the damping OTA has twice the integrators' linear range.
xgin inp inn inp inn vss vss bpp bpn vcm vbt vdd vss ota
xg2 bpp bpn bpp bpn bpp bpn lpp lpn vcm vbt vdd vss ota
* feedback and damping outputs are crossed for the negative sign
xg1 lpp lpn lpp lpn lpp lpn bpn bpp vcm vbt vdd vss ota
xgq bpp bpn vss vss vss vss bpn bpp vcm vbq vdd vss ota

* C_B, four 18 x 18 um units a side, which with the OTA ports on lp comes near C_A, the 2 pF load
* and the OTA ports on bp
xcbp1 lpp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbp2 lpp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbp3 lpp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbp4 lpp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbn1 lpn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbn2 lpn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbn3 lpn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbn4 lpn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* wire estimates, until the section is drawn
cwire_bpp bpp vss 30f
cwire_bpn bpn vss 30f
cwire_lpp lpp vss 20f
cwire_lpn lpn vss 20f

.ends zarqbp
