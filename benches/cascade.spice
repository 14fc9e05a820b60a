* the cascade with its source and load
.include codes.spice

* defaults for a run by hand; signoff appends each corner's values
.param vdd=1.8 vcm=0.8 iref=10u
.param cm_ac=0
.param amplitude=0 frequency=2meg
.param ac_p=0.5 ac_n=0.5

vvcm vcm 0 dc {vcm} ac {cm_ac}
iiref vdd iref {iref}

* 50 ohm differential source at vcm
vinp sourcep 0 dc {vcm} ac {ac_p} sin({vcm} {amplitude/4} {frequency})
vinn sourcen 0 dc {vcm} ac {ac_n} 180 sin({vcm} {-amplitude/4} {frequency})
rsourcep sourcep inp 25
rsourcen sourcen inn 25

xdut inp inn bpp bpn vcm iref
+ fca0 fca1 fca2 fca3 fca4 fca5 fca6 qa0 qa1 qa2 qa3 qa4
+ fcb0 fcb1 fcb2 fcb3 fcb4 fcb5 fcb6 qb0 qb1 qb2 qb3 qb4 vdd 0 zarqbp4

cloadp bpp 0 2p
cloadn bpn 0 2p

* code bits follow the supply, so they ramp with it at power-up
efca0 fca0 0 vdd 0 {floor(fca_code/1)-2*floor(fca_code/2)}
efca1 fca1 0 vdd 0 {floor(fca_code/2)-2*floor(fca_code/4)}
efca2 fca2 0 vdd 0 {floor(fca_code/4)-2*floor(fca_code/8)}
efca3 fca3 0 vdd 0 {floor(fca_code/8)-2*floor(fca_code/16)}
efca4 fca4 0 vdd 0 {floor(fca_code/16)-2*floor(fca_code/32)}
efca5 fca5 0 vdd 0 {floor(fca_code/32)-2*floor(fca_code/64)}
efca6 fca6 0 vdd 0 {floor(fca_code/64)-2*floor(fca_code/128)}
eqa0 qa0 0 vdd 0 {floor(qa_code/1)-2*floor(qa_code/2)}
eqa1 qa1 0 vdd 0 {floor(qa_code/2)-2*floor(qa_code/4)}
eqa2 qa2 0 vdd 0 {floor(qa_code/4)-2*floor(qa_code/8)}
eqa3 qa3 0 vdd 0 {floor(qa_code/8)-2*floor(qa_code/16)}
eqa4 qa4 0 vdd 0 {floor(qa_code/16)-2*floor(qa_code/32)}
efcb0 fcb0 0 vdd 0 {floor(fcb_code/1)-2*floor(fcb_code/2)}
efcb1 fcb1 0 vdd 0 {floor(fcb_code/2)-2*floor(fcb_code/4)}
efcb2 fcb2 0 vdd 0 {floor(fcb_code/4)-2*floor(fcb_code/8)}
efcb3 fcb3 0 vdd 0 {floor(fcb_code/8)-2*floor(fcb_code/16)}
efcb4 fcb4 0 vdd 0 {floor(fcb_code/16)-2*floor(fcb_code/32)}
efcb5 fcb5 0 vdd 0 {floor(fcb_code/32)-2*floor(fcb_code/64)}
efcb6 fcb6 0 vdd 0 {floor(fcb_code/64)-2*floor(fcb_code/128)}
eqb0 qb0 0 vdd 0 {floor(qb_code/1)-2*floor(qb_code/2)}
eqb1 qb1 0 vdd 0 {floor(qb_code/2)-2*floor(qb_code/4)}
eqb2 qb2 0 vdd 0 {floor(qb_code/4)-2*floor(qb_code/8)}
eqb3 qb3 0 vdd 0 {floor(qb_code/8)-2*floor(qb_code/16)}
eqb4 qb4 0 vdd 0 {floor(qb_code/16)-2*floor(qb_code/32)}
