"""Monitor counter readout and the reference edge count of its window."""

import numpy as np

from hubrotor.measure import MeasureError, count_between, crossings

BITS = 4


def decode(levels):
    """Counter value from the q0..q3 levels (0 or 1, q0 first)."""
    levels = [int(level) for level in levels]
    if len(levels) != BITS or any(level not in (0, 1) for level in levels):
        raise MeasureError(f"expected {BITS} levels of 0 or 1, got {levels}")
    return sum(level << bit for bit, level in enumerate(levels))


def read_counter(t, outputs, time, vdd, margin=0.2):
    """Counter value at time from the q waveforms (one column a bit); each must sit near a rail."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[1] != BITS:
        raise MeasureError(f"outputs must have {BITS} columns")
    if not t[0] <= time <= t[-1]:
        raise MeasureError("read time lies outside the waveform")
    values = np.array([np.interp(time, t, outputs[:, bit]) for bit in range(BITS)])
    if np.any((values > margin * vdd) & (values < (1.0 - margin) * vdd)):
        raise MeasureError(f"a counter output is between the rails at {time:.3e} s: {values}")
    return decode(values > vdd / 2)


def monitor_count(t, outputs, start, read, vdd):
    """Full monitor count: 16 for every falling edge of q3 after start (the upper counter) plus the value read."""
    falls = crossings(t, np.asarray(outputs, dtype=float)[:, BITS - 1], vdd / 2, "fall")
    return (1 << BITS) * count_between(falls, start, read) + read_counter(t, outputs, read, vdd)


def window_edges(t, clock, enable, vdd):
    """Rising clock edges while the enable is high, for every enable window in the waveform."""
    rises = crossings(t, enable, vdd / 2, "rise")
    falls = crossings(t, enable, vdd / 2, "fall")
    edges = crossings(t, clock, vdd / 2, "rise")
    windows = []
    for start in rises:
        after = falls[falls > start]
        if after.size == 0:
            raise MeasureError(f"the enable window opened at {start:.3e} s never closes")
        windows.append((start, after[0], count_between(edges, start, after[0])))
    return windows


def hold_droop(t, nodes, start, stop, vdd):
    """Largest fall over [start, stop] of the stored nodes (one column each) that are high at start, or 0 when
    none of them falls."""
    nodes = np.asarray(nodes, dtype=float)
    if nodes.ndim != 2 or nodes.shape[0] != np.size(t):
        raise MeasureError("stored nodes must be one column a node, one row a time point")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the hold lies outside the waveform")
    before = np.array([np.interp(start, t, column) for column in nodes.T])
    after = np.array([np.interp(stop, t, column) for column in nodes.T])
    high = before > vdd / 2
    if not np.any(high):
        raise MeasureError("no stored node is high when the hold starts")
    return max(0.0, float(np.max(before[high] - after[high])))
