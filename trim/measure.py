"""Measurements on a frequency sweep: notch, peak, -3 dB widths and the biquad fit.

A sweep is the frequencies (Hz, increasing) and the complex response at each.
Every function refuses a sweep that it cannot measure rather than guess.
"""
import dataclasses
import math

import numpy as np

MIN_POINTS = 21
MAX_STEP = 1.12  # largest ratio between neighbouring frequencies


class SweepError(ValueError):
    """The sweep cannot give the figure asked of it."""


class NotchAtEdge(SweepError):
    """The extreme lies at an end of the sweep: a direction, not a result."""

    def __init__(self, direction, frequency):
        self.direction = direction  # +1: look above the sweep, -1: below
        self.frequency = frequency
        side = "top" if direction > 0 else "bottom"
        super().__init__(f"the extreme lies at the {side} of the sweep ({frequency:.4g} Hz)")


@dataclasses.dataclass
class Sweep:
    freq: np.ndarray
    resp: np.ndarray
    start: float = None  # the span that was asked for, to catch a cut-off run
    stop: float = None

    def __post_init__(self):
        self.freq = np.asarray(self.freq, dtype=float)
        self.resp = np.asarray(self.resp, dtype=complex)
        check(self)


def check(sweep):
    freq, resp = sweep.freq, sweep.resp
    if freq.ndim != 1 or resp.ndim != 1 or len(freq) != len(resp):
        raise SweepError(f"frequencies ({freq.size}) and responses ({resp.size}) do not pair up")
    if len(freq) < MIN_POINTS:
        raise SweepError(f"truncated sweep: {len(freq)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(resp.real)) and np.all(np.isfinite(resp.imag))):
        raise SweepError("the sweep has missing or non-finite points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise SweepError("frequencies must be positive and strictly increasing")
    if np.max(freq[1:] / freq[:-1]) > MAX_STEP:
        raise SweepError(f"too coarse: a step of {100 * (np.max(freq[1:] / freq[:-1]) - 1):.1f}% (at most {100 * (MAX_STEP - 1):.0f}%)")
    if sweep.start is not None and not math.isclose(freq[0], sweep.start, rel_tol=1e-6):
        raise SweepError(f"truncated sweep: it starts at {freq[0]:.6g} Hz, not {sweep.start:.6g} Hz")
    if sweep.stop is not None and not math.isclose(freq[-1], sweep.stop, rel_tol=1e-6):
        raise SweepError(f"truncated sweep: it ends at {freq[-1]:.6g} Hz, not {sweep.stop:.6g} Hz")


def _extreme(sweep, lowest):
    """Frequency and magnitude of the interpolated extreme of |H|, from a complex quadratic on five points."""
    magnitude = np.abs(sweep.resp)
    index = int(np.argmin(magnitude) if lowest else np.argmax(magnitude))
    if index < 2:
        raise NotchAtEdge(-1, sweep.freq[index])
    if index > len(magnitude) - 3:
        raise NotchAtEdge(+1, sweep.freq[index])
    window = slice(index - 2, index + 3)
    x = np.log(sweep.freq[window] / sweep.freq[index])
    coefficients = np.polyfit(x, sweep.resp[window], 2)
    dense = np.linspace(x[1], x[3], 2001)
    values = np.abs(np.polyval(coefficients, dense))
    best = int(np.argmin(values) if lowest else np.argmax(values))
    return sweep.freq[index] * math.exp(dense[best]), float(values[best])


def notch(sweep):
    """(frequency, |H| there) of the notch."""
    return _extreme(sweep, lowest=True)


def peak(sweep):
    """(frequency, |H| there) of the peak."""
    return _extreme(sweep, lowest=False)


def _crossings(sweep, level, centre):
    """The frequencies below and above centre where |H| crosses level, interpolated in log f."""
    magnitude, freq = np.abs(sweep.resp), sweep.freq
    above = magnitude > level
    sides = []
    for indices in (range(np.searchsorted(freq, centre) - 1, 0, -1), range(np.searchsorted(freq, centre), len(freq) - 1)):
        found = None
        for i in indices:
            j = i - 1 if indices.step < 0 else i + 1
            if above[i] != above[j]:
                t = (level - magnitude[i]) / (magnitude[j] - magnitude[i])
                found = math.exp(math.log(freq[i]) + t * (math.log(freq[j]) - math.log(freq[i])))
                break
        if found is None:
            raise SweepError("the -3 dB width reaches past the sweep")
        sides.append(found)
    return sides[0], sides[1]


def notch_width(sweep, reference):
    """-3 dB width of the notch against the passband gain `reference` (the response's asymptote)."""
    centre, _ = notch(sweep)
    low, high = _crossings(sweep, reference / math.sqrt(2), centre)
    return high - low


def peak_width(sweep):
    """-3 dB width of the peak."""
    centre, top = peak(sweep)
    low, high = _crossings(sweep, top / math.sqrt(2), centre)
    return high - low


@dataclasses.dataclass
class Biquad:
    """H(s) = exp(-s tau) (c2 s^2 + c1 s + c0) / (s^2 + b1 s + b0), s scaled by 2 pi scale."""

    c2: float
    c1: float
    c0: float
    b1: float
    b0: float
    tau: float
    scale: float
    residual: float

    def response(self, freq):
        s = 1j * np.asarray(freq, dtype=float) / self.scale
        delay = np.exp(-1j * 2 * np.pi * np.asarray(freq, dtype=float) * self.tau)
        return delay * (self.c2 * s**2 + self.c1 * s + self.c0) / (s**2 + self.b1 * s + self.b0)

    def bandpass(self, freq):
        """The response less its common path (gain c2 and delay tau), that is ibr / (c2 iin) - 1."""
        s = 1j * np.asarray(freq, dtype=float) / self.scale
        return (self.c2 * s**2 + self.c1 * s + self.c0) / (self.c2 * (s**2 + self.b1 * s + self.b0)) - 1

    @property
    def f0(self):
        return self.scale * math.sqrt(self.b0)

    @property
    def q(self):
        return math.sqrt(self.b0) / self.b1


def _levy(freq, resp, scale, tau, weights):
    s = 1j * freq / scale
    delay = np.exp(-1j * 2 * np.pi * freq * tau)
    columns = np.stack([resp * s, resp, -delay * s**2, -delay * s, -delay], axis=1) / weights[:, None]
    target = -resp * s**2 / weights
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    b1, b0, c2, c1, c0 = solution
    return Biquad(c2, c1, c0, b1, b0, tau, scale, 0.0)


def _fit_at(freq, resp, scale, tau):
    weights = np.ones(len(freq))
    model = None
    for _ in range(4):  # sanathanan-koerner: reweight by the last denominator
        model = _levy(freq, resp, scale, tau, weights)
        s = 1j * freq / scale
        weights = np.abs(s**2 + model.b1 * s + model.b0)
        weights = np.maximum(weights, 1e-9)
    model.residual = float(np.sqrt(np.mean(np.abs(model.response(freq) - resp) ** 2)) / np.mean(np.abs(resp)))
    return model


def fit(sweep, max_delay=20e-9):
    """Second-order section with a common delay, fitted to the whole sweep."""
    freq, resp = sweep.freq, sweep.resp
    scale = float(np.sqrt(freq[0] * freq[-1]))
    delays = np.linspace(0.0, max_delay, 81)
    errors = [_fit_at(freq, resp, scale, tau).residual for tau in delays]
    best = int(np.argmin(errors))
    low, high = delays[max(best - 1, 0)], delays[min(best + 1, len(delays) - 1)]
    for _ in range(40):  # golden section between the neighbours of the best grid point
        a = high - (high - low) / 1.618034
        b = low + (high - low) / 1.618034
        if _fit_at(freq, resp, scale, a).residual < _fit_at(freq, resp, scale, b).residual:
            high = b
        else:
            low = a
    model = _fit_at(freq, resp, scale, (low + high) / 2)
    if not (model.b0 > 0 and model.b1 > 0):
        raise SweepError("the fitted section is not a stable second-order one")
    return model


def bandpass_peak(model, low, high):
    """Frequency of the peak of the model's bandpass part, searched between low and high."""
    freq = np.geomspace(low, high, 20001)
    magnitude = np.abs(model.bandpass(freq))
    index = int(np.argmax(magnitude))
    if index in (0, len(freq) - 1):
        raise NotchAtEdge(+1 if index else -1, freq[index])
    return float(freq[index])


def bandpass_q(model, low, high):
    freq = np.geomspace(low, high, 20001)
    magnitude = np.abs(model.bandpass(freq))
    index = int(np.argmax(magnitude))
    level = magnitude[index] / math.sqrt(2)
    below = np.nonzero(magnitude[:index] < level)[0]
    above = np.nonzero(magnitude[index:] < level)[0]
    if not len(below) or not len(above):
        raise SweepError("the bandpass -3 dB width reaches past the search range")
    return float(freq[index] / (freq[index + above[0]] - freq[below[-1]]))


@dataclasses.dataclass
class NotchReading:
    """What the tester reads off one ibr sweep."""

    notch_hz: float
    depth_db: float
    peak_hz: float  # bandpass peak, from the fit with the common gain and delay divided out
    q: float
    gap: float  # peak_hz / notch_hz - 1
    fit_residual: float


def read_notch(sweep):
    notch_hz, floor = notch(sweep)
    model = fit(sweep)
    reference = abs(model.c2)  # the passband asymptote
    low, high = notch_hz / 3, notch_hz * 3
    peak_hz = bandpass_peak(model, low, high)
    q = bandpass_q(model, low, high)
    depth = 20 * math.log10(reference / max(floor, 1e-12 * reference))
    return NotchReading(notch_hz, depth, peak_hz, q, peak_hz / notch_hz - 1, model.residual)


def phase_falls_through_peak(sweep):
    """A real resonance: the unwrapped phase falls across the -3 dB band around the peak."""
    centre, top = peak(sweep)
    low, high = _crossings(sweep, top / math.sqrt(2), centre)
    phase = np.unwrap(np.angle(sweep.resp))
    inside = (sweep.freq >= low) & (sweep.freq <= high)
    drop = phase[inside][0] - phase[inside][-1]
    return bool(drop > math.radians(45))
