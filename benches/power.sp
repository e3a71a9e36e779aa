* winquad power: the macro's own supply current after power-up, codes at mid scale
.include $ROOT/netlist/winquad.spice
.include $ROOT/benches/harness.inc
xdut vdd 0 iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 winquad

* macro supply ramps from 0; loads and input on a supply of their own
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddl vddl 0 dc {vdd} pwl(0 0 10u {vdd})
iin 0 iin dc 0
vf0 vf0 0 dc 0 pwl(0 0 10u 0)
vf1 vf1 0 dc 0 pwl(0 0 10u 0)
vf2 vf2 0 dc 0 pwl(0 0 10u 0)
vf3 vf3 0 dc 0 pwl(0 0 10u 0)
vf4 vf4 0 dc {vdd} pwl(0 0 10u {vdd})
vq0 vq0 0 dc 0 pwl(0 0 10u 0)
vq1 vq1 0 dc 0 pwl(0 0 10u 0)
vq2 vq2 0 dc 0 pwl(0 0 10u 0)
vq3 vq3 0 dc 0 pwl(0 0 10u 0)
vq4 vq4 0 dc {vdd} pwl(0 0 10u {vdd})

.include $ROOT/benches/nodeset.inc

.control
save v(xdut.xmacro.nb) v(agnd) i(vdd)

* reference: the operating point at the designed state
op
let idd = -i(vdd)
let nb = v(xdut.xmacro.nb)
let ag = v(agnd)
set idd_op = "$&idd"
set nb_op = "$&nb"
set agnd_op = "$&ag"

* from all nodes at 0 v, the supply ramped over 10 us
tran 20n 40u 0 20n uic
meas tran idd_end avg i(vdd) from=35u to=40u
meas tran nb_end find v(xdut.xmacro.nb) at=40u
meas tran agnd_end find v(agnd) at=40u
let settled = abs(nb_end / $nb_op - 1) lt 0.01 & abs(agnd_end / $agnd_op - 1) lt 0.01 & abs(-idd_end / $idd_op - 1) lt 0.02
let p_mw = -idd_end * 3.3 * 1000
let idd_ma = -idd_end * 1000
echo "operating point: idd $idd_op A, nb $nb_op V, agnd $agnd_op V"
print nb_end agnd_end idd_ma
if settled
  print p_mw
else
  echo "the macro did not settle onto its operating point: no figure"
end
.endc
.end
