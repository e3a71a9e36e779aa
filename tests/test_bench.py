import numpy as np
import pytest

from simtester.bench import settled
from simtester.post import worst


def test_worst_margin_in_both_orders():
    assert worst([60.2, 41.6, 74.3]) == 41.6
    assert worst([74.3, 41.6, 60.2]) == 41.6
    assert worst([41.6, 60.2]) == worst([60.2, 41.6])


def test_worst_phase_is_the_largest_magnitude_of_either_sign():
    largest = lambda value: -abs(value)
    assert worst([0.31, -2.25, -0.9], key=largest) == -2.25
    assert worst([-0.9, 2.25, 0.31], key=largest) == 2.25


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


def test_settled_names_only_the_nodes_that_missed():
    time = np.linspace(0, 10e-6, 101)
    run = {"time": time, "v(agnd)": np.full_like(time, 1.65), "v(nb)": np.full_like(time, 0.90)}
    reference = {"agnd": 1.65, "nb": 0.95}
    misses = settled(reference, run, 8e-6, 10e-6)
    assert len(misses) == 1 and misses[0].startswith("nb")
    assert settled({"agnd": 1.65}, run, 8e-6, 10e-6) == []


# ---- noise: band integral, device names, source shares ----------------------------------------

from simtester.bench import band_power, instance_of, noise_devices, noise_sources
from trim.measure import SweepError

SWEEP = np.logspace(4, 8, 161)  # the noise bench's 10 kHz to 100 MHz, 40 a decade


def test_flat_density_over_a_band_between_sweep_points():
    # 10 pA/sqrt(Hz) over 2 to 8 MHz: 6e6 Hz * 1e-22 A^2/Hz = 6e-16 A^2, 24.5 nA rms; 2 and 8 MHz are not sweep points
    density = np.full_like(SWEEP, 10e-12)
    assert band_power(SWEEP, density, 2e6, 8e6) == pytest.approx(6e-16, rel=1e-9)
    assert band_power(SWEEP, density, SWEEP[0], SWEEP[-1]) == pytest.approx(1e-22 * (1e8 - 1e4), rel=1e-9)


def test_one_over_f_power_integrates_to_a_logarithm():
    # density**2 = k / f: k ln(8) over 2 to 8 MHz, not k (8 - 2) / f
    k = 1e-16
    assert band_power(SWEEP, np.sqrt(k / SWEEP), 2e6, 8e6) == pytest.approx(k * np.log(4), rel=1e-9)


def test_a_peak_counts_only_inside_the_band():
    # a bandpass-shaped density, Q 2 at 4 MHz, against a fine trapezoid; twice the density is four times the power
    shape = lambda f: 1 / (1 + 4 * (f / 4e6 - 4e6 / f) ** 2)
    fine = np.linspace(2e6, 8e6, 600001)
    inband = band_power(SWEEP, 1e-12 * np.sqrt(shape(SWEEP)), 2e6, 8e6)
    assert inband == pytest.approx(1e-24 * np.trapezoid(shape(fine), fine), rel=0.01)
    assert band_power(SWEEP, 2e-12 * np.sqrt(shape(SWEEP)), 2e6, 8e6) == pytest.approx(4 * inband, rel=1e-12)
    # over the whole sweep: the equivalent noise bandwidth pi / 2 * f0 / Q, less the tail above 100 MHz, f0^2 / (Q^2 100 MHz)
    whole = band_power(SWEEP, 1e-12 * np.sqrt(shape(SWEEP)), SWEEP[0], SWEEP[-1])
    assert whole / 1e-24 == pytest.approx(np.pi / 2 * 4e6 / 2 - 4e6**2 / (4 * 1e8), rel=0.01)


@pytest.mark.parametrize("freq, density, band", [
    (SWEEP, np.full(160, 1e-12), (2e6, 8e6)),                                # one density missing
    (SWEEP[::-1], np.full(161, 1e-12), (2e6, 8e6)),                          # frequencies falling
    (SWEEP, np.where(SWEEP > 3e6, np.nan, 1e-12), (2e6, 8e6)),               # a nan density
    (SWEEP, np.full(161, -1e-12), (2e6, 8e6)),                               # a negative density
    (SWEEP, np.full(161, 1e-12), (2e6, 200e6)),                              # the band leaves the sweep
    (SWEEP, np.full(161, 1e-12), (8e6, 2e6)),                                # an empty band
    (np.array([1e4, 1e6, 1e8]), np.full(3, 1e-12), (2e6, 8e6)),              # too few points in the band
    ([], [], (2e6, 8e6)),                                                    # nothing
])
def test_a_garbled_sweep_fails(freq, density, band):
    with pytest.raises(SweepError):
        band_power(freq, density, *band)


# the vector names of ngspice's noise density plot for two MOS, an rppd and a resistor
NAMES = ["inoise_spectrum", "onoise_spectrum", "frequency",
         "onoise_n.xdut.xa.xnl2.nsg13_hv_nmos", "onoise_n.xdut.xa.xnl2.nsg13_hv_nmos_flicker",
         "onoise_n.xdut.xa.xnl2.nsg13_hv_nmos_flicker", "onoise_n.xdut.xa.xnl2.nsg13_hv_nmos_idid",
         "onoise_n.xdut.xa.xmf.nsg13_hv_pmos", "onoise_n.xdut.xa.xmf.nsg13_hv_pmos_rgate",
         "onoise_n.xdut.xa.xrd.nr1", "onoise_n.xdut.xa.xrd.nr1_body thermal noise",
         "onoise_n.xdut.xa.xrd.nr1_end 1 resistance thermal noise",
         "onoise_rin", "onoise_rin_thermal", "onoise_rin_1overf", "onoise_r.xlbp.rg1", "onoise_r.xlbp.rg1_thermal"]


def test_devices_are_named_without_their_generators():
    assert noise_devices(NAMES) == ["n.xdut.xa.xmf.nsg13_hv_pmos", "n.xdut.xa.xnl2.nsg13_hv_nmos",
                                    "n.xdut.xa.xrd.nr1", "r.xlbp.rg1", "rin"]


def test_instances_are_the_schematic_names():
    assert instance_of("n.xdut.xmacro.xcore.x1.xnl2.nsg13_hv_nmos") == "xdut.xmacro.xcore.x1.xnl2"
    assert instance_of("n.xdut.xa.xrd.nr1") == "xdut.xa.xrd"
    assert instance_of("r.xlbp.rg1") == "xlbp.rg1"
    assert instance_of("rin") == "rin"


def test_shares_of_known_sources():
    # powers 3 : 1 in band (flat densities), and a device whose power falls as 1/f^4: 1e-14 A^2 over
    # the sweep, almost all of it near 10 kHz, and 1.23e-21 A^2 in band (5.13e-5 of the band's)
    flat = np.full_like(SWEEP, 1e-12)
    low = np.sqrt(3e-2) / SWEEP**2
    densities = {"a": np.sqrt(3) * flat, "b": flat, "c": low}
    total = np.sqrt(4 * flat**2 + low**2)
    shares = noise_sources(SWEEP, densities, total, 2e6, 8e6)
    assert [name for name, _ in shares] == ["a", "b", "c"]
    assert shares[0][1] == pytest.approx(0.75, rel=0.001)
    assert shares[1][1] == pytest.approx(0.25, rel=0.001)
    assert shares[2][1] == pytest.approx(5.13e-5, rel=0.01)
    whole = noise_sources(SWEEP, densities, total, SWEEP[0], SWEEP[-1])
    assert whole[0][0] == "c"


def test_sources_that_do_not_add_up_fail():
    flat = np.full_like(SWEEP, 1e-12)
    # a device missing: the two left give half the total's power
    with pytest.raises(SweepError):
        noise_sources(SWEEP, {"a": flat}, np.sqrt(2) * flat, 2e6, 8e6)
    # densities read as rms sums instead of powers: twice the total
    with pytest.raises(SweepError):
        noise_sources(SWEEP, {"a": flat, "b": flat}, flat, 2e6, 8e6)
    with pytest.raises(SweepError):
        noise_sources(SWEEP, {}, flat, 2e6, 8e6)
