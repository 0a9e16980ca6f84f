import numpy as np
import pytest

from hubrotor.bbpd_measure import early_delays, flip_offset, levels_at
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


# EARLY DELAY
def test_early_delays_from_the_rise_before_each_change():
    rises = np.array([0.0, 4e-9, 8e-9])
    delays = early_delays(rises, np.array([4.9e-9, 1.1e-9, 9.45e-9]))
    assert delays == pytest.approx([0.9e-9, 1.1e-9, 1.45e-9])


def test_early_delays_reject_a_change_before_any_rise_and_garbled_input():
    rises = np.array([1e-9, 5e-9])
    with pytest.raises(MeasureError):
        early_delays(rises, np.array([0.5e-9]))
    with pytest.raises(MeasureError):
        early_delays(rises, np.array([]))
    with pytest.raises(MeasureError):
        early_delays(rises[::-1], np.array([6e-9]))
    with pytest.raises(MeasureError):
        early_delays(rises, np.array([np.nan]))
