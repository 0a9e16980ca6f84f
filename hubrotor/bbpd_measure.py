"""Bang-bang detector decisions read from waveforms."""

import numpy as np

from hubrotor.measure import MeasureError


def levels_at(t, v, times, vdd, margin=0.1):
    """Logic level of v at each time, and whether it lies within margin*vdd of a rail."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no read times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("a read time lies outside the waveform")
    value = np.interp(times, t, np.asarray(v, dtype=float))
    clean = (value <= margin * vdd) | (value >= (1.0 - margin) * vdd)
    return (value > vdd / 2).astype(int), clean


def flip_offset(offsets, decisions):
    """Edge offset at which the decision changes from late (0, large offsets) to early (1, small offsets).

    The threshold is the one that misclassifies the fewest decisions, so a few decisions flipped by
    simulator noise near it do not stop the measurement. Returns (offset, width of the mixed band)."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if offsets.shape != decisions.shape or offsets.ndim != 1 or offsets.size < 2:
        raise MeasureError("offsets and decisions must be equal 1-D arrays of two or more")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    if np.all(decisions == decisions[0]):
        raise MeasureError("the decision never changes over the ramp")
    if offsets[decisions == 1].mean() >= offsets[decisions == 0].mean():
        raise MeasureError("early decisions do not lie at the smaller offsets")

    # a threshold between index k-1 and k reads early below and late above
    errors = [np.count_nonzero(decisions[:k] == 0) + np.count_nonzero(decisions[k:] == 1)
              for k in range(1, offsets.size)]
    best = int(np.argmin(errors)) + 1
    offset = 0.5 * (offsets[best - 1] + offsets[best])

    late = offsets[decisions == 0]
    early = offsets[decisions == 1]
    width = max(0.0, early.max() - late.min())
    return offset, width


def early_delays(ref_rises, early_edges):
    """Delay of each change of early from the reference rise before it.

    The detector retimes a decision taken on a reference rise about a nanosecond later, so every crossing of
    early, rising or falling, belongs to the latest reference rise before it."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    early_edges = np.asarray(early_edges, dtype=float)
    if ref_rises.ndim != 1 or ref_rises.size == 0 or not np.all(np.isfinite(ref_rises)):
        raise MeasureError("no reference rises")
    if early_edges.ndim != 1 or early_edges.size == 0 or not np.all(np.isfinite(early_edges)):
        raise MeasureError("early never changes")
    if np.any(np.diff(ref_rises) <= 0):
        raise MeasureError("reference rises out of order")
    index = np.searchsorted(ref_rises, early_edges, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("early changes before the first reference rise")
    return early_edges - ref_rises[index]
