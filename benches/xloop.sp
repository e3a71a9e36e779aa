* xloop: both mo-dvcc x loops in place, broken at xfb, and the port phase at 4 MHz, f codes 0 16 31
.param fcode=16 qcode=16 xloop1=0 xloop2=0
.include netlist/winquad.spice
.include benches/harness.inc
.include benches/probes.inc
.include benches/pins.inc
xdut vdd 0 iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 winquad_xloop

.control
foreach code 0 16 31
  alterparam fcode = $code
  reset
  op
  let agnd_error = v(agnd) / (v(vdd) / 2) - 1
  let x1_mv = 1000 * (v(xdut.x1) - v(agnd))
  let x2_mv = 1000 * (v(xdut.x2) - v(agnd))
  echo "f code $code: x1 $&x1_mv mV, x2 $&x2_mv mV from agnd"
  if (abs(agnd_error) lt 0.02) and (abs(x1_mv) lt 80) and (abs(x2_mv) lt 80)

    * port phase: ihp copies i(x1), ibp copies i(x2), ideally v(y) / r, real
    alter @iin[acmag] = 1
    alter @v.xdut.vbreak1[acmag] = 0
    alter @v.xdut.vbreak2[acmag] = 0
    ac lin 1 4meg 4meg
    let port1 = i(vihp) / (v(xdut.xmacro.xcore.n2) - v(xdut.xmacro.i2))
    let port2 = i(vibp) / (v(xdut.xmacro.xcore.n1) - v(agnd))
    wrdata port1_$code port1
    wrdata port2_$code port2

    * x loops from 50 MHz up, where the filter's own loop through y no longer holds x
    alter @iin[acmag] = 0
    alter @v.xdut.vbreak1[acmag] = 1
    ac dec 40 50meg 5g
    let loop1 = -v(xdut.x1) / v(xdut.xfb1)
    wrdata loop1_$code loop1
    alter @v.xdut.vbreak1[acmag] = 0
    alter @v.xdut.vbreak2[acmag] = 1
    ac dec 40 50meg 5g
    let loop2 = -v(xdut.x2) / v(xdut.xfb2)
    wrdata loop2_$code loop2
  else
    echo "f code $code: the macro is not at its designed state, no figures"
  end
end
.endc
.end
