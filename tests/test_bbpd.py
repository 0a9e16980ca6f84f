import numpy as np
import pytest

from hubrotor.bbpd_measure import flip_offset, levels_at
from hubrotor.measure import MeasureError


# LEVELS
def test_levels_reads_rails_and_flags_mid_levels():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.7, 0.35, 0.7])
    levels, clean = levels_at(t, v, [0.0, 1.0, 2.0], 0.7)
    assert list(levels) == [0, 1, 0]
    assert list(clean) == [True, True, False]


def test_levels_rejects_times_outside_the_waveform():
    with pytest.raises(MeasureError):
        levels_at([0.0, 1.0], [0.0, 0.7], [2.0], 0.7)
    with pytest.raises(MeasureError):
        levels_at([0.0, 1.0], [0.0, 0.7], [], 0.7)


# FLIP OFFSET
def test_flip_is_found_on_a_falling_and_a_rising_ramp():
    falling = np.arange(3.0, -3.01, -0.5) * 1e-12
    decisions = (falling < 1.2e-12).astype(int)
    offset, width = flip_offset(falling, decisions)
    assert offset == pytest.approx(1.25e-12)
    assert width == 0.0
    offset, _ = flip_offset(falling[::-1], decisions[::-1])
    assert offset == pytest.approx(1.25e-12)


def test_flip_sign_is_kept():
    offsets = np.arange(-3.0, 3.01, 0.5) * 1e-12
    offset, _ = flip_offset(offsets, (offsets < -2.2e-12).astype(int))
    assert offset == pytest.approx(-2.25e-12)


def test_one_noisy_decision_widens_the_band_but_keeps_the_flip():
    offsets = np.arange(-3.0, 3.01, 0.5) * 1e-12
    decisions = (offsets < 0.2e-12).astype(int)
    decisions[-2] = 1
    offset, width = flip_offset(offsets, decisions)
    assert offset == pytest.approx(0.25e-12)
    assert width == pytest.approx(2.5e-12)


def test_flip_rejects_inverted_constant_and_garbled_decisions():
    offsets = np.arange(-3.0, 3.01, 0.5) * 1e-12
    with pytest.raises(MeasureError):
        flip_offset(offsets, (offsets > 0).astype(int))
    with pytest.raises(MeasureError):
        flip_offset(offsets, np.ones_like(offsets, dtype=int))
    with pytest.raises(MeasureError):
        flip_offset(offsets, 2 * (offsets < 0).astype(int))
    with pytest.raises(MeasureError):
        flip_offset(offsets[:-1], (offsets < 0).astype(int))
