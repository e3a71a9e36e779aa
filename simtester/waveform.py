"""Transient measurements: phasors of a periodic signal, harmonic distortion, settling."""
import math

import numpy as np


class WaveformError(ValueError):
    """The transient cannot give the figure asked for."""


def _checked(time, signal):
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise WaveformError("time and signal must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveformError("the transient holds non-finite points")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, signal


def phasors(time, signal, frequency, periods=8, count=1):
    """Complex amplitudes of harmonics 1..count over the last whole periods, phase against cos(2 pi f t)."""
    time, signal = _checked(time, signal)
    if frequency <= 0 or periods < 1:
        raise WaveformError("frequency and periods must be positive")
    end = time[-1]
    start = end - periods / frequency
    if start < time[0]:
        raise WaveformError("the transient is shorter than the periods asked for")
    steps = np.diff(time[time >= start])
    if len(steps) == 0 or steps.max() > 1 / (8 * count * frequency):
        raise WaveformError("the time step is too coarse for the harmonics asked for")
    uniform = np.linspace(start, end, 64 * count * periods, endpoint=False)
    values = np.interp(uniform, time, signal)
    values = values - values.mean()
    return np.array([2 * np.mean(values * np.exp(-2j * np.pi * k * frequency * uniform)) for k in range(1, count + 1)])


def thd_dbc(time, signal, frequency, periods=8, count=9):
    """Total harmonic distortion of harmonics 2..count against the fundamental."""
    amplitudes = np.abs(phasors(time, signal, frequency, periods, count))
    if amplitudes[0] == 0:
        raise WaveformError("no fundamental")
    return 20 * math.log10(math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0])


def mean_over(time, signal, start, stop):
    """The mean of a signal between two times, both inside the transient."""
    time, signal = _checked(time, signal)
    # a window that ends at the transient's stop time may miss its last point by a rounding
    slack = 1e-9 * (time[-1] - time[0])
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise WaveformError(f"{start:g} to {stop:g} s lies outside the transient")
    uniform = np.linspace(max(start, time[0]), min(stop, time[-1]), 512)
    return float(np.mean(np.interp(uniform, time, signal)))
