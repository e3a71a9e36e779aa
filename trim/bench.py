"""Command benches around the production trim. Each prints 'name = number' lines for signoff.

    python3 -m trim.bench trim      trim, then an independent fine AC of ibp
    python3 -m trim.bench thd       trim, then a 20 uA p-p transient at the measured f0
    python3 -m trim.bench tempco    trim at this corner, codes held, f0 at -40 and 125 C

A figure is printed only when the circuit did what it assumes. A simulation
error exits non-zero.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .search import Trim
from .spice import SimulationError
from .tester import OperatingPointError, SimulatedTester

F0, Q = 4.0e6, 2.0
F0_LIMITS, Q_LIMITS = (3.92e6, 4.08e6), (1.8, 2.2)
CHECK = (2.0e6, 8.0e6, 601)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", file=sys.stderr, flush=True)


def bandpass(tester):
    """f0, Q and whether the phase falls through the peak, from a fine AC of ibp (bench-only, not a tester pin)."""
    sweep = tester.sweep(*CHECK, output="vibp")
    f0, _ = measure.peak(sweep)
    return f0, f0 / measure.peak_width(sweep), measure.phase_falls_through_peak(sweep)


def run_trim(tester):
    trim = Trim(tester, F0, Q, log=note)
    try:
        result = trim.run()
    except measure.SweepError as error:
        note(f"trim failed: {error}")
        if not trim.trace:
            return None
        best = min(trim.trace, key=lambda reading: abs(math.log(reading.peak_hz / F0)))
        from .search import Result
        result = Result(best.f_code, best.q_code, best, False, str(error), trim.trace)
    tester.set_codes(result.f_code, result.q_code)
    return result


def main_trim(tester):
    result = run_trim(tester)
    if result is None:
        say("pass", 0)
        return
    f0, q, falls = bandpass(tester)
    if not falls:
        note("the phase of ibp does not fall through its peak")
        say("pass", 0)
        return
    notch_sweep = tester.sweep(result.reading.notch_hz / 1.25, result.reading.notch_hz * 1.25, 201)
    reading = measure.read_notch(notch_sweep)
    ok = result.converged and F0_LIMITS[0] <= f0 <= F0_LIMITS[1] and Q_LIMITS[0] <= q <= Q_LIMITS[1]
    say("f0_mhz", f0 / 1e6)
    say("q", q)
    say("notch_db", reading.depth_db)
    say("notch_mhz", reading.notch_hz / 1e6)
    say("gap_pct", 100 * reading.gap)
    say("f_code", result.f_code)
    say("q_code", result.q_code)
    say("pass", 1 if ok else 0)


def harmonics(time, signal, frequency, periods=8, count=9):
    """Amplitudes of the first `count` harmonics over the last `periods` whole periods."""
    end = time[-1]
    start = end - periods / frequency
    if start < time[0]:
        raise measure.SweepError("the transient is shorter than the periods asked for")
    samples = 64 * count * periods
    uniform = np.linspace(start, end, samples, endpoint=False)
    values = np.interp(uniform, time, signal)
    values = values - values.mean()
    amplitudes = []
    for k in range(1, count + 1):
        phasor = np.exp(-2j * np.pi * k * frequency * (uniform - start))
        amplitudes.append(2 * abs(np.mean(values * phasor)))
    return np.array(amplitudes)


def thd_dbc(amplitudes):
    return 20 * math.log10(math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0])


def main_thd(tester):
    result = run_trim(tester)
    if result is None or not result.converged:
        note("no trimmed codes, so no thd")
        return
    f0, _, falls = bandpass(tester)
    if not falls:
        return
    period = 1 / f0
    tester.spice.command(f"alter @iin[sin] = [ 0 10u {f0:.8g} 0 0 0 ]")
    tester.spice.command(f"tran {period / 200:.6g} {24 * period:.6g} 0 {period / 200:.6g}")
    time = np.real(tester.spice.vector("time"))
    current = np.real(tester.spice.vector("vibp#branch"))
    amplitudes = harmonics(time, current, f0)
    say("thd_dbc", thd_dbc(amplitudes))
    say("fundamental_ua", 1e6 * amplitudes[0])


def main_tempco(tester):
    result = run_trim(tester)
    if result is None or not result.converged:
        note("no trimmed codes, so no drift")
        return
    reference, _, _ = bandpass(tester)
    drifts = []
    for temp in (-40, 125):
        tester.spice.command(f"option temp = {temp}")
        f0, _, falls = bandpass(tester)
        if not falls:
            return
        drifts.append(abs(f0 / reference - 1))
        say(f"f0_{'cold' if temp < 0 else 'hot'}_mhz", f0 / 1e6)
    say("f0_drift_pct", 100 * max(drifts))


def main(argv=None):
    argv = argv or sys.argv[1:]
    jobs = {"trim": main_trim, "thd": main_thd, "tempco": main_tempco}
    if len(argv) != 1 or argv[0] not in jobs:
        sys.exit(f"usage: python3 -m trim.bench {{{'|'.join(jobs)}}}")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tester = SimulatedTester(workdir)
        jobs[argv[0]](tester)
    except OperatingPointError as error:
        note(f"the macro is not in its designed state, so no figures: {error}")
    except SimulationError as error:
        sys.exit(f"simulation failed: {error}")


if __name__ == "__main__":
    main()
