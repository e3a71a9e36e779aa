import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from trim.measure import Sweep
from trim.search import NOMINAL, Trim

# the dac's own law, from the script that types the string segments into cells/dac.sch
_spec = importlib.util.spec_from_file_location("dacgen", Path(__file__).parents[1] / "tools" / "dacgen.py")
_dacgen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_dacgen)
DAC_OVERDRIVES = _dacgen.overdrives()


class SectionTester:
    """An ideal tester on a second-order section whose f0 and q follow the codes as the dacs set them."""

    def __init__(self, f_scale=1.0, q_scale=1.0, gain=-0.99, delay=2e-9, peak_shift=0.0):
        self.f_scale, self.q_scale, self.gain, self.delay, self.peak_shift = f_scale, q_scale, gain, delay, peak_shift
        self.codes = None
        self.sweeps = 0

    @staticmethod
    def overdrive(code):
        return DAC_OVERDRIVES[code]

    def set_codes(self, f_code, q_code):
        self.codes = (f_code, q_code)

    def truth(self):
        f_code, q_code = self.codes
        f0 = 4.0e6 * self.overdrive(f_code) / 0.38 * self.f_scale
        q = 2.0 * self.overdrive(q_code) / self.overdrive(f_code) * self.q_scale
        return f0, q

    def sweep(self, start, stop, points):
        self.sweeps += 1
        f0, q = self.truth()
        freq = np.geomspace(start, stop, points)
        pole, zero = 1j * freq / (f0 * (1 + self.peak_shift)), 1j * freq / f0
        response = self.gain * np.exp(-2j * np.pi * freq * self.delay) * (zero**2 + 1) / (pole**2 + pole / q + 1)
        return Sweep(freq, response, start, stop)


@pytest.mark.parametrize("f_scale", [0.835, 1.0, 1.21])
def test_trim_lands_within_limits_at_the_corners(f_scale):
    tester = SectionTester(f_scale=f_scale)
    result = Trim(tester).run()
    tester.set_codes(result.f_code, result.q_code)
    f0, q = tester.truth()
    assert result.converged
    assert abs(f0 / 4.0e6 - 1) < 0.02
    assert abs(q / 2.0 - 1) < 0.10
    assert tester.sweeps < 40


@pytest.mark.parametrize("shift", [0.015, 0.03, 0.04, 0.05])
def test_trim_puts_the_carrier_between_a_notch_below_and_a_peak_above(shift):
    # bandpass peak above the notch: aiming the peak would leave the notch a whole gap below the
    # carrier, aiming the notch the peak a whole gap above; the trim aims their centre
    tester = SectionTester(peak_shift=shift)
    result = Trim(tester).run()
    tester.set_codes(result.f_code, result.q_code)
    notch, _ = tester.truth()
    peak = notch * (1 + shift)
    assert abs(math.sqrt(notch * peak) / 4.0e6 - 1) < 0.0115  # half a 2.17% code step
    assert abs(notch / 4.0e6 - 1) < shift / 2 + 0.0115
    assert abs(peak / 4.0e6 - 1) < shift / 2 + 0.0115
    assert result.reading.gap == pytest.approx(shift, abs=0.003)
    # and no other f code read at the final q code puts the measured centre nearer the carrier
    def off(reading):
        return abs(math.log(math.sqrt(reading.notch_hz * reading.peak_hz) / 4.0e6))
    others = [r for r in result.trace if r.q_code == result.q_code and r.f_code != result.f_code]
    assert others and all(off(r) >= off(result.reading) for r in others)


def test_trim_out_of_range_reports_no_convergence():
    result = Trim(SectionTester(f_scale=3.0)).run()
    assert not result.converged
    assert result.f_code == 0


def test_nominal_steps_follow_the_dac():
    for code in range(31):
        dac_step = DAC_OVERDRIVES[code + 1] / DAC_OVERDRIVES[code]
        assert NOMINAL[code + 1] / NOMINAL[code] == pytest.approx(dac_step, rel=2e-4), code
