* agnd: loop gain of the analog-ground buffer in place, broken at fb, codes 16 16
.param fcode=16 qcode=16
.include netlist/winquad.spice
.include benches/harness.inc
.include benches/probes.inc
.include benches/pins.inc
xdut vdd 0 iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 winquad_agnd

.control
op
let supply = v(vdd)
let agnd_error_pct = 100 * (v(agnd) / (supply / 2) - 1)
let nb = v(xdut.xmacro.nb)
let pb = supply - v(xdut.xmacro.pb)
print agnd_error_pct
if (abs(agnd_error_pct) lt 2) and (nb gt 0.5) and (nb lt 1.5) and (pb gt 0.5) and (pb lt 1.5)
  alter @iin[acmag] = 0
  ac dec 40 10 2g
  let loop = -v(agnd) / v(xdut.agndfb)
  wrdata agnd_loop.txt loop
else
  echo "agnd or the bias is not at its designed state: no loop gain"
end
.endc
.end
