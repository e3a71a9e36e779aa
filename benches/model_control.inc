* the control path as fed in place, for the model's fit (simtester/model.py): bias cell, analog ground
* buffer, both dacs on the span levels, the six control buffers, each pair loaded with its electronic
* resistors (one on r1, one on r2, two on r3) whose a node sits at agnd as x1, x2 and n3 do
* the deck gives vdd and the code sources' levels {code_f0} .. {code_q4} (0 or vdd)

vvdd vdd 0 dc {vdd}
xbias vdd 0 agnd vhp vlp vln vhn nb pb nc pc bias
xagnd vdd 0 agnd agnd nb pb agnd_buf
cwa agnd 0 200f

* code pins through 1 kohm, as on the tester's fixture
vf0 vf0 0 dc {code_f0}
vf1 vf1 0 dc {code_f1}
vf2 vf2 0 dc {code_f2}
vf3 vf3 0 dc {code_f3}
vf4 vf4 0 dc {code_f4}
vq0 vq0 0 dc {code_q0}
vq1 vq1 0 dc {code_q1}
vq2 vq2 0 dc {code_q2}
vq3 vq3 0 dc {code_q3}
vq4 vq4 0 dc {code_q4}
rf0 vf0 f0 1k
rf1 vf1 f1 1k
rf2 vf2 f2 1k
rf3 vf3 f3 1k
rf4 vf4 f4 1k
rq0 vq0 q0 1k
rq1 vq1 q1 1k
rq2 vq2 q2 1k
rq3 vq3 q3 1k
rq4 vq4 q4 1k

xdacf vdd 0 vhp vlp vln vhn f0 f1 f2 f3 f4 tpf tnf dac
xdacq vdd 0 vhp vlp vln vhn q0 q1 q2 q3 q4 tpq tnq dac

* one buffer a control node, feedback joined to the output as at the level above
xbp1 vdd 0 tpf vcp1 vcp1 nb pb nc pc vcbufp
xbn1 vdd 0 tnf vcn1 vcn1 nb pb nc pc vcbufn
xbp2 vdd 0 tpf vcp2 vcp2 nb pb nc pc vcbufp
xbn2 vdd 0 tnf vcn2 vcn2 nb pb nc pc vcbufn
xbp3 vdd 0 tpq vcp3 vcp3 nb pb nc pc vcbufp
xbn3 vdd 0 tnq vcn3 vcn3 nb pb nc pc vcbufn

* ac injections into the r1 pair's control nodes, for the buffers' output impedance
ivp1 0 vcp1 dc 0 ac 0
ivn1 0 vcn1 dc 0 ac 0

* the loads: r1 and r2 one pair each, r3 two, each a node held at agnd
va1 a1 agnd 0
va2 a2 agnd 0
va3 a3 agnd 0
xr1 a1 vcp1 vcn1 eres
xr2 a2 vcp2 vcn2 eres
xr3a a3 vcp3 vcn3 eres
xr3b a3 vcp3 vcn3 eres

.nodeset v(nb)=0.9 v(pb)={vdd-1.1} v(xbias.pg)={vdd-1} v(xbias.nt)=0.9 v(agnd)={vdd/2}
