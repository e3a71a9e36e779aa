import numpy as np
import pytest

from simtester.loop import LoopError, phase_margin


def two_pole(dc=1000.0, first=1e4, second=1e7):
    freq = np.geomspace(1e2, 1e10, 401)
    s = 1j * freq
    return freq, dc / ((1 + s / first) * (1 + s / second))


def test_two_pole_loop_margin_is_recovered():
    freq, gain = two_pole()
    pm, crossing = phase_margin(freq, gain)
    # crossing where |T| = 1: about 7.86 MHz; margin 180 - atan(fc/1e4) - atan(fc/1e7)
    fc = 7.86e6
    assert crossing == pytest.approx(fc, rel=0.01)
    expected = 180 - np.degrees(np.arctan(fc / 1e4)) - np.degrees(np.arctan(fc / 1e7))
    assert pm == pytest.approx(expected, abs=0.3)


def test_a_lower_second_pole_lowers_the_margin():
    wide = phase_margin(*two_pole(second=4e7))[0]
    narrow = phase_margin(*two_pole(second=4e6))[0]
    assert wide > 60 > narrow
    # a factor of 2 in dc gain moves the margin by several degrees
    assert phase_margin(*two_pole(dc=2000.0))[0] < phase_margin(*two_pole())[0] - 3


def test_a_sign_slip_is_refused():
    freq, gain = two_pole()
    with pytest.raises(LoopError, match="sign"):
        phase_margin(freq, -gain)


def test_a_loop_that_never_crosses_is_refused():
    freq, gain = two_pole()
    with pytest.raises(LoopError):
        phase_margin(freq[:100], gain[:100])
    with pytest.raises(LoopError):
        phase_margin(freq, gain / 1e4)


def test_garbled_input_is_refused():
    freq, gain = two_pole()
    broken = gain.copy()
    broken[50] = np.nan
    with pytest.raises(LoopError):
        phase_margin(freq, broken)
    with pytest.raises(LoopError):
        phase_margin(freq[::-1], gain)
    with pytest.raises(LoopError):
        phase_margin(freq[:10], gain[:10])


def test_a_sweep_from_above_the_dominant_pole():
    freq, gain = two_pole()
    above = freq >= 1e6
    pm = phase_margin(freq, gain)[0]
    assert phase_margin(freq[above], gain[above], start_phase=(-135, 10))[0] == pytest.approx(pm, abs=0.01)
    with pytest.raises(LoopError, match="sign"):
        phase_margin(freq[above], -gain[above], start_phase=(-135, 10))



def test_a_ripple_about_unity_gives_the_least_margin_of_its_passages():
    # a two-pole loop whose gain is lifted above its 7.86 MHz crossing by a narrow resonance at 9.5 MHz:
    # |T| passes through one three times; the least margin of the three passages is returned
    freq = np.geomspace(1e2, 1e10, 40001)
    s = 1j * freq
    gain = 1000.0 / ((1 + s / 1e4) * (1 + s / 1e7))
    resonance = 1 + 0.5 / (1 + 1j * 20 * (freq / 9.5e6 - 9.5e6 / freq))
    rippled = gain * resonance
    edges = np.nonzero(np.diff(np.abs(rippled) > 1))[0]
    assert len(edges) == 3
    phase = np.degrees(np.unwrap(np.angle(rippled)))
    margins = [180 + phase[k] for k in edges]
    pm, crossing = phase_margin(freq, rippled)
    assert pm == pytest.approx(min(margins), abs=0.5)
    assert crossing == pytest.approx(freq[edges[int(np.argmin(margins))]], rel=0.01)
    # with the resonance's phase turned over, another passage is the worst: the one returned moves
    turned = gain * np.conj(resonance)
    edges2 = np.nonzero(np.diff(np.abs(turned) > 1))[0]
    phase2 = np.degrees(np.unwrap(np.angle(turned)))
    assert phase_margin(freq, turned)[0] == pytest.approx(min(180 + phase2[k] for k in edges2), abs=0.5)
    assert phase_margin(freq, turned)[1] < 0.97 * crossing
