* zarqbp integrating capacitor C_B on lp

.subckt cb lpp lpn vss

* Four 18 x 18 um units a side, which with the OTA ports on lp comes near C_A, the 2 pF load and
* the OTA ports on bp. The top plate is on lp, so the bottom plate's parasitics go to vss.
xcbp1 lpp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbp2 lpp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbp3 lpp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbp4 lpp vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbn1 lpn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbn2 lpn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbn3 lpn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcbn4 lpn vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

.ends cb
