* dac: the f dac's taps at codes 0, 16 and 31 and its fine step (16 to 17), fed as in place
* The control path as the macro has it (benches/model_control.inc): the bias cell's span levels,
* analog ground from agnd_buf, both dacs on the span (the q dac held at code 16), and the f dac's
* taps loaded by their real load, the input gates of two vcbufp (tp) and two vcbufn (tn), each
* buffer driving its eres. Those cells are their schematics, included here; the dacs are the
* cells that signoff supplies (extracted, in signoff/dac.toml).
.include $ROOT/build/cells/bias.spice
.include $ROOT/build/cells/agnd_buf.spice
.include $ROOT/build/cells/vcbufp.spice
.include $ROOT/build/cells/vcbufn.spice
.include $ROOT/build/cells/eres.spice

* f code 0 to start with; q code 16 (b4 set)
.param code_f0=0 code_f1=0 code_f2=0 code_f3=0 code_f4=0
.param code_q0=0 code_q1=0 code_q2=0 code_q3=0 code_q4={vdd}
.include $ROOT/benches/model_control.inc

* every node 1e12 ohm to ground: the extracted strings' rppd leave the matrix singular at the first
* Newton step, and gmin stepping took 50 s for each op; 2 pA against the strings' 13 uA
.option rshunt=1e12

* replicas of the eres device at vsg 1.095, 1.1 and 1.105 V, for its threshold from sqrt(id) at
* 1.1 V (as benches/bias.sp reads it from a sweep)
vts ts 0 2.5
vtg1 tg1 0 1.405
vtg2 tg2 0 1.4
vtg3 tg3 0 1.395
vts1 ts ts1 0
vts2 ts ts2 0
vts3 ts ts3 0
xrt1 tg1 tg1 ts1 ts1 sg13_hv_pmos w=6u l=1u ng=1 m=1
xrt2 tg2 tg2 ts2 ts2 sg13_hv_pmos w=6u l=1u ng=1 m=1
xrt3 tg3 tg3 ts3 ts3 sg13_hv_pmos w=6u l=1u ng=1 m=1

.control
* op1: f code 0, and the threshold
op
let vd = v(vdd)
let vt = real(1.1 - sqrt(abs(i(vts2)))*0.01/(sqrt(abs(i(vts3))) - sqrt(abs(i(vts1)))))
* op2: code 16 (b4)
alter vf4 dc = op1.vd
op
* op3: code 17 (b4 b0)
alter vf0 dc = op1.vd
op
* op4: code 31 (every bit)
alter vf1 dc = op1.vd
alter vf2 dc = op1.vd
alter vf3 dc = op1.vd
op

* tap voltages about agnd (mV); the overdrive that a tap pair sets in eres, (tp - tn)/2 - vt,
* and its step from code 16 to 17: f0 follows the overdrive (R = 1/(4 k vov)), so one fine step
* must stay inside the trim's window, f0 4.0 MHz +-2% (the specification's f0_trim)
let vt_mv = op1.vt*1e3
let tp0_mv = (op1.tpf - op1.agnd)*1e3
let tn0_mv = (op1.tnf - op1.agnd)*1e3
let tp16_mv = (op2.tpf - op2.agnd)*1e3
let tn16_mv = (op2.tnf - op2.agnd)*1e3
let tp31_mv = (op4.tpf - op4.agnd)*1e3
let tn31_mv = (op4.tnf - op4.agnd)*1e3
let vov0_mv = (op1.tpf - op1.tnf)/2*1e3 - vt_mv
let vov16_mv = (op2.tpf - op2.tnf)/2*1e3 - vt_mv
let vov31_mv = (op4.tpf - op4.tnf)/2*1e3 - vt_mv
let vov17_mv = (op3.tpf - op3.tnf)/2*1e3 - vt_mv
let step16_pct = 100*(vov17_mv/vov16_mv - 1)
print tp0_mv
print tn0_mv
print tp16_mv
print tn16_mv
print tp31_mv
print tn31_mv
print vt_mv
print vov0_mv
print vov16_mv
print vov31_mv
print step16_pct
.endc
.end
