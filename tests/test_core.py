"""layout/core.py: the route length and wire capacitance behind netlist/core.spice's wire loads."""
import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location("core", Path(__file__).parents[1] / "layout" / "core.py")
core = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(core)

# the two lines of the kit's Magic extraction tech that the report reads (aF/um2, aF/um)
TECH = """
 defaultareacap     allm3 metal3 11.994
 defaultperimeter   allm3 metal3 31.352
"""


def test_route_length_of_three_pins():
    assert core.route_length([(0, 0), (10, 5), (3, 20)]) == pytest.approx(30)


def test_route_length_does_not_depend_on_pin_order():
    pins = [(4.0, 1.0), (-6.0, 2.5), (1.0, 9.0)]
    assert core.route_length(pins) == pytest.approx(core.route_length(pins[::-1])) == pytest.approx(18.0)


def test_a_net_with_one_pin_fails():
    with pytest.raises(SystemExit):
        core.route_length([(1.0, 1.0)])


def test_metal3_capacitance_per_um():
    # 0.4 um of area plus two edges: 0.4 * 11.994 + 2 * 31.352
    assert core.metal3_af_per_um(TECH) == pytest.approx(67.5016)


def test_tech_without_metal3_values_fails():
    with pytest.raises(SystemExit):
        core.metal3_af_per_um("defaultareacap allm2 metal2 16.0\n")
