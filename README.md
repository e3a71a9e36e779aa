# Winquad

Winquad is a trimmable current-mode biquad hard macro for IHP SG13G2 on the 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cap_cmim capacitors. It selects the 4.0 MHz
carrier of an inductive position sensor. After production trim its bandpass centre is
4.0 MHz within 2% and its Q is 2.0 within 10%, from 3.0 to 3.6 V and -40 to 125 C. The
bandpass (ibp), bandreject (ibr) and highpass (ihp) outputs are currents and are available
at the same time.

## Circuit

The filter is the two-MO-DVCC current-mode universal biquad with grounded capacitors. Each of
its three resistors is an electronic resistor (`eres`), a diode-connected pair of
sg13_hv_pmos devices between control voltages placed symmetrically about analog ground. Each
device sits in its own n-well with its body on its source, so the pair's even harmonics
cancel and its threshold does not follow the signal. f0 follows R1 and R2, and Q follows R3
alone.

```
 iin --> isplit --(-iin)--> n3 ----------------------------+
            \--(-iin)------------------------------> (+) --> ibr
 modvcc 1: x1 = agnd + v(n2) - v(n3), i(x1) -> n1, ihp       |
 modvcc 2: x2 = agnd + v(n1) - agnd,  -i(x2) -> n2, +i(x2) -> n3, ibp, ibr
 C1, C2 (cpair) on n1 and n2; R1 on x1, R2 on x2, R3 on n3
 bias -> span levels -> dac (f), dac (q) -> six vcbuf -> control pairs of R1, R2, R3
 agnd_buf -> agnd
```

| Cell | Ports | Function |
|---|---|---|
| modvcc | vdd vss ref y1 y2 x xfb zp1 zp2 zp3 zn1 nb pb nc pc | V(x) = V(ref) + V(y1) - V(y2); three copies of I(x) out, one inverted |
| eres | a vcp vcn | R = 1 / (4 k Vov); R3 is two in parallel |
| cpair | n1 n2 vss | C1 = C2 = 5 pF, four interleaved units each, 230 ohm rppd lead in series |
| isplit | vdd vss iin o2 o4 nb pb nc pc | class-A input splitter, 30 uA, two inverted copies of iin |
| bias | vdd vss agnd vhp vlp vln vhn nb pb nc pc | beta multiplier on rppd with start-up; eres replicas set the span levels |
| agnd_buf | vdd vss out fb nb pb | rppd divider and two-stage Miller follower |
| dac | vdd vss vhp vlp vln vhn b0..b4 tp tn | mirrored rppd strings, 5-bit single-device switch trees (typed out by tools/dacgen.py) |
| vcbufp, vcbufn | vdd vss in out fb nb pb nc pc | control-line buffers, one per control node |
| zload | vdd vss in pb | dummy load for unused z outputs |

The leaf cells are hand-written subcircuits in cells/*.spice with the reasons for their sizes
beside the devices; tools/spice2sch.py types each out as an xschem schematic (cells/*.sch),
and xschem netlists the schematics for simulation. netlist/core.spice and
netlist/winquad.spice are the hand-written levels above. The top ports are vdd vss iin ibp
ibr ihp agnd f0..f4 q0..q4.

The input splitter's copies are inverted, so from pin to pin the bandpass is in phase with
iin at f0 (the plan's sign convention gives 180 deg); the macro bench checks 0 +- 10 deg. A
230 ohm rppd in series with each integrating capacitor adds a lead that cancels the nominal
excess lag of the two integrator loops, which would otherwise limit the notch to about 21 dB.

## Trim

trim/ is the production trim. It touches only iin, ibr, the code pins and the supplies. It
sweeps ibr / iin, fits a notch section with a common gain and delay, and reads the notch, the
bandpass peak (from ibr - iin) and the notch width. The f code is searched on the peak
against 4.0 MHz, predicted from the dac's nominal steps and then walked until two neighbouring
codes bracket the target; the q code follows from the Q read off the notch. A trim that
cannot converge reports pass = 0 with its best codes. trim/tester.py is the simulated tester
(one ngspice shared library for a whole trim) and is the only part a real tester replaces.

## Building and checking

| Command | What it does |
|---|---|
| `make cells` | schematics and their netlists in build/cells |
| `make test` | the unit tests of the measurement and trim code (pytest) |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `.ci/run` | all of the above from a clean tree, then the run time and the open items |

The test command is `make test`. The sign-off is the machine's `signoff` command, which this
project needs and does not provide; the project writes benches, not checks. Its verdict is
its last line, and only SIGNOFF PASS is signed off. While open items remain, the verdict is
SIGNOFF OPEN; every open item is a row of signoff/pending.

Benches are listed in signoff/winquad.toml. Plain ngspice decks are in benches/; the benches
that must trim first or need a robust operating point are command benches in trim/bench.py
(`python3 -m trim.bench JOB`). One bench at one corner while designing:

    signoff sim signoff/winquad.toml trim --corner typical --samples 0

## Results

All figures below come from transistor-level simulation of the schematics (not an extracted
layout, not a model), from the signoff run of `.ci/run` on a clean clone of the project on
2026-12-24 (84 min 53 s; verdict SIGNOFF FAIL, the rows it failed are now in signoff/pending), unless a row says otherwise. The run's own table is build/signoff/winquad/spec/table.md.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| f0 after trim (MHz) | 3.92 to 4.08 | 4.000 | 4.002 | 3.988 |
| Q after trim | 1.8 to 2.2 | 1.966 | 1.995 | 1.987 |
| trimmed codes (f, q) | | 16, 15 | 24, 23 | 8, 7 |
| notch after trim (dB) | >= 30 | 51.0 | 35.3 | 75.2 |
| bandpass THD, 20 uA p-p (dBc) | <= -40 | -43.1 | -36.1 | -43.9 |
| untrimmed span, codes 0 to 31 (MHz) | <= 3.2 and >= 5.0 | | 1.95 to 5.55 | 2.84 to 7.77 |
| agnd loop phase margin (deg) | >= 45 | 72.4 | 72.6 | 71.6 |
| x loop phase margin, dvcc 1 / 2, worst of f codes 0, 16, 31 (deg) | >= 45 | 53.5 / 51.9 | 53.8 / 52.4 | 51.9 / 50.5 |
| port phase at 4 MHz, dvcc 1 / 2, worst (deg) | budget +-0.35 | -2.15 / -2.65 | -2.46 / -2.98 | -2.41 / -2.79 |
| control buffers: worst phase margin (deg) | >= 45 | 59.5 | 61.9 | 57.1 |
| control buffers: worst Zout at 4 MHz (ohm, deg) | budget < 40 | 123, 96 | 97, 94 | 217, 101 |
| bias start-up, 10 us ramp (us) | <= 20 | 4.85 | 5.49 | 4.32 |
| eres HD2 at +-80 mV, 20 mV control asymmetry (dBc) | budget < -50 | -107 | -70 | -87 |
| dynamic range, stretch (dB) | >= 60 | 36.2 | 38.3 | 33.9 |
| carrier gain at 4.0 MHz from power-up (dB) | -1 to +1 | -0.10 (rerun of the macro bench alone after the fix, phase -9.1 deg, ibr -28.2 dB) | | |
| power at 3.3 V (mW) | <= 4.0 | 3.18 (schematic, signoff sim, typical) | | |

The notch of the slow mismatch samples that completed ranges from 24.2 to 70.0 dB, and all 11
of them meet the f0 and Q rows; the other 9 ended in a failed operating point. The macro bench
(whole macro from power-up with the carrier) printed no figure in that run, because of a
window check since fixed; its typical figure above is from a rerun of that bench alone, and the temperature
drift figure of that run is not a measurement (signoff/pending says why). The notch under
mismatch, the THD at the slow corner and the other open figures are listed in signoff/pending
with their best values.

## Status

The circuits are first-cut transistors on schematics with estimated wire loads. Not built
yet: the drawn core and its extraction, the Verilog-A model, the planted faults and the
datasheet. signoff/pending lists these and every figure that is not met yet, with its best
value. Design failures and their fixes are kept in docs/failures.md, and the design review
in doc/design_review.rst.

Python 3.11 with NumPy; pytest is installed by .ci/run from PyPI. ngspice 45, xschem and the
IHP SG13G2 kit are taken from the machine.
