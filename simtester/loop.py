"""Loop-gain figures: unity-gain crossing and phase margin of T(f) = -v(out) / v(sense)."""
import math

import numpy as np


class LoopError(ValueError):
    """The loop gain cannot give a phase margin."""


def phase_margin(freq, gain, start_phase=(-45.0, 45.0)):
    """(phase margin in degrees, crossing frequency) at the unity crossing of |T|.

    The phase is unwrapped from the lowest frequency, where it must lie within start_phase:
    near 0 for a loop swept from below its poles, nearer -90 for one swept from above its
    dominant pole. A loop with no crossing or with |T| below one at the lowest frequency is
    refused. Where |T| passes through one more than once (a ripple about unity, as a small
    resonance near the crossing makes), the margin is taken at every passage and the least is
    returned with its frequency.
    """
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 21:
        raise LoopError("a loop gain needs at least 21 points of frequency and gain")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies must increase and every point must be finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"|T| is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, not a loop gain above one")
    first = np.angle(gain[0], deg=True)
    if not start_phase[0] <= first <= start_phase[1]:
        raise LoopError(f"T starts at {first:.1f} deg: positive feedback or a sign slip")
    level = np.log(magnitude)
    passages = np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]
    if len(passages) == 0:
        raise LoopError("|T| never falls through one in the sweep")
    phase = np.unwrap(np.angle(gain))
    margins = []
    for k in passages:
        share = level[k] / (level[k] - level[k + 1])
        crossing = math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
        at = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((180 + math.degrees(at), crossing))
    return min(margins)
