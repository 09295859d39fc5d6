import numpy as np
import pytest

from benches import supply
from bigilt import measure


def test_cycle_means_of_a_ramp_on_uneven_steps():
    rng = np.random.default_rng(5)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.3, 1.0, 400))])
    edges = np.array([1.7, 20.2, 55.0, 130.9])
    found = supply.cycle_means(time, 3 * time - 2, edges)
    assert found == pytest.approx(3 * (edges[1:] + edges[:-1]) / 2 - 2, rel=1e-12)


def test_cycle_means_remove_the_ripple_of_whole_cycles():
    time = np.linspace(0, 10e-9, 20001)
    current = 4e-3 - 1.5e-3 * np.sin(2 * np.pi * 1.9e9 * time)
    edges = np.arange(1, 18) / 1.9e9
    assert supply.cycle_means(time, current, edges) == pytest.approx(np.full(16, 4e-3), rel=1e-5)


def test_cycle_means_follow_a_step_in_either_direction():
    time = np.linspace(0, 4, 401)
    rising = np.where(time < 2, 1.0, 5.0)
    edges = np.array([0.0, 1.0, 3.0, 4.0])
    assert supply.cycle_means(time, rising, edges) == pytest.approx([1.0, 3.0, 5.0], abs=0.03)
    assert supply.cycle_means(time, rising[::-1], edges) == pytest.approx([5.0, 3.0, 1.0], abs=0.03)


@pytest.mark.parametrize("edges", [[0.5], [0.5, 0.4, 0.9], [-0.1, 0.5], [0.5, 1.2]])
def test_cycle_means_refuse_edges_they_cannot_use(edges):
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        supply.cycle_means(time, time, edges)
