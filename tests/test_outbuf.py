import numpy as np
import pytest

from hubrotor.measure import MeasureError
from hubrotor.outbuf_measure import transition_times


def clock(rise, fall, period=250e-12, cycles=4, step=0.1e-12):
    """Clock from 0 to 1 with linear edges of the given full-swing durations."""
    t = np.arange(0.0, cycles * period, step)
    phase = np.mod(t, period)
    high = period / 2
    v = np.clip(phase / rise, 0, 1) - np.clip((phase - high) / fall, 0, 1)
    return t, v


def test_rise_and_fall_are_not_swapped():
    t, v = clock(rise=10e-12, fall=20e-12)
    rise = transition_times(t, v, 0.2, 0.8, "rise")
    fall = transition_times(t, v, 0.2, 0.8, "fall")
    assert rise.mean() == pytest.approx(6e-12, abs=0.05e-12)
    assert fall.mean() == pytest.approx(12e-12, abs=0.05e-12)
    assert rise.size >= 3 and fall.size >= 3


def test_transition_rejects_flat_and_bad_thresholds():
    t = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(MeasureError):
        transition_times(t, np.zeros_like(t), 0.2, 0.8, "rise")
    tc, vc = clock(10e-12, 10e-12)
    with pytest.raises(MeasureError):
        transition_times(tc, vc, 0.8, 0.2, "rise")


def test_edge_that_never_reaches_the_far_threshold_is_not_paired():
    t, v = clock(10e-12, 10e-12)
    v = np.minimum(v, 0.7)
    with pytest.raises(MeasureError):
        transition_times(t, v, 0.2, 0.8, "rise")
