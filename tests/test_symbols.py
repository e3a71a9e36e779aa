"""Each xschem symbol's pins, in their order, are the ports of the subcircuit it stands for."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def symbol_pins(text):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=\S+\}", text, re.M)


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt {name} (.*)$", joined, re.M | re.I)
    if not match:
        raise AssertionError(f"no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]


def test_pins_are_read_in_order_and_a_missing_subckt_fails():
    text = "B 5 -2.5 -2.5 2.5 2.5 {name=vdd dir=inout}\nB 5 0 0 1 1 {name=a dir=in}\n"
    assert symbol_pins(text) == ["vdd", "a"]
    assert subckt_ports(".subckt x vdd\n+ a b w=1\n.ends\n", "x") == ["vdd", "a", "b"]
    with pytest.raises(AssertionError):
        subckt_ports(".subckt y a\n", "x")


def test_the_macro_symbol_has_the_macro_ports_in_order():
    pins = symbol_pins((ROOT / "cells/winquad.sym").read_text())
    ports = subckt_ports((ROOT / "netlist/winquad.spice").read_text(), "winquad")
    assert pins == ports
