* noise: output noise of ibp from .noise, 10 kHz to 100 MHz, against the 20 uA p-p signal, codes 16 16
.param fcode=16 qcode=16
.include netlist/winquad.spice
.include benches/harness.inc
.include benches/pins.inc
xdut vdd 0 iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 winquad

* ibp sensed as a voltage, 1 V a A
hsense nsense 0 vibp 1
rsense nsense 0 1meg

.control
op
let agnd_error = v(agnd) / (v(vdd) / 2) - 1
let x1_mv = 1000 * (v(xdut.x1) - v(agnd))
let x2_mv = 1000 * (v(xdut.x2) - v(agnd))
if (abs(agnd_error) lt 0.02) and (abs(x1_mv) lt 80) and (abs(x2_mv) lt 80)
  noise v(nsense) iin dec 20 10k 100meg
  setplot noise2
  let noise_na = 1e9 * onoise_total
  let dr_db = 20 * log10(10e-6 / sqrt(2) / onoise_total)
  print noise_na
  print dr_db
else
  echo "the macro is not at its designed state: no noise figure"
end
.endc
.end
