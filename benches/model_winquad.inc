* winquad as its Verilog-A model (model/winquad.va, loaded with `osdi build/winquad.osdi`): the blocks of
* netlist/winquad.spice and netlist/core.spice, each a module, joined as there
* the including deck gives the model cards wq_bias wq_agnd wq_dac wq_vcbufp wq_vcbufn wq_isplit
* wq_modvcc wq_eres wq_cpair wq_zload (simtester/model.py fits them from the block benches), and the
* core's wire and well loads per net (netlist/core.spice, netlist/winquad.spice) as parameters c_NET

.subckt winquad_model vdd vss iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4
+ c_n1=0 c_n2=0 c_n3=0 c_x1=0 c_x2=0 c_vcp1=0 c_vcp2=0 c_vcp3=0 c_agnd=0 c_tpf=0 c_tnf=0 c_tpq=0 c_tnq=0

nbias agnd vhp vlp vln vhn wq_bias
nagnd vdd vss agnd wq_agnd

* f dac sets r1 and r2, q dac sets r3
ndacf vdd vss vhp vlp vln vhn f0 f1 f2 f3 f4 tpf tnf wq_dac
ndacq vdd vss vhp vlp vln vhn q0 q1 q2 q3 q4 tpq tnq wq_dac

* one buffer for every control node
nbp1 vss tpf vcp1 wq_vcbufp
nbn1 vss tnf vcn1 wq_vcbufn
nbp2 vss tpf vcp2 wq_vcbufp
nbn2 vss tnf vcn2 wq_vcbufn
nbp3 vss tpq vcp3 wq_vcbufp
nbn3 vss tnq vcn3 wq_vcbufn

nsplit vss iin n3 ibr wq_isplit

* integrator 1: v(x1) = agnd + v(n2) - v(n3), i(x1) into n1 and ihp
ndvcc1 vss agnd n2 n3 x1 n1 ihp zd1 zd2 wq_modvcc
nload1 vss zd1 wq_zload
nload2 vss zd2 wq_zload

* integrator 2: v(x2) = agnd + v(n1) - agnd, -i(x2) into n2, +i(x2) into n3, ibp, ibr
ndvcc2 vss agnd n1 agnd x2 n3 ibp ibr n2 wq_modvcc

* r1, r2, and r3 as two pairs
nr1 x1 vcp1 vcn1 wq_eres
nr2 x2 vcp2 vcn2 wq_eres
nr3a n3 vcp3 vcn3 wq_eres
nr3b n3 vcp3 vcn3 wq_eres

nc n1 n2 vss wq_cpair

* wire and well loads of the transistor netlists, net by net
cwn1 n1 vss {c_n1}
cwn2 n2 vss {c_n2}
cwn3 n3 vss {c_n3}
cwx1 x1 vss {c_x1}
cwx2 x2 vss {c_x2}
cwp1 vcp1 vss {c_vcp1}
cwp2 vcp2 vss {c_vcp2}
cwp3 vcp3 vss {c_vcp3}
cwa agnd vss {c_agnd}
cwf tpf vss {c_tpf}
cwg tnf vss {c_tnf}
cwq tpq vss {c_tpq}
cwr tnq vss {c_tnq}
.ends winquad_model
