* winquad with its loops opened in place for the agnd and xloop benches
* each break is a series source from a loop's output to its sense input: v(out) - v(sense) = the ac stimulus

.subckt winquad_agnd vdd vss iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
xmacro vdd vss iin ibp ibr ihp agnd agndfb f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
+ x1 x1 x2 x2 vcp1 vcp1 vcn1 vcn1 vcp2 vcp2 vcn2 vcn2 vcp3 vcp3 vcn3 vcn3 winquad_open
vbreak agnd agndfb dc 0 ac 1
.ends winquad_agnd

.subckt winquad_xloop vdd vss iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
xmacro vdd vss iin ibp ibr ihp agnd agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
+ x1 xfb1 x2 xfb2 vcp1 vcp1 vcn1 vcn1 vcp2 vcp2 vcn2 vcn2 vcp3 vcp3 vcn3 vcn3 winquad_open
vbreak1 x1 xfb1 dc 0 ac {xloop1}
vbreak2 x2 xfb2 dc 0 ac {xloop2}
.ends winquad_xloop
