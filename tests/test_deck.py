import re

import numpy as np
import pytest

from lovsa import deck

VDD = 0.7
PERIOD = 4e-9


def rising_starts(source):
    values = [float(word) for word in re.search(r"PWL\((.*)\)", source).group(1).split()]
    points = np.array(values).reshape(-1, 2)
    starts = [points[i, 0] for i in range(1, len(points) - 1) if points[i, 1] == 0 and points[i + 1, 1] == VDD]
    return np.array(starts)


def test_reference_without_a_step_is_a_pulse():
    source = deck.reference_source(VDD, 7e-9, PERIOD, 100e-9)
    assert source == f"PULSE(0 {VDD} 7.000000e-09 30p 30p 1.970000e-09 4.000000e-09)"


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_reference_step_moves_every_edge_from_its_own(shift):
    starts = rising_starts(deck.reference_source(VDD, 7e-9, PERIOD, 80e-9, phase_step=(3, shift)))
    expected = 7e-9 + PERIOD * np.arange(starts.size)
    expected[3:] += shift
    assert starts.size == 19
    assert np.allclose(starts, expected, rtol=0, atol=1e-16)


@pytest.mark.parametrize("step", [(0, 3e-12), (30, 3e-12), (3, 1.5e-9)])
def test_reference_step_that_does_not_fit_is_refused(step):
    with pytest.raises(ValueError):
        deck.reference_source(VDD, 7e-9, PERIOD, 80e-9, phase_step=step)
