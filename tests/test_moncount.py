import numpy as np
import pytest

from hubrotor.benches.moncount import clock_source
from hubrotor.measure import MeasureError, crossings
from hubrotor.moncount_measure import decode, hold_droop, monitor_count, read_counter, window_edges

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
