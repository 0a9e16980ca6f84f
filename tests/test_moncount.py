import numpy as np
import pytest

from hubrotor.benches.moncount import clock_source
from hubrotor.measure import MeasureError, crossings
from hubrotor.moncount_measure import (decode, flip_bracket, hold_droop, monitor_count, read_counter, regeneration_fit,
                                       runts, synchroniser_mtbf, window_counts, window_edges)

VDD = 0.7
PERIOD = 250e-12


def counter_waves(count, step=5e-12, tail=2e-9):
    """q0..q3 of an ideal ripple counter that counts count rising clock edges, with 5 ps edges."""
    t = np.arange(0.0, count * PERIOD + tail, step)
    value = np.minimum(np.floor(t / PERIOD), count).astype(int)
    bits = np.stack([(value >> bit) & 1 for bit in range(4)], axis=1).astype(float) * VDD
    return t, bits


def test_decode_puts_q0_first():
    assert decode([1, 0, 1, 1]) == 13
    assert decode([0, 0, 0, 1]) == 8


def test_decode_rejects_garbled_levels():
    with pytest.raises(MeasureError):
        decode([1, 0, 1])
    with pytest.raises(MeasureError):
        decode([1, 0, 2, 0])


def test_monitor_count_adds_sixteen_for_each_q3_fall():
    t, bits = counter_waves(37)
    assert monitor_count(t, bits, 0.0, t[-1], VDD) == 37
    t, bits = counter_waves(200)
    assert monitor_count(t, bits, 0.0, t[-1], VDD) == 200


def test_read_rejects_a_mid_level_output():
    t, bits = counter_waves(5)
    bits[:, 2] = VDD / 2
    with pytest.raises(MeasureError):
        read_counter(t, bits, t[-1], VDD)
    with pytest.raises(MeasureError):
        read_counter(t, bits[:, :3], t[-1], VDD)


def test_window_edges_counts_only_while_enabled():
    t = np.arange(0.0, 40 * PERIOD, 1e-12)
    clock = np.where(np.mod(t, PERIOD) < PERIOD / 2, VDD, 0.0)
    enable = np.where((t > 3.5 * PERIOD) & (t < 13.5 * PERIOD), VDD, 0.0)
    enable += np.where((t > 20.5 * PERIOD) & (t < 23.5 * PERIOD), VDD, 0.0)
    windows = window_edges(t, clock, enable, VDD)
    assert [edges for _, _, edges in windows] == [10, 3]


def test_window_that_never_closes_fails():
    t = np.arange(0.0, 10 * PERIOD, 1e-12)
    clock = np.where(np.mod(t, PERIOD) < PERIOD / 2, VDD, 0.0)
    enable = np.where(t > 3.5 * PERIOD, VDD, 0.0)
    with pytest.raises(MeasureError):
        window_edges(t, clock, enable, VDD)


# HOLD CLOCK
def pwl_points(text):
    body = text[text.index("pwl(") + 4:text.rindex(")")].replace("\n+", " ")
    values = np.array(body.split(), dtype=float)
    return values[0::2], values[1::2]


def test_clock_source_slows_after_the_last_read():
    t, v = pwl_points(clock_source(VDD, PERIOD, 2e-9, 1e-9, 6e-9))
    assert np.all(np.diff(t) > 0)
    rises = crossings(t, v, VDD / 2, "rise")
    assert np.count_nonzero(rises < 2e-9) == 8
    assert np.count_nonzero(rises >= 2e-9) == 4
    assert np.diff(rises)[:7] == pytest.approx(PERIOD)
    assert np.diff(rises)[-3:] == pytest.approx(1e-9)


def test_clock_source_rejects_a_faster_hold_clock():
    with pytest.raises(MeasureError):
        clock_source(VDD, PERIOD, 2e-9, 0.1e-9, 6e-9)
    with pytest.raises(MeasureError):
        clock_source(VDD, PERIOD, 6e-9, 1e-9, 2e-9)


# HOLD DROOP
def test_droop_reads_only_the_nodes_stored_high():
    t = np.linspace(0.0, 100e-9, 101)
    leaking = VDD - 0.002e9 * t            # 0.2 V lost over the hold
    rising_low = 0.001e9 * t               # a low node that drifts up is not a droop
    held = np.full_like(t, VDD)
    nodes = np.stack([held, leaking, rising_low, held], axis=1)
    assert hold_droop(t, nodes, 0.0, 100e-9, VDD) == pytest.approx(0.2)
    assert hold_droop(t, nodes[:, ::-1], 0.0, 100e-9, VDD) == pytest.approx(0.2)


def test_droop_of_a_held_node_that_rises_is_zero():
    t = np.linspace(0.0, 100e-9, 101)
    kept = VDD - 0.01 + 1e-4 * t / t[-1]
    nodes = np.stack([kept, kept, np.zeros_like(t), kept], axis=1)
    assert hold_droop(t, nodes, 0.0, 100e-9, VDD) == 0.0


def test_droop_needs_a_high_node_and_a_hold_inside_the_run():
    t = np.linspace(0.0, 100e-9, 101)
    low = np.zeros((t.size, 4))
    with pytest.raises(MeasureError):
        hold_droop(t, low, 0.0, 100e-9, VDD)
    with pytest.raises(MeasureError):
        hold_droop(t, low + VDD, 0.0, 200e-9, VDD)


# RUNTS
def clock_with(ramp, dip=None, step=1e-12, cycles=8):
    """A 4 GHz clock whose third falling edge takes ramp seconds; dip, if given, pulls the fifth high phase down to
    that level and back instead of a full cycle."""
    t = np.arange(0.0, cycles * PERIOD, step)
    wave = np.where(np.mod(t, PERIOD) < PERIOD / 2, VDD, 0.0)
    edge = 2 * PERIOD + PERIOD / 2
    slow = (t >= edge) & (t < edge + ramp)
    wave[slow] = VDD * (1 - (t[slow] - edge) / ramp)
    wave[(t >= edge + ramp) & (t < 3 * PERIOD)] = 0.0
    if dip is not None:
        middle = 4 * PERIOD + PERIOD / 4
        inside = np.abs(t - middle) < 20e-12
        wave[inside] = VDD - (VDD - dip) * (1 - np.abs(t[inside] - middle) / 20e-12)
    return t, wave


def test_clean_clock_has_no_runts():
    t, wave = clock_with(10e-12)
    found, longest = runts(t, wave, VDD, PERIOD / 4, 0.1e-9, 1.9e-9)
    assert found == 0
    assert longest == pytest.approx(0.6 * 10e-12, abs=1e-12)


def test_slow_edge_and_dip_are_runts():
    t, wave = clock_with(120e-12)
    found, longest = runts(t, wave, VDD, PERIOD / 4, 0.1e-9, 1.9e-9)
    assert found == 1
    assert longest == pytest.approx(0.6 * 120e-12, abs=1e-12)
    # a slow edge just inside a quarter period is no runt
    assert runts(t, wave, VDD, 0.6 * 130e-12, 0.1e-9, 1.9e-9)[0] == 0
    t, wave = clock_with(10e-12, dip=0.4 * VDD)
    assert runts(t, wave, VDD, PERIOD / 4, 0.1e-9, 1.9e-9)[0] == 1
    t, wave = clock_with(10e-12, dip=0.85 * VDD)
    assert runts(t, wave, VDD, PERIOD / 4, 0.1e-9, 1.9e-9)[0] == 0


def test_longest_stay_in_both_orders():
    t, wave = clock_with(120e-12)
    wave[(t > 6 * PERIOD + 50e-12) & (t < 6 * PERIOD + 70e-12)] = 0.5 * VDD     # 20 ps stay, then back high
    assert runts(t, wave, VDD, PERIOD / 4, 0.1e-9, 1.9e-9) == (2, pytest.approx(72e-12, abs=1e-12))
    assert runts(t, wave[::-1].copy(), VDD, PERIOD / 4, 0.1e-9, 1.9e-9) == (2, pytest.approx(72e-12, abs=1e-12))


def test_runts_reject_garbled_input():
    t, wave = clock_with(10e-12)
    with pytest.raises(MeasureError):
        runts(t, wave[:-1], VDD, PERIOD / 4)
    with pytest.raises(MeasureError):
        runts(t, wave, VDD, PERIOD / 4, 0.1e-9, 3e-9)
    t, wave = clock_with(120e-12)
    with pytest.raises(MeasureError):
        runts(t, wave, VDD, PERIOD / 4, 0.1e-9, 2.5 * PERIOD + 60e-12)   # ends on an edge
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        runts(t, wave, VDD, PERIOD / 4)


# SAMPLING FLIP
def test_flip_bracket_known_answer_in_any_order():
    offsets = [-20e-12, 0.0, 10e-12, 20e-12, 30e-12]
    cycles = [3, 3, 3, 4, 4]
    assert flip_bracket(offsets, cycles) == (10e-12, 20e-12)
    assert flip_bracket(offsets[::-1], cycles[::-1]) == (10e-12, 20e-12)


def test_flip_bracket_needs_one_step_of_one():
    with pytest.raises(MeasureError):
        flip_bracket([0.0, 1e-12, 2e-12], [3, 3, 3])
    with pytest.raises(MeasureError):
        flip_bracket([0.0, 1e-12, 2e-12], [3, 5, 5])
    with pytest.raises(MeasureError):
        flip_bracket([0.0, 1e-12, 2e-12, 3e-12], [3, 4, 3, 4])
    with pytest.raises(MeasureError):
        flip_bracket([0.0, 1e-12, 2e-12], [3, -1, 4])
    with pytest.raises(MeasureError):
        flip_bracket([0.0, 0.0], [3, 4])
    with pytest.raises(MeasureError):
        flip_bracket([0.0, 1e-12], [3])


# SWEEP WINDOW COUNTS
def test_window_counts_known_answer():
    t = np.arange(0.0, 60 * PERIOD, 1e-12)
    clock = np.where(np.mod(t, PERIOD) < PERIOD / 2, VDD, 0.0)
    enable = np.where((t > 2.5 * PERIOD) & (t < 12.5 * PERIOD), VDD, 0.0)
    enable += np.where((t > 30.5 * PERIOD) & (t < 33.5 * PERIOD), VDD, 0.0)
    edges = np.floor(t / PERIOD)
    value = np.clip(edges - 2, 0, 10) + np.clip(edges - 30, 0, 3)
    outputs = np.stack([(value.astype(int) >> bit) & 1 for bit in range(4)], axis=1) * VDD
    spans = [(0.2e-9, 25 * PERIOD), (25 * PERIOD, 45 * PERIOD)]
    assert window_counts(t, clock, enable, outputs, 0.1e-9, spans, VDD) == [(10, 10), (3, 3)]
    # an extra counted edge in the second window
    outputs = np.stack([(value.astype(int) + (t > 40 * PERIOD) >> bit) & 1 for bit in range(4)], axis=1) * VDD
    assert window_counts(t, clock, enable, outputs, 0.1e-9, spans, VDD) == [(10, 10), (4, 3)]


def test_window_counts_reject_bad_spans():
    t = np.arange(0.0, 20 * PERIOD, 1e-12)
    clock = np.where(np.mod(t, PERIOD) < PERIOD / 2, VDD, 0.0)
    enable = np.zeros_like(t)
    outputs = np.zeros((t.size, 4))
    with pytest.raises(MeasureError):
        window_counts(t, clock, enable, outputs, 1e-9, [(0.5e-9, 2e-9)], VDD)
    with pytest.raises(MeasureError):
        window_counts(t, clock, enable, outputs, 0.1e-9, [(1e-9, 2e-9), (1.5e-9, 3e-9)], VDD)
    with pytest.raises(MeasureError):
        window_counts(t, clock, enable, outputs, 0.1e-9, [(1e-9, 9e-9)], VDD)


# REGENERATION
def regeneration_points(t0=46e-12, tau=4.4e-12, flip=17.356e-12):
    distances = 1e-15 * np.array([30, 50, 100, 200, 300, 500, 1000])
    return flip - distances, t0 - tau * np.log(distances / 1e-12), flip


def test_regeneration_fit_known_answer():
    offsets, delays, flip = regeneration_points()
    t0, tau, error, points = regeneration_fit(offsets, delays, flip, 20e-15, 1.2e-12)
    assert t0 == pytest.approx(46e-12, rel=1e-9)
    assert tau == pytest.approx(4.4e-12, rel=1e-9)
    assert error < 1e-18
    assert points == 7
    # a scatter of 0.3 ps leaves tau within its error
    delays = delays + 0.3e-12 * np.array([1, -1, 1, -1, 1, -1, 1])
    t0, tau, error, points = regeneration_fit(offsets, delays, flip, 20e-15, 1.2e-12)
    assert abs(tau - 4.4e-12) < 2 * error < 0.25 * tau
    # points outside the range are left out
    offsets = np.r_[offsets, flip - 5e-15, flip - 10e-12]
    delays = np.r_[delays, 90e-12, 40e-12]
    fit = regeneration_fit(offsets, delays, flip, 20e-15, 1.2e-12)
    assert (fit[0], fit[1], fit[3]) == (pytest.approx(46e-12), pytest.approx(4.4e-12), 7)


def test_regeneration_fit_rejects_garbled_input():
    offsets, delays, flip = regeneration_points()
    with pytest.raises(MeasureError):
        regeneration_fit(offsets, delays[::-1], flip, 20e-15, 1.2e-12)          # delay falls towards the flip
    with pytest.raises(MeasureError):
        regeneration_fit(offsets, delays[np.array([3, 0, 5, 1, 6, 2, 4])], flip, 20e-15, 1.2e-12)   # shuffled
    with pytest.raises(MeasureError):
        regeneration_fit(offsets[:3], delays[:3], flip, 20e-15, 1.2e-12)        # too few points
    with pytest.raises(MeasureError):
        regeneration_fit(offsets, delays, flip, 150e-15, 1.2e-12)               # less than a decade left
    with pytest.raises(MeasureError):
        regeneration_fit(offsets[:-1], delays, flip, 20e-15, 1.2e-12)
    delays[2] = np.nan
    with pytest.raises(MeasureError):
        regeneration_fit(offsets, delays, flip, 20e-15, 1.2e-12)


def test_mtbf_known_answer():
    # w = 2 ps e^-50, one failure per edge rate * w / T
    t0, tau, period, rate = 50e-12, 4e-12, 250e-12, 1e6
    window = 2e-12 * np.exp(-50)
    assert synchroniser_mtbf(t0, tau, period, rate, 2) == pytest.approx(np.log10(period / (rate * window)))
    assert synchroniser_mtbf(t0, tau, period, rate, 3) == pytest.approx(
        np.log10(period / (rate * window) * tau / window))
    # a slower regeneration shortens it
    assert synchroniser_mtbf(t0, 8e-12, period, rate, 2) < synchroniser_mtbf(t0, tau, period, rate, 2)


def test_mtbf_rejects_bad_input():
    with pytest.raises(MeasureError):
        synchroniser_mtbf(50e-12, -4e-12, 250e-12, 1e6, 2)
    with pytest.raises(MeasureError):
        synchroniser_mtbf(50e-12, 4e-12, 250e-12, 1e6, 1)
    with pytest.raises(MeasureError):
        synchroniser_mtbf(np.nan, 4e-12, 250e-12, 1e6, 3)
