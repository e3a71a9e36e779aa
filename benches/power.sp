* power: the macro's own supply current after power-up from 0 V, times 3.3 V, codes 16 16
* loads and the input source are on a supply of their own (vddl), so only the macro's vdd is read
.param fcode=16 qcode=16
.include netlist/winquad.spice
.include benches/harness.inc
.include benches/pins.inc
xdut vdd 0 iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 winquad

.control
op
let idd_op = -i(vdd)
let ref_agnd = v(agnd)
let ref_nb = v(xdut.xmacro.nb)
let ref_pb = v(xdut.xmacro.pb)
let ref_vcp1 = v(xdut.vcp1)
let ref_vcn3 = v(xdut.vcn3)

save vdd#branch agnd xdut.xmacro.nb xdut.xmacro.pb xdut.vcp1 xdut.vcn3
tran 20n 40u 0 20n uic
meas tran idd avg vdd#branch from=35u to=40u
meas tran end_agnd avg v(agnd) from=35u to=40u
meas tran end_nb avg v(xdut.xmacro.nb) from=35u to=40u
meas tran end_pb avg v(xdut.xmacro.pb) from=35u to=40u
meas tran end_vcp1 avg v(xdut.vcp1) from=35u to=40u
meas tran end_vcn3 avg v(xdut.vcn3) from=35u to=40u
let idd_ma = -1000 * idd
let idd_op_ma = 1000 * op1.idd_op
print idd_ma
print idd_op_ma
let worst = 0
foreach node agnd nb pb vcp1 vcn3
  let miss = abs(end_$node / op1.ref_$node - 1)
  if miss gt worst
    let worst = miss
  end
end
let worst_pct = 100 * worst
print worst_pct
if (worst lt 0.01) and (abs(idd_ma / idd_op_ma - 1) lt 0.02)
  let p_mw = idd_ma * 3.3
  print p_mw
else
  echo "power-up did not reach the operating point: no power figure"
end
.endc
.end
