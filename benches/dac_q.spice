zarqbp dac_q damping tail against the main tail at Q setting 2 and the 2 MHz code
.include ../ip/dac_q.spice
.include codes.spice

* defaults for a run by hand; signoff appends each corner's values
.param vdd=1.8
* I_T of the 2 MHz code, I_c (20 + 40) / 2 at tt
.param i_t=12.5u
* the OTA tail's drain (cs) at the 2 MHz code at tt, vcm plus the lvt pair's V_SG
.param tail_drain=1.16
* the code on q0 to q3, since q4 goes to damping_select
.param dac_code={q_setting2 - 16*floor(q_setting2/16)}
vsupply vdd 0 {vdd}

* main tail diode, the dac_fc diode's device, sunk at I_T
xdiode vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
it vbt 0 {i_t}

eq0 q0 0 vdd 0 {floor(dac_code/1)-2*floor(dac_code/2)}
eq1 q1 0 vdd 0 {floor(dac_code/2)-2*floor(dac_code/4)}
eq2 q2 0 vdd 0 {floor(dac_code/4)-2*floor(dac_code/8)}
eq3 q3 0 vdd 0 {floor(dac_code/8)-2*floor(dac_code/16)}
xdut vbt q0 q1 q2 q3 vbq vdd 0 dac_q

* One tail copy reads both gates in turn, so its own mismatch drops out of the ratio.
vselect select 0 0
bgate gate 0 v = v(vbt) + v(select) * (v(vbq) - v(vbt))
vdrain drain 0 {tail_drain}
* the OTA tail's device
xcopy drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

.control
set num_threads=1
save v(vbt) v(vbq) i(vdrain)
dc vselect 0 1 1
let i_t_ua = 1e6 * i(vdrain)[0]
let i_tq_ua = 1e6 * i(vdrain)[1]
let ratio = i(vdrain)[1] / i(vdrain)[0]
echo "i_t_ua = $&i_t_ua"
echo "i_tq_ua = $&i_tq_ua"
echo "ratio = $&ratio"
.endc
.end
