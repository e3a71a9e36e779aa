import numpy as np
import pytest

from simtester.bench import settled
from simtester.post import worst


def test_worst_margin_in_both_orders():
    assert worst([60.2, 41.6, 74.3]) == 41.6
    assert worst([74.3, 41.6, 60.2]) == 41.6
    assert worst([41.6, 60.2]) == worst([60.2, 41.6])


def test_worst_phase_is_the_largest_magnitude_of_either_sign():
    largest = lambda value: -abs(value)
    assert worst([0.31, -2.25, -0.9], key=largest) == -2.25
    assert worst([-0.9, 2.25, 0.31], key=largest) == 2.25


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([])


def test_settled_names_only_the_nodes_that_missed():
    time = np.linspace(0, 10e-6, 101)
    run = {"time": time, "v(agnd)": np.full_like(time, 1.65), "v(nb)": np.full_like(time, 0.90)}
    reference = {"agnd": 1.65, "nb": 0.95}
    misses = settled(reference, run, 8e-6, 10e-6)
    assert len(misses) == 1 and misses[0].startswith("nb")
    assert settled({"agnd": 1.65}, run, 8e-6, 10e-6) == []
