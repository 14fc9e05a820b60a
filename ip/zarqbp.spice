* zarqbp Gm-C bandpass biquad section

.include ota.spice
.include bias.spice
.include dac_fc.spice
.include dac_q.spice
.include damping_select.spice
.include cb.spice

.subckt zarqbp inp inn gainp gainn bpp bpn vcm iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 q0 q1 q2 q3 q4 vdd vss

* bias and tuning
xbias iref vdd vss bias
xdacfc iref fc0 fc1 fc2 fc3 fc4 fc5 fc6 vbt vdd vss dac_fc
xdacq vbt q0 q1 q2 q3 vbq vdd vss dac_q

* two-integrator loop
* The integrators take all six C1 units, the input OTA four and the damping OTA three, so
* G_in = 2/3 G and G_q = G/2 at equal tail currents. Q and the peak gain then follow only
* unit ratios, and the damping OTA has twice the integrators' linear range.
* gainp and gainn take the input OTA's last two units. Tied to vss they leave the peak gain at
* 4/3 at Q setting 2, and tied to inp and inn they raise it to 2 with Q and f_c unchanged.
xgin inp inn inp inn gainp gainn bpp bpn vcm vbt vdd vss ota
xg2 bpp bpn bpp bpn bpp bpn lpp lpn vcm vbt vdd vss ota
* feedback and damping outputs are crossed for the negative sign
xg1 lpp lpn lpp lpn lpp lpn bpn bpp vcm vbt vdd vss ota
* q4 puts the damping OTA's other three units on bp as well, so Q setting 1 is all six at I_T
* (Q code 22). Q then follows unit ratios at both settings, and the damping tail stays at 17/8 I_T
* at most, where it keeps its headroom at sf_cold.
xgq bpp bpn qsegp qsegn qsegp qsegn bpn bpp vcm vbq vdd vss ota
xdampsel bpp bpn vcm q4 qsegp qsegn vdd vss damping_select

* C_B
xcb lpp lpn vss cb

* wire estimates, until the section is drawn
cwire_bpp bpp vss 30f
cwire_bpn bpn vss 30f
cwire_lpp lpp vss 20f
cwire_lpn lpn vss 20f

.ends zarqbp
