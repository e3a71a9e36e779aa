# Design failures

Each entry gives what was seen, its cause and the fix. Figures are from transistor-level
simulation of the schematics at the typical corner unless another corner is named.

## Circuits

**vcbuf could not reach code 0 at 3.0 V.** The output stage ran out of headroom near vlp.
Cause: the shunt device's gate could not fall far enough below its source. Fix: a PMOS
level-shift follower (M13, M14) in front of the shunt device.

**vcbufn had a low phase margin.** Cause: the NMOS version of the outer loop had its second
pole too close to crossing. Fix: the dominant-pole capacitor and the damping capacitor on the
shunt loop were resized.

**vcbuf output impedance is inductive.** About 120 ohm at roughly 96 deg at 4 MHz
(cell bench, replica loads of codes 0, 16 and 31), against 40 ohm and nearly resistive. Cause:
a follower whose loop gain falls with frequency has Zout = Zo / (1 + T), which rises as jw.
Not fixed: the lag it adds in series with each electronic resistor grows as 1/R^2 and shows
as a notch that shallows towards code 31 (see the cpair entry). Listed in signoff/pending.

**bias span mirror ran out of headroom.** Cause: the mirrors that carry I_lo and I_hi to the
replica diodes sat at a high overdrive. Fix: low-overdrive diodes (pw, nw) for those mirrors and
a longer mirror length.

**bias nb diode had too little VDS at 3.0 V.** Fix: the diode was resized and the unused dummy
removed from modvcc, which only loaded nb.

**modvcc x loop gain was low.** Cause: the cascode load of the first stage was starved.
Fix: larger first-stage current and a resized pair. The loop was then slow; the pair was made
smaller again to move its pole, which is where the present margin comes from.

**modvcc zn1 output carried an offset.** Cause: the sink that cancels the bias in zn1 copied an
nb unit, not the x branch source. Fix: a replica of the x branch source (XPRA..XPRK, XNR) sets
the zn1 sink.

**isplit copies lagged by about 6.5 deg at 4 MHz.** Cause: the input pole of the mirror with
the fixture's 0.5 pF at iin. Both copies lag alike, so the notch does not see it, but the trim
saw it as a shift of f0. Fix: the trim fits a common gain and delay to ibr / iin before it
reads the notch and the peak (trim/measure.py, tested with a delayed response).

**agnd_buf feedback had the wrong polarity on the first cut.** Cause: fb was wired to the
inverting side of the diode-loaded pair. Fix: fb on the diode side; phase margin 72 deg in
place (agnd bench, typical).

**The notch was 21 dB after trim.** The excess lag of the two integrator loops (follower,
z mirrors, wells and the control lines) leaves about Q times the total lag at the notch.
Fix: a 720 ohm rppd in series with each 1.25 pF cap_cmim unit (180 ohm a capacitor) gives a
lead of about 1.3 deg at 4 MHz. At typical, f code = q code, the notch is then 29.7 dB at
code 5, 46 dB at code 16 and 30.1 dB at code 27 (150 ohm gave 33.3, 40.4 and 25.9 dB). The lag
still varies with the code because of the vcbuf output impedance.

## Simulation

**The macro's operating point failed at some codes.** Newton, gmin stepping and source
stepping all failed, and ngspice's transient op then ended in a nan or in the zero state of the
self-biased bias cells. Causes, found one by one: the project-wide reltol of 1e-4 (kept for
transients) stalls Newton in this circuit; guesses of the dac's logic and tree nodes from the
last code send Newton into a nan when a bit flips; Newton's failed state then spoils gmin
stepping. Fix: the simulated tester loads each code pair with reltol 1e-3 and starts gmin
stepping at once (noopiter) from the last converged state of every node that the codes do not
move. ngspice's own transient op is cut to 1 ns, since it never starts the bias cells and at
the slow corner ran for many minutes. Where gmin stepping fails, the macro is powered up from
0 V in a transient and the op starts again from every node of its last point.

**A transient from the op saw the supplies drop to 0 V.** The supplies and code pins had a
PWL ramp for power-up transients, with a dc value for the op; a transient that starts from the
op then starts at the PWL's value of 0 V. The THD bench read -3 dBc from the falling macro.
Fix: the tester adds ramps only to the deck of a transient from 0 V.

**A power-up transient stopped at 4 to 10 us at the slow corner.** Timestep too small at
reltol 1e-3 and at 1e-4 at some codes. Fix: power-up transients run at reltol 1e-5.

**A transient from .ic lines at new codes failed at its first step.** An attempt to move the
macro from the last op to new codes in a short transient with uic and every node's .ic failed
at 2e-19 s at every code tried. It was dropped in favour of the power-up.

**A transient from 0 V with uic failed at its first step.** Cause: ngspice applies .nodeset
lines to a uic transient too. Fix: the tester reloads without node guesses before a power-up.

**The shared ngspice library ignores .spiceinit.** The kit's models were then not loaded.
Fix: trim/spice.py runs the start-up lines of $SPICE_USERINIT_DIR/.spiceinit itself.

**ngspice control-language pitfalls.** `<` and `>` in a .control expression are redirections
(use lt and gt); a failed meas keeps its old value; `let` vectors belong to the plot that was
current. The decks test each figure before they print it.

**The x loop cannot be read in place from low frequencies.** Below about 20 MHz the filter's
own loop through y holds x, so -v(x)/v(xfb) is not the follower's loop gain there. The xloop
bench sweeps from 50 MHz, where the two-integrator loop has fallen as (f0/f)^2, and accepts a
starting phase near -90 deg.

**The macro bench printed no carrier gain in the clean-clone run.** Its settling window ended at
the transient's stop time, which the last time point missed by a rounding, and the window
check refused it. Fix: trim/waveform.py allows a slack of 1e-9 of the transient's length, with
a test. Not rerun in the signoff run yet.

**The temperature sweep of the tempco bench did not change the temperature.** A later
`.option temp` does not override the header's `.temp`, so both ends ran at 27 C and the bench
printed 0 % drift. Fix: the tester writes a `.temp` line, which does override it. Not rerun yet.

**9 of 20 slow mismatch samples ended in a failed op.** After the power-up, the op still
failed at some code with the transient op's 'timestep too small' at vddl#branch. Not fixed;
listed in signoff/pending.
