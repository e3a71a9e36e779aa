import pytest

from simtester.spice import Ngspice, SimulationError, TransientStopped, stopped
from simtester.tester import POWER_UP_TRIES, SimulatedTester, deck_text, guesses_for, read_state


def state_file(tmp_path, f_bits, q_bits):
    lines = ["* written by wrnodev", ".ic v(vdd) = 3.3", ".ic v(vf0) = 3.3", ".ic v(agnd) = 1.65",
             ".ic v(xdut.xmacro.xbp1.g) = 2.41"]
    # taps: upper string 2.0 V + 10 mV a code, lower 1.0 V - 10 mV a code
    lines += [".ic v(xdut.xmacro.vlp) = 2.0", ".ic v(xdut.xmacro.vhp) = 2.31",
              ".ic v(xdut.xmacro.vln) = 1.0", ".ic v(xdut.xmacro.vhn) = 0.69"]
    for dac, bits in (("xdacf", f_bits), ("xdacq", q_bits)):
        for k in range(1, 31):
            lines.append(f".ic v(xdut.xmacro.{dac}.u{k}) = {2.0 + 0.01 * k:.2f}")
            lines.append(f".ic v(xdut.xmacro.{dac}.d{k}) = {1.0 - 0.01 * k:.2f}")
        for bit in range(5):
            high = (bits >> bit) & 1
            lines.append(f".ic v(xdut.xmacro.{dac}.bp{bit}) = {3.3 * high}")
            lines.append(f".ic v(xdut.xmacro.{dac}.bn{bit}) = {3.3 * (1 - high)}")
    path = tmp_path / "state.ic"
    path.write_text("\n".join(lines) + "\n")
    return path


def nodesets(text):
    return {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in text.splitlines()}


def test_bit_lines_follow_the_new_codes_and_the_rest_keeps_its_value(tmp_path):
    state = read_state(state_file(tmp_path, 16, 16))
    guesses = nodesets(guesses_for(state, 15, 17, 3.3))
    # 16 -> 15 flips bits 0 to 4 of f; 16 -> 17 sets bit 0 of q
    assert guesses["xdut.xmacro.xdacf.bp0"] == pytest.approx(3.3)
    assert guesses["xdut.xmacro.xdacf.bn0"] == pytest.approx(0.0)
    assert guesses["xdut.xmacro.xdacf.bp4"] == pytest.approx(0.0)
    assert guesses["xdut.xmacro.xdacf.bn4"] == pytest.approx(3.3)
    assert guesses["xdut.xmacro.xdacq.bp0"] == pytest.approx(3.3)
    assert guesses["xdut.xmacro.xdacq.bp4"] == pytest.approx(3.3)
    assert guesses["f0"] == pytest.approx(3.3) and guesses["f4"] == pytest.approx(0.0)
    assert guesses["q0"] == pytest.approx(3.3) and guesses["q1"] == pytest.approx(0.0)
    assert guesses["agnd"] == pytest.approx(1.65)
    assert guesses["xdut.xmacro.xbp1.g"] == pytest.approx(2.41)


def test_tree_nodes_sit_at_the_taps_their_subtrees_select(tmp_path):
    state = read_state(state_file(tmp_path, 16, 16))
    guesses = nodesets(guesses_for(state, 5, 26, 3.3))
    # f code 5: level 1 picks tap 2j + 1, level 2 tap 4j + 1, level 4 tap 16j + 5
    assert guesses["xdut.xmacro.xdacf.p1_3"] == pytest.approx(2.07)
    assert guesses["xdut.xmacro.xdacf.p2_1"] == pytest.approx(2.05)
    assert guesses["xdut.xmacro.xdacf.p4_1"] == pytest.approx(2.21)
    assert guesses["xdut.xmacro.tpf"] == pytest.approx(2.05)
    assert guesses["xdut.xmacro.tnf"] == pytest.approx(0.95)
    # q code 26 has bit 0 low, so the last level-1 node picks tap 30, not vhn
    assert guesses["xdut.xmacro.tpq"] == pytest.approx(2.26)
    assert guesses["xdut.xmacro.xdacq.n1_15"] == pytest.approx(0.70)
    assert guesses["xdut.xmacro.tnq"] == pytest.approx(0.74)
    assert guesses["xdut.xmacro.xdacq.n4_0"] == pytest.approx(1.0 - 0.10)


def test_source_nodes_get_no_guess(tmp_path):
    guesses = nodesets(guesses_for(read_state(state_file(tmp_path, 3, 28)), 3, 28, 3.0))
    assert "vdd" not in guesses and "vf0" not in guesses
    assert guesses["xdut.xmacro.xdacq.bn2"] == pytest.approx(0.0)
    assert guesses["xdut.xmacro.xdacq.bn1"] == pytest.approx(3.0)


def test_a_state_without_the_bit_lines_fails(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(".ic v(agnd) = 1.65\n.ic v(xdut.xmacro.xdacf.bp0) = 0\n")
    with pytest.raises(SimulationError):
        guesses_for(read_state(path), 16, 16, 3.3)


def test_a_missing_or_garbled_state_fails(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text("agnd 1.65\n")
    with pytest.raises(SimulationError):
        read_state(path)
    with pytest.raises(FileNotFoundError):
        read_state(tmp_path / "none.ic")


# the power-up: the supplies' ramp, and a transient that ngspice gives up

def pwl_points(deck, name, vdd):
    """(time in s, value in V) of the pwl of source name in a deck, its parameters at this vdd."""
    lines = deck.splitlines()
    text = next(line for line in lines if line.startswith(f"{name} "))
    words = text.split("pwl(")[1].rstrip(")").split()
    scale = {"u": 1e-6, "n": 1e-9}
    times = [float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) for word in words[0::2]]
    values = [eval(word.strip("{}"), {"vdd": vdd, "code_f0": 0.0}) for word in words[1::2]]
    return list(zip(times, values))


def test_supplies_and_code_pins_ramp_from_0_to_their_value_in_5_us_and_only_with_a_ramp():
    deck = deck_text("h.spice", "n.spice", ramp=True)
    assert pwl_points(deck, "vdd", 3.0) == [(0.0, 0.0), (pytest.approx(5e-6, abs=1e-15), 3.0)]
    assert pwl_points(deck, "vddl", 3.6) == [(0.0, 0.0), (pytest.approx(5e-6, abs=1e-15), 3.6)]
    assert pwl_points(deck, "vf0", 3.3) == [(0.0, 0.0), (pytest.approx(5e-6, abs=1e-15), 0.0)]
    assert "pwl" not in deck_text("h.spice", "n.spice")


def test_ngspice_words_for_a_transient_given_up_are_read_for_time_and_node():
    # as slow mismatch sample 20 stopped with 50 ns steps
    lines = ['stderr doAnalyses: TRAN:  Timestep too small; time = 2.31956e-06, timestep = 6.25e-20: trouble with node "iin"',
             "stderr tran simulation(s) aborted"]
    stop = stopped("tran 50n 12u 0 50n uic", lines)
    assert stop.time == pytest.approx(2.31956e-6, rel=1e-12) and stop.node == "iin"
    assert str(stop) == "'tran 50n 12u 0 50n uic' stopped at 2.31956 us, timestep too small, trouble with node iin"
    device = stopped("tran 1n 1u", ["doAnalyses: TRAN:  Timestep too small; time = 7.5e-07, timestep = 1e-20: "
                                    "trouble with m-instance xdut.m1"])
    assert device.node is None and device.trouble == "m-instance xdut.m1" and device.time == pytest.approx(7.5e-7)
    assert stopped("op", ["stderr Error: no such vector x"]) is None


def test_a_transient_that_ngspice_gives_up_raises_with_its_time_and_node(tmp_path):
    deck = tmp_path / "stops.sp"
    deck.write_text("* from 1 us on no voltage of node b meets the current into it\n"
                    "i1 0 b pwl(0 0 1u 0 2u 1m)\nr1 b 0 1k\nb1 b 0 i = v(b) > 1 ? 1m : -1m\n.end\n")
    spice = Ngspice(tmp_path / "ngspice.log")
    spice.load(deck)
    with pytest.raises(TransientStopped) as stop:
        spice.command("tran 10n 2u 0 10n uic")
    assert stop.value.time == pytest.approx(1e-6, rel=1e-6) and stop.value.node == "b"
    assert "stopped at 1 us" in str(stop.value) and "trouble with node b" in str(stop.value)


class StoppingSpice:
    """ngspice as far as a power-up sees it: each transient with a step in stops gives up at 2.32 us at node iin."""

    def __init__(self, stops):
        self.stops, self.commands, self.notes = stops, [], []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran") and text.split()[1] in self.stops:
            raise TransientStopped(f"'{text}'", 2.32e-6, 'node "iin"')

    def note(self, text):
        self.notes.append(text)


def stopping_tester(monkeypatch, stops):
    tester = SimulatedTester.__new__(SimulatedTester)
    tester.codes, tester.spice = (16, 16), StoppingSpice(stops)
    tester.counts = {"power-ups retried": 0}
    loads = []
    monkeypatch.setattr(tester, "load_for_power_up", lambda reltol="1e-5": loads.append(reltol))
    return tester, loads


def test_power_up_tries_loose_and_coarse_first_then_the_proven_setting_then_a_finer_step():
    assert POWER_UP_TRIES == (("1e-4", "20n"), ("1e-5", "50n"), ("1e-5", "10n"))


def test_a_power_up_that_passes_runs_once_on_the_first_try(monkeypatch):
    tester, loads = stopping_tester(monkeypatch, stops=())
    tester._power_up()
    assert tester.spice.commands == ["tran 20n 12u 0 20n uic"] and loads == ["1e-4"]
    assert tester.counts["power-ups retried"] == 0


def test_a_power_up_that_stops_is_run_again_from_0_v_with_the_next_try(monkeypatch):
    tester, loads = stopping_tester(monkeypatch, stops=("20n", "50n"))
    tester._power_up()
    assert tester.spice.commands == ["tran 20n 12u 0 20n uic", "tran 50n 12u 0 50n uic", "tran 10n 12u 0 10n uic"]
    assert loads == ["1e-4", "1e-5", "1e-5"]
    assert tester.counts["power-ups retried"] == 2
    assert tester.spice.notes[0] == ("the power-up at codes (16, 16) (reltol 1e-4, 'tran 20n 12u 0 20n uic') stopped at "
                                     "2.32 us, trouble with node \"iin\"")


def test_a_power_up_that_stops_on_every_try_names_its_codes_time_and_node(monkeypatch):
    tester, _ = stopping_tester(monkeypatch, stops=("20n", "50n", "10n"))
    with pytest.raises(TransientStopped) as stop:
        tester._power_up()
    assert stop.value.node == "iin" and stop.value.time == pytest.approx(2.32e-6)
    assert str(stop.value) == ("the power-up at codes (16, 16) (reltol 1e-5, 'tran 10n 12u 0 10n uic') stopped at 2.32 us, "
                               "timestep too small, trouble with node iin")


class CodeSpice:
    """ngspice as the tester's op logic sees it: an op or an ac fails while the loaded codes are in fails."""

    def __init__(self, tester, fails):
        self.tester, self.fails, self.commands, self.notes = tester, set(fails), [], []

    def command(self, text):
        self.commands.append((text.split()[0], self.tester.codes))
        if text.split()[0] in ("op", "ac") and self.tester.codes in self.fails:
            raise SimulationError(f"'{text}': op simulation(s) aborted")

    def note(self, text):
        self.notes.append(text)


def code_tester(monkeypatch, tmp_path, fails=()):
    """A tester whose loads, power-ups and written states are stand-ins: a state is the codes it was solved at."""
    tester = SimulatedTester.__new__(SimulatedTester)
    tester.workdir, tester.vdd = tmp_path, 3.3
    tester.state = tester.state_codes = tester.codes = None
    tester.loaded = tester.solved = tester.fresh = False
    tester.counts = {"power-ups": 0, "power-ups retried": 0, "ops": 0, "failed Newton ops": 0, "ac points": 0}
    tester.spice = CodeSpice(tester, fails)
    loads = []

    def load(guesses=None, ramp=False, extra=""):
        loads.append(tester.codes)
        tester.loaded, tester.solved, tester.fresh = True, False, False

    monkeypatch.setattr(tester, "_load", load)
    monkeypatch.setattr(tester, "_guesses", lambda state: None)
    monkeypatch.setattr(tester, "power_up", lambda: tester.spice.command("tran 20n 12u 0 20n uic") or "power_up.ic")
    monkeypatch.setattr(tester, "check_operating_point", lambda: None)
    monkeypatch.setattr("simtester.tester.read_state", lambda path: {"codes": tester.codes})
    return tester, loads


def test_the_first_codes_are_powered_up_and_solved_with_an_op(monkeypatch, tmp_path):
    tester, loads = code_tester(monkeypatch, tmp_path)
    tester.set_codes(16, 16)
    assert [name for name, _ in tester.spice.commands] == ["tran", "op", "wrnodev"]
    assert tester.fresh and tester.state_codes == (16, 16) and loads == [(16, 16)]


def test_new_codes_are_only_loaded_and_the_ac_solves_their_op_once(monkeypatch, tmp_path):
    tester, loads = code_tester(monkeypatch, tmp_path)
    tester.set_codes(16, 16)
    tester.spice.commands.clear()
    tester.set_codes(26, 16)
    tester.ac("ac lin 121 2meg 8meg", 121)
    tester.ac("ac lin 201 3meg 5meg", 201)
    assert tester.spice.commands == [("ac", (26, 16)), ("ac", (26, 16))]
    assert loads == [(16, 16), (26, 16)] and tester.counts["failed Newton ops"] == 0


def test_a_value_is_read_only_from_an_op_at_the_present_codes(monkeypatch, tmp_path):
    tester, _ = code_tester(monkeypatch, tmp_path)
    tester.state = {"codes": (16, 16), "agnd": 1.65}
    tester.state_codes, tester.codes, tester.loaded = (16, 16), (16, 16), True
    tester.set_codes(26, 16)
    tester.ac("ac lin 121 2meg 8meg", 121)
    with pytest.raises(SimulationError, match="no op at the present codes"):
        tester.value("agnd")
    tester.settle()
    tester.settle()  # once is enough
    assert [name for name, _ in tester.spice.commands].count("op") == 1
    assert tester.state_codes == (26, 16) and tester.value("codes") == (26, 16)


def test_an_ac_whose_newton_fails_walks_through_the_midpoint_and_runs_again(monkeypatch, tmp_path):
    tester, loads = code_tester(monkeypatch, tmp_path)
    tester.set_codes(16, 16)
    tester.set_codes(0, 16)
    calls = []
    original = tester.spice.command

    def first_ac_fails(text):
        if text.startswith("ac") and not calls:
            calls.append(text)
            raise SimulationError("'ac': op simulation(s) aborted")
        return original(text)

    tester.spice.command = first_ac_fails
    tester.ac("ac lin 121 1meg 4meg", 121)
    assert tester.counts["failed Newton ops"] == 1 and "from the state at codes (16, 16)" in tester.spice.notes[0]
    assert tester.spice.commands[-1] == ("ac", (0, 16)) and tester.solved and tester.fresh
    assert ("op", (0, 16)) in tester.spice.commands and loads[-1] == (0, 16)


def test_an_ac_that_fails_at_every_step_of_the_walk_powers_up_at_the_codes(monkeypatch, tmp_path):
    tester, loads = code_tester(monkeypatch, tmp_path)
    tester.set_codes(16, 16)
    tester.set_codes(0, 16)
    tester.spice.fails = {(0, 16), (8, 16), (4, 16), (2, 16), (1, 16), (12, 16), (14, 16), (15, 16)}
    original = tester.spice.command

    def newton_fails_until_power_up(text):
        if text.startswith("tran"):
            tester.spice.fails.clear()
        return original(text)

    tester.spice.command = newton_fails_until_power_up
    tester.ac("ac lin 121 1meg 4meg", 121)
    names = [name for name, _ in tester.spice.commands]
    assert names.count("tran") == 2 and tester.state_codes == (0, 16) and names[-1] == "ac"
    assert tester.counts["failed Newton ops"] >= 2
