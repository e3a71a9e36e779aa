"""The simulated tester: the macro on its fixture in ngspice, seen through iin, ibr and the code pins."""
import os
from pathlib import Path

import numpy as np

from .measure import Sweep
from .spice import Ngspice, SimulationError

ROOT = Path(__file__).resolve().parent.parent
# the project-wide reltol=1e-4 (for transients) stalls Newton in the macro's op at some codes
OP_OPTIONS = ".option reltol=1e-3"
TRANSIENT_RELTOL = "1e-5"
POWER_UP = "12u"
RAMP = "5u"  # supplies and code pins rise over this in a transient from power-up; dc and ac see the final value


def deck_text(header, netlist, f_code=16, q_code=16, guesses=None, extra="", top="winquad", ramp=False):
    # a ramp is for a transient from 0 V only: a transient from the op would see the supplies drop to 0 at its start
    rise = f" pwl(0 0 {RAMP} {{value}})" if ramp else ""
    return "\n".join([
        "* winquad on the tester",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist/winquad.spice'}",
        f".include {ROOT / 'benches/harness.inc'}",
        f"xdut vdd 0 iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 {top}",
        f".include {guesses or ROOT / 'benches/nodeset.inc'}",
        "vdd vdd 0 dc {vdd}" + rise.format(value="{vdd}"),
        "vddl vddl 0 dc {vdd}" + rise.format(value="{vdd}"),
        "iin 0 iin dc 0 ac 1 sin(0 0 4meg)",
        "iring 0 iin dc 0 pulse(0 0 10n 2n 2n 50n 1)",
        f".param fcode={int(f_code)} qcode={int(q_code)}",
        *(f".param code_{pin}{bit}={{vdd*(floor({pin}code/{2**bit})-2*floor({pin}code/{2**(bit + 1)}))}}\n"
          f"v{pin}{bit} v{pin}{bit} 0 dc {{code_{pin}{bit}}}" + rise.format(value=f"{{code_{pin}{bit}}}")
          for pin in "fq" for bit in range(5)),
        extra,
        ".end",
        "",
    ])


def guesses_from(written, path):
    """.nodeset lines from wrnodev's .ic lines."""
    lines = []
    for line in Path(written).read_text().splitlines():
        if line.startswith(".ic "):
            lines.append(".nodeset " + line[4:])
    if not lines:
        raise SimulationError(f"{written} holds no node voltages")
    Path(path).write_text("* the last point of a power-up at these codes, written by trim/tester.py\n" + "\n".join(lines) + "\n")


class OperatingPointError(SimulationError):
    """The macro is not in its designed state at these codes."""


class SimulatedTester:
    def __init__(self, workdir, header=None, netlist=None, vdd=None, extra="", top="winquad"):
        self.workdir = Path(workdir)
        self.header = header or os.environ["SIGNOFF_HEADER"]
        self.netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        self.extra = extra
        self.deck = self.workdir / "tester.sp"
        self.guesses = None
        self.top = top
        self.temp = None
        self.spice = Ngspice(self.workdir / "tester.log")
        self.codes = None
        self.loaded = False

    def set_codes(self, f_code, q_code):
        """Load the macro at these codes and find its operating point.

        Every code pair is a fresh load (the models' mismatch draw repeats with the seed). The
        macro is powered up from 0 V in a transient, and the op starts from every node of its
        last point. An op from the last code's state alone fails at some codes and corners,
        and ngspice's fallback after a failed op, its transient op, can run without end.
        """
        self.codes = (f_code, q_code)
        self._power_up()
        self._load(f_code, q_code, ".option noopiter")
        self.check_operating_point()

    def _power_up(self):
        """A transient from 0 V with the supplies ramping; its end becomes the guesses."""
        self.load_for_power_up()
        self.spice.command(f"tran 50n {POWER_UP} 0 50n uic")
        self._keep_state()

    def _keep_state(self):
        """Every node of the transient's last point as the guesses of the next load at these codes."""
        written = self.workdir / "power_up.ic"
        self.spice.command(f"wrnodev {written}")
        self.guesses = self.workdir / "guesses.inc"
        guesses_from(written, self.guesses)

    def _no_guesses(self):
        empty = self.workdir / "no_guesses.inc"
        empty.write_text("* no guesses: ngspice applies .nodeset lines to a uic transient, which then fails at once\n")
        return empty

    def load_for_power_up(self):
        """Reload at the present codes without node guesses and with ramped supplies, for a transient from 0 V.

        The op's reltol of 1e-3, and the project-wide 1e-4 at some codes, stop a power-up
        at 4 to 10 us at the slow corner (timestep too small); 1e-5 carries it through.
        """
        self._load(*self.codes, "", ramp=True, guesses=self._no_guesses())
        self.spice.command(f"option reltol={TRANSIENT_RELTOL}")

    def _load(self, f_code, q_code, option, ramp=False, guesses=None, extra=""):
        lines = [OP_OPTIONS, self.extra, extra, option] + ([f".temp {self.temp}"] if self.temp is not None else [])  # a later .temp overrides the header's; .option temp does not
        self.deck.write_text(deck_text(self.header, self.netlist, f_code, q_code, guesses or self.guesses,
                                       "\n".join(lines), self.top, ramp))
        if self.loaded:
            self.spice.command("destroy all")
            self.spice.command("remcirc")
        self.spice.load(self.deck)
        self.loaded = True
        # ngspice's own last resort after a failed op, a transient op without a supply ramp,
        # ends in the bias cells' zero state; it is cut to 1 ns (it has still been seen to hang)
        self.spice.command("optran 0 1 1 1n 1n 0")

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
