"""What the trim needs of a tester, simulated or real."""
from typing import Protocol

from .measure import Sweep


class Tester(Protocol):
    def set_codes(self, f_code: int, q_code: int) -> None:
        """Drive the f and q code pins and let the macro settle."""

    def sweep(self, start: float, stop: float, points: int) -> Sweep:
        """ibr / iin, complex, at points evenly spaced from start to stop (Hz)."""
