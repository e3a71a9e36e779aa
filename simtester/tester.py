"""The simulated tester: the macro on its fixture in ngspice, seen through iin, ibr and the code pins."""
import os
import re
from pathlib import Path

import numpy as np

from trim.measure import Sweep

from .spice import Ngspice, SimulationError, TransientStopped

ROOT = Path(__file__).resolve().parent.parent
POWER_UP = "12u"
# The power-up's tolerance and largest step, tried in turn until one runs through. The bias cell's
# start-up fires while vdd rises through about 1 V, and the input node iin, on 1 Mohm and 0.5 pF
# until the regulation loop wakes, is where ngspice gives up ('timestep too small'). At the
# project's reltol of 1e-4 a 20 ns step carries the typical corner through in 35 s where 1e-5 and
# 50 ns took 58 s (plain ngspice, 2026-12-25), but 1e-4 stopped some slow power-ups at 4 to
# 10 us; 1e-5 with 50 ns is the long-proven setting, and 10 ns passed slow mismatch sample 20 of
# the drawn core where 50 ns stopped at 2.32 us (doc/failures.md). A failed try costs only the
# time up to where it stopped.
POWER_UP_TRIES = (("1e-4", "20n"), ("1e-5", "50n"), ("1e-5", "10n"))
RAMP = 5e-6  # supplies and code pins rise over this in a transient from power-up; dc and ac see the final value
DACS = ("f", "xdacf"), ("q", "xdacq")
BITS = 5

# Newton only: where it fails from the last state, the tester walks or powers up, which is faster
# than gmin and source stepping; ngspice's transient op, which ends in the bias cells' zero
# state and spent minutes failing with a 1 ns stop, is off (zero step and stop)
OPTRAN = "optran 1 0 0 0 0 0"
HOPS = 3  # halvings of a code step before a power-up


def rise(param):
    """A pwl from 0 V at 0 to {param} at RAMP."""
    return f"pwl(0 0 {RAMP * 1e6:.6g}u {{{param}}})"


def source(name, param, ramp):
    """A source from node name to ground at {param}; with a ramp, its transient rises from 0 V."""
    return f"{name} {name} 0 dc {{{param}}}" + (" " + rise(param) if ramp else "")


def deck_text(header, netlist, f_code=16, q_code=16, guesses=None, extra="", top="winquad", ramp=False):
    # a ramp is for a transient from 0 V only: a transient from the op would see the supplies drop to 0 at its start
    return "\n".join([
        "* winquad on the tester",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist/winquad.spice'}",
        f".include {ROOT / 'benches/harness.inc'}",
        f"xdut vdd 0 iin ibp ibr ihp agnd f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 {top}",
        f".include {guesses}" if guesses else "",
        source("vdd", "vdd", ramp),
        source("vddl", "vdd", ramp),
        "iin 0 iin dc 0 ac 1 sin(0 0 4meg)",
        "iring 0 iin dc 0 pulse(0 0 10n 2n 2n 50n 1)",
        f".param fcode={int(f_code)} qcode={int(q_code)}",
        *(f".param code_{pin}{bit}={{vdd*(floor({pin}code/{2**bit})-2*floor({pin}code/{2**(bit + 1)}))}}\n"
          + source(f"v{pin}{bit}", f"code_{pin}{bit}", ramp)
          for pin in "fq" for bit in range(BITS)),
        extra,
        ".end",
        "",
    ])


def read_state(path):
    """Node voltages of an ngspice wrnodev file, by node name."""
    state = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.ic v\((\S+)\)\s*=\s*(\S+)", line)
        if match:
            state[match[1]] = float(match[2])
    if not state:
        raise SimulationError(f"{path} holds no node voltages")
    return state


def taps(state, dac, side):
    """Node names of the 32 taps of one string of a dac, lowest code first."""
    ends = {"p": ("vlp", "vhp", "u"), "n": ("vln", "vhn", "d")}[side]
    return [f"xdut.xmacro.{ends[0]}"] + [f"xdut.xmacro.{dac}.{ends[2]}{k}" for k in range(1, 2**BITS - 1)] + \
        [f"xdut.xmacro.{ends[1]}"]


def guesses_for(state, f_code, q_code, vdd):
    """.nodeset lines for an op at new codes, from the node voltages of the last op.

    The dacs' bit lines and the code pins move by a whole supply when a bit flips, and Newton
    from their old values diverges (its first iterate is NaN). They are set from the codes
    instead, and so is each switch-tree node, at the tap that its subtree selects (the strings
    do not depend on the code). Every other node keeps its last value.
    """
    guesses = dict(state)
    for name in [node for node in guesses if node.startswith(("vf", "vq")) or node in ("vdd", "vddl")]:
        del guesses[name]  # nodes that a source drives
    for (pin, dac), code in zip(DACS, (f_code, q_code)):
        found = [node for node in guesses if re.fullmatch(rf"xdut\.xmacro\.{dac}\.b[np][0-{BITS - 1}]", node)]
        if len(found) != 2 * BITS:
            raise SimulationError(f"the last op names {len(found)} bit lines of {dac}, not {2 * BITS}")
        for bit in range(BITS):
            high = (code >> bit) & 1
            guesses[f"{pin}{bit}"] = vdd * high
            guesses[f"xdut.xmacro.{dac}.bp{bit}"] = vdd * high
            guesses[f"xdut.xmacro.{dac}.bn{bit}"] = vdd * (1 - high)
        for side in "pn":
            string = taps(state, dac, side)
            missing = [node for node in string if node not in state]
            if missing:
                raise SimulationError(f"the last op has no tap {missing[0]}")
            for level in range(1, BITS):
                for group in range(2 ** (BITS - level)):
                    tap = group * 2**level + code % 2**level
                    guesses[f"xdut.xmacro.{dac}.{side}{level}_{group}"] = state[string[tap]]
            guesses[f"xdut.xmacro.t{side}{pin}"] = state[string[code]]
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in guesses.items())


class OperatingPointError(SimulationError):
    """The macro is not in its designed state at these codes."""


class SimulatedTester:
    """One ngspice process for a whole trim: one load a code pair, each op Newton first from the last one's state."""

    def __init__(self, workdir, header=None, netlist=None, vdd=None, extra="", top="winquad"):
        self.workdir = Path(workdir)
        self.header = header or os.environ["SIGNOFF_HEADER"]
        self.netlist = netlist or os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        self.extra = extra
        self.top = top
        self.temp = None
        self.spice = Ngspice(self.workdir / "tester.log")
        self.deck = self.workdir / "tester.sp"
        self.state = None  # node voltages of the last op that was written out
        self.state_codes = None  # the codes of that op
        self.codes = None  # the codes of the deck in ngspice
        self.loaded = False
        self.solved = False  # an analysis has found the op of the deck in ngspice
        self.fresh = False  # self.state is that op, checked
        self.counts = {"power-ups": 0, "power-ups retried": 0, "ops": 0, "failed Newton ops": 0, "ac points": 0}

    def set_codes(self, f_code, q_code, again=False):
        """Load the macro at these codes; the next analysis finds its operating point.

        The deck carries the last op's state as .nodeset lines, with the dacs' nodes set from
        the codes, and the next analysis (an ac, or settle()) finds the op by Newton from them:
        every ac solves its own op, so an op before it would be a second Newton solve of the
        same deck. Where that Newton fails, the macro is walked there through the midpoint
        codes; with no last state, or where the walk fails too, it is powered up from 0 V at
        these codes and the op starts from the transient's last point. An op from nothing is
        not tried: with no Newton limiting in the kit's compact models, gmin and source stepping
        fail on the whole macro at the fast corner and at some mismatch samples, after minutes.
        """
        if (f_code, q_code) == self.codes and self.loaded and not again:
            return
        self.codes = (f_code, q_code)
        if self.state is None:
            self._power_up_to_op()
            return
        self._load(guesses=self._guesses(self.state))

    def settle(self):
        """The op at the present codes, checked and written out: what value() reads."""
        if self.fresh:
            return
        try:
            self._op()
            self.check_operating_point()
        except SimulationError as error:
            self._failed(error)
            self._recover()

    def _failed(self, error):
        self.counts["failed Newton ops"] += 1
        self.spice.note(f"op at codes {self.codes} from the state at codes {self.state_codes} failed ({error})")

    def _recover(self):
        """The op at the present codes the long way: walked from the last state's codes, else powered up."""
        target = self.codes
        if self.state_codes is None or not self._walk(self.state_codes, target, HOPS):
            self.codes = target  # a walk that stopped halfway leaves its last step's codes
            self._power_up_to_op()

    def _power_up_to_op(self):
        self.state = read_state(self.power_up())
        self._load(guesses=self._guesses(self.state))
        self._op()
        self.check_operating_point()

    def _walk(self, start, end, hops):
        """Newton from the last state to the end codes, halving the step where it fails."""
        self.codes, previous, previous_codes = end, self.state, self.state_codes
        try:
            self._load(guesses=self._guesses(previous))
            self._op()
            self.check_operating_point()
            return True
        except SimulationError as error:
            self.state, self.state_codes, self.fresh = previous, previous_codes, False
            self._failed(error)
        middle = ((start[0] + end[0]) // 2, (start[1] + end[1]) // 2)
        if hops == 0 or middle in (start, end):
            return False
        return self._walk(start, middle, hops - 1) and self._walk(middle, end, hops - 1)

    def _guesses(self, state):
        path = self.workdir / "guesses.inc"
        path.write_text(guesses_for(state, *self.codes, self.vdd))
        return path

    def reload(self):
        """The present codes again, after a change of temperature or of the deck's extra lines."""
        self.set_codes(*self.codes, again=True)

    def _op(self):
        self.counts["ops"] += 1
        self.spice.command("op")
        written = self.workdir / "state.ic"
        self.spice.command(f"wrnodev {written}")
        self.state, self.state_codes = read_state(written), self.codes
        self.solved = self.fresh = True

    def power_up(self):
        """A power-up at the present codes; returns the file of its last node voltages (wrnodev)."""
        self._power_up()
        path = self.workdir / "power_up.ic"
        self.spice.command(f"wrnodev {path}")
        return path

    def _power_up(self):
        """A transient from 0 V with the supplies ramping, at the present codes.

        Where ngspice gives it up, it is run again from 0 V with the next tolerance and step of
        POWER_UP_TRIES; where the last stops too, the error names the codes, the time and the
        node that ngspice blamed.
        """
        for reltol, step in POWER_UP_TRIES:
            self.load_for_power_up(reltol)
            tran = f"tran {step} {POWER_UP} 0 {step} uic"
            try:
                self.spice.command(tran)
                return
            except TransientStopped as stop:
                self.counts["power-ups retried"] += 1
                self.spice.note(f"the power-up at codes {self.codes} (reltol {reltol}, '{tran}') stopped at "
                                f"{stop.time * 1e6:.6g} us, trouble with {stop.trouble}")
                last = TransientStopped(f"the power-up at codes {self.codes} (reltol {reltol}, '{tran}')",
                                        stop.time, stop.trouble)
        raise last

    def load_for_power_up(self, reltol="1e-5"):
        """Reload at the present codes without node guesses and with ramped supplies, for a transient from 0 V.

        ngspice applies .nodeset lines to a uic transient too, which then fails at once. The
        project-wide reltol of 1e-4 stops a power-up at 4 to 10 us at the slow corner (timestep
        too small) at some codes; 1e-5 carries it through, and is the default here.
        """
        self.counts["power-ups"] += 1
        self._load(ramp=True, extra=f"\n.option reltol={reltol}")

    def _load(self, guesses=None, ramp=False, extra=""):
        temp = f".temp {self.temp}" if self.temp is not None else ""  # a later .temp overrides the header's
        lines = "\n".join([self.extra, temp, extra])
        self.deck.write_text(deck_text(self.header, self.netlist, *self.codes, guesses, lines, self.top, ramp))
        if self.loaded:
            self.spice.command("destroy all")
            self.spice.command("remcirc")
        self.solved = self.fresh = False
        self.spice.load(self.deck)
        self.loaded = True
        self.spice.command(OPTRAN)

    def check_operating_point(self):
        """The states that mark a wrong op: agnd off mid-rail, the bias off, an x terminal far from agnd.

        x sits at R times the copies' offset current at n1 and n2 plus half the control
        pairs' asymmetry, tens of mV under mismatch; 80 mV is a third of the class-A bias in R.
        """
        agnd = self.state["agnd"]
        nb, pb = self.state["xdut.xmacro.nb"], self.state["xdut.xmacro.pb"]
        x1, x2 = self.state["xdut.x1"], self.state["xdut.x2"]
        faults = []
        if abs(agnd / (self.vdd / 2) - 1) > 0.02:
            faults.append(f"agnd {agnd:.4f} V")
        if not 0.5 < nb < 1.5 or not 0.5 < self.vdd - pb < 1.5:
            faults.append(f"bias nb {nb:.3f} V, pb {pb:.3f} V")
        if abs(x1 - agnd) > 0.08 or abs(x2 - agnd) > 0.08:
            faults.append(f"x1 {1e3 * (x1 - agnd):.1f} mV, x2 {1e3 * (x2 - agnd):.1f} mV from agnd")
        if faults:
            raise OperatingPointError(f"codes {self.codes}: " + ", ".join(faults))

    def value(self, node):
        """A node voltage of the op at the present codes (settle() first)."""
        if not self.fresh:
            raise SimulationError(f"no op at the present codes {self.codes} has been written out, so no value of {node}")
        if node not in self.state:
            raise SimulationError(f"no operating point value of {node}")
        return self.state[node]

    def sweep(self, start, stop, points, output="vibr"):
        """ibr / iin (or another output's) at points evenly spaced from start to stop."""
        self.ac(f"ac lin {points} {start:.10g} {stop:.10g}", points)
        freq = np.real(self.spice.vector("frequency"))
        response = self.spice.vector(f"{output}#branch")
        if len(response) != len(freq):
            raise SimulationError("frequency and response vectors differ in length")
        return Sweep(freq, response, start, stop)

    def ac(self, command, points):
        """An ac (or noise) analysis; ngspice solves the op first, Newton from the deck's guesses.

        The first analysis after a load is where that Newton may fail: the op is then found the
        long way (a walk, else a power-up) and the analysis run again.
        """
        self.counts["ops"] += 1
        self.counts["ac points"] += points
        if not self.solved:
            try:
                self.spice.command(command)
                self.solved = True
                return
            except SimulationError as error:
                self._failed(error)
                self._recover()
        self.spice.command(command)

    def summary(self):
        return ", ".join(f"{count} {name}" for name, count in self.counts.items())
