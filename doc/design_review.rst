Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, and again later from the plan and the specification alone. Each finding below is a
failing case worked through the plan. The right-hand column names the bench or test that
covers it and says where that is not built yet or not met. Benches are in signoff/winquad.toml
and run on transistor-level schematics.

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
     - Net port phase arg(I(z)/V(y)) budgeted; a 180 ohm rppd in series with each capacitor
       gives a lead that cancels the nominal lag.
     - xloop prints phase1_deg and phase2_deg in place at f codes 0, 16 and 31; notch row at
       every corner. Not met: the lag varies with the code (see DR-3), so the notch is under
       30 dB towards both ends of the code range.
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
       0, 16 and 31. Zout is not met (about 120 ohm, inductive) and is listed as pending.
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
     - Reference from the op at the designed state, three supply ramps, start-up device off.
     - startup bench.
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
     - Step at most 2.2% where trims land; the trim measures the notch-to-peak gap and aims
       the peak.
     - trim bench prints notch_mhz and gap_pct; mismatch row.
   * - DR-10
     - Static model parameters put the model 5 to 8% off at code 31.
     - medium
     - Port dynamics in the model.
     - Not built yet: the model is pending.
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
     - trim bench at the 20 slow mismatch samples. Not met where the notch row is not met.
   * - R2-3
     - vcbuf phase margin taken at no stated code, though its load current varies fivefold;
       no feedback port.
     - medium
     - vcbuf has an fb port; its bench loads each buffer with the replica currents of codes 0,
       16 and 31 and reports the worst.
     - vcbuf bench. It is a cell bench with real eres loads, not yet in place in the macro.
