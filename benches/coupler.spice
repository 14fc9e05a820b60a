zarqbp input coupler of the input OTA, gate over input from 10 mHz, and gate DC error
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code={fc_2mhz} q_code={q_setting2}
vsupply vdd 0 {vdd}

.control
set num_threads=1
save v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn) v(inp) v(inn)
save v(xdut.xgin.gp) v(xdut.xgin.gn) v(xdut.xg2.gp) v(xdut.xg2.gn)
save v(xdut.xg1.gp) v(xdut.xg1.gn) v(xdut.xgq.gp) v(xdut.xgq.gn)
op
write op.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
let gin_p = v(xdut.xgin.gp) - v(inp)
let gin_n = v(xdut.xgin.gn) - v(inn)
let g2_p = v(xdut.xg2.gp) - v(bpp)
let g2_n = v(xdut.xg2.gn) - v(bpn)
let g1_p = v(xdut.xg1.gp) - v(xdut.lpp)
let g1_n = v(xdut.xg1.gn) - v(xdut.lpn)
let gq_p = v(xdut.xgq.gp) - v(bpp)
let gq_n = v(xdut.xgq.gn) - v(bpn)
write gates.raw gin_p gin_n g2_p g2_n g1_p g1_n gq_p gq_n
ac dec 20 10m 10meg
write coupler.raw v(inp) v(inn) v(xdut.xgin.gp) v(xdut.xgin.gn)
.endc
.end
