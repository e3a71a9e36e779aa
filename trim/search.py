"""The production trim: f code from the notch, corrected by the notch-to-peak gap, then q code from the width.

A tester gives two things: set_codes(f_code, q_code) and sweep(start, stop, points),
the complex ibr / iin at those frequencies. Nothing else of the macro is seen.
"""
import dataclasses
import math

from .measure import NotchAtEdge, SweepError, read_notch

CODES = range(32)
COARSE = (1.0e6, 10.0e6, 161)
FINE_SPAN, FINE_POINTS = 2.2, 121  # fine sweep: notch / span to notch * span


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
    def __init__(self, tester, f0=4.0e6, q=2.0, log=None):
        self.tester, self.f0, self.q = tester, f0, q
        self.log = log or (lambda text: None)
        self.trace = []
        self.guess = f0

    def read(self, f_code, q_code):
        """One reading: a fine sweep around the expected notch, widened once if the notch lies outside it."""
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
            return self.read(f_code, q_code)
        self.guess = got.notch_hz
        reading = Reading(f_code, q_code, got.notch_hz, got.peak_hz, got.q, got.depth_db, got.gap)
        self.trace.append(reading)
        self.log(f"f code {f_code:2d} q code {q_code:2d}: notch {got.notch_hz / 1e6:.4f} MHz, peak {got.peak_hz / 1e6:.4f} MHz, "
                 f"q {got.q:.3f}, depth {got.depth_db:.1f} dB")
        return reading

    def _bisect(self, measure, target):
        """The code whose figure lies nearest the target, for a figure that rises with the code."""
        low, high = CODES[0], CODES[-1]
        readings = {}

        def at(code):
            if code not in readings:
                readings[code] = measure(code)
            return readings[code]

        if at(low)[0] >= target:
            return low, at(low)[1], False
        if at(high)[0] <= target:
            return high, at(high)[1], False
        while high - low > 1:
            middle = (low + high) // 2
            if at(middle)[0] < target:
                low = middle
            else:
                high = middle
        best = min((low, high), key=lambda code: abs(math.log(at(code)[0] / target)))
        return best, at(best)[1], True

    def run(self):
        q_code = 16
        try:
            self.tester.set_codes(16, q_code)
            coarse = read_notch(self.tester.sweep(*COARSE))
            self.guess = coarse.notch_hz
        except NotchAtEdge as edge:
            self.guess = edge.frequency
        f_code, _, f_inside = self._bisect(lambda code: (self.read(code, q_code).peak_hz, self.trace[-1]), self.f0)
        q_code, _, q_inside = self._bisect(lambda code: (self.read(f_code, code).q, self.trace[-1]), self.q)

        # the q code moves the peak a little: recheck the neighbours of the f code
        candidates = [self.read(code, q_code) for code in (f_code - 1, f_code, f_code + 1) if code in CODES]
        best = min(candidates, key=lambda reading: abs(math.log(reading.peak_hz / self.f0)))
        converged = f_inside and q_inside
        why = "" if converged else "the target lies beyond the code range"
        return Result(best.f_code, q_code, best, converged, why, list(self.trace))
