* winquad on its test fixture: input source, code pins, output loads
* the deck gives vdd, vddl, iin's source and the code sources vf0..vf4, vq0..vq4

* input: a high-impedance current source
rin iin 0 1meg
cin iin 0 0.5p

* code pins through 1 kohm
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

xdut vdd 0 iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 winquad

* each output read in a 0 v source, then into the next stage's input
vibp ibp ibp_l 0
vibr ibr ibr_l 0
vihp ihp ihp_l 0
xlbp vddl ibp_l nextstage
xlbr vddl ibr_l nextstage
xlhp vddl ihp_l nextstage

* the next stage: an isplit input on a supply of its own, biased by its own bias cell
.subckt nextstage vsup in
rg1 vsup ag 200k
rg2 ag 0 200k
cg ag 0 10p
xb vsup 0 ag vhp vlp vln vhn nb pb nc pc bias
xs vsup 0 in o2 o4 nb pb nc pc isplit
ro2 o2 ag 1k
ro4 o4 ag 1k
.ends nextstage

* starting guesses at the designed state: the op's homotopy alone can end in a nan
.nodeset v(agnd)={vdd/2} v(xdut.x1)={vdd/2} v(xdut.x2)={vdd/2} v(xdut.xmacro.xcore.n1)={vdd/2} v(xdut.xmacro.xcore.n2)={vdd/2}
+ v(xdut.xmacro.i2)={vdd/2} v(xdut.xmacro.nb)=0.92 v(xdut.xmacro.pb)={vdd-0.94} v(xdut.xmacro.nc)=1.42 v(xdut.xmacro.pc)={vdd-1.42}
+ v(iin)=0.92 v(ibp_l)=0.92 v(ibr_l)=0.92 v(ihp_l)=0.92
+ v(xdut.vcp1)={vdd/2+1} v(xdut.vcp2)={vdd/2+1} v(xdut.vcp3)={vdd/2+1} v(xdut.vcn1)={vdd/2-1} v(xdut.vcn2)={vdd/2-1} v(xdut.vcn3)={vdd/2-1}
