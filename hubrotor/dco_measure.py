"""Band table, start-up and phase spacing figures of the ten-phase DCO."""

import numpy as np

from hubrotor.measure import MeasureError, crossings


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


def window_frequency(t, phases, vdd, start, stop, min_phases=None):
    """Frequency from the first whole period of each phase inside [start, stop], averaged over the phases.

    A period runs between two rising or two falling crossings of vdd/2, whichever pair ends first, so a
    window of 1.5 periods gives every phase one period. Phases with no whole period are left out, and fewer
    than min_phases (all of them by default) is an error, as is a phase that does not swing full rail."""
    t = np.asarray(t, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim == 1:
        phases = phases[:, None]
    if phases.shape[0] != t.size:
        raise MeasureError(f"time has {t.size} points, phases have {phases.shape[0]}")
    count = phases.shape[1]
    min_phases = count if min_phases is None else min_phases
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"no samples in {start:.4g} to {stop:.4g} s")
    found = []
    for index in range(count):
        v = phases[inside, index]
        if v.min() > 0.1 * vdd or v.max() < 0.9 * vdd:
            raise MeasureError(f"phase {index} does not swing full rail in {start:.4g} to {stop:.4g} s")
        pairs = []
        for edge in ("rise", "fall"):
            edges = crossings(t[inside], v, vdd / 2, edge)
            if edges.size >= 2:
                pairs.append((edges[1], edges[1] - edges[0]))
        if pairs:
            found.append(min(pairs)[1])
    if len(found) < min_phases:
        raise MeasureError(f"only {len(found)} of {count} phases have a whole period in {start:.4g} to {stop:.4g} s")
    return float(1.0 / np.mean(found))


FINE_BITS = 7
LSB_BITS = 4
UNIT = 1 << LSB_BITS
UNITS = (1 << FINE_BITS) // UNIT - 1
FINE_TOP = (1 << FINE_BITS) - 1


def fine_law_codes():
    """Fine codes that switch each element alone: 0, the four LSBs, and each thermometer unit added in turn."""
    return [0] + [1 << bit for bit in range(LSB_BITS)] + [UNIT * unit for unit in range(1, UNITS + 1)]


def boundary_codes():
    """The codes on both sides of every thermometer boundary, 15/16 to 111/112."""
    return sorted({code for unit in range(1, UNITS + 1) for code in (UNIT * unit - 1, UNIT * unit)})


def _frequencies_at(table, codes):
    missing = [code for code in codes if code not in table]
    if missing:
        raise MeasureError(f"no frequency measured at fine codes {missing}")
    values = np.array([table[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("fine law holds values that are not finite")
    return values


def element_weights(table):
    """Weights of the four LSB elements and the seven unit cells, each switched alone.

    table maps fine code to frequency or period in one band. An LSB weight is its code against code 0, and
    unit k is code 16k against code 16(k-1). Returns (value at code 0, LSB weights, unit weights)."""
    base = _frequencies_at(table, [0])[0]
    lsb = _frequencies_at(table, [1 << bit for bit in range(LSB_BITS)]) - base
    steps = _frequencies_at(table, [UNIT * unit for unit in range(UNITS + 1)])
    return base, lsb, np.diff(steps)


def law_value(base, lsb, units, code):
    """Value at a fine code from the element weights, each element adding its own weight."""
    if not 0 <= code <= FINE_TOP:
        raise MeasureError(f"fine code {code} is out of range")
    low = sum(lsb[bit] for bit in range(LSB_BITS) if (code >> bit) & 1)
    return base + low + float(np.sum(units[:code >> LSB_BITS]))


def fine_law(table):
    """Frequency at every fine code from the weights of the elements in table, each switched alone.

    The weights add in period, because a ring's period grows with its load capacitance, and the frequency
    step of one element then grows with the frequency as it does on the ring."""
    codes = fine_law_codes()
    frequencies = _frequencies_at(table, codes)
    if np.any(frequencies <= 0):
        raise MeasureError("fine law holds frequencies that are not positive")
    base, lsb, units = element_weights(dict(zip(codes, 1.0 / frequencies)))
    return np.array([1.0 / law_value(base, lsb, units, code) for code in range(FINE_TOP + 1)])


def fine_dnl(table):
    """Worst |step / mean step - 1| over the 127 fine steps, from the element weights.

    Returns (from_weights, at_boundaries). The second is read from the measured codes on both sides of every
    thermometer boundary, against the mean step of the measured codes 0 and 127."""
    law = fine_law(table)
    steps = np.diff(law)
    mean = (law[-1] - law[0]) / FINE_TOP
    if mean <= 0:
        raise MeasureError("the fine code does not raise the frequency")
    from_weights = float(np.max(np.abs(steps / mean - 1)))

    low, high = _frequencies_at(table, [0, FINE_TOP])
    measured_mean = (high - low) / FINE_TOP
    if measured_mean <= 0:
        raise MeasureError("the fine code does not raise the frequency")
    codes = [UNIT * unit for unit in range(1, UNITS + 1)]
    after = _frequencies_at(table, codes)
    before = _frequencies_at(table, [code - 1 for code in codes])
    at_boundaries = float(np.max(np.abs((after - before) / measured_mean - 1)))
    return from_weights, at_boundaries


def bit_weights(table):
    """f at fine 0 and the weight in Hz of each fine bit 0 to 6 switched alone against code 0."""
    base = _frequencies_at(table, [0])[0]
    return base, _frequencies_at(table, [1 << bit for bit in range(FINE_BITS)]) - base


def fine_range_excess(f_low, f_high, band):
    """Fine range of band less the larger coarse step to either neighbour, at both ends of the fine code, in Hz."""
    f_low, f_high = _bands(f_low, f_high)
    steps = fine_range_steps(f_low, f_high, band)
    width = f_high[band] - f_low[band]
    return float(width - width / steps)


def pushing(f_low_supply, f_high_supply, vdd_low, vdd_high):
    """Supply pushing in MHz/mV from the frequency at two supplies."""
    if not vdd_high > vdd_low:
        raise MeasureError(f"the supplies must rise, got {vdd_low:.6g} and {vdd_high:.6g} V")
    if not (np.isfinite(f_low_supply) and np.isfinite(f_high_supply) and f_low_supply > 0 and f_high_supply > 0):
        raise MeasureError("pushing needs two positive frequencies")
    return float((f_high_supply - f_low_supply) / 1e6 / ((vdd_high - vdd_low) * 1e3))


def carry_bands(bands, spacing):
    """Both bands of every pair that crosses a multiple of spacing, in order."""
    if spacing < 2 or bands <= spacing:
        raise MeasureError(f"no carry of {spacing} inside {bands} bands")
    return [band for carry in range(spacing, bands, spacing) for band in (carry - 1, carry)]


def nearest_band(bands, f_low, f_high, target):
    """The band, interpolated in period between measured bands, whose middle frequency is nearest target.

    bands must rise, and the middle frequency must rise with the band."""
    bands = np.asarray(bands, dtype=int)
    f_low, f_high = _bands(f_low, f_high)
    if bands.shape != f_low.shape or np.any(np.diff(bands) <= 0):
        raise MeasureError("measured bands must rise and match the table")
    middle = (f_low + f_high) / 2
    if np.any(np.diff(middle) <= 0):
        raise MeasureError("the band's middle frequency does not rise with the band")
    if not middle[0] <= target <= middle[-1]:
        raise MeasureError(f"{target:.6g} Hz lies outside the measured bands")
    return int(round(float(np.interp(1 / target, (1 / middle)[::-1], bands[::-1].astype(float)))))


def overlap_min_pairs(bands, f_low, f_high):
    """Least overlap, as a share of the narrower band, over the pairs of adjacent bands that were both measured.

    Returns (share, lower band of that pair)."""
    bands = np.asarray(bands, dtype=int)
    f_low, f_high = _bands(f_low, f_high)
    if bands.shape != f_low.shape or np.any(np.diff(bands) <= 0):
        raise MeasureError("measured bands must rise and match the table")
    pairs = np.nonzero(np.diff(bands) == 1)[0]
    if pairs.size == 0:
        raise MeasureError("no two adjacent bands were measured")
    width = f_high - f_low
    if np.any(width <= 0):
        raise MeasureError(f"fine code does not raise the frequency in band {int(bands[np.argmin(width)])}")
    share = (f_high[pairs] - f_low[pairs + 1]) / np.minimum(width[pairs], width[pairs + 1])
    worst = int(np.argmin(share))
    return float(share[worst]), int(bands[pairs[worst]])
