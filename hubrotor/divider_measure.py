"""Divider figures: mux cycles in each divided period, tc pulses, and how far the counter's outputs sag while high."""

import numpy as np

from hubrotor.measure import MeasureError, count_between, crossings

EDGE_GUARD = 30e-12       # time kept clear of each edge when the high level is read


def period_counts(mux_rises, div_rises):
    """Mux rising edges in each divided period [div[k], div[k+1])."""
    div_rises = np.asarray(div_rises, dtype=float)
    if div_rises.size < 2:
        raise MeasureError(f"{div_rises.size} divider edges, at least two needed")
    return np.array([count_between(mux_rises, start, stop) for start, stop in zip(div_rises[:-1], div_rises[1:])])


def tc_counts(tc_rises, div_rises):
    """tc rising edges in each divided period."""
    return period_counts(tc_rises, div_rises)


def high_floor(t, wave, vdd):
    """Lowest level of wave in its high intervals, EDGE_GUARD clear of their edges, as a share of vdd."""
    rises = crossings(t, wave, vdd / 2, "rise")
    falls = crossings(t, wave, vdd / 2, "fall")
    floors = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            continue
        inside = (t > rise + EDGE_GUARD) & (t < later[0] - EDGE_GUARD)
        if np.any(inside):
            floors.append(float(np.min(wave[inside])))
    if not floors:
        raise MeasureError("no whole high interval to read")
    return min(floors) / vdd


def divider_figures(t, mux_out, div, tc, bits, vdd, start, ratio=16):
    """Figures from start on: period errors, tc errors, periods seen and the lowest high level of the counter bits."""
    t = np.asarray(t, dtype=float)
    late = t >= start
    if np.count_nonzero(late) < 2:
        raise MeasureError("no samples after the start")
    t = t[late]
    mux = crossings(t, np.asarray(mux_out)[late], vdd / 2, "rise")
    div_rises = crossings(t, np.asarray(div)[late], vdd / 2, "rise")
    tc_rises = crossings(t, np.asarray(tc)[late], vdd / 2, "rise")
    counts = period_counts(mux, div_rises)
    tcs = tc_counts(tc_rises, div_rises)
    floors = [high_floor(t, np.asarray(bit)[late], vdd) for bit in bits]
    return {"periods": int(counts.size),
            "period_errors": int(np.count_nonzero(counts != ratio)),
            "tc_errors": int(np.count_nonzero(tcs != 1)),
            "counts_min": int(counts.min()), "counts_max": int(counts.max()),
            "high_floor_pct": 100 * min(floors)}
