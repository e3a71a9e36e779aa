* isplit for the model's fit (simtester/model.py): fed as in place, its bias from the bias cell, the
* input from the tester's current source with 1 Mohm and 0.5 pF to vss, o2 into a node held at agnd
* (the filter's n3) and o4 into the next stage's input (benches/harness.inc); the deck gives vdd
vvdd vdd 0 dc {vdd}
vagnds agnds 0 dc {vdd/2}
ragnd agnds agnd 1
xbias vdd 0 agnd vhp vlp vln vhn nb pb nc pc bias
xsp1 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsp2 vhp vlp 0 rppd w=0.5u l=252u b=0 m=1
xsn1 vln vhn 0 rppd w=0.5u l=252u b=0 m=1
xsn2 vln vhn 0 rppd w=0.5u l=252u b=0 m=1

iin 0 src dc 0 ac 0
rin src 0 1meg
cin src 0 0.5p
* vpin reads the current that enters the pin
vpin src iin dc 0
xdut vdd 0 iin o2 o4 nb pb nc pc g g isplit

* o2 held at agnd, with a stimulus for its output admittance; o4 into the next stage
vo2 o2 agnd dc 0 ac 0
vo4 o4 nin dc 0
vddl vddl 0 dc {vdd}
xnext vddl nin nextstage

* the next stage as on the tester's fixture (benches/harness.inc): an isplit input on a supply of its own
.subckt nextstage vsup in
rg1 vsup ag 200k
rg2 ag 0 200k
cg ag 0 10p
xb vsup 0 ag vhp vlp vln vhn nb pb nc pc bias
xs vsup 0 in o2 o4 nb pb nc pc gs gs isplit
ro2 o2 ag 1k
ro4 o4 ag 1k
.ends nextstage

.nodeset v(xbias.pg)={vdd-1} v(xbias.nt)=0.9 v(pb)={vdd-1} v(nb)=0.9
.nodeset v(xnext.xb.pg)={vdd-1} v(xnext.xb.nt)=0.9 v(xnext.pb)={vdd-1} v(xnext.nb)=0.9
