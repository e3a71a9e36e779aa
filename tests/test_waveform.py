import numpy as np
import pytest

from simtester.waveform import WaveformError, mean_over, phasors, thd_dbc

F = 4e6


def tone(amplitude=10e-6, phase_deg=0.0, second=0.0, periods=12, points=80):
    time = np.linspace(0, periods / F, periods * points + 1)
    signal = amplitude * np.cos(2 * np.pi * F * time + np.radians(phase_deg)) + second * np.cos(4 * np.pi * F * time)
    return time, signal


def test_phasor_amplitude_and_phase():
    time, signal = tone(amplitude=10e-6, phase_deg=-30)
    value = phasors(time, signal, F)[0]
    assert abs(value) == pytest.approx(10e-6, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(-30, abs=0.2)
    # a sine lags the cosine by 90 degrees
    sine = 10e-6 * np.sin(2 * np.pi * F * time)
    assert np.degrees(np.angle(phasors(time, sine, F)[0])) == pytest.approx(-90, abs=0.2)


def test_thd_of_a_known_second_harmonic():
    time, signal = tone(amplitude=10e-6, second=0.1e-6)
    assert thd_dbc(time, signal, F) == pytest.approx(-40.0, abs=0.1)
    time, signal = tone(amplitude=10e-6, second=0.2e-6)
    assert thd_dbc(time, signal, F) == pytest.approx(-33.98, abs=0.1)


def test_short_coarse_or_garbled_transients_are_refused():
    time, signal = tone(periods=4)
    with pytest.raises(WaveformError):
        phasors(time, signal, F, periods=8)
    time, signal = tone(points=6)
    with pytest.raises(WaveformError):
        thd_dbc(time, signal, F)
    time, signal = tone()
    signal[100] = np.nan
    with pytest.raises(WaveformError):
        phasors(time, signal, F)
    with pytest.raises(WaveformError):
        phasors(time[::-1], signal, F)


def test_mean_over_a_window():
    time = np.linspace(0, 1e-6, 101)
    ramp = time * 1e6
    assert mean_over(time, ramp, 0.5e-6, 1e-6) == pytest.approx(0.75, abs=1e-3)
    with pytest.raises(WaveformError):
        mean_over(time, ramp, 0.5e-6, 2e-6)


def test_mean_over_a_window_that_ends_at_the_stop_time():
    time = np.linspace(0, 2.5e-5, 101)
    time[-1] = 2.4999999999999998e-05
    assert mean_over(time, np.ones_like(time), 2.3e-5, 20e-6 + 3e-6 + 2e-6) == pytest.approx(1.0)
