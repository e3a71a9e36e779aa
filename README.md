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
| modvcc | vdd vss ref y1 y2 x xfb zp1 zp2 zp3 zn1 nb pb nc pc | V(x) = V(ref) + V(y1) - V(y2); three copies of I(x) out, one inverted; copies degenerated in rppd for matching |
| eres | a vcp vcn | R = 1 / (4 k Vov); R3 is two in parallel |
| cpair | n1 n2 vss | C1 = C2 = 5 pF, four interleaved units each, each unit with an rppd in series: the loop's lead on C1 (840 ohm), 21 ohm on C2 |
| isplit | vdd vss iin o2 o4 nb pb nc pc g gc | class-A input splitter, regulated common-gate input (its loop's two ends g and gc joined at the level above), two inverted copies of iin |
| bias | vdd vss agnd vhp vlp vln vhn nb pb nc pc | one beta multiplier on rppd (constant gm, about 1/RB) with its start-up: the unit current of the signal path (10.7 uA typical, 7.5 to 16.5 uA over the corners) and the span levels through eres replicas |
| agnd_buf | vdd vss out fb nb pb | rppd divider and two-stage Miller follower |
| dac | vdd vss vhp vlp vln vhn b0..b4 tp tn | mirrored rppd strings, 5-bit single-device switch trees as instance arrays (string segments typed in by tools/dacgen.py) |
| vcbufp, vcbufn | vdd vss in out fb nb pb nc pc | control-line buffers, one per control node |
| zload | vdd vss in pb | dummy load for unused z outputs |

The leaf cells are drawn xschem schematics (cells/*.sch, each with its symbol cells/*.sym),
with the reason for each size beside its device; xschem netlists them into build/cells for
simulation and LVS. In the dac's sheet the segment lengths of the two strings are typed in by
tools/dacgen.py from its step law, and a test holds the committed sheet to it. netlist/core.spice
and netlist/winquad.spice are the hand-written levels above. The top ports are vdd vss iin ibp
ibr ihp agnd f0..f4 q0..q4.

The input splitter's copies are inverted, so from pin to pin the bandpass is in phase with
iin at f0 (the plan's sign convention gives 180 deg); the macro bench checks 0 +- 10 deg. The
follower and copies of each modvcc lag about 3 deg at 4 MHz in place (core extracted), which
would limit the notch to about 20 dB. The lead that cancels it is an rppd in series with C1 (cpair): rs C w, twice 3.06 deg at
typical, the whole loop's. It follows rppd times cap_cmim, and so does the x loops' lag, whose
transconductance comes from the beta multiplier on rppd (gm about 1/RB) and whose compensation
is cap_cmim. C2 carries only 21 ohm: the bandpass output is C2's current, and a lead there
turned it against the input's copy in ibr and moved the notch 1.3 to 2.4% below the peak. What
the lag does beyond rppd times cap_cmim, with temperature at a given process, no lead on rppd
and cap_cmim follows; the lead is set where the notch at slow_hot and fast_cold meet
(doc/failures.md).

## Layout

The core's leaf cells are drawn, each by a short Magic Tcl script in layout/ that places the
kit's device generators and paints its wires and vias (`make layout`, into build/layout;
layout/extblock.py adds the EXTBlock layer that Magic leaves off rppd):

| Cell | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| modvcc | 65.3 x 102.0 | 6,659 | input pairs interleaved common-centroid with dummies; sense diode and copies in one row with their rppd degeneration and cascodes, interleaved, dummies at both ends; guard rings |
| eres | 32.1 x 9.0 | 288 | each device split in two halves, dummy m1a m2a m2b m1b dummy, every half in its own n-well and ntap ring |
| cpair | 142.6 x 99.0 | 14,116 | eight units a b b a / b a a b, each with its own rppd and the same wire to its bus; a ring of dummy strips; a vss shield between the n1 and n2 buses |

Each drawn cell has a configuration of its own (signoff/modvcc.toml, eres.toml, cpair.toml):
the kit's KLayout DRC, LVS by Magic and netgen, capacitance extraction, and one row on the cell
alone at the five corners (modvcc's x-loop phase margin, eres's HD2, cpair's C1/C2 ratio).
signoff/winquad.toml simulates the three cells extracted wherever they appear. layout/core.py
places the cells as the core's floorplan (build/layout/core.gds, 264.1 x 215.9 um, 57,007 um2
of bounding box; the cells themselves take 27,083 um2: two modvcc, four eres, one cpair) and
reports the lengths of the nets between them (build/layout/core_nets.txt), from which
netlist/core.spice takes its wire loads. `make pngs` renders doc/layout_*.png from the GDS.

![core floorplan](doc/layout_core.png)

## Trim

trim/ is the production trim. It touches only iin, ibr, the code pins and the supplies. It
sweeps ibr / iin, fits a notch section with a common gain and delay, and reads the notch, the
bandpass peak (from ibr - iin) and the notch width. The f code is searched on the geometric centre of
the notch and the peak against 4.0 MHz, predicted from the dac's nominal steps and then walked until two neighbouring
codes bracket the target; the q code follows from the Q read off the notch. A trim that
cannot converge reports pass = 0 with its best codes. trim/interface.py is what the trim needs of
a tester. simtester/ is the simulated tester, the only part a real tester replaces: one ngspice
shared library for a whole bench, one power-up transient from 0 V for each corner or sample,
and for each code pair a reload with the last operating point as its guesses (the dacs' bit
lines, code pins and switch-tree nodes set from the new codes) and a Newton op. Each bench's log
counts its power-ups, ops and ac points.

## Building and checking

| Command | What it does |
|---|---|
| `make cells` | the schematics' netlists in build/cells |
| `make layout` | the drawn cells' GDS and the core floorplan's net lengths in build/layout |
| `make pngs` | doc/layout_*.png from the layout |
| `make test` | the unit tests of the measurement and trim code (pytest) |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make crossings` | the trim and the block benches at the crossings of the ranges, summary in doc/crossings.md |
| `.ci/run` | all of the above but the crossings from a clean tree, then the run's wall and CPU time and the open items |

The test command is `make test`. The sign-off is the machine's `signoff` command, which this
project needs and does not provide; the project writes benches, not checks. Its verdict is
its last line, and only SIGNOFF PASS is signed off. While open items remain, the verdict is
SIGNOFF OPEN; every open item is a row of signoff/pending.

Benches are listed in signoff/winquad.toml. The block benches are plain ngspice decks in
benches/, each block fed from the bias cell and loaded as in place. The benches of the whole
macro are command benches in simtester/bench.py (`python3 -m simtester.bench JOB`), because the
macro's operating point is found from a power-up and not from nothing (doc/failures.md). One
bench at one corner while designing:

    signoff sim signoff/winquad.toml trim --corner typical --samples 0

`make crossings` trims the macro and runs each block's shortest bench at the eight crossings of
ss and ff with 3.0 and 3.6 V and -40 and 125 C (ss with high-value passives, ff with low-value,
as in the locked corners) and at the two pairings the other way round
(signoff/crossings/crossings.toml), and writes the notch, f0 and Q of each trim and every
block figure into doc/crossings.md. signoff/headroom.toml runs modvcc's headroom deck, which
reads devices by name, on the schematics at the five corners.

## Results

All figures below come from transistor-level simulation in the whole `signoff run
signoff/winquad.toml` of 2026-12-24 on commit aba6523 (the commits after it change documents and signoff/pending only)
(verdict SIGNOFF FAIL then: slow mismatch sample 20 gave no value, see below; 16 min 16 s on 8
cores, 124 core-minutes for the four configurations). modvcc, eres and cpair are simulated as
drawn and extracted (capacitance only, Magic), with the core's wiring from the floorplan; bias,
isplit, the dacs, the control buffers, agnd_buf and zload are schematics with estimated wire
loads. signoff's table calls such a run "schematic", because not every cell of the macro is
drawn. Its table is build/signoff/winquad/spec/table.md; the per-code notes are in each bench's
command.log.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| f0 after trim (MHz) | 3.92 to 4.08 | 3.998 | 4.019 | 3.992 |
| Q after trim | 1.8 to 2.2 | 2.015 | 2.019 | 2.008 |
| notch after trim (dB) | >= 30 | 64.1 | 44.3 | 34.4 |
| bandpass THD, 20 uA p-p (dBc) | <= -40 | -46.4 | -46.8 | -44.2 |
| untrimmed span, codes 0 to 31 (MHz) | <= 3.2 and >= 5.0 | | 1.93 to 5.67 | 2.81 to 8.27 |
| carrier gain at 4.0 MHz from power-up (dB) | -1 to +1 | +0.09 | +0.14 | +0.28 |
| agnd loop phase margin (deg) | >= 45 | 71.9 | 73.9 | 68.5 |
| x loop phase margin, dvcc 1 / 2, worst of f codes 0, 16, 31 (deg) | >= 45 | 69.5 / 69.9 | 71.7 / 72.0 | 66.6 / 67.2 |
| port phase at 4 MHz, dvcc 1, f codes 0 / 16 / 31 (deg) | budget +-0.35 | +4.19 / +0.77 / -1.31 | +5.46 / +1.59 / -0.70 | +2.86 / -0.21 / -2.21 |
| control buffers: worst phase margin (deg) | >= 45 | 51.1 | 52.2 | 48.2 |
| bias start-up, 10 us ramp (us) | <= 20 | 6.1 | 7.1 | 5.3 |
| eres HD2 at +-80 mV, 20 mV control asymmetry (dBc), eres extracted | budget < -50 | -110 | -70 | -87 |
| power at 3.3 V (mW) | <= 4.0 | 3.81 | | |
| dynamic range, stretch (dB) | >= 60 | 37.0 | 39.2 | 34.6 |
| f0 drift, -40 to 125 C, codes held, stretch (%) | <= 10 | 3.43 | | |

The drawn cells' own configurations, extracted: modvcc's x-loop phase margin 66.6 to 67.7 deg
(`signoff run signoff/modvcc.toml` of 2026-12-24 on eabe426), eres's HD2 -70.3 dBc at worst, cpair's C1/C2 - 1 within 0.0014% (limit 0.5%), both in the same run as the table;
each is clean in the kit's DRC and matches in LVS.

Mismatch, slow corner, 20 samples with the trim rerun on each (same run): sample 20's power-up
transient stopped at 2.32 us with 'timestep too small' and gave no value, so the rows
mismatch_yield and notch_mismatch are open (signoff/pending). The same sample powers up with
modvcc's schematic, and with the extracted modvcc once the 27 rppd bodies that the extraction
leaves as nodes of their own are tied down in a copy of the deck (doc/failures.md). The other 19 meet the f0 and Q rows: f0 3.960 to 4.040 MHz (sigma 0.025),
Q 1.978 to 2.026 (sigma 0.015), notch 33.8 to 64.1 dB (sigma 7.7). The worst offset of the six
control buffers is 8.68 mV (row vcbuf_offset_mismatch, at most 10 mV).

The port phase at f codes 0 and 31 is outside the +-0.35 deg budget of the plan. The lead of
Cx/C is held by the trim at the trimmed code only, and at a fixed 4 MHz it grows with R, so it
cannot be flat over the codes as well. signoff/pending keeps this row with its attempts.

## Status

The core (modvcc, eres, cpair) is drawn and simulated extracted; the other cells are
schematics with estimated wire loads. Every row of the specification that runs is met at the
three corners; under mismatch one slow sample does not power up with the extracted modvcc.
Not built yet: the Verilog-A model, the two planted circuit faults and the datasheet.
signoff/pending lists these and every figure that is not met yet, with its best value. Design
failures and their fixes are kept in doc/failures.md, and the design review in
doc/design_review.rst.

Python 3.11 with NumPy; pytest is installed by .ci/run from PyPI. ngspice 45, xschem and the
IHP SG13G2 kit are taken from the machine.
