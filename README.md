# Winquad

Winquad is a trimmable current-mode biquad hard macro for IHP SG13G2 on the 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cap_cmim capacitors. It selects the 4.0 MHz
carrier of an inductive position sensor. Trimmed at its operating supply and temperature,
its bandpass centre is 4.0 MHz within 2% and its Q is 2.0 within 10%, anywhere from 3.0 to
3.6 V and -40 to 125 C; with the codes of one trim held, f0 moves with temperature and supply
(see the held-code drift row, "f0 drift, -40 to 125 C, codes held", under Results). The
bandpass (ibp), bandreject (ibr) and highpass (ihp) outputs are currents and are available at
the same time.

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

## Model

model/winquad.va is the macro's behavioural view in Verilog-A, compiled by OpenVAF (`make
model`; build/winquad.osdi is not committed) and wired as the macro in
benches/model_winquad.inc. It reads like its equations: each MO-DVCC with its tracking errors
alpha (one for each z output) and beta, its x resistance and its port dynamics as first-order
all-pass delays; each electronic resistor as its conductance against the control voltage; each
dac as its taps' step law; the buffers, analog ground and span levels; the two capacitors with
their series leads. It is continuous-time only. The model bench (simtester/model.py, `model` in
signoff/winquad.toml) fits its parameters from block benches at each corner (modvcc in its
fixture, eres over the span, cpair, isplit, the control path), runs the compiled model, and
compares its bandpass f0 with the transistor macro's at f codes 0, 16 and 31 (row model_f0,
3%).

## Layout

The core's leaf cells, the dac, the two control buffers and the bias cell are drawn, each by a short Magic Tcl
script in layout/ that places the kit's device generators and paints its wires and vias (the
buffers share layout/vcbuf_common.tcl: rows of devices with their gates contacted below, metal3
tracks, metal4 risers, and a check that no two nets' wires come too close before the layout is
written) (`make layout`, into build/layout; layout/extblock.py adds the EXTBlock layer that Magic
leaves off rppd):

| Cell | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| modvcc | 65.3 x 102.0 | 6,659 | input pairs interleaved common-centroid with dummies; sense diode and copies in one row with their rppd degeneration and cascodes, interleaved, dummies at both ends; guard rings |
| eres | 32.1 x 9.0 | 288 | each device split in two halves, dummy m1a m2a m2b m1b dummy, every half in its own n-well and ntap ring |
| cpair | 142.6 x 99.0 | 14,116 | eight units a b b a / b a a b, each with its own rppd and the same wire to its bus; a ring of dummy strips; a vss shield between the n1 and n2 buses |
| dac | 84.9 x 79.4 | 6,740 | each string's segments as 1 um rppd strips in order, a dummy strip at each end, every strip with the same return wire beside it; segment k of the lower string straight under segment k of the upper; the long segments as equal strips in series; each tree's level-0 switches right over the taps they select, the upper tree in one n-well ring, the lower in a p-tap ring |
| vcbufp | 32.4 x 36.5 | 1,183 | error pair as 5/2.5 halves a b b a, fold sources (8.5/4) and mirror (0.5/4, diode inside) likewise, each group between two one-finger dummies on its rail; C1 and C2 over the pair, symmetric about its centre line, r1 as four segments between C1 and the mirror's output; the fold cascodes on the centre line, so that the fold nodes' and m's risers run straight up; one p-tap ring, one n-well |
| vcbufn | 21.0 x 44.5 | 935 | error pair (8/2 halves) and mirror (1.5/1.3) as in vcbufp; fold sinks (3.75/8 halves) as a quad in two rows, b a over a b, without dummies; C1 and C2 over the pair; the fold cascodes under the pair's centre line, as in vcbufp |
| bias | 166.8 x 176.4 | 29,420 | span sinks (N10, N9, N11) and span sources (P11, P8, P13, P10) as two-finger units interleaved, the diodes' units spread and the lo mirrors in the middle, a dummy at each row's ends; the beta multiplier's pair P2A P2B / P1 / P2C P2D about one centroid, 4x wells on r and 1x on vdd, dummies at the ends, RB as four rppd strips in series between dummy strips; the nt and pb mirrors, each diode among its copies, between dummies; the span replicas R2A / R1 / R2B and R3A R4 R3B between dummies, each well on its source; the start-up (S1, S2, S3) in rings of its own, apart |

Each drawn cell has a configuration of its own (signoff/modvcc.toml, eres.toml, cpair.toml,
dac.toml, vcbuf.toml for both buffers, bias.toml): the kit's KLayout DRC, LVS by Magic and
netgen, capacitance extraction, and one row on the cell alone at the five corners (modvcc's
x-loop phase margin, eres's HD2, cpair's C1/C2 ratio, the dac's fine step from f code 16 to 17
under the 4% width of the f0 window, the buffers' loop phase margin, row vcbuf_pm, on the vcbuf
bench with the bias cell's schematic and the drawn eres loads, and the bias cell's start-up from
a 10 us supply ramp, the specification's bias_startup). signoff/winquad.toml simulates the three
core cells and the two buffers extracted wherever they appear; the dac and the bias cell are
not listed there with their layouts, so the macro's benches simulate their schematics (the dac's
tap wiring estimated at the level above; the extracted bias cell made the macro's benches two to
seven times slower, doc/failures.md). layout/core.py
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
lines, code pins and switch-tree nodes set from the new codes). The op at the new codes is the
Newton solve that the next ac makes for itself; an op of its own, checked (agnd, bias, x), is
solved only where a bench reads node voltages (the trimmed codes of every trim, the start of a
transient that has no second try) or where that Newton fails, and then walks the codes or powers
up. Each bench's log counts its power-ups, ops (with the ac's) and ac points.

## Building and checking

| Command | What it does |
|---|---|
| `make cells` | the schematics' netlists in build/cells |
| `make layout` | the drawn cells' GDS and the core floorplan's net lengths in build/layout |
| `make model` | the Verilog-A model compiled by OpenVAF into build/winquad.osdi |
| `make pngs` | doc/layout_*.png from the layout |
| `make test` | the unit tests of the measurement and trim code (pytest) |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make crossings` | the trim and the block benches at the crossings of the ranges, summary in doc/crossings.md |
| `make plots` | the datasheet's plots (doc/plot_*.png) from transistor runs at the five corners; needs matplotlib (`python3 -m pip install matplotlib`) |
| `make records` | the model's f0 and Q at every code and corner and over temperature, THD against amplitude on transistors, summary in doc/model_records.md |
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

signoff's faults check plants three slips in a copy of the project and needs each caught, each a
patch in tests/faults/ that says in its first lines that it is a deliberate test bug: in eres's
layout, a half wired with its strips swapped (signoff/eres.toml, LVS); in isplit, the o4 copy's
mirror device drawn 14 um wide for 13 um, which moves the model's input copy gain (row
isplit_copy_match); in the bias cell, the start-up device's drain on nt for pg (row
bias_startup).

`make crossings` trims the macro and runs each block's shortest bench at the eight crossings of
ss and ff with 3.0 and 3.6 V and -40 and 125 C (ss with high-value passives, ff with low-value,
as in the locked corners) and at the two pairings the other way round
(signoff/crossings/crossings.toml), and writes the notch, f0 and Q of each trim and every
block figure into doc/crossings.md. signoff/headroom.toml runs modvcc's headroom deck, which
reads devices by name, on the schematics at the five corners.

## Results

All figures below come from transistor-level simulation in the whole sign-off run of
2026-12-25 on commit a9795d9, as `.ci/run` runs it from a clean clone (`make signoff`: every
configuration in signoff/; 23 min 3 s on 8 cores, 159.9 core-minutes; verdict SIGNOFF OPEN for
winquad, every failing row on signoff/pending, SIGNOFF PASS for every other configuration).
modvcc, eres, cpair and the two control buffers are simulated as drawn and extracted
(capacitance only, Magic), with the core's wiring from the floorplan and the n-wells' junctions
on their nets; bias, isplit, the dacs, agnd_buf and zload are schematics with estimated wire
loads (the bias cell's and the dac's sheets lost theirs when they were drawn; the dac's went to
the level above). signoff's table calls such a run "schematic", because not every cell of the
macro is simulated drawn. Its table is build/signoff/winquad/spec/table.md; the per-code notes
are in each bench's command.log. The model row's figure is the model against the transistors;
the headroom row is signoff/headroom.toml's, on the schematics; every other figure is from
transistors. d721cf5 shortened the start-up deck's transients; its clean-clone run (18 min 24 s
on 8 cores, 134.1 core-minutes, the machine otherwise idle; same verdicts) gave the same figures
to the precision shown here. Later commits changed documents and the layout pictures only.

| Row | Limit | Typical | Slow | Fast | Slow, hot | Fast, cold |
|---|---|---|---|---|---|---|
| f0 after trim (MHz) | 3.92 to 4.08 | 3.980 | 4.010 | 3.958 | 3.974 | 4.042 |
| Q after trim | 1.8 to 2.2 | 1.992 | 1.976 | 2.024 | 1.985 | 2.013 |
| notch after trim (dB) | >= 30 | 47.7 | 36.7 | 36.7 | 35.1 | 34.1 |
| notch one f code below / above the trimmed one (dB) | printed | 42.2 / 67.3 | 39.5 / 34.6 | 34.8 / 39.2 | 37.2 / 33.4 | 32.6 / 35.9 |
| notch margin, project row (dB) | >= 35 | 47.7 | 36.7 | 36.7 | 35.1 | 34.1 |
| bandpass THD, 20 uA p-p (dBc) | <= -40 | -47.6 | -39.7 | -54.3 | -49.7 | -49.5 |
| untrimmed span, codes 0 to 31 (MHz) | <= 3.2 and >= 5.0 | | 1.95 to 5.58 | 2.81 to 7.83 | | |
| carrier gain at 4.0 MHz from power-up (dB) | -1 to +1 | +0.05 | +0.32 | -0.07 | +0.26 | -0.09 |
| agnd loop phase margin (deg) | >= 45 | 72.0 | 72.0 | 71.1 | 76.5 | 70.4 |
| x loop phase margin, dvcc 1 / 2, worst of f codes 0, 16, 31 (deg) | >= 45 | 57.8 / 57.9 | 58.9 / 59.0 | 56.3 / 56.5 | 58.9 / 58.9 | 56.8 / 57.3 |
| control buffers: worst phase margin, buffers extracted (deg) | >= 45 | 49.6 | 51.2 | 47.6 | 51.6 | 46.7 |
| isplit regulation loop, 10 pF at iin (deg) | >= 45 | 65.5 | 68.2 | 63.1 | 69.4 | 61.8 |
| bias start-up, 10 us ramp (us) | <= 20 | 4.76 | 5.04 | 4.57 | 5.10 | 5.03 |
| eres HD2 at +-80 mV, 20 mV control asymmetry (dBc), eres extracted | budget < -50 | -110 | -70 | -87 | -109 | -84 |
| power at 3.3 V (mW) | <= 4.0 | 3.86 | | | | |
| dynamic range, 10 kHz to 100 MHz, stretch (dB) | >= 60 | 37.9 | 38.2 | 37.3 | 36.4 | 39.6 |
| f0 drift, -40 to 125 C, codes held, stretch (%) | <= 10 | 3.97 | | | | |
| isplit o4 against o2 copy gain - 1 (%) | -1 to +1 | 0.068 | 0.070 | 0.080 | 0.084 | 0.063 |
| model f0 against the transistors, worst of f codes 0, 16, 31 (%), model | <= 3 | 0.32 | 0.25 | 0.37 | 0.19 | 0.58 |
| modvcc headroom, worst vds - vdsat (mV), schematic | >= 0 | 54.4 | 8.1 | 11.2 | 11.3 | 23.7 |

The noise bench runs at the trimmed codes: at typical 90.3 nA rms from 10 kHz to 100 MHz and
53.1 nA in the bandpass's own 2 to 8 MHz (dynamic range 42.5 dB there); the largest sources in
band are the bias cell's beta-multiplier devices (nt 6.8%, rb 3.0%) and agnd_buf's input pair.

The drawn cells' own configurations, extracted, in the same run: modvcc's x-loop phase margin,
eres's HD2 and cpair's C1/C2 - 1 (-0.19% at worst against 0.5%, the capacitance read through
each plate's lead) at the five corners; each is clean in the kit's DRC and matches in LVS.
The dac's own configuration (`signoff run signoff/dac.toml` on 2026-12-25, on the tree after
fa1fc88 with the dac's layout, symbol and bench; 1 min 24 s on 2 cores; SIGNOFF PASS),
transistors with the dac extracted and fed as in place (benches/dac.sp: the bias cell, agnd_buf, both dacs,
the control buffers' gates on the taps): clean in DRC, matching in LVS (206 devices, 13 ports),
687 fF of wiring (tp 5.6 fF, tn 5.0 fF); the fine step from f code 16 to 17 is 2.11 to 2.18% at
the five corners against 4%. At typical the taps lie +-858, +-1014 and +-1229 mV about agnd at f
codes 0, 16 and 31, overdrives of 231, 387 and 602 mV against the step law's 230, 385 and 600, and
within 0.35 mV of the schematic's (`signoff sim signoff/dac.toml dac --corner typical` with and
without --schematic).
The bias cell's own configuration (`signoff run signoff/bias.toml -j 2` on 2026-12-25, on the
tree after cb29b8c with the bias cell's layout; about 7 min on 2 cores; SIGNOFF PASS), transistors
with the bias cell extracted and fed as in place (benches/startup.sp: both dac strings on each side
of the span, the lines' gate loads, a unit sink cascoded by nc and a unit source cascoded by pc):
clean in DRC, matching in LVS (118 drawn devices with the dummies, 11 ports), 2,059 fF of wiring. From a 10 us supply ramp
the currents reach 90% of their settled values in 4.51 to 5.06 us at the five corners against 20
us; the same deck on the schematic gives 4.57 to 5.10 us (`signoff sim signoff/bias.toml startup
--schematic`), and the extracted unit current is 10.53 uA at typical against 10.57 uA (7.22 to
16.47 uA over the corners against 7.24 to 16.53).
signoff/headroom.toml (schematic): modvcc's worst margin vds - vdsat is 54.4 / 8.1 / 11.2 / 11.3 /
23.7 mV at the five corners (pe, pe, pek, mf, pe), met since pe and pn went to 7.5/0.6, mf to
64/0.4 and a clamp nkc joined rkd (doc/failures.md; -128.5 mV at fast before).

Mismatch, slow corner, 20 samples with the trim rerun on each (same run): all 20 meet the f0
and Q rows, f0 3.967 to 4.042 MHz (sigma 0.023), Q 1.976 to 2.021 (sigma 0.015); the notch is
26.5 to 53.6 dB (mean 36.3, sigma 6.8), under 30 dB at 4 samples (26.5 at sample 20; row
notch_mismatch, open). The worst offset of the six control buffers, drawn and extracted, is 9.73
mV (row vcbuf_offset_mismatch, at most 10 mV; benches/vcbuf_offset.sp, the op at each sample).

Between the corners on the present circuits (70ee4cf, `signoff sim signoff/winquad.toml trim
--corner slow_hot --at temp=27,80` and the same at fast_cold, core and buffers extracted): notch
36.9 and 35.6 dB for ss with high-value passives at 3.0 V and 27 and 80 C, 34.4 and 35.9 dB for
ff with low-value ones at 3.6 V, f0 3.997 to 4.031 MHz and Q 1.977 to 2.020 after trim; the
notch stays between its corner values (30 dB met, the project's 35 dB missed at ff, 27 C, as at
fast_cold). The crossings and the points below were run on dd92608, before modvcc's headroom
repair and the drawn control buffers; they have not been run again since. Between the corners,
the trim bench on that commit with `signoff sim signoff/winquad.toml
trim --corner slow_hot --at temp=27,80` and the same at fast_cold (ss with high-value passives at
3.0 V, ff with low-value ones at 3.6 V): notch 34.5 and 33.1 dB for ss at 27 and 80 C, 35.2 and
38.6 dB for ff, so the notch moves between its corner values. The eight crossings of ss and ff
with 3.0 and 3.6 V and -40 and 125 C and the two opposite pairings of the passives are trimmed by
`make crossings` (doc/crossings.md, dd92608): f0 3.974 to 4.050 MHz, Q 1.981 to 2.026, notch
32.1 to 44.1 dB at the trimmed code and 30.8 dB at worst one code off.

## Status

The core (modvcc, eres, cpair) and the two control buffers are drawn and simulated extracted; the
dac and the bias cell are drawn and checked in their own configurations, and simulated in the
macro as schematics, as are isplit, agnd_buf and zload; the whole macro has no layout yet
(macro_views in signoff/pending). At the five corners every row of the specification is met but
THD at slow (-39.7 dBc against -40), which stands open with three attempts. The project's own
rows notch_margin (35 dB; 34.1 dB at fast_cold) and notch_mismatch (30 dB at every sample; 26.5
dB at worst) are open too, with three attempts. modvcc's headroom row, open before, is met. The
Verilog-A model meets the transistors within 0.58% (row 3%); signoff's faults check catches the
three planted faults; doc/datasheet.md gives the macro's datasheet with its plots (`make plots`),
and doc/model_records.md the records too long for CI (`make records`, run on a2ed86e, before the
changes of modvcc and the buffers). signoff/pending lists every figure that is not met, with its
best value. Design failures and their fixes are kept in doc/failures.md, and the design review in
doc/design_review.rst.

`signoff run --release` (the release bars, where nothing may be open) was tried on 2026-12-25:
signoff/cpair.toml, eres.toml, modvcc.toml and dac.toml pass it; signoff/headroom.toml was
refused for its then open row modvcc_hr_min (-128.5 mV at fast; met since, not tried again).
signoff/winquad.toml's release run (on a2ed86e with the datasheet's files alongside, 17 min of
spec on 8 cores) failed for its three open rows, thd, notch_margin and notch_mismatch; its lock
and faults checks passed. Those three rows are still open (figures above), so a release run of
winquad would still be refused; it was not run again. The release runs of bias.toml and
vcbuf.toml were not tried.

Python 3.11 with NumPy; pytest is installed by .ci/run from PyPI, matplotlib only for `make plots`. ngspice 45, xschem and the
IHP SG13G2 kit are taken from the machine.
