import numpy as np
import pytest

from hubrotor import mux_measure
from hubrotor.measure import MeasureError

T = 250e-12
LAG = 90e-12


def make_edges(rotated, steps=None, periods=12, start=1e-9):
    """Mux and div edges of a divider whose listed periods hold one cycle shortened by steps (T/10 by default)."""
    steps = steps or {}
    rises, time = [], start
    for n in range(periods):
        for k in range(16):
            rises.append(time)
            short = steps.get(n, 0.1 * T) if (n in rotated and k == 7) else 0.0
            time += T - short
    rises.append(time)
    rises = np.array(rises)
    falls = rises[:-1] + 0.5 * T
    div = rises[::16] + LAG
    return rises, falls, div


# PERIOD AND LAG
def test_dco_period_ignores_rotated_cycles():
    rises, _, _ = make_edges({1, 2, 3, 4})
    assert mux_measure.dco_period(rises) == pytest.approx(T, rel=1e-9)


def test_divider_lag():
    rises, _, div = make_edges({2})
    assert mux_measure.divider_lag(rises, div, T) == pytest.approx(LAG, abs=1e-15)


def test_divider_lag_close_to_a_period():
    rises, _, div = make_edges(set())
    late = div + (T - 2 * LAG) + np.where(np.arange(div.size) % 2, 1e-12, -1e-12)
    assert mux_measure.divider_lag(rises, late, T) == pytest.approx(T - LAG, abs=1.5e-12)


# ROTATION STEP
def test_exact_steps_give_zero_error():
    rises, _, div = make_edges({2, 3, 4, 5, 7, 8, 9, 10})
    error, count = mux_measure.step_error(div, T)
    assert count == 8
    assert error == pytest.approx(0.0, abs=1e-15)


def test_step_error_known_value():
    rises, _, div = make_edges({3, 6}, steps={3: 0.1 * T + 2e-12})
    error, count = mux_measure.step_error(div, T)
    assert count == 2
    assert error == pytest.approx(2e-12, abs=1e-15)


def test_step_error_picks_worst_in_both_orders():
    for first, second in ((2e-12, -3e-12), (-3e-12, 2e-12)):
        rises, _, div = make_edges({3, 7}, steps={3: 0.1 * T + first, 7: 0.1 * T + second})
        error, _ = mux_measure.step_error(div, T)
        assert error == pytest.approx(3e-12, abs=1e-15)


def test_double_step_is_an_error_of_one_step():
    rises, _, div = make_edges({4}, steps={4: 0.2 * T})
    error, _ = mux_measure.step_error(div, T)
    assert error == pytest.approx(0.1 * T, abs=1e-15)


def test_half_size_step_is_caught():
    rises, _, div = make_edges({4}, steps={4: 0.04 * T})
    error, count = mux_measure.step_error(div, T)
    assert count == 0
    assert error == pytest.approx(0.04 * T, abs=1e-15)


def test_shortening_uses_unrotated_neighbours():
    rises, _, div = make_edges({2, 3, 4, 5})
    shortening, rotated = mux_measure.rotation_steps(div, T)
    assert rotated.tolist()[:7] == [False, False, True, True, True, True, False]
    assert shortening[2:6] == pytest.approx([0.1 * T] * 4, abs=1e-15)


def test_all_rotated_fails():
    rises, _, div = make_edges(set(range(12)))
    with pytest.raises(MeasureError):
        mux_measure.step_error(div, T)


# EDGE ERRORS
def test_clean_edges_have_no_errors():
    rises, falls, div = make_edges({2, 3, 4, 5})
    errors, checked = mux_measure.edge_errors(rises, falls, div)
    assert (errors, checked) == (0, 12)


def test_lost_edge_is_counted():
    rises, falls, div = make_edges(set())
    keep = np.ones(rises.size, bool)
    keep[16 * 4 + 5] = False
    falls = np.delete(falls, 16 * 4 + 4)
    errors, _ = mux_measure.edge_errors(rises[keep], falls, div)
    assert errors == 1


def test_runt_is_counted():
    rises, falls, div = make_edges(set())
    index = 16 * 6 + 3
    runt = rises[index] + 0.7 * T
    rises = np.sort(np.append(rises, runt))
    falls = np.sort(np.append(falls, runt + 20e-12))
    errors, _ = mux_measure.edge_errors(rises, falls, div)
    assert errors == 1


def test_seventeen_cycles_is_counted():
    rises, falls, div = make_edges(set())
    div = div[:-1].copy()
    div[5:] += T
    errors, _ = mux_measure.edge_errors(rises, falls, div)
    assert errors == 1


def test_swapped_mux_and_div_edges_fail():
    rises, falls, div = make_edges({3})
    with pytest.raises(MeasureError):
        mux_measure.edge_errors(div, falls, rises)


def test_lengthened_period_is_not_a_rotation():
    rises, _, div = make_edges({4}, steps={4: -0.1 * T})
    error, count = mux_measure.step_error(div, T)
    assert count == 0
    assert error == pytest.approx(0.1 * T, abs=1e-15)


# BAD INPUT
def test_missing_edges_fail():
    rises, falls, div = make_edges({3})
    with pytest.raises(MeasureError):
        mux_measure.edge_errors(rises, falls, [])
    with pytest.raises(MeasureError):
        mux_measure.step_error(div[:2], T)
    with pytest.raises(MeasureError):
        mux_measure.dco_period([])


def test_garbled_edges_fail():
    rises, falls, div = make_edges({3})
    with pytest.raises(MeasureError):
        mux_measure.edge_errors(rises[::-1], falls, div)
    bad = div.copy()
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        mux_measure.step_error(bad, T)


# DELTA-SIGMA SEQUENCE
def test_carries_known_sequence():
    assert mux_measure.carries(0, 10).tolist() == [0, 1, 1, 1, 1, 0, 1, 1, 1, 1]
    assert mux_measure.carries(32, 5).tolist() == [1, 1, 1, 0, 1]


def test_carries_density():
    assert mux_measure.carries(0, 1000).sum() == 800
    assert mux_measure.carries(7, 1000, word=400).sum() == 400


def test_parts_continue_one_sequence():
    parts = mux_measure.part_cycles(4, 25)
    assert parts == [(0, 32), (32, 31), (63, 31), (94, 31)]
    for first, count in parts:
        assert mux_measure.carries(first, count).sum() == 25
    joined = np.concatenate([mux_measure.carries(first, count) for first, count in parts])
    assert joined.tolist() == mux_measure.carries(0, 125).tolist()


def test_ring_state_gives_the_sequence_after_lead_shifts():
    assert mux_measure.ring_state(0, 2) == [1, 1, 1, 0, 1]
    for first in (0, 32, 63, 94):
        for lead in (2, 3):
            ring = mux_measure.ring_state(first, lead)
            for _ in range(lead):
                ring = ring[-1:] + ring[:-1]
            heads = []
            for _ in range(10):
                heads.append(ring[0])
                ring = ring[-1:] + ring[:-1]
            assert heads == mux_measure.carries(first, 10).tolist()


def test_bad_sequence_requests_fail():
    with pytest.raises(MeasureError):
        mux_measure.ring_state(0, 2, word=300)
    with pytest.raises(MeasureError):
        mux_measure.carries(-1, 5)
    with pytest.raises(MeasureError):
        mux_measure.part_cycles(0, 25)


# ROTATION PATTERN
def pattern_run(expected):
    """Edges of a run whose first request is made in period 3, so period 4 is the first that can rotate."""
    rotated = {4 + i for i, bit in enumerate(expected) if bit}
    rises, _, div = make_edges(rotated)
    _, flags = mux_measure.rotation_steps(div, T)
    return div, flags, 0.5 * (div[2] + div[3])


def test_pattern_that_follows_the_sequence():
    expected = mux_measure.carries(32, 8)
    div, flags, go = pattern_run(expected)
    assert mux_measure.pattern_errors(div, flags, go, expected) == (0, 8)


def test_missed_and_extra_rotations_are_counted():
    expected = mux_measure.carries(32, 8)
    div, flags, go = pattern_run(expected)
    missed, extra = flags.copy(), flags.copy()
    missed[4] = False
    extra[1] = True
    assert mux_measure.pattern_errors(div, missed, go, expected)[0] == 1
    assert mux_measure.pattern_errors(div, extra, go, expected)[0] == 1


def test_pattern_one_cycle_late_is_caught():
    expected = mux_measure.carries(32, 8)
    div, flags, go = pattern_run(expected)
    errors, _ = mux_measure.pattern_errors(div, flags, go, mux_measure.carries(33, 8))
    assert errors >= 2


def test_bad_pattern_input_fails():
    expected = mux_measure.carries(32, 8)
    div, flags, go = pattern_run(expected)
    with pytest.raises(MeasureError):
        mux_measure.pattern_errors(div, flags, go, expected[:5])
    with pytest.raises(MeasureError):
        mux_measure.pattern_errors(div, flags[:-1], go, expected)
    with pytest.raises(MeasureError):
        mux_measure.pattern_errors(div, flags, div[-1] + T, expected)
    with pytest.raises(MeasureError):
        mux_measure.pattern_errors(div[::-1], flags, go, expected)


# MERGING PARTS
def test_merge_known_values():
    parts = [(1.0e-12, 0, 25), (2.0e-12, 1, 26), (0.5e-12, 2, 25), (1.5e-12, 0, 25)]
    error, errors, rotations = mux_measure.merge_parts(parts, 25, 100)
    assert error == pytest.approx(2.0e-12, abs=1e-18)
    assert (errors, rotations) == (3, 101)


def test_merge_picks_worst_in_both_orders():
    for parts in ([(1.0e-12, 0, 25), (2.2e-12, 0, 25)], [(2.2e-12, 0, 25), (1.0e-12, 0, 25)]):
        error, _, _ = mux_measure.merge_parts(parts, 25, 50)
        assert error == pytest.approx(2.2e-12, abs=1e-18)


def test_merge_needs_enough_rotations():
    with pytest.raises(MeasureError):
        mux_measure.merge_parts([(1e-12, 0, 25), (1e-12, 0, 24), (1e-12, 0, 26), (1e-12, 0, 25)], 25, 100)
    with pytest.raises(MeasureError):
        mux_measure.merge_parts([(1e-12, 0, 25)] * 3, 25, 100)


def test_merge_garbled_parts_fail():
    with pytest.raises(MeasureError):
        mux_measure.merge_parts([])
    with pytest.raises(MeasureError):
        mux_measure.merge_parts([(np.nan, 0, 25)])
    with pytest.raises(MeasureError):
        mux_measure.merge_parts([(1e-12, -1, 25)])
    with pytest.raises(MeasureError):
        mux_measure.merge_parts([(1e-12, 0)])
