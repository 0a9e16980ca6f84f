"""Spread readout from monitor counts: mean frequency, depth and modulation rate of a triangle profile."""

from dataclasses import dataclass

import numpy as np

RATE_LOW, RATE_HIGH = 20e3, 45e3          # search range of the modulation rate
RATE_STEPS = 101
PHASE_STEPS = 64
REFINE_ROUNDS = 4
WINDOW_POINTS = 32
MIN_WINDOWS = 8


class ReadoutError(RuntimeError):
    pass


@dataclass
class Readout:
    mean_hz: float
    depth_ppm: float
    rate_hz: float
    top_hz: float
    residual_counts: float


def triangle(phase):
    """0 at the top frequency, 1 at the bottom, period 1."""
    position = np.mod(phase, 1.0)
    return 1 - np.abs(2 * position - 1)


def window_average(starts, stops, rate, offset):
    """Mean of the triangle over each window, from WINDOW_POINTS midpoints."""
    fraction = (np.arange(WINDOW_POINTS) + 0.5) / WINDOW_POINTS
    times = starts[:, None] + (stops - starts)[:, None] * fraction
    return np.mean(triangle(rate * times + offset), axis=1)


def solve(counts, starts, stops, rate, offset):
    """Least-squares top frequency and depth for one rate and offset, and the rms residual in counts."""
    spans = stops - starts
    shape = window_average(starts, stops, rate, offset)
    basis = np.stack([spans, -spans * shape], axis=1)
    (top, drop), *_ = np.linalg.lstsq(basis, counts, rcond=None)
    residual = counts - basis @ np.array([top, drop])
    return top, drop, float(np.sqrt(np.mean(residual ** 2)))


def upright(top, drop, offset):
    """The same profile with a drop that is not negative: a triangle half a period on is its own inverse."""
    if drop < 0:
        return top - drop, -drop, offset + 0.5
    return top, drop, offset


def fit_triangle(counts, starts, stops):
    """Fit DCO cycle counts over windows [start, stop] (s) with a down-spread triangle.

    A count is the number of DCO edges in its window. The rate is searched on a grid and refined, and the
    offset over one period, so the profile may start anywhere.
    """
    counts, starts, stops = (np.asarray(value, dtype=float) for value in (counts, starts, stops))
    if counts.ndim != 1 or counts.size < MIN_WINDOWS or not counts.size == starts.size == stops.size:
        raise ReadoutError(f"{counts.size} monitor windows, at least {MIN_WINDOWS} with a start and stop each")
    if not np.all(np.isfinite(counts)) or not np.all(np.isfinite(starts)) or not np.all(np.isfinite(stops)):
        raise ReadoutError("a monitor count or window time is not a number")
    if np.any(stops <= starts) or np.any(counts <= 0):
        raise ReadoutError("a monitor window is empty or has no count")
    origin = starts[0]
    starts, stops = starts - origin, stops - origin

    # coarse grid, then finer grids around the best point
    rates = np.linspace(RATE_LOW, RATE_HIGH, RATE_STEPS)
    offsets = np.arange(PHASE_STEPS) / PHASE_STEPS
    best = None
    for _ in range(REFINE_ROUNDS + 1):
        for rate in rates:
            for offset in offsets:
                top, drop, residual = solve(counts, starts, stops, rate, offset)
                if best is None or residual < best[0]:
                    top, drop, turned = upright(top, drop, offset)
                    best = (residual, rate, turned, top, drop)
        rate_step = rates[1] - rates[0]
        offset_step = offsets[1] - offsets[0]
        rates = best[1] + np.linspace(-rate_step, rate_step, 9)
        offsets = best[2] + np.linspace(-offset_step, offset_step, 9)

    residual, rate, _, top, drop = best
    if not top > 0 or not 0 <= drop < top:
        raise ReadoutError(f"the fit gives a top of {top:.4e} Hz and a drop of {drop:.4e} Hz")
    return Readout(mean_hz=top - drop / 2, depth_ppm=drop / top * 1e6, rate_hz=rate, top_hz=top,
                   residual_counts=residual)


# MONITOR WINDOWS IN A MODEL RUN
def bus_value(events, prefix, width, instant):
    value = 0
    for bit in range(width):
        times, values = events[f"{prefix}{bit}"]
        position = np.searchsorted(times, instant, side="left") - 1
        if position < 0 or np.isnan(values[position]):
            raise ReadoutError(f"{prefix}{bit} is unknown at {instant:.6e} s")
        value += int(values[position]) << bit
    return value


def monitor_windows(events, window_cycles, write_cycles, period, first_edge, slack=2):
    """Counts and spans of the register-port monitor windows in a model run.

    Windows are the mon_en pulses of window_cycles (within slack cycles), which tells them from the
    sequencer's own windows. Each count is read from reg_rdata, which shows MON_COUNT from the fifth edge
    after mon_en falls, on the first such edge that does not carry a register write. Returns counts,
    starts and stops (s).
    """
    for name in ("clk_ref", "mon_en", "reg_rdata0"):
        if name not in events:
            raise ReadoutError(f"the events hold no {name}")
    times, values = events["mon_en"]
    previous = np.concatenate(([0.0], values[:-1]))
    rises = times[(values == 1) & (previous == 0)]
    falls = times[(values == 0) & (previous == 1)]
    writes = set(write_cycles)
    counts, starts, stops = [], [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        fall = later[0]
        if abs((fall - rise) / period - window_cycles) > slack:
            continue
        edge = int(np.floor((fall - first_edge) / period + 1e-6))
        read = edge + 5
        while read in writes:
            read += 1
        counts.append(bus_value(events, "reg_rdata", 16, first_edge + (read + 0.75) * period))
        starts.append(rise)
        stops.append(fall)
    return np.array(counts, dtype=float), np.array(starts), np.array(stops)
