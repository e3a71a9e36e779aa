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
xs vsup 0 in o2 o4 nb pb nc pc gs gs isplit
ro2 o2 ag 1k
ro4 o4 ag 1k
.ends nextstage
