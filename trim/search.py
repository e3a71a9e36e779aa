"""The production trim: f code from the centre between the notch and the bandpass peak, then q code from the width.

What lag the copies that form ibr keep against the input's copy leaves the notch below the
bandpass peak (0.3 to 0.7% after trim with the core extracted; 1.3 to 2.4% while C2 carried half
the loop's lead). The f code puts the carrier at the geometric centre of the two, so that the
bandpass peak and the notch lie equally near it: the peak within half the gap plus half a code
step (about 1.1%) of 4.0 MHz.

The tester (trim.interface.Tester) gives two things: set_codes(f_code, q_code) and
sweep(start, stop, points), the complex ibr / iin at those frequencies. Nothing else of
the macro is seen.
"""
import dataclasses
import math

from .interface import Tester
from .measure import NotchAtEdge, SweepError, read_notch

CODES = range(32)
COARSE = (1.0e6, 10.0e6, 161)
FINE_SPAN, FINE_POINTS = 2.2, 121  # fine sweep: notch / span to notch * span
PREDICTIONS = 4

# the dac's nominal overdrive steps (tools/dacgen.py): 11.3% below code 2, 2.17% to 30, 15.4% above
NOMINAL = [1.0]
for _code in range(31):
    NOMINAL.append(NOMINAL[-1] * (1.113 if _code < 2 else 1.0217 if _code < 30 else 1.154))


@dataclasses.dataclass
class Reading:
    f_code: int
    q_code: int
    notch_hz: float
    peak_hz: float
    q: float
    depth_db: float
    gap: float


@dataclasses.dataclass
class Result:
    f_code: int
    q_code: int
    reading: Reading
    converged: bool
    why: str = ""
    trace: list = dataclasses.field(default_factory=list)


class Trim:
    def __init__(self, tester: Tester, f0=4.0e6, q=2.0, log=None):
        self.tester, self.f0, self.q = tester, f0, q
        self.log = log or (lambda text: None)
        self.trace = []
        self.readings = {}
        self.guess = f0

    def read(self, f_code, q_code):
        """One reading at these codes, taken once."""
        if (f_code, q_code) not in self.readings:
            self.readings[f_code, q_code] = self._read(f_code, q_code)
        return self.readings[f_code, q_code]

    def centre(self, f_code, q_code):
        """The geometric centre of the notch and the bandpass peak at these codes."""
        reading = self.read(f_code, q_code)
        return math.sqrt(reading.notch_hz * reading.peak_hz)

    def _read(self, f_code, q_code):
        """A fine sweep around the expected notch, widened once if the notch lies outside it."""
        self.tester.set_codes(f_code, q_code)
        window = (self.guess / FINE_SPAN, self.guess * FINE_SPAN, FINE_POINTS)
        for attempt in range(3):
            try:
                got = read_notch(self.tester.sweep(*window))
                break
            except NotchAtEdge as edge:
                if attempt == 2:
                    raise
                centre = edge.frequency * (FINE_SPAN if edge.direction > 0 else 1 / FINE_SPAN)
                window = COARSE if attempt == 0 else (centre / FINE_SPAN, centre * FINE_SPAN, FINE_POINTS)
        else:
            raise SweepError("no notch found")
        if window == COARSE:  # a coarse reading only places the fine one
            self.guess = got.notch_hz
            return self._read(f_code, q_code)
        self.guess = got.notch_hz
        reading = Reading(f_code, q_code, got.notch_hz, got.peak_hz, got.q, got.depth_db, got.gap)
        self.trace.append(reading)
        self.log(f"f code {f_code:2d} q code {q_code:2d}: notch {got.notch_hz / 1e6:.4f} MHz, peak {got.peak_hz / 1e6:.4f} MHz, "
                 f"q {got.q:.3f}, depth {got.depth_db:.1f} dB")
        return reading

    def _search(self, measure, target, start, predict=True):
        """The code whose figure lies nearest the target, for a figure that rises with the code.

        The next code is predicted from the dac's nominal steps until a prediction repeats,
        then the search walks one code at a time until two neighbours bracket the target.
        Returns the code, its reading and whether the target lay inside the code range.
        """
        readings = {}

        def at(code):
            if code not in readings:
                readings[code] = measure(code)
            return readings[code][0]

        code = start
        for _ in range(PREDICTIONS if predict else 0):
            value = at(code)
            guess = min(CODES, key=lambda k: abs(math.log(value * NOMINAL[k] / NOMINAL[code] / target)))
            if guess in readings:
                break
            code = guess
        code = min(readings or [start], key=lambda k: abs(math.log(at(k) / target)))

        inside = True
        while True:
            step = 1 if at(code) < target else -1
            neighbour = code + step
            if neighbour not in CODES:
                inside = False
                break
            if (at(neighbour) < target) == (step > 0):
                code = neighbour
                continue
            code = min((code, neighbour), key=lambda k: abs(math.log(at(k) / target)))
            break
        return code, readings[code][1], inside

    def run(self):
        q_code = 16
        try:
            self.tester.set_codes(16, q_code)
            coarse = read_notch(self.tester.sweep(*COARSE))
            self.guess = coarse.notch_hz
        except NotchAtEdge as edge:
            self.guess = edge.frequency
        f_code, _, f_inside = self._search(lambda code: (self.centre(code, q_code), self.read(code, q_code)), self.f0, 16)
        q_code, _, q_inside = self._search(lambda code: (self.read(f_code, code).q, self.read(f_code, code)), self.q, f_code)

        # the q code moves the peak a little: walk the f code again at the new q code
        f_code, best, f_inside = self._search(lambda code: (self.centre(code, q_code), self.read(code, q_code)), self.f0,
                                              f_code, predict=False)
        converged = f_inside and q_inside
        why = "" if converged else "the target lies beyond the code range"
        return Result(best.f_code, q_code, best, converged, why, list(self.trace))
