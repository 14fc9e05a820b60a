zarqbp tail headroom at the top fc and Q codes
.include ../ip/zarqbp.spice
.include section.spice
.param fc_code={fc_top} q_code={q_top}
vsupply vdd 0 {vdd}

* V_dsat probes, each the tail device at its DAC diode's V_SG and V_SD, since the drawn DACs'
* devices lose their names in extraction. A follower holds each drain, so neither loads its diode.
xprobe_fc probe_fc xdut.vbt vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
eprobe_fc probe_fc 0 xdut.vbt 0 1
xprobe_q probe_q xdut.vbq vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
eprobe_q probe_q 0 xdut.vbq 0 1

.control
set num_threads=1
save v(vdd) v(xdut.xgin.cs) v(xdut.xg2.cs) v(xdut.xg1.cs) v(xdut.xgq.cs) v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
save @m.xprobe_fc.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_q.msky130_fd_pr__pfet_01v8[vdsat]
op
let vdsat_fc = @m.xprobe_fc.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_q = @m.xprobe_q.msky130_fd_pr__pfet_01v8[vdsat]
let margin_gin = v(vdd) - v(xdut.xgin.cs) - vdsat_fc
let margin_g2 = v(vdd) - v(xdut.xg2.cs) - vdsat_fc
let margin_g1 = v(vdd) - v(xdut.xg1.cs) - vdsat_fc
let margin_gq = v(vdd) - v(xdut.xgq.cs) - vdsat_q
write op_top.raw v(bpp) v(bpn) v(xdut.lpp) v(xdut.lpn)
write margin.raw margin_gin margin_g2 margin_g1 margin_gq
.endc
.end
