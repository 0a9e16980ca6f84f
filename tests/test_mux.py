from pathlib import Path

import numpy as np
import pytest

from hubrotor import mux_measure
from hubrotor.benches import mux as mux_bench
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


def test_ring_state_gives_the_sequence_after_lead_shifts():
    assert mux_measure.ring_state(0, 2) == [1, 1, 1, 0, 1]
    for first in (0, 1, 32, 63, 94):
        for shifts in (1, 2, 3):
            ring = mux_measure.ring_state(first, shifts)
            for _ in range(shifts):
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


# ENABLES
def enable_trace(hot_before, hot_after, switch=2e-9, stop=4e-9, vdd=0.7):
    """One-hot enables that move from one input to another at switch, with 20 ps edges."""
    t = np.linspace(0, stop, 4001)
    enables = np.zeros((t.size, 10))
    enables[:, hot_before] = vdd * np.clip((switch + 10e-12 - t) / 20e-12, 0, 1)
    enables[:, hot_after] += vdd * np.clip((t - switch + 10e-12) / 20e-12, 0, 1)
    return t, enables


def test_one_hot_enables_pass():
    t, enables = enable_trace(0, 9)
    errors, hot = mux_measure.enable_errors(t, enables, [1e-9, 3e-9], 0.7)
    assert errors == 0
    assert hot == [0, 9]


def test_lost_and_doubled_enables_are_counted():
    t, enables = enable_trace(0, 9)
    lost = enables.copy()
    lost[t > 2e-9, 9] = 0
    errors, hot = mux_measure.enable_errors(t, lost, [1e-9, 3e-9], 0.7)
    assert (errors, hot) == (1, [0, -1])
    doubled = enables.copy()
    doubled[:, 4] = 0.7
    assert mux_measure.enable_errors(t, doubled, [1e-9, 3e-9], 0.7)[0] == 2


def test_mid_level_enable_is_counted():
    t, enables = enable_trace(0, 9)
    enables[:, 3] = 0.2
    assert mux_measure.enable_errors(t, enables, [1e-9], 0.7)[0] == 1


def test_bad_enable_input_fails():
    t, enables = enable_trace(0, 9)
    with pytest.raises(MeasureError):
        mux_measure.enable_errors(t, enables[:-1], [1e-9], 0.7)
    with pytest.raises(MeasureError):
        mux_measure.enable_errors(t, enables, [5e-9], 0.7)
    with pytest.raises(MeasureError):
        mux_measure.enable_errors(t, enables, [], 0.7)
    enables[5, 2] = np.nan
    with pytest.raises(MeasureError):
        mux_measure.enable_errors(t, enables, [1e-9], 0.7)


def test_mid_level_known_value_in_both_orders():
    t = np.array([0.0, 1e-9])
    for pair in ([0.07, 0.63], [0.63, 0.07]):
        signals = np.array([pair, pair])
        assert mux_measure.mid_level(t, signals, 0.5e-9, 0.7) == pytest.approx(0.1)
    assert mux_measure.mid_level(t, np.array([0.0, 0.7]), 0.25e-9, 0.7) == pytest.approx(0.25)


def test_mid_level_outside_the_run_fails():
    t = np.array([0.0, 1e-9])
    with pytest.raises(MeasureError):
        mux_measure.mid_level(t, np.array([[0.0, 0.7], [0.0, 0.7]]), 2e-9, 0.7)
    with pytest.raises(MeasureError):
        mux_measure.mid_level(t, np.array([0.0, 0.7, 0.7]), 0.5e-9, 0.7)


# ENABLES IN EACH DIVIDED PERIOD
def rotating_enables(div, moves, stop, vdd=0.7):
    """One-hot enables whose pointer moves to the next lower input half way through each divided period listed."""
    t = np.linspace(0, stop, 20001)
    position = np.zeros(t.size, dtype=int)
    for k in moves:
        position -= (t >= (div[k] + div[k + 1]) / 2).astype(int)
    enables = np.zeros((t.size, 10))
    enables[np.arange(t.size), np.mod(position, 10)] = vdd
    return t, enables


def test_period_enables_known_answer():
    div = 4e-9 * np.arange(13)
    t, enables = rotating_enables(div, range(1, 11), div[-1])
    errors, hot = mux_measure.period_enable_errors(t, enables, div, 0.7)
    assert errors == 0
    assert hot[:4] == [0, 0, 0, 9]
    assert mux_measure.pointer_positions(hot) == list(range(10))


def test_two_stuck_enables_are_caught_in_every_period():
    div = 4e-9 * np.arange(13)
    t, enables = rotating_enables(div, range(1, 11), div[-1])
    enables[:, 6] = 0.7
    errors, hot = mux_measure.period_enable_errors(t, enables, div, 0.7)
    assert errors == 12
    assert mux_measure.pointer_positions(hot) == [6]     # only while the pointer itself stands on input 6


def test_one_bad_check_makes_one_bad_period():
    div = 4e-9 * np.arange(6)
    t, enables = rotating_enables(div, [1, 2], div[-1])
    late = (t > div[3] + 0.6 * 4e-9) & (t < div[4])
    enables[late, 3] = 0.7                      # a second enable late in period 3 only
    assert mux_measure.period_enable_errors(t, enables, div, 0.7)[0] == 1
    enables = enables[:, ::-1].copy()
    assert mux_measure.period_enable_errors(t, enables, div, 0.7)[0] == 1


def test_pointer_that_stops_misses_positions():
    div = 4e-9 * np.arange(13)
    t, enables = rotating_enables(div, range(1, 5), div[-1])
    hot = mux_measure.period_enable_errors(t, enables, div, 0.7)[1]
    assert mux_measure.pointer_positions(hot) == [0, 6, 7, 8, 9]


def test_period_enables_reject_bad_input():
    div = 4e-9 * np.arange(4)
    t, enables = rotating_enables(div, [1], div[-1])
    with pytest.raises(MeasureError):
        mux_measure.period_enable_errors(t, enables, div[:1], 0.7)
    with pytest.raises(MeasureError):
        mux_measure.period_enable_errors(t, enables, div[::-1], 0.7)
    with pytest.raises(MeasureError):
        mux_measure.period_enable_errors(t, enables, div + 3e-9, 0.7)
    with pytest.raises(MeasureError):
        mux_measure.period_enable_errors(t, enables, div, 0.7, shares=(0.0, 0.5))
    with pytest.raises(MeasureError):
        mux_measure.period_enable_errors(t, enables[:, :1], div, 0.7)


# CODES NEAR 4 GHZ
def fake_dco(monkeypatch, per_band=0.05, zero=2.0):
    """A dco whose fine code spans 0.12 GHz and whose band steps by per_band GHz."""
    calls = []

    def measure_codes(folder, codes):
        calls.append([band for band, _ in codes])
        return [zero + per_band * band + 0.12 * fine / 127 for band, fine in codes]

    monkeypatch.setattr(mux_bench, "measure_codes", measure_codes)
    return calls


GUESS = mux_bench.GUESS["tt"]


def test_codes_found_from_a_good_guess(monkeypatch):
    calls = fake_dco(monkeypatch, zero=3.98 - 0.05 * (GUESS - 1))
    band, fine, f_ghz = mux_bench.find_codes(Path("unused"), "tt")
    assert band == GUESS - 1 and calls == [[GUESS, GUESS], [GUESS - 1, GUESS - 1]]
    assert fine == round((4.0 - 3.98) / 0.12 * 127)
    assert f_ghz == pytest.approx(4.0, abs=0.12 / 127)


def test_codes_search_moves_both_ways(monkeypatch):
    for zero, direction in ((4.3 - 0.05 * GUESS, -1), (3.7 - 0.05 * GUESS, 1)):
        calls = fake_dco(monkeypatch, zero=zero)
        _, _, f_ghz = mux_bench.find_codes(Path("unused"), "tt")
        assert np.sign(calls[-1][0] - calls[0][0]) == direction
        assert f_ghz == pytest.approx(4.0, abs=0.12 / 127)


def test_codes_search_reaches_a_band_far_from_the_guess(monkeypatch):
    # 4.000 GHz lies nine bands below the guess, as at a corner crossing
    calls = fake_dco(monkeypatch, zero=4.0 - 0.05 * (GUESS - 9) - 0.06)
    band, _, f_ghz = mux_bench.find_codes(Path("unused"), "tt")
    assert band in (GUESS - 9, GUESS - 8) and len(calls) <= 4          # both bands hold 4.000 GHz
    assert all(later[0] < earlier[0] for earlier, later in zip(calls, calls[1:]))
    assert f_ghz == pytest.approx(4.0, abs=0.12 / 127)


def test_codes_out_of_reach_fail(monkeypatch):
    fake_dco(monkeypatch, per_band=0.001)
    with pytest.raises(MeasureError):
        mux_bench.find_codes(Path("unused"), "tt")


def test_run_params_request_ten_rotations():
    params = mux_bench.run_params(42, 44, 4e-9)
    assert [params[f"coarse{i}"] for i in range(6)] == [0, 1, 0, 1, 0, 1]
    assert [params[f"fine{i}"] for i in range(7)] == [0, 0, 1, 1, 0, 1, 0]
    ring = [params[f"ring{i}"] for i in range(5)]
    heads = []
    for _ in range(mux_bench.CYCLES):
        ring = ring[-1:] + ring[:-1]
        heads.append(ring[0])
    assert sum(heads) == mux_bench.ROTATIONS
    assert params["stop"] > params["t_go"] + (mux_bench.CYCLES + 1) * 4e-9
