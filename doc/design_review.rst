Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, and again later from the plan and the specification alone. Each finding below is a
failing case worked through the plan. The right-hand column names the bench or test that
covers it and says where that is not built yet or not met. Benches are in signoff/winquad.toml
and run on transistors: modvcc, eres and cpair drawn and extracted (capacitance only), the other
cells as schematics. Figures of DR and R1 to R3 rows are from the whole signoff run of 2026-12-24 on
aba6523; those of the R4 rows from the runs of 2026-12-25 named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Excess phase of the two integrator loops leaves a notch floor of about Q times the
       total lag; 1.15 deg a port gives 22 dB after the Q trim.
     - high
     - Net port phase arg(I(z)/V(y)) budgeted. The loop's lag is cancelled as a whole by an
       rppd in series with C1, which follows rppd times cap_cmim as the lag does with the unit
       bias from the rppd beta multiplier (R4-1); earlier a 292 fF capacitor on x.
     - Notch row at the five corners (core extracted, R4-1) and at the 20 slow samples
       (notch_mismatch, open in signoff/pending). xloop prints the port phase in place at f
       codes 0, 16 and 31 (signoff/pending, port_phase).
   * - DR-2
     - Body effect in the electronic resistor gives HD2 of -32 to -36 dBc at ibp.
     - high
     - sg13_hv_pmos pair, each device in its own n-well with the body on its source.
     - eres bench prints hd2_dbc at +-80 mV with 20 mV of control asymmetry; thd row.
   * - DR-3
     - An inductive control-line buffer in series with R is loop lag; R1 and R2 sharing a
       buffer cross-couple.
     - high
     - Six buffers, one a control node; flipped-follower output stage.
     - vcbuf bench: worst phase margin and worst Zout at 4 MHz over the load currents of codes
       0, 16 and 31. Zout is 17 to 34 ohm but inductive, listed as pending (R3-3).
   * - DR-4
     - With no reference input, x would sit near 0 V.
     - high
     - modvcc ref port at agnd.
     - macro bench prints x1_mv and x2_mv against agnd at the trimmed operating point.
   * - DR-5
     - The power bench would count the bench's own loads.
     - medium
     - Loads and input on a supply of their own; only the macro's vdd is read.
     - power bench.
   * - DR-6
     - The carrier gain stays within 1 dB for broken circuits.
     - high
     - carrier_gain_db only with ibr 20 dB below iin, the bandpass phase as designed and the
       state at the end of power-up within 1% of the op; phase falling through every peak;
       ring-downs at the code corners.
     - macro and span benches. The circuit fault that must fail the function row is not
       built yet.
   * - DR-7
     - The start-up bench measured against its own final value.
     - medium
     - Reference from the op at the designed state, three supply ramps, start-up device off
       (its gate under 0.3 V); the currents read at a unit sink and a unit source the cell
       feeds, so that the deck reads the extracted cell too.
     - startup bench: signoff/winquad.toml on the schematic, signoff/bias.toml on the drawn
       cell, extracted.
   * - DR-8
     - A narrow trim window could not find far notches and a failed trim vanished from the
       mismatch mean.
     - high
     - Coarse then fine sweeps, an edge is a direction, pass = 0 on a failed trim.
     - tests/test_measure.py and tests/test_search.py; the mismatch row counts all 20
       samples.
   * - DR-9
     - The f0 budget did not add up with a 2.5% step.
     - high
     - Step of 2.17% from code 2 to 30, where trims land at every corner and sample; the trim
       measures the notch-to-peak gap and aims the peak.
     - trim bench prints notch_mhz and gap_pct; mismatch row.
   * - DR-10
     - Static model parameters put the model 5 to 8% off at code 31.
     - medium
     - Port dynamics in the model: each output's alpha with its own first-order all-pass delay,
       the x follower's delay, Rx and its series inductance, fitted at each corner from the
       modvcc fixture as a two-port over 2 to 8 MHz; each capacitor with its own lead.
     - model bench (row model_f0) at the five corners; at the model bench's first runs the
       worst was 0.55% at fast_cold (f code 31); without the port and copy delays the model fell
       7.4% low at code 31.
   * - DR-11
     - CI time at risk.
     - medium
     - One ngspice process a trim, code search predicted from the dac's nominal steps.
     - .ci/run prints the time of the whole signoff run.
   * - R2-1
     - The trim's peak correction reads the splitter lag and fixture delay as a shift of f0
       (about 1%).
     - high
     - The notch fit divides out a common complex gain and delay before the bandpass peak is
       read.
     - tests/test_measure.py, a delayed response with a known peak.
   * - R2-2
     - Blocks that each meet their phase and copy budgets can still give a notch under 30 dB,
       and the notch row runs only at corners without mismatch.
     - high
     - The loop's lag is cancelled as a whole by the capacitor lead (DR-1); the notch of each
       mismatch sample is a row of the project's own configuration (notch_mismatch).
     - trim bench at the slow mismatch samples: 33.8 to 64.1 dB over 19 of 20 (sample 20 stops
       in its power-up with the extracted modvcc; signoff/pending).
   * - R2-3
     - vcbuf phase margin taken at no stated code, though its load current varies fivefold;
       no feedback port.
     - medium
     - vcbuf has an fb port; its bench loads each buffer with the replica currents of codes 0,
       16 and 31 and reports the worst.
     - vcbuf bench, fed from the bias cell with real eres loads; in place, the xloop bench's
       port phase carries the buffers' share.
   * - R3-1
     - modvcc's 3/0.5 um sense diode and copies gave 4.2% rms of copy gain error at slow, so the
       copies alone left a notch of 19.8 to 63 dB over 20 samples.
     - high
     - 12/0.5 um copies, each degenerated by its own 5.2 kohm rppd, with a 12 by 12 um cap_cmim
       across each copy resistor to cancel the lag that the degeneration adds at dz.
     - modvcc bench, slow, seeds 1 to 20: zp3/zp1 - 1 of 0.46% rms (worst 0.89%), copies alone
       41 dB or more (schematic); trim bench at the slow samples (notch_mismatch, 33.8 dB or more
       over 19 of 20, core extracted). The copy lead capacitors were later replaced by the lead
       capacitor on x (DR-1). In layout the copies sit in one interleaved row with dummies; the
       extracted cell's zp3/zp1 match at 4 MHz is 53.6 dB (modvcc bench, typical), set by the
       coupling between neighbouring fingers.
   * - R3-2
     - The class-A signal path ran on the span-tracking current (6.96 uA at slow), so the THD
       at slow was -36.1 dBc; isplit's input diode swung 68 mV and lagged the macro.
     - high
     - nb, pb, nc and pc came from a threshold voltage over rppd (9.7 to 11 uA over the
       corners), the beta multiplier setting only the span levels; R4-1 took the unit current
       back to the beta multiplier (7.5 to 16.5 uA), for the lead to track the x loops' lag,
       and THD at slow is -39.4 dBc again (open, signoff/pending). isplit has a regulated
       common-gate input (about 300 ohm at 4 MHz, 6 mV p-p for 20 uA p-p).
     - bias and isplit benches at the three corners; thd bench (typical -46.4, slow -46.8, fast
       -44.2 dBc); macro bench (carrier phase -3.8 deg at slow).
   * - R3-3
     - vcbufp and vcbufn were about 115 ohm and inductive at 4 MHz, so the control lines added
       code- and corner-dependent lag in series with each electronic resistor.
     - high
     - The outer loop crosses near 20 MHz instead of 5 MHz and the follower runs at 20 uA. A few
       pF on the control node was tried and made the output worse (doc/failures.md).
     - vcbuf bench: 17 to 34 ohm, still inductive (107 to 108 deg), listed in signoff/pending;
       xloop bench prints the port phase in place at f codes 0, 16 and 31.
   * - R3-4
     - The tester's state check refused samples whose x offset (23 to 40 mV) the design has by
       right; the span mirrors added 9.2 mV sigma of vhp against vhn asymmetry.
     - medium
     - The check tests agnd, the bias lines and x within 80 mV (a third of the class-A bias in
       R). The span mirrors share one diode and are four to eight times larger.
     - trim bench at the 20 slow samples: all 20 trimmed and met f0 and Q (mismatch_yield).
       bias bench, slow, 20 samples: asymmetry sigma 3.09 mV (hi) and 1.47 mV (lo); the hi
       levels are over the 2 mV aimed at, listed in signoff/pending. vcbuf bench at the 20
       slow samples: offset 8.73 mV at worst (vcbuf_offset_mismatch).
   * - R3-5
     - Every op ran gmin stepping and every code pair powered the macro up (about 670 CPU
       minutes a sign-off run).
     - high
     - One power-up per corner or sample; each code change is a reload with the last op's
       node voltages as guesses and the dacs' bit lines, code pins and switch-tree nodes set
       from the codes, then Newton (about 15 iterations). Each bench logs its power-ups, ops,
       failed Newton ops and ac points.
     - tests/test_tester.py; every command bench's log. The 21 slow trims (nominal and 20
       samples) ran with one power-up each and no gmin stepping.
   * - R3-6
     - The modvcc and vcbuf benches were biased from ideal 10 uA sources.
     - medium
     - Both benches instantiate the bias cell with its dac-string load.
     - modvcc and vcbuf benches at the three corners.
   * - R3-7
     - Benches that do not search were command benches.
     - medium
     - The block benches are plain decks. The benches of the whole macro (agnd, xloop, power,
       noise, span, trim, thd, macro, tempco) stay command benches through the simulated
       tester, because the macro's op from nothing fails (gmin and source stepping at the fast
       corner and at some samples), so each needs one power-up and Newton from there. The
       simulated tester (simtester/) sits apart from the production trim (trim/), whose
       interface is trim/interface.py.
     - Not met as asked for the benches of the whole macro; doc/failures.md gives the cause.
   * - R3-8
     - The sign-off run took 85 minutes.
     - high
     - R3-5; the THD transient is 16 periods.
     - .ci/run prints the wall time and the CPU time of the whole signoff run.
   * - R4-1
     - The notch fell to 19.4 dB at slow_hot and 23.3 dB at fast_cold (ss and ff with the
       opposite temperature): the lead Cx/C is fixed by the trim, while the lag it cancels
       follows the transistors' speed.
     - high
     - The unit bias from the rppd beta multiplier (gm about 1/RB), so the x loops' lag follows
       RB times their cap_cmim compensation; the lead an rppd in series with C1 (twice 3.06 deg
       at typical), which follows rppd times cap_cmim; Cx gone. Set where slow_hot and
       fast_cold meet. The trim prints the notch one f code either side.
     - trim bench at the five corners (core extracted): 56.5, 34.6, 44.1, 32.1 and 34.8 dB,
       30.8 dB at worst one f code off; make crossings (doc/crossings.md) at the eight
       crossings. The 35 dB margin row notch_margin and the mismatch row notch_mismatch are
       open with their attempts (signoff/pending).
   * - R4-2
     - Slow mismatch sample 20 stopped in its power-up, and its open rows blamed the
       extraction's rppd bodies.
     - medium
     - Newton failed on the 50 ns step as the bias start-up fired (at iin); the tester tries
       the power-up at reltol 1e-4 with 20 ns, then 1e-5 with 50 ns, then 1e-5 with 10 ns, and a
       power-up that stops on every try names its codes, time and node.
     - tests/test_tester.py; the whole signoff run trims all 20 slow samples.
   * - R4-3
     - isplit's regulation loop had 24 deg of margin with 10 pF at iin (the coil's front end
       puts 0.5 to 10 pF there); a 10 uA step overshot 50%.
     - high
     - 0.5 pF with 40 kohm in series at the regulation amplifier's output (a zero at 8 MHz);
       the loop's two ends are pins joined at the level above.
     - isplit bench: Tian's probe with 10 pF, row isplit_pm 61.8 to 69.4 deg at the five
       corners; it prints Zin (430 to 740 ohm with 10 pF) and the current into the filter
       (1.10 to 1.14, -5.8 to -10.1 deg) at 4 MHz.
   * - R4-4
     - The n-wells on signal nets (the x follower's 94 um2, the eres halves' on x, n3 and the
       control lines) were in neither the schematic nor the extraction.
     - medium
     - Each well's junction from its drawn area and perimeter and the kit's n-well junction
       figures stands as a capacitance on its net in netlist/core.spice (30.8 fF on x1 and x2,
       28.4 fF on n3, 25 to 50 fF on the vcp lines); the lead was re-centred with them.
     - Every bench of the whole macro, schematic and extracted.
   * - R4-5
     - The noise bench ran at fixed codes; modvcc figures from identical copies (about 290 dB)
       proved nothing; modvcc's headroom was not run at the top of the span at every corner.
     - medium
     - noise at the trimmed codes, with the in-band (2 to 8 MHz) figure and the largest
       sources; copy figures printed only where the copies differ; signoff/headroom.toml runs
       the headroom deck at the five corners at 1.0 V, 1.22 V and the bias cell's top.
     - noise bench (row dynamic_range, stretch); headroom row modvcc_hr_min, met at the five
       corners since pe, pn, mf and a clamp on rkd changed (8.1 mV at worst, slow).

   * - R4-6
     - With the model bench and the faults' reruns in, the whole signoff run took 25 min 1 s on
       8 cores and 177.0 core-minutes (clean clone of fa1fc88), over 25 minutes and 170.
     - high
     - Each code pair solved once (the ac's own op; an op of its own only where node voltages
       are read or Newton needs the long way); THD at T/100 (0.013 dB from T/200); ring-downs of
       12 periods; the control buffers' deck 12 us, and their offset at the 20 samples from an
       op-only deck (benches/vcbuf_offset.sp). No row or sample dropped (doc/failures.md).
     - .ci/run prints both times (clean clone of d721cf5: 18 min 24 s, 134.1 core-minutes);
       tests/test_tester.py tests the op logic with a stand-in
       ngspice (a walk that stops halfway, a power-up at the asked codes).
   * - R4-7
     - The documents said one trim holds f0 and Q over the whole range, with the notch on the
       carrier.
     - low
     - Narrowed: trimmed at its operating point; held codes drift; the notch lies near the
       carrier.
     - No bench or test: wording of the README's and the datasheet's opening paragraphs and the
       ibr pin row.
