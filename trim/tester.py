"""The simulated tester: the macro on its fixture in ngspice, seen through iin, ibr and the code pins."""
import os
from pathlib import Path

import numpy as np

from .measure import Sweep
from .spice import Ngspice, SimulationError

ROOT = Path(__file__).resolve().parent.parent


def deck_text(header, netlist, extra=""):
    return "\n".join([
        "* winquad on the tester",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist/winquad.spice'}",
        f".include {ROOT / 'benches/harness.inc'}",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "iin 0 iin dc 0 ac 1 sin(0 0 4meg)",
        ".param fcode=16 qcode=16",
        *(f"v{pin}{bit} v{pin}{bit} 0 {{vdd*(floor({pin}code/{2**bit})-2*floor({pin}code/{2**(bit + 1)}))}}"
          for pin in "fq" for bit in range(5)),
        extra,
        ".end",
        "",
    ])


class OperatingPointError(SimulationError):
    """The macro is not in its designed state at these codes."""


class SimulatedTester:
    def __init__(self, workdir, header=None, netlist=None, vdd=None, extra=""):
        self.workdir = Path(workdir)
        header = header or os.environ["SIGNOFF_HEADER"]
        netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        deck = self.workdir / "tester.sp"
        deck.write_text(deck_text(header, netlist, extra))
        self.spice = Ngspice(self.workdir / "tester.log")
        self.spice.load(deck)
        self.codes = None

    def set_codes(self, f_code, q_code):
        # a fresh circuit at every code: an op that starts from the last one's state can end in nan
        self.spice.command(f"alterparam fcode = {int(f_code)}")
        self.spice.command(f"alterparam qcode = {int(q_code)}")
        self.spice.command("reset")
        self.codes = (f_code, q_code)
        self.check_operating_point()

    def check_operating_point(self):
        """agnd at mid-rail and both x terminals at agnd: the macro is in its designed state."""
        self.spice.command("op")
        agnd = self.spice.printed("v(agnd)")
        x1 = self.spice.printed("v(xdut.x1)")
        x2 = self.spice.printed("v(xdut.x2)")
        if not (abs(agnd / (self.vdd / 2) - 1) < 0.02 and abs(x1 - agnd) < 0.02 and abs(x2 - agnd) < 0.02):
            raise OperatingPointError(f"codes {self.codes}: agnd {agnd:.4f} V, x1 {x1:.4f} V, x2 {x2:.4f} V")

    def sweep(self, start, stop, points, output="vibr"):
        """ibr / iin (or another output's) at points evenly spaced from start to stop."""
        self.spice.command(f"ac lin {points} {start:.10g} {stop:.10g}")
        freq = np.real(self.spice.vector("frequency"))
        response = self.spice.vector(f"{output}#branch")
        if len(response) != len(freq):
            raise SimulationError("frequency and response vectors differ in length")
        return Sweep(freq, response, start, stop)
