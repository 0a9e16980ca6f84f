"""Edge rates of a clock waveform."""

import numpy as np

from hubrotor.measure import MeasureError, crossings


def transition_times(t, v, low, high, edge="rise"):
    """Each edge's time from one threshold to the other (low to high on rise, high to low on fall)."""
    if not low < high:
        raise MeasureError(f"low threshold {low} must lie below high threshold {high}")
    start_level, stop_level = (low, high) if edge == "rise" else (high, low)
    starts = crossings(t, v, start_level, edge)
    stops = crossings(t, v, stop_level, edge)
    if starts.size == 0 or stops.size == 0:
        raise MeasureError(f"no complete {edge} edge between {low} and {high}")
    index = np.searchsorted(stops, starts)
    keep = index < stops.size
    starts, index = starts[keep], index[keep]
    following = np.append(starts[1:], np.inf)
    paired = stops[index] < following
    if not np.any(paired):
        raise MeasureError(f"no complete {edge} edge between {low} and {high}")
    return stops[index][paired] - starts[paired]
