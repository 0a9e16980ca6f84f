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


def runts(t, wave, vdd, longest, start=None, stop=None, low=0.2, high=0.8):
    """Runts of a clock over [start, stop]: every stay between low and high (shares of vdd) that returns to the
    rail it came from or lasts longer than longest. Returns (runts, the longest stay).

    Both ends of the span must lie at a rail."""
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.ndim != 1 or t.shape != wave.shape or t.size < 2:
        raise MeasureError("time and wave must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(wave))) or np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase and every value must be finite")
    if vdd <= 0 or longest <= 0 or not 0 < low < high < 1:
        raise MeasureError("vdd, the longest stay and the levels must be positive and in order")
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    inside = (t >= start) & (t <= stop)
    if not t[0] <= start < stop <= t[-1] or np.count_nonzero(inside) < 2:
        raise MeasureError("the span lies outside the wave")
    t, wave = t[inside], wave[inside]

    # sample classes: -1 below low, +1 above high, 0 between
    side = np.where(wave < low * vdd, -1, np.where(wave > high * vdd, 1, 0))
    if side[0] == 0 or side[-1] == 0:
        raise MeasureError("the span starts or ends between the rails")
    middle = side == 0
    entries = np.nonzero(~middle[:-1] & middle[1:])[0]      # last rail sample before each stay
    exits = np.nonzero(middle[:-1] & ~middle[1:])[0] + 1    # first rail sample after it

    def crossing(a, b):
        level = (low if min(side[a], side[b]) < 0 else high) * vdd
        return t[a] + (level - wave[a]) * (t[b] - t[a]) / (wave[b] - wave[a])

    count, widest = 0, 0.0
    for before, after in zip(entries, exits):
        width = crossing(after - 1, after) - crossing(before, before + 1)
        widest = max(widest, width)
        if side[before] == side[after] or width > longest:
            count += 1
    return count, float(widest)


def flip_bracket(offsets, cycles):
    """Offsets either side of the step where an edge is sampled one clock cycle later.

    offsets are edge times against the clock edge (any order) and cycles the clock cycle in which each was taken.
    The cycle must rise by exactly one, once, as the offset grows. Returns (last early offset, first late offset)."""
    offsets = np.asarray(offsets, dtype=float)
    cycles = np.asarray(cycles)
    if offsets.ndim != 1 or offsets.shape != cycles.shape or offsets.size < 2:
        raise MeasureError("offsets and cycles must be equal lists of two or more")
    if not np.all(np.isfinite(offsets)) or np.unique(offsets).size != offsets.size:
        raise MeasureError("offsets must be finite and distinct")
    if not np.all(np.equal(np.mod(cycles, 1), 0)):
        raise MeasureError("cycles must be whole numbers")
    order = np.argsort(offsets)
    offsets, cycles = offsets[order], cycles[order].astype(int)
    steps = np.diff(cycles)
    if np.any((steps != 0) & (steps != 1)) or np.count_nonzero(steps) != 1:
        raise MeasureError(f"the sampled cycle does not step once by one across the offsets: {list(cycles)}")
    step = int(np.nonzero(steps)[0][0])
    return float(offsets[step]), float(offsets[step + 1])


def window_counts(t, clock, enable, outputs, cleared, spans, vdd):
    """Count of each span against the clock edges seen while the enable is high in it.

    spans are (begin, read) pairs in time order after the clear at cleared, each read after its enable has fallen.
    Returns one (counted, edges) pair a span; a span whose enable is still high at its read has edges -1."""
    rises = crossings(t, enable, vdd / 2, "rise")
    falls = crossings(t, enable, vdd / 2, "fall")
    edges = crossings(t, clock, vdd / 2, "rise")
    results, before, last = [], 0, cleared
    for begin, read in spans:
        if not last <= begin < read:
            raise MeasureError("spans must follow the clear and each other in order")
        total = monitor_count(t, outputs, cleared, read, vdd)
        seen = 0
        for rise in rises[(rises >= begin) & (rises < read)]:
            after = falls[falls > rise]
            if after.size == 0 or after[0] >= read:
                seen = -1
                break
            seen += count_between(edges, rise, after[0])
        results.append((total - before, seen))
        before, last = total, read
    return results


def regeneration_fit(offsets, delays, flip, shortest, longest, unit=1e-12):
    """Fit of a flop's decision delay near its flip, delay = t0 - tau ln(|offset - flip| / unit).

    Only points with shortest <= |offset - flip| <= longest enter the fit. Returns (t0, tau, standard error of tau,
    points), t0 being the delay at one unit from the flip."""
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if offsets.ndim != 1 or offsets.shape != delays.shape:
        raise MeasureError("offsets and delays must be equal 1-D lists")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(delays))) or np.any(delays <= 0):
        raise MeasureError("offsets and delays must be finite, and every delay positive")
    if not (np.isfinite(flip) and 0 < shortest < longest and unit > 0):
        raise MeasureError("the flip must be finite and the distance range positive and in order")
    distance = np.abs(offsets - flip)
    inside = (distance >= shortest) & (distance <= longest)
    logs = np.log(distance[inside] / unit)
    points = int(np.count_nonzero(inside))
    if points < 4 or np.ptp(logs) < np.log(10):
        raise MeasureError("the fit needs four points or more over at least a decade of distance from the flip")
    slope, t0 = np.polyfit(logs, delays[inside], 1)
    tau = -slope
    residue = delays[inside] - (t0 + slope * logs)
    error = np.sqrt(np.sum(residue ** 2) / (points - 2) / np.sum((logs - logs.mean()) ** 2))
    # An error of a quarter of tau would move the MTBF by many decades.
    if not tau > 0 or error > 0.25 * tau:
        raise MeasureError(f"the delays do not follow a logarithm of the distance (tau {tau:.3e} s, "
                           f"standard error {error:.3e} s)")
    return float(t0), float(tau), float(error), points


def synchroniser_mtbf(t0, tau, period, edge_rate, flops, unit=1e-12):
    """Mean time between failures, as log10 of seconds, of a chain of flops with the delay law of regeneration_fit.

    A flop fails when its output has not crossed half vdd at the next clock edge. An edge within
    w = 2 unit exp((t0 - period) / tau) of the first flop's flip, either side, does so, and so does an input
    within w of each later flop's flip, which a late output lands on with a chance of w / tau. The chain fails
    when every flop but the last has failed."""
    if not (tau > 0 and period > 0 and edge_rate > 0 and unit > 0 and np.isfinite(t0)):
        raise MeasureError("tau, period, edge rate and unit must be positive and t0 finite")
    if int(flops) != flops or flops < 2:
        raise MeasureError("a synchroniser has two flops or more")
    exponent = (t0 - period) / tau
    log_window = np.log(2 * unit) + exponent
    log_failure = np.log(edge_rate) + log_window - np.log(period) + (flops - 2) * (log_window - np.log(tau))
    return float(-log_failure / np.log(10))
