"""Band table, start-up and phase spacing figures of the ten-phase DCO."""

import numpy as np

from hubrotor.measure import MeasureError, crossings


def segment_frequency(t, phases, vdd, start, stop, min_cycles=2):
    """Mean frequency of every phase over the whole cycles inside [start, stop], averaged over the phases.

    Each phase must swing from under 10 % to over 90 % of vdd inside the window, so a stopped or collapsed
    ring is an error and never a frequency."""
    t = np.asarray(t, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim == 1:
        phases = phases[:, None]
    if phases.shape[0] != t.size:
        raise MeasureError(f"time has {t.size} points, phases have {phases.shape[0]}")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"no samples in {start:.4g} to {stop:.4g} s")
    result = []
    for index in range(phases.shape[1]):
        v = phases[inside, index]
        if v.min() > 0.1 * vdd or v.max() < 0.9 * vdd:
            raise MeasureError(f"phase {index} does not swing full rail in {start:.4g} to {stop:.4g} s")
        edges = crossings(t[inside], v, vdd / 2, "rise")
        if edges.size < min_cycles + 1:
            raise MeasureError(f"phase {index} has {edges.size} rising edges in {start:.4g} to {stop:.4g} s")
        result.append((edges.size - 1) / (edges[-1] - edges[0]))
    return float(np.mean(result))


def startup_time(t, v, enable, vdd, cycles=10):
    """Time from the rising edge of enable to the end of the cycles-th full-swing cycle of v.

    A cycle runs between rising crossings of vdd/2 and counts when v goes under 10 % and over 90 % of vdd
    inside it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    starts = crossings(t, enable, vdd / 2, "rise")
    if starts.size != 1:
        raise MeasureError(f"enable must rise exactly once, it rises {starts.size} times")
    start = starts[0]
    rises = crossings(t, v, vdd / 2, "rise")
    rises = rises[rises > start]
    counted = 0
    for first, last in zip(rises[:-1], rises[1:]):
        cycle = v[(t >= first) & (t <= last)]
        if cycle.size and cycle.min() <= 0.1 * vdd and cycle.max() >= 0.9 * vdd:
            counted += 1
            if counted == cycles:
                return float(last - start)
    raise MeasureError(f"only {counted} full-swing cycles after enable")


def _bands(f_low, f_high):
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise MeasureError("band tables must be equal 1-D arrays of two bands or more")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise MeasureError("band tables hold values that are not finite")
    return f_low, f_high


def band_overlaps(f_low, f_high):
    """Overlap of each adjacent pair of bands, in Hz and as a share of the narrower band.

    f_low and f_high are each band's frequency at the lowest and highest fine code."""
    f_low, f_high = _bands(f_low, f_high)
    width = f_high - f_low
    if np.any(width <= 0):
        raise MeasureError(f"fine code does not raise the frequency in band {int(np.argmin(width))}")
    overlap = f_high[:-1] - f_low[1:]
    narrower = np.minimum(width[:-1], width[1:])
    return overlap, overlap / narrower


def overlap_min_in(f_low, f_high, low, high):
    """Least overlap of the adjacent pairs whose overlap interval meets [low, high]."""
    f_low, f_high = _bands(f_low, f_high)
    overlap, _ = band_overlaps(f_low, f_high)
    meets = (f_low[1:] <= high) & (f_high[:-1] >= low)
    if not np.any(meets):
        raise MeasureError(f"no pair of bands overlaps in {low:.4g} to {high:.4g} Hz")
    return float(overlap[meets].min())


def band_for(f_low, f_high, target):
    """The band whose fine range holds target nearest its middle."""
    f_low, f_high = _bands(f_low, f_high)
    holds = np.nonzero((f_low <= target) & (f_high >= target))[0]
    if holds.size == 0:
        raise MeasureError(f"no band holds {target:.6g} Hz")
    middle = (f_low[holds] + f_high[holds]) / 2
    return int(holds[np.argmin(np.abs(middle - target))])


def fine_range_steps(f_low, f_high, band):
    """Fine range of band over the larger coarse step to either neighbour, at both ends of the fine code."""
    f_low, f_high = _bands(f_low, f_high)
    if not 0 <= band < f_low.size:
        raise MeasureError(f"band {band} is outside the table")
    steps = []
    for table in (f_low, f_high):
        if band > 0:
            steps.append(table[band] - table[band - 1])
        if band < table.size - 1:
            steps.append(table[band + 1] - table[band])
    step = max(steps)
    if step <= 0:
        raise MeasureError(f"coarse code does not raise the frequency next to band {band}")
    return float((f_high[band] - f_low[band]) / step)


def phase_spacing(t, phases, vdd):
    """Mean delay from each phase's rising edge to the next phase's, over whole cycles of phase 0.

    Returns (delays, period). Pair k runs from phase k to phase k+1, and the last pair from the last phase
    to phase 0 one cycle later."""
    t = np.asarray(t, dtype=float)
    phases = np.asarray(phases, dtype=float)
    count = phases.shape[1]
    edges = [crossings(t, phases[:, k], vdd / 2, "rise") for k in range(count)]
    first = edges[0]
    if first.size < 3:
        raise MeasureError(f"phase 0 has only {first.size} rising edges")
    period = float(np.mean(np.diff(first)))
    delays = []
    for start in first[:-1]:
        chain = [start]
        for k in range(1, count + 1):
            later = edges[k % count]
            later = later[later > chain[-1]]
            if later.size == 0:
                break
            chain.append(later[0])
        if len(chain) == count + 1:
            delays.append(np.diff(chain))
    if not delays:
        raise MeasureError("no whole cycle of the ten phases")
    delays = np.array(delays)
    if np.any(np.abs(delays.sum(axis=1) - period) > 0.25 * period):
        raise MeasureError("phase edges do not follow in order within one period")
    return delays.mean(axis=0), period
