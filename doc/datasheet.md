# Winquad datasheet

Winquad is a trimmable current-mode biquad hard macro for IHP SG13G2, built on the 3.3 V
devices (sg13_hv_nmos, sg13_hv_pmos) with rppd resistors and cap_cmim capacitors. It selects
the 4.0 MHz carrier of an inductive position sensor from the current of the receive coil's
front end. Trimmed at its operating supply and temperature, its bandpass centre f0 is 4.0 MHz
within 2% and its Q is 2.0 within 10%, anywhere from 3.0 to 3.6 V and -40 to 125 C; with the
codes of one trim held, f0 moves with temperature and supply (see the held-code drift row,
"f0 drift, -40 to 125 C, codes held", under Electrical characteristics). The bandpass (ibp),
bandreject (ibr) and highpass (ihp) outputs are currents and are available at the same time.
The trim codes are static pins, and the macro contains no logic.

The filter is the two-MO-DVCC current-mode universal biquad with grounded capacitors
(C1 = C2 = 5 pF). Its three resistors are electronic resistors, each a diode-connected pair of
sg13_hv_pmos devices between control voltages placed symmetrically about analog ground. f0
follows R1 and R2, which the 5-bit f code sets, and Q follows R3 alone, which the 5-bit q code
sets. A beta-multiplier bias on rppd sets the span of both trim DACs, so that the electronic
resistors track an rppd resistor. The input splitter's copies are inverted, so ibp is in phase
with iin at f0 (the macro bench requires 0 +- 10 deg before it reports the carrier gain).

## Figures and their sources

Every figure here comes from transistor-level simulation in ngspice with the kit's models, and
says which netlist it was taken on:

| Source | Meaning |
|---|---|
| core extracted | the whole macro on transistors; modvcc, eres, cpair and the two control buffers as drawn and extracted (capacitance only, Magic), with the core's wiring from the floorplan; bias, isplit, the DACs, agnd_buf and zload as schematics (estimated wire loads where the sheet carries them) |
| schematic | a block bench or configuration on the xschem schematics, with estimated wire loads |
| cell extracted | a drawn cell alone, extracted (capacitance only) |
| model | the Verilog-A model (model/winquad.va, compiled by `make model`), its parameters fitted from the block benches at each corner |

signoff's own table calls a core-extracted run "schematic", because not every cell of the
macro is drawn. The figures of the tables are those of the whole sign-off run of 2026-12-25
on commit a9795d9 (`make signoff` from a clean clone, every configuration in signoff/), as the
README's Results section gives them, where no other run is named. The plots come from the tools/plots.py run named under each of them.

## Pins

| Pin | Direction | Function | Range and conditions |
|---|---|---|---|
| vdd | supply | positive supply | 3.0 to 3.6 V |
| vss | supply | ground | 0 V |
| iin | input, current | signal input, a regulated common-gate input that holds its own DC level | signal only, no DC current; 20 uA p-p at f0 specified (THD row), plotted to 40 uA p-p; source capacitance 0.5 to 10 pF; input level 0.86 to 0.99 V and 390 to 650 ohm at 4 MHz (430 to 740 ohm with 10 pF) at the crossings (schematic, isplit bench, `make crossings` of 2026-12-25 on dd92608) |
| ibp | output, current | bandpass | into a current-mirror input such as the macro's own input stage (below) |
| ibr | output, current | bandreject; after trim its notch lies near the carrier, not on it, so the rejection at the carrier is less than the notch depth | as ibp; read by the production trim |
| ihp | output, current | highpass | as ibp; no row of the specification judges it |
| agnd | output | analog ground, vdd / 2 | for observation; no bench loads it |
| f0 to f4 | input, static | f code, f0 the least significant bit | vss or vdd; the benches drive each through 1 kohm |
| q0 to q4 | input, static | q code, q0 the least significant bit | vss or vdd; the benches drive each through 1 kohm |

Note that the code pin f0 is bit 0 of the f code, not the centre frequency. Each output was
characterized into the input of a following stage of the macro's own kind: an isplit input on
a supply of its own, biased by its own bias cell (benches/harness.inc). iin was driven from a
current source with 1 Mohm and 0.5 pF to ground, and the input's regulation loop was checked
with 10 pF at iin.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 3.0 to 3.6 V |
| Junction temperature | -40 to 125 C |
| Process and passives | the five corners below; passives at high value (wcs) with slow transistors and at low value (bcs) with fast ones |

| Corner | Transistors | vdd (V) | Temperature (C) | rppd, cap_cmim |
|---|---|---|---|---|
| typical | tt | 3.3 | 27 | typical |
| slow | ss | 3.0 | -40 | wcs |
| fast | ff | 3.6 | 125 | bcs |
| slow_hot | ss | 3.0 | 125 | wcs |
| fast_cold | ff | 3.6 | -40 | bcs |

The trim and each block's shortest bench were also run at the eight crossings of ss and ff
with 3.0 and 3.6 V and -40 and 125 C and at the two opposite pairings of the passives
(`make crossings`, doc/crossings.md, 2026-12-25 on dd92608, core extracted, before modvcc's
headroom repair and the drawn buffers; not run since): f0 3.974 to 4.050 MHz, Q 1.981 to 2.026,
notch 32.1 to 44.1 dB after trim.

## Electrical characteristics

After trim at each corner unless noted. Run: the whole sign-off run of 2026-12-25 on a9795d9 (clean clone).
A blank cell is a corner at which the row is not judged.

| Row | Limit | Typical | Slow | Fast | Slow, hot | Fast, cold | Source (bench) | Status |
|---|---|---|---|---|---|---|---|---|
| f0 after trim (MHz) | 3.92 to 4.08 | 3.980 | 4.010 | 3.958 | 3.974 | 4.042 | core extracted (trim) | met |
| Q after trim | 1.8 to 2.2 | 1.992 | 1.976 | 2.024 | 1.985 | 2.013 | core extracted (trim) | met |
| Notch depth after trim (dB) | >= 30 | 47.7 | 36.7 | 36.7 | 35.1 | 34.1 | core extracted (trim) | met |
| Notch one f code below / above the trimmed one (dB) | printed | 42.2 / 67.3 | 39.5 / 34.6 | 34.8 / 39.2 | 37.2 / 33.4 | 32.6 / 35.9 | core extracted (trim) | |
| Notch margin, project row (dB) | >= 35 | 47.7 | 36.7 | 36.7 | 35.1 | 34.1 | core extracted (trim) | not met at fast_cold |
| Bandpass THD, 20 uA p-p at f0 (dBc) | <= -40 | -47.6 | -39.7 | -54.3 | -49.7 | -49.5 | core extracted (thd) | not met at slow |
| Untrimmed span, f codes 0 to 31 (MHz) | at most 3.2 to at least 5.0 | | 1.95 to 5.58 | 2.81 to 7.83 | | | core extracted (span) | met |
| Carrier gain at 4.0 MHz from power-up (dB) | -1 to +1 | +0.05 | +0.32 | -0.07 | +0.26 | -0.09 | core extracted (macro) | met |
| agnd loop phase margin (deg) | >= 45 | 72.0 | 72.0 | 71.1 | 76.5 | 70.4 | core extracted (agnd) | met |
| x loop phase margin, DVCC 1 / 2, worst of f codes 0, 16, 31 (deg) | >= 45 | 57.8 / 57.9 | 58.9 / 59.0 | 56.3 / 56.5 | 58.9 / 58.9 | 56.8 / 57.3 | core extracted (xloop) | met |
| Control buffers, worst phase margin (deg) | >= 45 | 49.6 | 51.2 | 47.6 | 51.6 | 46.7 | buffers extracted (vcbuf) | met |
| isplit regulation loop, 10 pF at iin (deg) | >= 45 | 65.5 | 68.2 | 63.1 | 69.4 | 61.8 | schematic (isplit) | met |
| Bias start-up, 10 us ramp (us) | <= 20 | 4.76 | 5.04 | 4.57 | 5.10 | 5.03 | schematic (startup) | met |
| Bias start-up, 10 us ramp, drawn cell (us) | <= 20 | 4.66 | 4.97 | 4.51 | 5.06 | 4.87 | bias cell extracted (startup, `signoff run signoff/bias.toml` of 2026-12-25 after cb29b8c) | met |
| eres HD2 at +-80 mV, 20 mV control asymmetry (dBc) | < -50 | -110 | -70 | -87 | -109 | -84 | cell extracted (eres) | met |
| Power at 3.3 V (mW) | <= 4.0 | 3.86 | | | | | core extracted (power) | met |
| Model f0 against transistors, f codes 0, 16, 31 (%) | <= 3 | 0.32 | 0.25 | 0.37 | 0.19 | 0.58 | model against core extracted (model) | met |
| isplit o4 against o2 copy gain - 1 (%) | -1 to +1 | 0.068 | 0.070 | 0.080 | 0.084 | 0.063 | schematic (isplit) | met |
| Dynamic range, 10 kHz to 100 MHz, stretch (dB) | >= 60 | 37.9 | 38.2 | 37.3 | 36.4 | 39.6 | core extracted (noise) | not met, stretch |
| f0 drift, -40 to 125 C, codes held, stretch (%) | <= 10 | 3.97 | | | | | core extracted (tempco) | met, stretch |
| modvcc headroom, worst vds - vdsat (mV) | >= 0 | 54.4 | 8.1 | 11.2 | 11.3 | 23.7 | schematic (headroom) | met |

The carrier gain is judged at typical alone by one row and at every corner by another; both
hold the same figure. The noise bench runs at the trimmed codes: at typical the output noise is
90.3 nA rms from 10 kHz to 100 MHz and 53.1 nA rms in the bandpass's own 2 to 8 MHz (dynamic
range 42.5 dB there, for 20 uA p-p). The largest sources in band are the bias cell's
beta-multiplier devices and agnd_buf's input pair (core extracted, same run).

In the same run the drawn cells' own configurations, cell extracted, met their rows at the five
corners: modvcc's x-loop phase margin, eres's HD2, cpair's C1/C2 - 1, the dac's fine step, the
buffers' loop margin and the bias cell's start-up. Each drawn cell is clean in the kit's DRC and
matches in LVS.
The bias cell's own configuration (signoff/bias.toml, run of 2026-12-25 after cb29b8c) runs the
start-up bench on the extracted cell: 4.51 to 5.06 us at the five corners, against 4.57 to 5.10 us
for the same deck on the schematic (`signoff sim signoff/bias.toml startup --schematic`); the
start-up row above is the macro's, whose benches simulate the bias schematic.

## Mismatch

Slow corner, 20 samples with fixed seeds, the production trim rerun on each sample (core
extracted, with the control buffers; whole sign-off run of 2026-12-25 on a9795d9):

| Figure | Limit | Result | Status |
|---|---|---|---|
| Samples meeting the f0 and Q rows | at least 19 of 20 | 20 of 20 | met |
| f0 after trim (MHz) | 3.92 to 4.08 | 3.967 to 4.042, sigma 0.023 | met |
| Q after trim | 1.8 to 2.2 | 1.976 to 2.021, sigma 0.015 | met |
| Notch after trim (dB), project row | >= 30 at every sample | 26.5 to 53.6, mean 36.3, sigma 6.8; under 30 at 4 samples (26.5 at sample 20) | not met |
| Worst offset of the six control buffers, drawn and extracted (mV), project row | <= 10 | 9.73 | met |

The nominal slow notch is 36.7 dB, only 6.7 dB over 30 dB, so the spread of the samples takes
some of them under it. The span levels' asymmetry (vhp - agnd) - (agnd - vhn) has a sigma of
3.09 mV on the hi levels and 1.47 mV on the lo levels over 20 slow samples (bias bench,
schematic), against about 2 mV aimed at.

## Power and area

The macro takes 3.86 mW at 3.3 V at the typical corner, from a transient after power-up at
codes 16 and 16 (power bench, core extracted, sign-off run of 2026-12-25 on a9795d9). The unit
current of the signal path is 10.7 uA at typical and 7.5 to 16.5 uA over the corners.

Only the core, the dac, the control buffers and the bias cell are drawn. The core's floorplan (build/layout/core.gds) is 264.1 by 215.9 um, 57,007 um2
of bounding box, of which the drawn cells take 27,083 um2: two modvcc (65.3 by 102.0 um), four
eres (32.1 by 9.0 um) and one cpair (142.6 by 99.0 um). The dac is 84.9 by 79.4 um (6,740 um2,
two in the macro), vcbufp 32.4 by 36.5 um (1,183 um2) and vcbufn 21.0 by 44.5 um (935 um2), three
of each in the macro, and the bias cell 166.8 by 176.4 um (29,420 um2, layout/bias.tcl, a first
cut); none of these is placed yet, and isplit, agnd_buf and zload are not drawn yet, so the
macro's area is not known.

![core floorplan](layout_core.png)

*The core's floorplan: two modvcc, four eres and cpair, from build/layout/core.gds (`make
layout`, `make pngs`).*

![bias cell](layout_bias.png)

*The bias cell: the span sinks in three rows at the bottom, the unit mirrors and the start-up,
RB with the beta multiplier's pair, the span replicas and the pb mirror, and the span sources at
the top; the trunks in the channel at the left. From build/layout/bias.gds (layout/bias.tcl,
`make layout`, `make pngs`).*

## Typical curves

The plots are made by `make plots` (tools/plots.py). One command bench at each of the five
corners, run through signoff sim on three cores, powers the macro up once, reads f0 and Q at
every f code at q code 16, trims with the production trim and sweeps ibp / iin and ibr / iin
at the trimmed codes. At the typical corner it then reads the bandpass THD at f0 against the
input amplitude. The plots below are from the run of these commands on 2026-12-25 on commit
a2ed86e, whose circuits, simulated tester and trim are those of dd92608. It took 14 min 17 s
on three cores (34.5 core-minutes), and a second run gave the same data to the last digit. It
trimmed every corner to the codes below and gave the same f0, Q and notch as the sign-off run
to the figures printed there, and -47.3 dBc of THD at typical for 20 uA p-p.

| Corner | f code | q code | f0 (MHz) | Q | Notch (dB) | Untrimmed f0, codes 0 to 31 (MHz) |
|---|---|---|---|---|---|---|
| typical | 15 | 15 | 3.984 | 1.996 | 56.5 | 2.34 to 6.64 |
| slow | 23 | 22 | 4.016 | 1.982 | 34.6 | 1.95 to 5.60 |
| fast | 8 | 8 | 4.050 | 2.019 | 44.1 | 2.81 to 7.85 |
| slow_hot | 26 | 25 | 3.974 | 2.001 | 32.1 | 1.84 to 5.10 |
| fast_cold | 5 | 6 | 4.048 | 2.014 | 34.8 | 2.99 to 8.61 |

![bandpass and bandreject after trim](plot_response.png)

*|ibp / iin| and |ibr / iin| after trim at the five corners, with each corner's trimmed codes
and notch depth in the legend. The notch is read off a fitted notch section, so the sampled
curve can stop a little above it. Transistors, core extracted; tools/plots.py, run of
2026-12-25 on a2ed86e.*

![f0 against the f code](plot_fcode.png)

*Bandpass f0 against the f code at q code 16, untrimmed, at the five corners, with the band
of 4.0 MHz +-2% and the specification's span of 3.2 to 5.0 MHz. At q code 16 the Q falls from
3.1 to 3.2 at f code 0 to 1.3 to 1.4 at f code 31, and the q code brings it back to 2.0.
Transistors, core extracted; tools/plots.py, run of 2026-12-25 on a2ed86e.*

![bandpass THD against input amplitude](plot_thd.png)

*Bandpass THD at f0 after trim against the input current, typical corner, harmonics 2 to 9
over the last 8 of 16 carrier periods a point. The specification's -40 dBc holds at 20 uA p-p;
at typical the THD reaches -40 dBc near 37 uA p-p (-38.8 dBc at 40 uA p-p). Transistors, core
extracted; tools/plots.py, run of 2026-12-25 on a2ed86e.*

## Production trim

The trim (trim/search.py) uses only pins that a tester reaches: it drives iin, reads ibr,
sets the code pins and holds the supplies. It needs two operations of a tester
(trim/interface.py):

| Operation | What the tester does |
|---|---|
| set_codes(f code, q code) | drives f0 to f4 and q0 to q4 and lets the macro settle |
| sweep(start, stop, points) | measures the complex ratio ibr / iin at points evenly spaced from start to stop |

From each sweep a notch section with a common gain and delay is fitted. The reading gives the
notch frequency and depth, the bandpass peak (from the fit with the common gain and delay
divided out) and Q from the notch width. The steps are:

1. At codes 16 and 16, a coarse sweep from 1 to 10 MHz (161 points) places the notch.
2. The f code is searched at q code 16 on the geometric centre of the notch and the bandpass
   peak, against 4.0 MHz. Each reading is a fine sweep from the expected notch / 2.2 to
   notch x 2.2 (121 points), widened once if the notch lies at its edge. The next code is
   predicted from the DAC's nominal steps (11.3% below code 2, 2.17% from 2 to 30, 15.4% above)
   until a prediction repeats, then the search walks one code at a time until two neighbouring
   codes bracket 4.0 MHz, and keeps the nearer one.
3. The q code is searched the same way on the Q read off the notch, against 2.0, at that f
   code.
4. Because the q code moves the peak a little, the f code is walked again at the new q code.
5. The trim has converged when both targets lie inside the code range. Otherwise it reports
   pass = 0 with its best codes.

Centring the carrier between the notch and the peak places both near it. After trim the
notch lies 0.30 to 0.68% below the bandpass peak at the crossings (trim bench, core extracted,
doc/crossings.md), against an f code step of about 2.17%.

## Views for integration

| View | Where | Made by |
|---|---|---|
| SPICE netlist | netlist/winquad.spice (subcircuit winquad: vdd vss iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4), netlist/core.spice, and the leaf cells in build/cells | `make cells` (xschem) |
| xschem symbols | cells/*.sym, one for each leaf cell | drawn |
| Layout | build/layout/*.gds: modvcc, eres, cpair, dac, bias and the core floorplan | `make layout` (Magic) |
| Behavioural model | build/winquad.osdi, compiled from model/winquad.va | `make model` (OpenVAF) |

The layout covers the core, the dac and the bias cell only. There is no symbol or layout view of the whole macro yet
(signoff/pending, macro_views).
The model is continuous-time only. Its parameters are fitted from the block benches at each
corner, and its bench compares its bandpass f0 with the transistor macro's at f codes 0, 16
and 31 (row model_f0, 3%); its figures above are from the whole sign-off run of 2026-12-25 on
a2ed86e, which added the model. doc/model_records.md gives the model's f0 and Q at
every code and corner (`make records`).

## Open items

These rows are not met, with their figures from the sign-off run of 2026-12-25 on a9795d9, and
stand in signoff/pending with their attempts (doc/failures.md):

| Item | Figure | Source |
|---|---|---|
| Bandpass THD at slow | -39.7 dBc against -40 | core extracted (thd) |
| Notch margin, project row | 34.1 dB at fast_cold against 35 | core extracted (trim) |
| Notch under mismatch, project row | 26.5 dB at worst, under 30 dB at 4 of 20 slow samples | core extracted (trim) |
| Control buffers' output impedance | 14.7 to 28.4 ohm at 4 MHz over the five corners but inductive (100 to 109 deg) | buffers extracted (vcbuf) |
| Span levels' asymmetry under mismatch | sigma 3.09 mV (hi), 1.47 mV (lo) against about 2 mV | schematic (bias) |
| Port phase arg(I(z)/V(y)) in place | -0.43 to -3.69 deg over f codes 0, 16 and 31 at typical and slow_hot, against +-0.35 deg | core extracted (xloop) |

The stretch row of dynamic range (36.4 to 39.5 dB against 60 dB, core extracted) is printed and
gates nothing, so it does not stand in signoff/pending.
