"""Command benches of the whole macro, each from one power-up and Newton ops from there. Each prints 'name = number' lines.

    python3 -m simtester.bench JOB     JOB is one of trim thd tempco macro span power agnd xloop noise

A figure is printed only when the circuit did what it assumes; otherwise a note
on stderr says why. A simulation error exits non-zero.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from trim import measure
from trim.search import Result, Trim

from . import waveform
from .loop import LoopError, phase_margin
from .post import worst
from .spice import SimulationError
from .tester import BITS, ROOT, OperatingPointError, SimulatedTester

F0, Q = 4.0e6, 2.0
F0_LIMITS, Q_LIMITS = (3.92e6, 4.08e6), (1.8, 2.2)
CHECK = (2.0e6, 8.0e6, 601)
CARRIER = 4.0e6
CARRIER_AMPLITUDE = 10e-6  # 20 uA p-p
CODE_CORNERS = (0, 16, 31)

# bias, analog ground and the six control voltages: the state that power-up must reach
STATE = ["xdut.xmacro.nb", "xdut.xmacro.pb", "xdut.xmacro.nc", "xdut.xmacro.pc", "agnd",
         "xdut.vcp1", "xdut.vcn1", "xdut.vcp2", "xdut.vcn2", "xdut.vcp3", "xdut.vcn3"]


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", file=sys.stderr, flush=True)


def bandpass(tester, window=CHECK):
    """f0, Q and whether the phase falls through the peak, from a fine AC of ibp (bench-only, not a tester pin)."""
    sweep = tester.sweep(*window, output="vibp")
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
        result = Result(best.f_code, best.q_code, best, False, str(error), trim.trace)
    tester.set_codes(result.f_code, result.q_code)
    tester.settle()  # the op at the trimmed codes, checked: every figure is read there
    return result


def trimmed(tester):
    """Trimmed codes with the macro loaded at them, or None when the trim did not converge."""
    result = run_trim(tester)
    if result is None or not result.converged:
        note("the trim did not converge, so no figure")
        return None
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
    # the notch one f code either side of the trimmed one, q code held: a part trimmed to either
    # neighbour (a step of the dac's resolution) must still reject the carrier
    for step, name in ((-1, "notch_fm1_db"), (1, "notch_fp1_db")):
        code = result.f_code + step
        if not 0 <= code < 2 ** BITS:
            note(f"f code {code} is outside the dac, so no {name}")
            continue
        tester.set_codes(code, result.q_code)
        side = measure.read_notch(tester.sweep(result.reading.notch_hz / 1.25, result.reading.notch_hz * 1.25, 201))
        say(name, side.depth_db)


def main_thd(tester):
    f0 = trimmed_f0(tester)
    if f0 is None:
        return
    current, time = carrier_transient(tester, f0, CARRIER_AMPLITUDE)
    say("thd_dbc", waveform.thd_dbc(time, current, f0))
    say("fundamental_ua", 1e6 * abs(waveform.phasors(time, current, f0)[0]))


THD_AMPLITUDES_UA_PP = (5, 10, 20, 30, 40)  # the record of THD against input amplitude (make records)


def main_thd_sweep(tester):
    """Bandpass THD at f0 after trim against input amplitude, 5 to 40 uA p-p, as the thd bench runs it."""
    f0 = trimmed_f0(tester)
    if f0 is None:
        return
    for app in THD_AMPLITUDES_UA_PP:
        current, time = carrier_transient(tester, f0, app * 0.5e-6)
        say(f"thd_{app}ua_dbc", waveform.thd_dbc(time, current, f0))


def trimmed_f0(tester):
    """The bandpass peak after trim, or None (with a note) where there is no trim or no resonance."""
    if trimmed(tester) is None:
        return None
    f0, _, falls = bandpass(tester)
    if not falls:
        note("the phase of ibp does not fall through its peak")
        return None
    return f0


def carrier_transient(tester, f0, amplitude):
    """ibp and time over 16 periods of a carrier at f0 from the op: 8 to settle, 8 read.

    The step is T/100: against T/200 the THD moved by 0.013 dB at typical (-47.318 against
    -47.331 dBc) and 0.003 dB at slow (core extracted, trimmed codes, 2026-12-25), and the
    fundamental by 0.05%; the phasors need at most T/72 for the ninth harmonic.
    """
    period = 1 / f0
    tester.spice.command(f"alter @iin[sin] = [ 0 {amplitude:g} {f0:.8g} 0 0 0 ]")
    tester.spice.command("save vibp#branch")
    tester.spice.command(f"tran {period / 100:.6g} {16 * period:.6g} 0 {period / 100:.6g}")
    return np.real(tester.spice.vector("vibp#branch")), np.real(tester.spice.vector("time"))


def main_tempco(tester):
    result = trimmed(tester)
    if result is None:
        return
    reference, _, _ = bandpass(tester)
    drifts = []
    for temp in (-40, 125):
        tester.temp = temp
        tester.reload()
        f0, _, falls = bandpass(tester)
        if not falls:
            note(f"at {temp} C the phase of ibp does not fall through its peak")
            return
        drifts.append(abs(f0 / reference - 1))
        say(f"f0_{'cold' if temp < 0 else 'hot'}_mhz", f0 / 1e6)
    say("f0_drift_pct", 100 * max(drifts))


def state(tester):
    return {node: tester.value(node) for node in STATE}


def power_up(tester, stop, step, carrier_start=None):
    """A transient from all nodes at 0 V with the supplies ramping; returns the saved vectors."""
    tester.load_for_power_up()
    if carrier_start is not None:
        tester.spice.command(f"alter @iin[sin] = [ 0 {CARRIER_AMPLITUDE:g} {CARRIER:.8g} {carrier_start:g} 0 0 ]")
    names = ["vdd#branch", "vibp#branch", "vibr#branch"] + [f"v({node})" for node in STATE]
    tester.spice.command("save " + " ".join(names))
    tester.spice.command(f"tran {step:g} {stop:g} 0 {step:g} uic")
    return {name: np.real(tester.spice.vector(name)) for name in ["time"] + names}


def settled(reference, run, start, stop):
    """Nodes whose mean over start..stop misses the operating point by more than 1%."""
    misses = []
    for node, value in reference.items():
        end = waveform.mean_over(run["time"], run[f"v({node})"], start, stop)
        if abs(end / value - 1) > 0.01:
            misses.append(f"{node} {end:.4f} V against {value:.4f} V")
    return misses


def main_macro(tester):
    result = trimmed(tester)
    if result is None:
        return
    reference = state(tester)
    agnd = reference["agnd"]
    say("x1_mv", 1e3 * (tester.value("xdut.x1") - agnd))
    say("x2_mv", 1e3 * (tester.value("xdut.x2") - agnd))
    # the carrier starts where the tester's own power-up ends and trusts the state (12 us, the bias
    # cells' start-ups are over by 7.4 us at every corner and crossing); 2 us to settle is twelve time
    # constants of the bandpass's envelope (Q / (pi f0) = 0.16 us) before 8 periods are read
    start, settle, periods = 12e-6, 2e-6, 8
    stop = start + settle + periods / CARRIER
    run = power_up(tester, stop, 4e-9, carrier_start=start)
    misses = settled(reference, run, stop - periods / CARRIER, stop)
    time = run["time"]
    window = time >= start
    source = CARRIER_AMPLITUDE * np.sin(2 * np.pi * CARRIER * (time[window] - start))
    iin = waveform.phasors(time[window], source, CARRIER, periods)[0]
    ibp = waveform.phasors(time[window], run["vibp#branch"][window], CARRIER, periods)[0]
    ibr = waveform.phasors(time[window], run["vibr#branch"][window], CARRIER, periods)[0]
    gain_db = 20 * math.log10(abs(ibp / iin))
    phase = math.degrees(np.angle(ibp / iin))
    reject_db = 20 * math.log10(abs(ibr / iin))
    say("carrier_phase_deg", phase)
    say("carrier_ibr_db", reject_db)
    # the splitter's copies are inverted, so the bandpass is in phase from pin to pin at f0
    checks = {"ibr at the carrier 20 dB below iin": reject_db <= -20,
              "ibp in phase with iin within 10 deg": abs(phase) <= 10,
              "bias, agnd and control voltages back at the operating point": not misses}
    failed = [name for name, ok in checks.items() if not ok]
    if failed:
        note("no carrier gain: " + "; ".join(failed + misses))
        return
    say("carrier_gain_db", gain_db)


def main_span(tester):
    peaks, failures = [], []
    guess = 2.4e6
    for code in range(32):
        tester.set_codes(code, 16)
        window = (guess / 1.8, guess * 2.2, 161)
        try:
            f0, q, falls = bandpass(tester, window)
        except measure.NotchAtEdge:
            f0, q, falls = bandpass(tester, (1.0e6, 12e6, 401))
        if not falls:
            failures.append(f"code {code}: the phase does not fall through the peak")
        peaks.append(f0)
        guess = f0
        note(f"f code {code:2d}: bandpass peak {f0 / 1e6:.4f} MHz, q {q:.3f}")
    if any(later <= earlier for earlier, later in zip(peaks, peaks[1:])):
        failures.append("f0 does not rise with the code")
    ratios = []
    for f_code, q_code in ((0, 31), (31, 0), (0, 0), (31, 31)):
        tester.set_codes(f_code, q_code)
        tester.settle()  # the transient's own op gets no second try
        ratio = ring_down(tester, peaks[f_code])
        ratios.append(ratio)
        note(f"ring-down at codes ({f_code}, {q_code}): late over early envelope {ratio:.3g}")
        if not ratio < 0.5:
            failures.append(f"codes ({f_code}, {q_code}) do not ring down")
    say("ring_ratio_worst", max(ratios))
    if failures:
        note("no span figures: " + "; ".join(failures))
        return
    say("f0_min_mhz", min(peaks) / 1e6)
    say("f0_max_mhz", max(peaks) / 1e6)


def ring_down(tester, f0):
    """Envelope of ibp over the last four periods of a ring-down against four periods early, after a 50 ns pulse."""
    tester.spice.command(f"alter @iring[pulse] = [ 0 {CARRIER_AMPLITUDE:g} 10n 2n 2n 50n 1 ]")
    period = 1 / f0
    # 12 periods: a decaying ring falls by exp(-pi n / q) in n periods, 0.04 from the early window to
    # the late one at q 4 and 0.2 at q 8, where a ring that holds or grows gives 1 or more
    stop = 12 * period
    tester.spice.command("save vibp#branch")
    tester.spice.command(f"tran {period / 40:.6g} {stop:.6g} 0 {period / 40:.6g}")
    time = np.real(tester.spice.vector("time"))
    current = np.real(tester.spice.vector("vibp#branch"))
    early = (time > 4 * period) & (time <= 8 * period)
    late = time > stop - 4 * period
    rest = current[late].mean()
    return float(np.max(np.abs(current[late] - rest)) / np.max(np.abs(current[early] - rest)))


def main_power(tester):
    tester.set_codes(16, 16)
    reference = state(tester)
    idd_op = -tester.spice.printed("vdd#branch")
    run = power_up(tester, 40e-6, 20e-9)
    misses = settled(reference, run, 35e-6, 40e-6)
    idd = -waveform.mean_over(run["time"], run["vdd#branch"], 35e-6, 40e-6)
    say("idd_ma", 1e3 * idd)
    say("idd_op_ma", 1e3 * idd_op)
    if misses or abs(idd / idd_op - 1) > 0.02:
        note("power-up did not reach the operating point: " + "; ".join(misses or [f"idd {idd:.4g} A"]))
        return
    say("p_mw", 1e3 * idd * 3.3)


def loop_sweep(tester, out, sense, start, stop):
    tester.ac(f"ac dec 40 {start:g} {stop:g}", int(40 * math.log10(stop / start)) + 1)
    freq = np.real(tester.spice.vector("frequency"))
    return freq, -tester.spice.vector(f"v({out})") / tester.spice.vector(f"v({sense})")


def main_agnd(tester):
    tester.top = "winquad_agnd"
    tester.extra = f".include {ROOT / 'benches/probes.inc'}"
    tester.set_codes(16, 16)
    tester.spice.command("alter @iin[acmag] = 0")
    freq, gain = loop_sweep(tester, "agnd", "xdut.agndfb", 10, 2e9)
    pm, crossing = phase_margin(freq, gain)
    say("crossing_mhz", crossing / 1e6)
    say("pm_deg", pm)


def main_xloop(tester):
    tester.top = "winquad_xloop"
    tester.extra = f".include {ROOT / 'benches/probes.inc'}\n.param xloop1=0 xloop2=0"
    margins, phases = {1: [], 2: []}, {1: [], 2: []}
    for code in CODE_CORNERS:
        tester.set_codes(code, 16)

        # port phase in place: ihp copies i(x1), ibp copies i(x2); ideally both are v(y) / r, real
        tester.ac("ac lin 1 4meg 4meg", 1)
        y1 = tester.spice.vector("v(xdut.xmacro.xcore.n2)") - tester.spice.vector("v(xdut.xmacro.i2)")
        y2 = tester.spice.vector("v(xdut.xmacro.xcore.n1)") - tester.spice.vector("v(agnd)")
        phases[1].append(math.degrees(np.angle(tester.spice.vector("vihp#branch")[0] / y1[0])))
        phases[2].append(math.degrees(np.angle(tester.spice.vector("vibp#branch")[0] / y2[0])))

        # x loops from 50 MHz up, where the filter's own loop through y no longer holds x
        tester.spice.command("alter @iin[acmag] = 0")
        for port in (1, 2):
            tester.spice.command(f"alter @v.xdut.vbreak{port}[acmag] = 1")
            tester.spice.command(f"alter @v.xdut.vbreak{3 - port}[acmag] = 0")
            freq, gain = loop_sweep(tester, f"xdut.x{port}", f"xdut.xfb{port}", 50e6, 5e9)
            pm, crossing = phase_margin(freq, gain, start_phase=(-135, 10))
            margins[port].append(pm)
            note(f"f code {code}: x loop {port} crosses at {crossing / 1e6:.1f} MHz with {pm:.1f} deg, "
                 f"port phase {phases[port][-1]:.3f} deg")
    for port in (1, 2):
        say(f"pm{port}_deg", worst(margins[port]))
        say(f"phase{port}_deg", worst(phases[port], key=lambda value: -abs(value)))


NOISE_SWEEP = "dec 40 10k 100meg"  # the row's band, 10 kHz to 100 MHz; 40 a decade for the in-band figure
NOISE_POINTS = 161
# The bandpass's own noise band: 2 to 8 MHz, f0 / 2 to 2 f0 about the 4 MHz target (the trim's check
# window), integrated from the output density. Chosen over f0 +- ENBW / 2 because the output density is
# already shaped by the bandpass (a band of its ENBW would count that shape twice) and because a fixed
# band does not move with a measured Q; at Q = 2 it holds the main lobe down to |H|^2 = 0.1 at its ends.
INBAND = (2.0e6, 8.0e6)
MIN_BAND_POINTS = 8
SOURCES = 5  # the largest sources printed as notes
ADD_UP = 0.01  # the devices' powers must give the total's within 1%


def band_power(freq, density, low, high):
    """Integral of density**2 from low to high: A^2 from an output noise density in A/sqrt(Hz).

    Each segment between sweep points is a power law in f, as ngspice integrates .noise, so a flat
    density and one falling as 1/f are integrated exactly. The band must lie inside the sweep and
    hold MIN_BAND_POINTS points.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.ndim != 1 or power.shape != freq.shape or len(freq) < 2:
        raise measure.SweepError(f"frequencies ({freq.size}) and densities ({power.size}) do not pair up")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(power))):
        raise measure.SweepError("the noise sweep has missing or non-finite points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise measure.SweepError("frequencies must be positive and strictly increasing")
    if np.any(np.asarray(density, dtype=float) < 0):
        raise measure.SweepError("a noise density is negative")
    if not low < high:
        raise measure.SweepError(f"an empty band, {low:.6g} to {high:.6g} Hz")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise measure.SweepError(f"the band {low:.6g} to {high:.6g} Hz is not inside the sweep, "
                                 f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")
    inside = np.count_nonzero((freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9)))
    if inside < MIN_BAND_POINTS:
        raise measure.SweepError(f"{inside} sweep points in {low:.6g} to {high:.6g} Hz, at least {MIN_BAND_POINTS} needed")
    f1, f2, p1, p2 = freq[:-1], freq[1:], power[:-1], power[1:]
    g1, g2 = np.clip(f1, low, high), np.clip(f2, low, high)  # each segment's part inside the band
    total = 0.0
    for a1, a2, b1, b2, q1, q2 in zip(f1, f2, g1, g2, p1, p2):
        if b2 <= b1:
            continue
        if q1 <= 0 or q2 <= 0:  # a power law needs both ends above zero: straight line there
            slope = (q2 - q1) / (a2 - a1)
            total += (q1 + slope * ((b1 + b2) / 2 - a1)) * (b2 - b1)
            continue
        exponent = math.log(q2 / q1) / math.log(a2 / a1)
        start = q1 * (b1 / a1) ** exponent  # density**2 at the band's edge
        if abs(exponent + 1) < 1e-9:
            total += start * b1 * math.log(b2 / b1)
        else:
            total += start * b1 / (exponent + 1) * ((b2 / b1) ** (exponent + 1) - 1)
    return total


def noise_devices(names):
    """Device names among ngspice's noise vectors onoise_DEVICE, leaving out each device's generators.

    A generator is named after its device and a suffix (onoise_DEV_flicker, onoise_DEV_end 1 ...);
    the shortest names are the devices.
    """
    devices = set()
    for name in sorted((name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"), key=len):
        device = name[len("onoise_"):]
        if not device:
            continue
        cuts = [index for index, char in enumerate(device) if char in "_ "]
        if any(device[:index] in devices for index in cuts):
            continue
        devices.add(device)
    return sorted(devices)


def instance_of(device):
    """The schematic's instance of an ngspice noise device: n.xdut.xmacro.x1.xnl2.nsg13_hv_nmos is xdut.xmacro.x1.xnl2.

    ngspice names a device inside subcircuits TYPE.PATH.ELEMENT; the kit's MOS and rppd cells hold one
    noisy element each (an 'N' line), which is dropped so that the name is the drawn device's.
    """
    parts = device.split(".")
    if len(parts) < 3 or len(parts[0]) != 1:
        return device
    path, element = parts[1:-1], parts[-1]
    if parts[0] == "n" and path[-1].startswith("x"):
        return ".".join(path)
    return ".".join(path + [element])


def noise_sources(freq, densities, total_density, low, high):
    """Each device's share of the output noise power from low to high, largest first, as (name, share).

    The devices are uncorrelated, so their powers add up to the total's; where they do not within
    ADD_UP, a device is missing or the names were misread, and no share is given.
    """
    if not densities:
        raise measure.SweepError("no device noise densities")
    total = band_power(freq, total_density, low, high)
    if total <= 0:
        raise measure.SweepError("no output noise in the band")
    powers = {name: band_power(freq, density, low, high) for name, density in densities.items()}
    added = sum(powers.values())
    if abs(added / total - 1) > ADD_UP:
        raise measure.SweepError(f"the devices' noise adds up to {100 * added / total:.1f}% of the total, not 100%")
    return sorted(((name, power / total) for name, power in powers.items()), key=lambda pair: -pair[1])


def noise_plot(spice):
    """Name of the density plot of the last .noise, the one before the integrated plot that it leaves current."""
    import ctypes  # the shared library's plot lists, which simtester.spice does not wrap

    spice.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
    spice.lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
    spice.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    spice.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    plots = _strings(spice.lib.ngSpice_AllPlots())
    current = (spice.lib.ngSpice_CurPlot() or b"").decode()
    if len(plots) < 2 or plots[0] != current or not current.startswith("noise"):
        raise SimulationError(f"the last .noise left no pair of noise plots (plots {', '.join(plots[:3])})")
    names = _strings(spice.lib.ngSpice_AllVecs(plots[1].encode()))
    if "onoise_spectrum" not in names or "frequency" not in names:
        raise SimulationError(f"plot {plots[1]} holds no output noise density")
    return plots[1], names


def _strings(array):
    values, index = [], 0
    while array and array[index]:
        values.append(array[index].decode(errors="replace"))
        index += 1
    return values


def main_noise(tester):
    """Output noise of ibp at the trimmed codes: over the row's 10 kHz to 100 MHz, in band, and its largest sources."""
    tester.extra = "hsense nsense 0 vibp 1\nrsense nsense 0 1meg"  # 1 V/A: the density is in A/sqrt(Hz)
    if trimmed(tester) is None:
        return
    # the last number asks ngspice for each device's density (pts_per_summary)
    tester.ac(f"noise v(nsense) iin {NOISE_SWEEP} 1", NOISE_POINTS)
    total = tester.spice.printed("onoise_total")  # volts rms of a 1 V/A sense: amperes rms
    plot, names = noise_plot(tester.spice)
    freq = np.real(tester.spice.vector(f"{plot}.frequency"))
    density = np.real(tester.spice.vector(f"{plot}.onoise_spectrum"))
    whole = math.sqrt(band_power(freq, density, freq[0], freq[-1]))
    if abs(whole / total - 1) > ADD_UP:
        raise SimulationError(f"the density integrates to {1e9 * whole:.4g} nA rms against ngspice's {1e9 * total:.4g} nA")
    inband = math.sqrt(band_power(freq, density, *INBAND))
    signal = CARRIER_AMPLITUDE / math.sqrt(2)
    say("noise_na", 1e9 * total)
    say("dr_db", 20 * math.log10(signal / total))
    say("inband_na", 1e9 * inband)
    say("dr_inband_db", 20 * math.log10(signal / inband))
    devices = {device: np.real(tester.spice.vector(f"{plot}.onoise_{device}")) for device in noise_devices(names)}
    for label, (low, high) in (("2 to 8 MHz", INBAND), ("10 kHz to 100 MHz", (freq[0], freq[-1]))):
        try:
            shares = noise_sources(freq, devices, density, low, high)
        except measure.SweepError as error:
            note(f"no noise sources {label}: {error}")
            continue
        largest = ", ".join(f"{instance_of(name)} {100 * share:.1f}%" for name, share in shares[:SOURCES])
        note(f"largest noise sources {label} ({len(shares)} devices): {largest}")


JOBS = {"trim": main_trim, "thd": main_thd, "thd_sweep": main_thd_sweep, "tempco": main_tempco, "macro": main_macro, "span": main_span,
        "power": main_power, "agnd": main_agnd, "xloop": main_xloop, "noise": main_noise}


def main(argv=None):
    argv = argv or sys.argv[1:]
    if len(argv) != 1 or argv[0] not in JOBS:
        sys.exit(f"usage: python3 -m simtester.bench {{{'|'.join(JOBS)}}}")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tester = SimulatedTester(workdir)
        JOBS[argv[0]](tester)
        note(f"{argv[0]}: {tester.summary()}")
    except OperatingPointError as error:
        note(f"the macro is not in its designed state, so no figures: {error}")
    except (SimulationError, LoopError, waveform.WaveformError, measure.SweepError) as error:
        sys.exit(f"{argv[0]} failed: {error}")


if __name__ == "__main__":
    main()
