import pytest

from simtester.spice import SimulationError
from simtester.tester import guesses_for, read_state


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
