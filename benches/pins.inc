* supplies, input and code pins of the fixture; the deck sets .param fcode and qcode
* the pwl ramps serve a power-up transient with uic only: op and ac take the dc values

vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vddl vddl 0 dc {vdd} pwl(0 0 5u {vdd})
iin 0 iin dc 0 ac 1

.param code_f0={vdd*(floor(fcode/1)-2*floor(fcode/2))}
.param code_f1={vdd*(floor(fcode/2)-2*floor(fcode/4))}
.param code_f2={vdd*(floor(fcode/4)-2*floor(fcode/8))}
.param code_f3={vdd*(floor(fcode/8)-2*floor(fcode/16))}
.param code_f4={vdd*(floor(fcode/16)-2*floor(fcode/32))}
.param code_q0={vdd*(floor(qcode/1)-2*floor(qcode/2))}
.param code_q1={vdd*(floor(qcode/2)-2*floor(qcode/4))}
.param code_q2={vdd*(floor(qcode/4)-2*floor(qcode/8))}
.param code_q3={vdd*(floor(qcode/8)-2*floor(qcode/16))}
.param code_q4={vdd*(floor(qcode/16)-2*floor(qcode/32))}
vf0 vf0 0 dc {code_f0} pwl(0 0 5u {code_f0})
vf1 vf1 0 dc {code_f1} pwl(0 0 5u {code_f1})
vf2 vf2 0 dc {code_f2} pwl(0 0 5u {code_f2})
vf3 vf3 0 dc {code_f3} pwl(0 0 5u {code_f3})
vf4 vf4 0 dc {code_f4} pwl(0 0 5u {code_f4})
vq0 vq0 0 dc {code_q0} pwl(0 0 5u {code_q0})
vq1 vq1 0 dc {code_q1} pwl(0 0 5u {code_q1})
vq2 vq2 0 dc {code_q2} pwl(0 0 5u {code_q2})
vq3 vq3 0 dc {code_q3} pwl(0 0 5u {code_q3})
vq4 vq4 0 dc {code_q4} pwl(0 0 5u {code_q4})
