"""The model bench's fits and comparison (simtester/model.py) on responses with known answers."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from simtester.model import (LOADED_NETS, FitError, dac_fraction, eres_conductance, f0_error_pct, fit_delay,
                             fit_eres, fit_line, fit_series, fit_series_rc, model_deck, two_port, wire_loads)

ROOT = Path(__file__).parents[1]
_spec = importlib.util.spec_from_file_location("dacgen", ROOT / "tools" / "dacgen.py")
dacgen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dacgen)

FREQ = np.logspace(3, 7.3, 87)  # 1 kHz to 20 MHz, as the bench sweeps
S = 2j * np.pi * FREQ


def allpass(tau):
    return (1 - S * tau / 2) / (1 + S * tau / 2)


def test_a_copy_delay_and_its_gain_come_back():
    gain, tau, spread = fit_delay(FREQ, 1.0002 * allpass(1.7e-9))
    assert gain == pytest.approx(1.0002, abs=1e-9)
    assert tau == pytest.approx(1.7e-9, rel=1e-6)
    assert spread < 1e-15


def test_an_inverted_copy_keeps_its_sign():
    gain, tau, _ = fit_delay(FREQ, -1.0009 * allpass(2.0e-9))
    assert gain == pytest.approx(-1.0009, abs=1e-9)
    assert tau == pytest.approx(2.0e-9, rel=1e-6)


def test_a_pole_reads_as_its_delay_to_first_order():
    # one pole at 95 MHz lags w / wp: the fitted delay is 1 / wp within a few percent in the band
    tau, _ = fit_delay(FREQ, 1 / (1 + S / (2 * np.pi * 95e6)))[1:]
    assert tau == pytest.approx(1 / (2 * np.pi * 95e6), rel=0.01)


def test_a_lead_is_refused():
    with pytest.raises(FitError, match="lead"):
        fit_delay(FREQ, allpass(-1e-9))


def test_a_garbled_response_is_refused():
    ratio = allpass(1e-9)
    ratio[40] = np.nan
    with pytest.raises(FitError):
        fit_delay(FREQ, ratio)
    with pytest.raises(FitError):
        fit_delay(FREQ[:-1], allpass(1e-9))
    with pytest.raises(FitError, match="points"):
        fit_delay(FREQ[FREQ < 1e6], allpass(1e-9)[FREQ < 1e6])


def test_the_x_terminal_impedance():
    r, l = fit_series(FREQ, 12.8 + S * 4.08e-6)
    assert r == pytest.approx(12.8)
    assert l == pytest.approx(4.08e-6)


def test_a_capacitor_behind_its_lead():
    rs, c = fit_series_rc(FREQ, 1 / (420 + 1 / (S * 5.075e-12)))
    assert rs == pytest.approx(420)
    assert c == pytest.approx(5.075e-12)


def test_an_inductive_branch_is_no_capacitor():
    with pytest.raises(FitError, match="capacitive"):
        fit_series_rc(FREQ, 1 / (420 + S * 1e-6))


def test_the_two_port_of_the_mo_dvcc_comes_back_from_two_runs():
    h = 0.9965 * allpass(0.49e-9)
    zx = 12.0 + S * 4.08e-6
    ai = 1.0002 * allpass(1.68e-9)
    yv = ai * S * 57e-15

    def run(vy, load, injected):
        # v(x) = H vy - Zx i(x), i(x) = load v(x) - injected (out of x into everything outside)
        vx = (h * vy + zx * injected) / (1 + zx * load)
        ix = load * vx - injected
        return vx, ix, ai * ix + yv * vx

    load = 1 / 7771.0 + S * 42e-15
    got = two_port(run(1.0, load, 0.0), run(0.0, load, 1.0))
    for value, expected in zip(got, (h, zx, ai, yv)):
        assert np.allclose(value, expected, rtol=1e-9, atol=0)
    # the runs swapped cannot give the cell back
    swapped = two_port(run(0.0, load, 1.0), run(1.0, load, 0.0))
    assert not np.allclose(swapped[0], h, rtol=1e-3)


def test_the_eres_law_comes_back():
    ut = 0.025852
    vc = np.linspace(0.83, 1.26, 19)
    truth = (4.08e-4, 0.670, 1.5, 0.142)
    kg, vth, nslope, theta, worst = fit_eres(vc, eres_conductance(vc, *truth, ut), ut)
    assert worst < 1e-4
    # the fitted law gives the conductance within 0.01% wherever the dacs can set it
    assert np.allclose(eres_conductance(vc, kg, vth, nslope, theta, ut), eres_conductance(vc, *truth, ut), rtol=1e-4)
    # a factor of 2 in the conductance shows in kg alone
    assert fit_eres(vc, 2 * eres_conductance(vc, *truth, ut), ut)[0] == pytest.approx(2 * kg, rel=1e-3)


def test_a_conductance_that_falls_with_its_control_is_refused():
    vc = np.linspace(0.83, 1.26, 19)
    with pytest.raises(FitError, match="rise"):
        fit_eres(vc, 1 / (1000 * vc), 0.025852)
    with pytest.raises(FitError):
        fit_eres(vc[:4], np.linspace(1e-4, 2e-4, 4), 0.025852)
    with pytest.raises(FitError):
        fit_eres(vc, -eres_conductance(vc, 4e-4, 0.67, 1.5, 0.14, 0.025852), 0.025852)


def test_the_dac_law_is_the_strings():
    vov = dacgen.overdrives()
    for code in range(32):
        assert dac_fraction(code) == pytest.approx((vov[code] - vov[0]) / (vov[-1] - vov[0]), abs=1e-12)
    assert dac_fraction(0) == 0 and dac_fraction(31) == pytest.approx(1)
    with pytest.raises(FitError):
        dac_fraction(32)


def test_a_buffer_line():
    gain, offset, worst = fit_line([2.5, 2.66, 2.88], [0.9987 * v + 0.0028 for v in (2.5, 2.66, 2.88)])
    assert (gain, offset) == (pytest.approx(0.9987), pytest.approx(0.0028))
    assert worst < 1e-12
    with pytest.raises(FitError):
        fit_line([2.5, 2.5], [2.5, 2.6])


def test_the_worst_f0_error_keeps_its_side():
    model = {0: 2.0e6, 16: 4.04e6, 31: 6.0e6}
    transistor = {0: 2.0e6, 16: 4.0e6, 31: 6.12e6}
    assert f0_error_pct(model, transistor) == pytest.approx(100 * (1 - 6.0 / 6.12))
    # model and transistors swapped: a different figure, so the ratio is taken the right way up
    assert f0_error_pct(transistor, model) == pytest.approx(2.0)


def test_a_missing_or_garbled_f0_is_refused():
    good = {0: 2.0e6, 16: 4.0e6, 31: 6.0e6}
    with pytest.raises(FitError, match="missing"):
        f0_error_pct({0: 2.0e6, 16: 4.0e6}, good)
    with pytest.raises(FitError, match="missing"):
        f0_error_pct({}, {})
    # a code missing on both sides is still missing: the figure covers codes 0, 16 and 31
    with pytest.raises(FitError, match="missing"):
        f0_error_pct({0: 2.0e6, 16: 4.0e6}, {0: 2.0e6, 16: 4.0e6})
    with pytest.raises(FitError, match="not a number"):
        f0_error_pct({**good, 31: math.nan}, good)
    with pytest.raises(FitError, match="not a number"):
        f0_error_pct({**good, 31: "6e6"}, good)
    with pytest.raises(FitError, match="zero"):
        f0_error_pct(good, {**good, 0: 0.0})


CORE = """* core
.subckt core_open vdd vss n1 n2 n3
xw1 n1 vss cparasitic C=6.3f ; 94 um: modvcc 1 zp1
xnw3 n3 vss cparasitic C=28.4f ; wells
xw3 n3 vss cparasitic C=7.7f
* a comment naming cparasitic is no load
.ends core_open
"""


def test_wire_loads_add_up_by_net_and_scale_with_the_corner():
    loads = wire_loads([CORE], factor=1.1)
    assert set(loads) == set(LOADED_NETS)
    assert loads["n1"] == pytest.approx(1.1 * 6.3e-15)
    assert loads["n3"] == pytest.approx(1.1 * 36.1e-15)
    assert loads["n2"] == 0


def test_a_wire_load_the_model_cannot_carry_is_refused():
    with pytest.raises(FitError, match="carries no load"):
        wire_loads([CORE + "xw9 zd1 vss cparasitic C=3f\n"])
    with pytest.raises(FitError, match="carries no load"):
        wire_loads([CORE + "xw9 n1 n2 cparasitic C=3f\n"])
    with pytest.raises(FitError, match="unread"):
        wire_loads([CORE + "xw9 n1 vss cparasitic C=3q\n"])
    with pytest.raises(FitError, match="no wire loads"):
        wire_loads(["* nothing\n"])


def test_the_model_deck_sets_the_code_pins():
    deck = model_deck(Path("/tmp/cards.inc"), {"n1": 6.3e-15}, 3.3, 27, 0.93, 5, 16)
    assert "vf0 vf0 0 dc 3.3" in deck and "vf1 vf1 0 dc 0" in deck and "vf2 vf2 0 dc 3.3" in deck
    assert "vq4 vq4 0 dc 3.3" in deck and "vq0 vq0 0 dc 0" in deck
    assert "c_n1=6.3e-15" in deck
