* reference, common mode and code pins
.include codes.spice

* defaults for a run by hand; signoff appends each corner's values
.param vdd=1.8 vcm=0.8 iref=10u
.param cm_ac=0

vvcm vcm 0 dc {vcm} ac {cm_ac}
iiref vdd iref {iref}

* code bits follow the supply, so they ramp with it at power-up
efc0 fc0 0 vdd 0 {floor(fc_code/1)-2*floor(fc_code/2)}
efc1 fc1 0 vdd 0 {floor(fc_code/2)-2*floor(fc_code/4)}
efc2 fc2 0 vdd 0 {floor(fc_code/4)-2*floor(fc_code/8)}
efc3 fc3 0 vdd 0 {floor(fc_code/8)-2*floor(fc_code/16)}
efc4 fc4 0 vdd 0 {floor(fc_code/16)-2*floor(fc_code/32)}
efc5 fc5 0 vdd 0 {floor(fc_code/32)-2*floor(fc_code/64)}
efc6 fc6 0 vdd 0 {floor(fc_code/64)-2*floor(fc_code/128)}
eq0 q0 0 vdd 0 {floor(q_code/1)-2*floor(q_code/2)}
eq1 q1 0 vdd 0 {floor(q_code/2)-2*floor(q_code/4)}
eq2 q2 0 vdd 0 {floor(q_code/4)-2*floor(q_code/8)}
eq3 q3 0 vdd 0 {floor(q_code/8)-2*floor(q_code/16)}
eq4 q4 0 vdd 0 {floor(q_code/16)-2*floor(q_code/32)}
