"""The model bench: the Verilog-A model's parameters from the block benches at the corner, then the
model against the transistors on the bandpass f0 at f codes 0, 16 and 31 (q code 16).

    python3 -m simtester.model

Run by signoff as a command bench: the blocks are simulated through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST at the corner, each in its fixture (benches/model_*.inc) fed as in place; the
parameters are fitted (below) and written as model cards in $SIGNOFF_DIR; the compiled model
(build/winquad.osdi, from model/winquad.va) runs on the tester's fixture; the transistor macro's
f0 comes from the simulated tester. It prints, as 'name = number' lines:

    f0_err_pct                  worst |model f0 / transistor f0 - 1| over the three codes, in %
    f0_model_cN_mhz             the model's bandpass peak at f code N
    f0_transistor_cN_mhz        the transistors' bandpass peak at f code N

A figure that could not be measured is not printed (a note on stderr says why); a simulation that
fails exits non-zero. The fitted parameters are notes, and the model cards stay in $SIGNOFF_DIR.
"""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from trim import measure

from .bench import CHECK
from .spice import Ngspice, SimulationError
from .tester import ROOT, OperatingPointError, SimulatedTester

CODES = (0, 16, 31)
Q_CODE = 16
WIDE = (1.0e6, 24.0e6, 601)  # where a peak or its -3 dB band lies past the check window (f code 31, q code 16: Q near 1)
BAND = (2.0e6, 8.0e6)  # the band over which the dynamics are fitted: f0 at codes 0 to 31 lies in it
LOW = 1.0e3  # the frequency of the static figures (alpha, beta, gains)
SWEEP = "ac dec 20 1k 20meg"
OSDI = ROOT / "build/winquad.osdi"
SOURCE = ROOT / "model/winquad.va"
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
# nets of the transistor netlists whose wire and well loads the model carries (benches/model_winquad.inc)
LOADED_NETS = ("n1", "n2", "n3", "x1", "x2", "vcp1", "vcp2", "vcp3", "agnd", "tpf", "tnf", "tpq", "tnq")
WIRE_FILES = (ROOT / "netlist/core.spice", ROOT / "netlist/winquad.spice")
ERES_FIT_LIMIT = 0.002  # the eres law must meet every swept point within 0.2%
LAW_LIMIT = 1e-3  # the dac's step law must meet the transistor tap within 1 mV


class FitError(ValueError):
    """A block's response cannot give the parameter asked of it."""


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", file=sys.stderr, flush=True)


# ---- fitting: pure functions of complex responses ------------------------------------------------

def _band(freq, low, high, least=3):
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < least:
        raise FitError(f"{np.count_nonzero(inside)} points from {low:.4g} to {high:.4g} Hz, at least {least} needed")
    return inside


def _finite(*arrays):
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise FitError("a response is empty or has non-finite points")


def at(freq, values, frequency):
    """The value at the point of freq nearest to frequency, which must lie within 1% of it."""
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(np.log(freq / frequency))))
    if abs(freq[index] / frequency - 1) > 0.01:
        raise FitError(f"no point near {frequency:.4g} Hz")
    return np.asarray(values)[index]


def fit_delay(freq, ratio, band=BAND):
    """Gain and delay of ratio = gain (1 - s tau/2) / (1 + s tau/2), the phase fitted over the band.

    gain is the real ratio at LOW (its sign kept); tau comes from the phase of ratio / gain, which
    the all-pass gives as -2 atan(w tau / 2). A lead (negative tau) is refused: an all-pass with a
    negative delay has a pole in the right half-plane.
    """
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    _finite(freq, ratio)
    if freq.shape != ratio.shape:
        raise FitError("frequencies and responses do not pair up")
    gain = float(np.real(at(freq, ratio, LOW)))
    if gain == 0:
        raise FitError("no gain at low frequency")
    inside = _band(freq, *band)
    omega = 2 * np.pi * freq[inside]
    phase = np.angle(ratio[inside] / gain)
    taus = 2 * np.tan(-phase / 2) / omega
    tau = float(np.mean(taus))
    if tau < 0:
        raise FitError(f"a lead of {-tau * 1e9:.4g} ns where a delay is expected")
    spread = float(np.max(np.abs(taus - tau)))
    return gain, tau, spread


def _in_band(freq, response, band):
    """freq and response as arrays (both finite), the band's points and their angular frequencies."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    _finite(freq, response)
    inside = _band(freq, *band)
    return freq, response, inside, 2 * np.pi * freq[inside]


def fit_series(freq, impedance, band=BAND):
    """(r, l) of impedance = r + s l over the band, least squares on each part."""
    freq, impedance, inside, omega = _in_band(freq, impedance, band)
    r = float(np.mean(impedance[inside].real))
    l = float(np.sum(impedance[inside].imag * omega) / np.sum(omega ** 2))
    return r, l


def fit_capacitance(freq, admittance, band=BAND):
    """(g, c) of admittance = g + s c: g at LOW, c least squares over the band."""
    freq, admittance, inside, omega = _in_band(freq, admittance, band)
    g = float(np.real(at(freq, admittance, LOW)))
    c = float(np.sum(admittance[inside].imag * omega) / np.sum(omega ** 2))
    return g, c


def fit_series_rc(freq, admittance, band=BAND):
    """(rs, c) of admittance = 1 / (rs + 1 / (s c)) over the band."""
    freq, admittance, inside, omega = _in_band(freq, admittance, band)
    if np.any(admittance == 0):
        raise FitError("an admittance of zero")
    impedance = 1 / admittance[inside]
    rs = float(np.mean(impedance.real))
    elastance = -impedance.imag * omega  # 1 / c at each point
    if np.any(elastance <= 0):
        raise FitError("the series branch is not capacitive")
    c = float(1 / np.mean(elastance))
    if rs <= 0:
        raise FitError(f"a series resistance of {rs:.4g} ohm")
    return rs, c


def two_port(vy_run, inject_run):
    """H, Zx, Ai, Yv of the MO-DVCC seen as v(x) = H v(y) - Zx i(x), i(z) = Ai i(x) + Yv v(x).

    Each run is (vx, ix, iz) per unit stimulus: vy_run with v(y) = 1, inject_run with v(y) = 0 and
    i(x) the current out of x into everything outside the cell (the load less the injection).
    """
    vx1, ix1, iz1 = (np.asarray(part, dtype=complex) for part in vy_run)
    vx2, ix2, iz2 = (np.asarray(part, dtype=complex) for part in inject_run)
    _finite(vx1, ix1, iz1, vx2, ix2, iz2)
    if np.any(ix2 == 0):
        raise FitError("the injection run drew no current from x")
    zx = -vx2 / ix2
    h = vx1 + zx * ix1
    det = ix1 * vx2 - vx1 * ix2
    if np.any(np.abs(det) < 1e-30):
        raise FitError("the two runs do not tell i(x) and v(x) apart")
    ai = (iz1 * vx2 - vx1 * iz2) / det
    yv = (ix1 * iz2 - iz1 * ix2) / det
    return h, zx, ai, yv


def soft_overdrive(vc, vth, nslope, ut):
    """2 n Vt ln(1 + exp((vc - vth) / (2 n Vt))), the overdrive carried smoothly into moderate inversion."""
    scale = 2 * nslope * ut
    return scale * np.logaddexp(0.0, (np.asarray(vc, dtype=float) - vth) / scale)


def eres_conductance(vc, kg, vth, nslope, theta, ut):
    vov = soft_overdrive(vc, vth, nslope, ut)
    return kg * vov / (1 + theta * vov)


def fit_eres(vc, conductance, ut):
    """(kg, vth, nslope, theta, worst relative error) of G = kg vov / (1 + theta vov), vov soft.

    For each (vth, nslope) on a grid, kg and theta follow by least squares from G = kg vov - theta G vov
    (relative); the best point is refined by Gauss-Newton on the relative error.
    """
    vc = np.asarray(vc, dtype=float)
    g = np.asarray(conductance, dtype=float)
    _finite(vc, g)
    if vc.shape != g.shape or len(vc) < 6:
        raise FitError("at least six control levels, each with its conductance, are needed")
    if np.any(g <= 0):
        raise FitError("a conductance at or below zero")
    if np.any(np.diff(g) <= 0) or np.any(np.diff(vc) <= 0):
        raise FitError("the conductance does not rise with the control voltage")

    def linear(vth, nslope):
        vov = soft_overdrive(vc, vth, nslope, ut)
        design = np.c_[vov / g, -vov]  # relative: 1 = kg vov / G - theta vov
        (kg, theta), *_ = np.linalg.lstsq(design, np.ones_like(g), rcond=None)
        return kg, theta

    def error(params):
        kg, vth, nslope, theta = params
        return eres_conductance(vc, kg, vth, nslope, theta, ut) / g - 1

    best = None
    for nslope in np.linspace(1.0, 3.0, 41):
        for vth in np.linspace(vc[0] - 0.5, vc[0] + 0.1, 121):
            kg, theta = linear(vth, nslope)
            if kg <= 0 or theta < 0:
                continue
            worst = np.max(np.abs(error((kg, vth, nslope, theta))))
            if best is None or worst < best[0]:
                best = (worst, np.array([kg, vth, nslope, theta]))
    if best is None:
        raise FitError("no square law with a positive gain and mobility reduction fits")
    params = best[1]
    for _ in range(20):
        residual = error(params)
        jacobian = np.empty((len(vc), 4))
        for k in range(4):
            step = np.zeros(4)
            step[k] = 1e-6 * max(abs(params[k]), 1e-3)
            jacobian[:, k] = (error(params + step) - residual) / step[k]
        delta, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        trial = params + delta
        if trial[0] <= 0 or trial[2] <= 0 or trial[3] < 0:
            break
        if np.sum(error(trial) ** 2) >= np.sum(residual ** 2):
            break
        params = trial
    worst = float(np.max(np.abs(error(params))))
    kg, vth, nslope, theta = (float(value) for value in params)
    return kg, vth, nslope, theta, worst


def dac_fraction(code, vov_lo=0.23, fine_lo=0.285, fine_hi=0.52, vov_hi=0.60, low_steps=2, fine_steps=28):
    """t(code) of the dac's step law, as model/winquad.va computes it."""
    if not 0 <= code < 32 or int(code) != code:
        raise FitError(f"no dac code {code}")
    if code < low_steps:
        vov = vov_lo * (fine_lo / vov_lo) ** (code / low_steps)
    elif code < low_steps + fine_steps:
        vov = fine_lo * (fine_hi / fine_lo) ** ((code - low_steps) / fine_steps)
    else:
        vov = fine_hi * (vov_hi / fine_hi) ** (code - low_steps - fine_steps)
    return (vov - vov_lo) / (vov_hi - vov_lo)


def fit_line(x, y):
    """(gain, offset) of y = gain x + offset, and the worst residual."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite(x, y)
    if len(x) < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct points")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset), float(np.max(np.abs(gain * x + offset - y)))


def f0_error_pct(model, transistor, codes=CODES):
    """Worst |model / transistor - 1| in % over the codes; both dicts must hold every one of them."""
    if set(model) != set(codes) or set(transistor) != set(codes):
        raise FitError(f"f0 missing at some of codes {list(codes)}: model {sorted(model)}, transistors {sorted(transistor)}")
    worst = 0.0
    for code in model:
        m, t = model[code], transistor[code]
        if not (isinstance(m, (int, float)) and isinstance(t, (int, float))) or not (math.isfinite(m) and math.isfinite(t)):
            raise FitError(f"code {code}: f0 is not a number")
        if m <= 0 or t <= 0:
            raise FitError(f"code {code}: f0 at or below zero")
        worst = max(worst, abs(m / t - 1))
    return 100 * worst


def wire_loads(texts, factor=1.0):
    """Capacitance to vss by net from the cparasitic lines of the netlists' texts, times the corner factor.

    Every such line must name a net that the model carries and its second node vss; a value that
    cannot be read is refused, so that no load drops out unseen.
    """
    loads = {net: 0.0 for net in LOADED_NETS}
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    pattern = re.compile(r"^\s*x\S+\s+(\S+)\s+(\S+)\s+cparasitic\s+c\s*=\s*(\S+)", re.IGNORECASE)
    found = 0
    for text in texts:
        for line in text.splitlines():
            if "cparasitic" not in line.lower() or line.lstrip().startswith("*"):
                continue
            match = pattern.match(line.split(";")[0])
            if not match:
                raise FitError(f"unread wire load: {line.strip()}")
            net, other, value = match[1].lower(), match[2].lower(), match[3].lower()
            number = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpnu]?)", value)
            if not number:
                raise FitError(f"unread capacitance {value!r} in: {line.strip()}")
            if other != "vss" or net not in loads:
                raise FitError(f"the model carries no load from {net} to {other}: {line.strip()}")
            loads[net] += float(number[1]) * scale[number[2]] * factor
            found += 1
    if found == 0:
        raise FitError("no wire loads found")
    return loads


# ---- block benches -------------------------------------------------------------------------------

class Blocks:
    """The block fixtures, each loaded in turn into one ngspice, at the corner of the header."""

    def __init__(self, spice, workdir, header, netlist, vdd):
        self.spice, self.workdir, self.header, self.netlist, self.vdd = spice, Path(workdir), header, netlist, vdd

    def load(self, name, params=None):
        params = dict(params or {})
        params.setdefault("vdd", self.vdd)
        deck = self.workdir / f"model_{name}.sp"
        deck.write_text("\n".join([
            f"* model fit: {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            *(f".param {key}={value:.10g}" for key, value in params.items()),
            f".include {ROOT / f'benches/model_{name}.inc'}",
            ".end", ""]))
        self.spice.command("destroy all")
        self.spice.command("remcirc")
        self.spice.load(deck)

    def op(self):
        self.spice.command("op")

    def value(self, expression):
        return self.spice.printed(expression)

    def ac(self, stimuli, chosen, command=SWEEP):
        """An ac run with only the chosen stimulus on; returns the frequencies."""
        for name in stimuli:
            self.spice.command(f"alter @{name}[acmag] = {1 if name == chosen else 0}")
        self.spice.command(command)
        return np.real(self.spice.vector("frequency"))

    def vec(self, name):
        return self.spice.vector(name)


def control_bench(blocks):
    """Span levels, analog ground, the dac's taps and the six buffers at f codes 0 and 31 (q 16).

    Two operating points serve every code: the taps are the strings' step law between the span
    levels (the transistor taps met it within 0.01 mV at all 32 codes at typical), checked here at
    q code 16, and each buffer is a straight line from its input to its output (within 0.01 mV).
    Each op of this deck starts from nothing and runs gmin stepping, 6 to 12 s at typical.
    """
    codes = {}
    for f_code in (0, 31):
        bits = {f"code_{pin}{bit}": blocks.vdd * ((code >> bit) & 1)
                for pin, code in (("f", f_code), ("q", Q_CODE)) for bit in range(5)}
        blocks.load("control", bits)
        blocks.op()
        names = ["agnd", "vhp", "vlp", "vln", "vhn", "tpf", "tnf", "tpq", "tnq",
                 "vcp1", "vcn1", "vcp2", "vcn2", "vcp3", "vcn3", "nb", "pb"]
        codes[f_code] = {name: blocks.value(f"v({name})") for name in names}
    state = codes[0]
    if not 0.5 < state["nb"] < 1.5 or not 0.5 < blocks.vdd - state["pb"] < 1.5:
        raise FitError(f"the bias cell is off (nb {state['nb']:.3f} V, pb {state['pb']:.3f} V)")
    agnd = state["agnd"]
    if abs(agnd / (blocks.vdd / 2) - 1) > 0.02:
        raise FitError(f"agnd at {agnd:.4f} V")
    span = {"dvhp": state["vhp"] - agnd, "dvlp": state["vlp"] - agnd,
            "dvln": agnd - state["vln"], "dvhn": agnd - state["vhn"]}
    if not 0 < span["dvlp"] < span["dvhp"] or not 0 < span["dvln"] < span["dvhn"]:
        raise FitError(f"span levels out of order: {span}")
    # the step law against the transistor taps: q code 16 in the middle of the strings
    law = {}
    for side, low, high in (("p", "vlp", "vhp"), ("n", "vln", "vhn")):
        for tap, code in ((f"t{side}f", 0), (f"t{side}f", 31), (f"t{side}q", Q_CODE)):
            run = codes[0] if tap.endswith("q") or code == 0 else codes[31]
            expected = run[low] + dac_fraction(code) * (run[high] - run[low])
            law[f"{tap}{code}"] = run[tap] - expected
    worst_law = max(abs(value) for value in law.values())
    if worst_law > LAW_LIMIT:
        raise FitError(f"the dac's taps miss the step law by up to {1e3 * worst_law:.3f} mV")
    buffers = {}
    for side, pairs in (("p", (("tpf", "vcp1"), ("tpf", "vcp2"), ("tpq", "vcp3"))),
                        ("n", (("tnf", "vcn1"), ("tnf", "vcn2"), ("tnq", "vcn3")))):
        inputs = [run[a] for run in codes.values() for a, _ in pairs]
        outputs = [run[b] for run in codes.values() for _, b in pairs]
        gain, vos, worst = fit_line(inputs, outputs)
        buffers[side] = {"gain": gain, "vos": vos, "worst": worst}
    # output impedance of the r1 pair's buffers at f code 31 (the deck still loaded), both driven in one
    # run: what one injection moves at the other node through the eres (about 2 / G) is below 0.2%
    for stimulus in ("ivp1", "ivn1"):
        blocks.spice.command(f"alter @{stimulus}[acmag] = 1")
    blocks.spice.command(SWEEP)
    freq = np.real(blocks.vec("frequency"))
    for side, node in (("p", "vcp1"), ("n", "vcn1")):
        rout, lout = fit_series(freq, blocks.vec(f"v({node})"))
        buffers[side].update(rout=rout, lout=max(lout, 0.0))
    return {"ratio": agnd / blocks.vdd, "span": span, "law_mv": 1e3 * worst_law, "buffers": buffers,
            "vc": {code: 0.5 * (run["vcp1"] - run["vcn1"]) for code, run in codes.items()}}


def eres_bench(blocks, low, high, temp):
    """G and the capacitance at a against the control level, from low to high; the law fitted."""
    levels = np.linspace(low, high, 19)
    blocks.load("eres", {"vce": levels[0]})
    blocks.op()
    conductance, capacitance = [], []
    for level in levels:
        blocks.spice.command(f"alter vcps dc = {level:.10g}")
        blocks.spice.command(f"alter vcns dc = {level:.10g}")
        blocks.spice.command(f"ac lin 1 {LOW:g} {LOW:g}")
        conductance.append(float(np.real(-blocks.vec("va#branch")[0])))
        blocks.spice.command("ac lin 1 4meg 4meg")
        capacitance.append(float(np.imag(-blocks.vec("va#branch")[0])) / (2 * np.pi * 4e6))
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)
    kg, vth, nslope, theta, worst = fit_eres(levels, conductance, ut)
    if worst > ERES_FIT_LIMIT:
        raise FitError(f"the eres law misses the transistors by {100 * worst:.3f}%")
    return {"kg": kg, "vth": vth, "nslope": nslope, "theta": theta, "ca": float(np.mean(capacitance)),
            "worst_pct": 100 * worst, "levels": levels, "conductance": np.array(conductance)}


def modvcc_bench(blocks, vcx):
    """The MO-DVCC as a two-port, with the eres on x at the control level vcx, and its port loads."""
    blocks.load("modvcc", {"vcx": vcx})
    blocks.op()
    agnd = blocks.value("v(agnd)")
    offset = blocks.value("v(x)") - agnd
    nb, pb = blocks.value("v(nb)"), blocks.value("v(pb)")
    if abs(offset) > 0.02 or not 0.5 < nb < 1.5 or not 0.5 < blocks.vdd - pb < 1.5:
        raise FitError(f"the cell is not in its designed state: x {1e3 * offset:.1f} mV from agnd, nb {nb:.3f} V, pb {pb:.3f} V")
    stimuli = ("vy1", "vy2", "iix", "vzp1", "vzn1")
    outputs = ("vzp1", "vzp2", "vzp3", "vzn1")
    runs = {}
    for stimulus in stimuli:
        freq = blocks.ac(stimuli, stimulus)
        runs[stimulus] = {"vx": blocks.vec("v(x)") - blocks.vec("v(agnd)"), "il": blocks.vec("vix#branch"),
                          **{name: blocks.vec(f"{name}#branch") for name in outputs + ("vy1", "vy2")}}
    y1, y2, inj = runs["vy1"], runs["vy2"], runs["iix"]
    parts = {}
    for name in outputs:
        parts[name] = two_port((y1["vx"], y1["il"], y1[name]), (inj["vx"], inj["il"] - 1, inj[name]))
    h1, zx, _, _ = parts["vzp1"]
    h2 = y2["vx"] + zx * y2["il"]
    beta = float(np.real(at(freq, (h1 - h2) / 2, LOW)))
    # cx from the loop's copy (zp1): Yv = Ai s cx
    _, _, ai, yv = parts["vzp1"]
    inside = _band(freq, *BAND)
    cx = float(np.mean(np.real(yv[inside] / ai[inside] / (2j * np.pi * freq[inside]))))
    if cx < 0:
        raise FitError(f"a negative capacitance on x ({1e15 * cx:.2f} fF)")
    # the cell's own cx stands behind rx + s lx in the model; take it back out of the Thevenin figures
    s = 2j * np.pi * freq
    zx_inner = zx / (1 - s * cx * zx)
    h_inner = h1 * (1 + s * cx * zx_inner)
    _, tau_x, spread_x = fit_delay(freq, h_inner)
    rx, lx = fit_series(freq, zx_inner)
    rx_dc = float(np.real(at(freq, zx, LOW)))
    params = {"beta": beta, "tau_x": tau_x, "rx": max(rx, 0.0), "lx": max(lx, 0.0), "cx": cx}
    for name, key in (("vzp1", "p1"), ("vzp2", "p2"), ("vzp3", "p3"), ("vzn1", "n1")):
        gain, tau, _ = fit_delay(freq, parts[name][2])
        params[f"alpha_{key}"] = abs(gain)
        params[f"tau_{key}"] = tau
        if (gain < 0) != (key == "n1"):
            raise FitError(f"copy {name[1:]} has the wrong sign ({gain:.4g})")
    # port loads: y inputs, z outputs (current into a pin = -i(source))
    params["cy1"] = max(fit_capacitance(freq, -y1["vy1"])[1], 0.0)
    params["cy2"] = max(fit_capacitance(freq, -y2["vy2"])[1], 0.0)
    gzp, czp = fit_capacitance(freq, -runs["vzp1"]["vzp1"])
    gzn, czn = fit_capacitance(freq, -runs["vzn1"]["vzn1"])
    params.update(gzp=max(gzp, 0.0), czp=max(czp, 0.0), gzn=max(gzn, 0.0), czn=max(czn, 0.0))
    return params, {"rx_dc": rx_dc, "tau_x_spread": spread_x}


def cpair_bench(blocks):
    """Each capacitor with its lead, the coupling between the two, and the wire loads' corner factor."""
    blocks.load("cpair")
    stimuli = ("v1", "v2", "vw")
    sides = []
    for stimulus, other in (("v1", "v2"), ("v2", "v1")):
        freq = blocks.ac(stimuli, stimulus)
        s = 2j * np.pi * freq
        cm = float(np.mean(np.real(at(freq, blocks.vec(f"{other}#branch") / s, LOW))))
        rs, c = fit_series_rc(freq, -blocks.vec(f"{stimulus}#branch") - s * cm)
        sides.append((rs, c, cm))
    freq = blocks.ac(stimuli, "vw", "ac lin 1 4meg 4meg")
    factor = float(np.imag(-blocks.vec("vw#branch")[0]) / (2 * np.pi * freq[0]) / 1e-12)
    (rs1, c1, cm1), (rs2, c2, cm2) = sides
    if cm1 < 0 or cm2 < 0:
        raise FitError(f"a negative coupling between n1 and n2 ({1e15 * cm1:.3f} fF)")
    return {"ca": c1, "cb": c2, "rsa": rs1, "rsb": rs2, "cm": (cm1 + cm2) / 2,
            "c_ratio_pct": 100 * (c1 / c2 - 1), "factor": factor}


def isplit_bench(blocks):
    """The regulated input's level and impedance, the two copies and o2's output capacitance."""
    blocks.load("isplit")
    blocks.op()
    vin = blocks.value("v(iin)")
    if not 0.5 < vin < 1.4:
        raise FitError(f"the input sits at {vin:.3f} V")
    stimuli = ("iin", "vo2")
    freq = blocks.ac(stimuli, "iin")
    pin = blocks.vec("vpin#branch")
    rin, lin = fit_series(freq, blocks.vec("v(iin)") / pin)
    a2, tau2, _ = fit_delay(freq, blocks.vec("vo2#branch") / pin)
    a4, tau4, _ = fit_delay(freq, blocks.vec("vo4#branch") / pin)
    freq = blocks.ac(stimuli, "vo2")
    _, co2 = fit_capacitance(freq, -blocks.vec("vo2#branch"))
    return {"vin": vin, "rin": max(rin, 0.0), "lin": max(lin, 0.0), "a2": a2, "a4": a4,
            "tau2": tau2, "tau4": tau4, "co2": max(co2, 0.0)}


# ---- the model and the transistors ---------------------------------------------------------------

def model_cards(control, eres, modvcc, cpair, isplit):
    def card(name, kind, values):
        return f".model {name} {kind} " + " ".join(f"{key}={value:.10g}" for key, value in values.items())

    buffers = control["buffers"]
    return "\n".join([
        "* Verilog-A model cards fitted by simtester/model.py from the block benches",
        card("wq_bias", "bias", control["span"]),
        card("wq_agnd", "agnd_buf", {"ratio": control["ratio"]}),
        card("wq_dac", "dac", {}),
        *(card(f"wq_vcbuf{side}", "vcbuf", {key: buffers[side][key] for key in ("gain", "vos", "rout", "lout")})
          for side in "pn"),
        card("wq_isplit", "isplit", isplit),
        card("wq_modvcc", "modvcc", modvcc),
        card("wq_eres", "eres", {key: eres[key] for key in ("kg", "vth", "nslope", "theta", "ca")}),
        card("wq_cpair", "cpair", {key: cpair[key] for key in ("ca", "cb", "rsa", "rsb", "cm")}),
        card("wq_zload", "zload", {}),
        ""])


def model_deck(cards, loads, vdd, temp, vload, f_code, q_code):
    bits = [f"v{pin}{bit} v{pin}{bit} 0 dc {vdd * ((code >> bit) & 1):g}\nr{pin}{bit} v{pin}{bit} {pin}{bit} 1k"
            for pin, code in (("f", f_code), ("q", q_code)) for bit in range(5)]
    params = " ".join(f"c_{net}={value:.6g}" for net, value in loads.items())
    return "\n".join([
        "* winquad model on the tester's fixture: the input source with 1 Mohm and 0.5 pF, code pins",
        "* through 1 kohm, each output read in a 0 V source into the next stage's input level",
        f".include {cards}",
        f".include {ROOT / 'benches/model_winquad.inc'}",
        f".temp {temp:g}",
        f"vdd vdd 0 dc {vdd:g}",
        "iin 0 iin dc 0 ac 1",
        "rin iin 0 1meg",
        "cin iin 0 0.5p",
        *bits,
        f"xdut vdd 0 iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 winquad_model {params}",
        "vibp ibp next 0",
        "vibr ibr next 0",
        "vihp ihp next 0",
        f"vnext next 0 dc {vload:.6g}",
        ".end", ""])


def peak_of(sweep_at, label):
    """f0 of the bandpass from sweep_at(window) (a Sweep of ibp / iin), in the check window or a wide one."""
    found = peak_and_q(sweep_at, label)
    return None if found is None else found[0]


def peak_and_q(sweep_at, label):
    """(f0, Q) of the bandpass from sweep_at(window), in the check window or a wide one; None where none."""
    for window in (CHECK, WIDE):
        sweep = sweep_at(window)
        try:
            f0, _ = measure.peak(sweep)
            falls = measure.phase_falls_through_peak(sweep)
        except measure.SweepError:  # the peak or its -3 dB band reaches past the window
            continue
        if not falls:
            note(f"{label}: the phase of ibp does not fall through its peak, so no f0")
            return None
        q = f0 / measure.peak_width(sweep)
        note(f"{label}: bandpass peak {f0 / 1e6:.5f} MHz, q {q:.4f}")
        return f0, q
    note(f"{label}: no bandpass peak from {WIDE[0] / 1e6:g} to {WIDE[1] / 1e6:g} MHz, so no f0")
    return None


def transistor_f0(tester):
    """The transistor macro's f0 at each f code, q code 16, through the simulated tester."""
    found = {}
    for code in CODES:
        tester.set_codes(code, Q_CODE)
        f0 = peak_of(lambda window: tester.sweep(*window, output="vibp"), f"transistors, f code {code}")
        if f0 is not None:
            found[code] = f0
    return found


def load_model(spice):
    if not OSDI.exists():
        raise SimulationError(f"{OSDI} is not built (make model)")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise SimulationError(f"{OSDI} is older than {SOURCE} (make model)")
    # the circuit in memory goes first: ngspice 45 crashes in remcirc on a circuit loaded before an osdi command
    spice.command("destroy all")
    spice.command("remcirc")
    spice.command(f"osdi {OSDI}")


def model_response(spice, workdir, cards, loads, vdd, temp, vload, pairs):
    """{(f code, q code): (f0, Q)} of the compiled model; a pair without a bandpass peak is left out."""
    found = {}
    for f_code, q_code in pairs:
        deck = Path(workdir) / f"model_f{f_code}_q{q_code}.sp"
        deck.write_text(model_deck(cards, loads, vdd, temp, vload, f_code, q_code))
        spice.command("destroy all")
        spice.command("remcirc")
        spice.load(deck)

        def sweep_at(window):
            start, stop, points = window
            spice.command(f"ac lin {points} {start:.10g} {stop:.10g}")
            return measure.Sweep(np.real(spice.vector("frequency")), spice.vector("vibp#branch"), start, stop)

        got = peak_and_q(sweep_at, f"model, f code {f_code} q code {q_code}")
        if got is not None:
            found[f_code, q_code] = got
    return found


def model_f0(spice, workdir, cards, loads, vdd, temp, vload):
    load_model(spice)
    found = model_response(spice, workdir, cards, loads, vdd, temp, vload, [(code, Q_CODE) for code in CODES])
    return {f_code: f0 for (f_code, _), (f0, _) in found.items()}


def fit_blocks(blocks, temp):
    control = control_bench(blocks)
    span = control["span"]
    eres = eres_bench(blocks, min(span["dvlp"], span["dvln"]) - 0.03, max(span["dvhp"], span["dvhn"]) + 0.03, temp)
    modvcc, extra = modvcc_bench(blocks, control["vc"][0] * 0.5 + control["vc"][31] * 0.5)
    cpair = cpair_bench(blocks)
    isplit = isplit_bench(blocks)
    buffers = control["buffers"]
    note(f"control: agnd {control['ratio']:.5f} vdd; span +{span['dvhp']:.4f} +{span['dvlp']:.4f} "
         f"-{span['dvln']:.4f} -{span['dvhn']:.4f} V about agnd; dac taps within {control['law_mv']:.3f} mV of the step law; "
         + "; ".join(f"vcbuf{side} gain {b['gain']:.5f} vos {1e3 * b['vos']:.3f} mV (worst {1e3 * b['worst']:.3f} mV) "
                     f"zout {b['rout']:.1f} ohm + {1e6 * b['lout']:.3f} uH" for side, b in buffers.items()))
    note(f"eres: kg {1e6 * eres['kg']:.2f} uA/V2, vth {eres['vth']:.4f} V, n {eres['nslope']:.3f}, theta {eres['theta']:.4f}/V, "
         f"ca {1e15 * eres['ca']:.2f} fF; law within {eres['worst_pct']:.3f}% from {eres['levels'][0]:.3f} to {eres['levels'][-1]:.3f} V")
    note(f"modvcc: beta {modvcc['beta']:.5f}, rx {modvcc['rx']:.2f} ohm in band ({extra['rx_dc']:.2f} at dc), "
         f"lx {1e6 * modvcc['lx']:.3f} uH, tau_x {1e9 * modvcc['tau_x']:.4f} ns, cx {1e15 * modvcc['cx']:.2f} fF; "
         + ", ".join(f"{key} alpha {modvcc['alpha_' + key]:.5f} tau {1e9 * modvcc['tau_' + key]:.4f} ns" for key in ("p1", "p2", "p3", "n1"))
         + f"; cy {1e15 * modvcc['cy1']:.1f}/{1e15 * modvcc['cy2']:.1f} fF, z+ {1e9 * modvcc['gzp']:.2f} nS {1e15 * modvcc['czp']:.1f} fF, "
         f"z- {1e9 * modvcc['gzn']:.2f} nS {1e15 * modvcc['czn']:.1f} fF")
    note(f"cpair: c1 {1e12 * cpair['ca']:.4f} pF behind {cpair['rsa']:.1f} ohm, c2 {1e12 * cpair['cb']:.4f} pF behind "
         f"{cpair['rsb']:.1f} ohm, n1-n2 {1e15 * cpair['cm']:.2f} fF, "
         f"c1/c2 - 1 {cpair['c_ratio_pct']:.4f}%, wire factor {cpair['factor']:.4f}")
    note(f"isplit: input {isplit['vin']:.4f} V, {isplit['rin']:.1f} ohm + {1e6 * isplit['lin']:.3f} uH, "
         f"o2 {isplit['a2']:.5f} ({1e9 * isplit['tau2']:.3f} ns), o4 {isplit['a4']:.5f} ({1e9 * isplit['tau4']:.3f} ns), "
         f"o2 {1e15 * isplit['co2']:.1f} fF")
    return control, eres, modvcc, cpair, isplit


# the records too long for CI (make records): f0 and Q at every f code (q code 16) and every q code
# (f code 16), and at the typical corner's trimmed codes (15, 15), which the temperature record holds
HELD = (15, 15)


def record_pairs():
    return [(code, Q_CODE) for code in range(32)] + [(16, code) for code in range(32) if code != Q_CODE] + [HELD]


def fitted_model(spice, workdir, header, netlist, vdd, temp):
    """The model's cards (written to the run folder), the wire loads and the splitter's figures, from the block benches."""
    control, eres, modvcc, cpair, isplit = fit_blocks(Blocks(spice, workdir, header, netlist, vdd), temp)
    loads = wire_loads([path.read_text() for path in WIRE_FILES], cpair["factor"])
    cards = workdir / "model_cards.inc"
    cards.write_text(model_cards(control, eres, modvcc, cpair, isplit))
    return cards, loads, isplit


def run_setting():
    """The run folder, header, netlist, supply and temperature that signoff gives a bench."""
    return (Path(os.environ.get("SIGNOFF_DIR", ".")), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def main_records():
    workdir, header, netlist, vdd, temp = run_setting()
    try:
        tester = SimulatedTester(workdir)
        spice = tester.spice
        try:
            cards, loads, isplit = fitted_model(spice, workdir, header, netlist, vdd, temp)
        except FitError as error:
            sys.exit(f"model records failed: no model parameters: {error}")
        load_model(spice)
        found = model_response(spice, workdir, cards, loads, vdd, temp, isplit["vin"], record_pairs())
    except SimulationError as error:
        sys.exit(f"model records failed: {error}")
    for (f_code, q_code), (f0, q) in sorted(found.items()):
        say(f"f{f_code}_q{q_code}_f0_mhz", f0 / 1e6)
        say(f"f{f_code}_q{q_code}_q", q)


def main():
    if sys.argv[1:] == ["records"]:
        main_records()
        return
    started = time.time()
    workdir, header, netlist, vdd, temp = run_setting()
    try:
        # one ngspice for the whole bench: the tester's, used for the blocks and the model after it
        tester = SimulatedTester(workdir)
        try:
            transistors = transistor_f0(tester)
        except OperatingPointError as error:
            note(f"the macro is not in its designed state, so no transistor f0: {error}")
            transistors = {}
        note(f"tester: {tester.summary()}")
        spice = tester.spice
        try:
            cards, loads, isplit = fitted_model(spice, workdir, header, netlist, vdd, temp)
        except FitError as error:
            note(f"no model parameters, so no model figures: {error}")
            return
        models = model_f0(spice, workdir, cards, loads, vdd, temp, isplit["vin"])
    except SimulationError as error:
        sys.exit(f"model failed: {error}")
    for code in CODES:
        if code in models:
            say(f"f0_model_c{code}_mhz", models[code] / 1e6)
        if code in transistors:
            say(f"f0_transistor_c{code}_mhz", transistors[code] / 1e6)
    try:
        say("f0_err_pct", f0_error_pct(models, transistors))
    except FitError as error:
        note(f"no f0_err_pct: {error}")
    note(f"model bench: {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
