* winquad macro: bias, analog ground, trim dacs, control buffers, input splitter, core
* winquad_open brings out each feedback loop's output and sense nets, so that a
* bench can open one loop in place; winquad joins them

.include core.spice

.subckt winquad_open vdd vss iin ibp ibr ihp agnd agndfb f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
+ x1 xfb1 x2 xfb2 vcp1 fbp1 vcn1 fbn1 vcp2 fbp2 vcn2 fbn2 vcp3 fbp3 vcn3 fbn3

xbias vdd vss agnd vhp vlp vln vhn nb pb nc pc bias
xagnd vdd vss agnd agndfb nb pb agnd_buf

* f dac sets r1 and r2, q dac sets r3
xdacf vdd vss vhp vlp vln vhn f0 f1 f2 f3 f4 tpf tnf dac
xdacq vdd vss vhp vlp vln vhn q0 q1 q2 q3 q4 tpq tnq dac

* one buffer for every control node: r1 and r2 never share one
xbp1 vdd vss tpf vcp1 fbp1 nb pb nc pc vcbufp
xbn1 vdd vss tnf vcn1 fbn1 nb pb nc pc vcbufn
xbp2 vdd vss tpf vcp2 fbp2 nb pb nc pc vcbufp
xbn2 vdd vss tnf vcn2 fbn2 nb pb nc pc vcbufn
xbp3 vdd vss tpq vcp3 fbp3 nb pb nc pc vcbufp
xbn3 vdd vss tnq vcn3 fbn3 nb pb nc pc vcbufn

xsplit vdd vss iin i2 ibr nb pb nc pc gsp gsp isplit
xcore vdd vss agnd x1 xfb1 x2 xfb2 vcp1 vcn1 vcp2 vcn2 vcp3 vcn3 nb pb nc pc i2 ibp ibr ihp core_open

* wiring, estimated; on each tap line 20 fF from the dac to its two buffers and 10 fF of the dac's
* own tree output (the estimate its schematic carried; the drawn dac extracts 5.6 fF on tp, 5.0 on tn)
xwa agnd vss cparasitic C=200f
xwf tpf vss cparasitic C=30f
xwg tnf vss cparasitic C=30f
xwq tpq vss cparasitic C=30f
xwr tnq vss cparasitic C=30f
.ends winquad_open

.subckt winquad vdd vss iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
xmacro vdd vss iin ibp ibr ihp agnd agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
+ x1 x1 x2 x2 vcp1 vcp1 vcn1 vcn1 vcp2 vcp2 vcn2 vcn2 vcp3 vcp3 vcn3 vcn3 winquad_open
.ends winquad
