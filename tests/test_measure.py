import math

import numpy as np
import pytest

from trim import measure
from trim.measure import NotchAtEdge, Sweep, SweepError

F0, Q = 4.0e6, 2.0


def notch_response(freq, f0=F0, q=Q, gain=1.0, delay=0.0):
    s = 1j * freq / f0
    return gain * np.exp(-2j * np.pi * freq * delay) * (s**2 + 1) / (s**2 + s / q + 1)


def bandpass_response(freq, f0=F0, q=Q, gain=1.0):
    s = 1j * freq / f0
    return gain * (s / q) / (s**2 + s / q + 1)


def sweep_of(function, low=2e6, high=8e6, points=121, **kwargs):
    freq = np.geomspace(low, high, points)
    return Sweep(freq, function(freq, **kwargs), low, high)


def test_notch_frequency_and_depth_of_a_known_section():
    sweep = sweep_of(notch_response, f0=3.7e6, gain=-1.0)
    frequency, floor = measure.notch(sweep)
    assert frequency == pytest.approx(3.7e6, rel=1e-4)
    assert floor < 1e-3


def test_notch_width_is_f0_over_q():
    sweep = sweep_of(notch_response, q=2.0)
    assert measure.notch_width(sweep, 1.0) == pytest.approx(F0 / 2.0, rel=2e-3)
    # a factor of 2 in q must show
    other = sweep_of(notch_response, q=4.0)
    assert measure.notch_width(other, 1.0) == pytest.approx(F0 / 4.0, rel=2e-3)


def test_peak_and_its_width():
    sweep = sweep_of(bandpass_response, f0=4.4e6, q=2.0)
    frequency, top = measure.peak(sweep)
    assert frequency == pytest.approx(4.4e6, rel=1e-4)
    assert top == pytest.approx(1.0, rel=1e-4)
    assert measure.peak_width(sweep) == pytest.approx(2.2e6, rel=5e-3)


def test_read_notch_divides_out_common_gain_and_delay():
    # a lagging common path must not read as a shift of the bandpass peak
    sweep = sweep_of(notch_response, low=1.6e6, high=10e6, points=161, gain=-0.98, delay=3e-9)
    reading = measure.read_notch(sweep)
    assert reading.notch_hz == pytest.approx(F0, rel=1e-4)
    assert reading.peak_hz == pytest.approx(F0, rel=1e-3)
    assert abs(reading.gap) < 1e-3
    assert reading.q == pytest.approx(Q, rel=1e-2)


def test_read_notch_sees_a_peak_away_from_the_notch():
    # bandpass pole at 4.1 MHz, zeros at 4.0 MHz: gap of +2.5%
    freq = np.geomspace(1.6e6, 10e6, 161)
    s_pole, s_zero = 1j * freq / 4.1e6, 1j * freq / 4.0e6
    response = (s_zero**2 + 1) / (s_pole**2 + s_pole / Q + 1)
    reading = measure.read_notch(Sweep(freq, response, 1.6e6, 10e6))
    assert reading.notch_hz == pytest.approx(4.0e6, rel=1e-3)
    assert reading.gap == pytest.approx(0.025, abs=3e-3)


def test_depth_of_a_shallow_notch():
    # zeros off the axis: 1 - a/b mismatch of 3% leaves about 30 dB
    freq = np.geomspace(1.6e6, 10e6, 161)
    response = notch_response(freq) + 0.0316 * bandpass_response(freq)
    reading = measure.read_notch(Sweep(freq, response, 1.6e6, 10e6))
    assert reading.depth_db == pytest.approx(30.0, abs=0.5)
    deep = measure.read_notch(sweep_of(notch_response, low=1.6e6, high=10e6, points=161))
    assert deep.depth_db > 60


@pytest.mark.parametrize("f0, direction", [(2.1e6, -1), (7.5e6, +1)])
def test_notch_at_an_edge_is_a_direction(f0, direction):
    with pytest.raises(NotchAtEdge) as caught:
        measure.notch(sweep_of(notch_response, f0=f0, low=2.2e6, high=7e6))
    assert caught.value.direction == direction


def test_notch_outside_the_sweep_is_refused():
    with pytest.raises(NotchAtEdge):
        measure.notch(sweep_of(notch_response, f0=20e6))


def test_truncated_sweep_fails():
    freq = np.geomspace(2e6, 8e6, 121)
    response = notch_response(freq)
    with pytest.raises(SweepError, match="truncated"):
        Sweep(freq[:80], response[:80], 2e6, 8e6)
    with pytest.raises(SweepError, match="truncated"):
        Sweep(freq[:10], response[:10])


def test_coarse_sweep_fails():
    with pytest.raises(SweepError, match="coarse"):
        sweep_of(notch_response, points=25, low=1e6, high=100e6)


def test_non_monotonic_sweep_fails():
    freq = np.geomspace(2e6, 8e6, 121)
    freq[[40, 41]] = freq[[41, 40]]
    with pytest.raises(SweepError, match="increasing"):
        Sweep(freq, notch_response(freq))


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_sweep_fails(bad):
    freq = np.geomspace(2e6, 8e6, 121)
    response = notch_response(freq)
    response[60] = bad
    with pytest.raises(SweepError, match="non-finite"):
        Sweep(freq, response)


def test_unequal_lengths_fail():
    freq = np.geomspace(2e6, 8e6, 121)
    with pytest.raises(SweepError):
        Sweep(freq, notch_response(freq)[:-1])


def test_width_past_the_sweep_fails():
    with pytest.raises(SweepError, match="width"):
        measure.notch_width(sweep_of(notch_response, low=3.6e6, high=4.4e6, points=41), 1.0)


def test_phase_falls_through_a_real_peak_only():
    freq = np.geomspace(2e6, 8e6, 201)
    assert measure.phase_falls_through_peak(Sweep(freq, bandpass_response(freq)))
    # the same magnitude with the phase turned the other way (a right-half-plane pair)
    s = 1j * freq / F0
    rising = (s / Q) / (s**2 - s / Q + 1)
    assert not measure.phase_falls_through_peak(Sweep(freq, rising))


def cases():
    path = __import__("pathlib").Path(__file__).parent / "cases/sections.csv"
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, *numbers = line.split(",")
            yield pytest.param(*map(float, numbers), id=name)


@pytest.mark.parametrize("f0, q, gain, delay, low, high", list(cases()))
def test_sections_of_the_case_file(f0, q, gain, delay, low, high):
    sweep = sweep_of(notch_response, low=low, high=high, points=161, f0=f0, q=q, gain=gain, delay=delay)
    reading = measure.read_notch(sweep)
    assert reading.notch_hz == pytest.approx(f0, rel=1e-3)
    assert reading.peak_hz == pytest.approx(f0, rel=2e-3)
    assert reading.q == pytest.approx(q, rel=0.02)
