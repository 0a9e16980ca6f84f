"""Edge times, periods, jitter, duty, lock and power from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value must be equal 1-D arrays, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation between points."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    span = v1 - v0
    return t0 + (level - v0) * (t1 - t0) / np.where(span == 0, 1.0, span)


def clean_rises(t, v, level, low):
    """Rising crossings of level, each counted only once v has been below low since the last one counted.

    A kick or a glitch on a falling edge near level then gives no extra rise."""
    if not low < level:
        raise MeasureError(f"the rearming level {low:g} must lie below the crossing level {level:g}")
    t, v = _checked(t, v)
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    below = np.cumsum(v < low)
    kept, last = [], None
    for i in index:
        if last is None or below[i] > below[last]:
            kept.append(i)
            last = i
    kept = np.array(kept, dtype=int)
    t0, t1, v0, v1 = t[kept], t[kept + 1], v[kept], v[kept + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(times):
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasureError("periods need at least two edges")
    return np.diff(times)


def frequency(t, v, level, skip=2):
    """Mean frequency over whole cycles, after skipping the first edges."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 2:
        raise MeasureError(f"only {edges.size} rising edges after skipping {skip}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level):
    """High time over period, averaged over whole cycles between the first and last rising edge."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("duty needs two rising edges")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling edges do not alternate")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def pp_jitter(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("peak-to-peak needs at least two periods")
    return float(values.max() - values.min())


def average_power(t, current, vdd):
    """Mean power delivered by a supply of vdd whose branch current is given (ngspice's sign: into the + node)."""
    t, current = _checked(t, current)
    span = t[-1] - t[0]
    if span <= 0:
        raise MeasureError("power needs a time span")
    charge = np.trapezoid(current, t)
    return float(abs(charge) * vdd / span)


def count_between(edges, start, stop):
    """Edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    if stop < start:
        raise MeasureError("window ends before it starts")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def nearest_offsets(reference, other):
    """For each reference edge, other's nearest edge minus it."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if other.size == 0 or reference.size == 0:
        raise MeasureError("offsets need edges on both sides")
    index = np.clip(np.searchsorted(other, reference), 1, other.size - 1)
    before, after = other[index - 1], other[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    if other.size == 1:
        nearest = np.full_like(reference, other[0])
    return nearest - reference


def lock_check(ref_edges, div_edges, dco_edges, f_target, count=32, window=40e-12, ppm=100.0):
    """Lock: each of the last count reference edges has a divider edge within +-window, and the mean DCO
    frequency over them is within ppm of f_target. Returns (locked, worst offset, frequency error in ppm)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    dco_edges = np.asarray(dco_edges, dtype=float)
    if ref_edges.size < count:
        raise MeasureError(f"lock needs {count} reference edges, got {ref_edges.size}")
    last = ref_edges[-count:]
    offsets = nearest_offsets(last, div_edges)
    inside = dco_edges[(dco_edges >= last[0]) & (dco_edges <= last[-1])]
    if inside.size < 2:
        raise MeasureError("no DCO edges across the lock window")
    f_mean = (inside.size - 1) / (inside[-1] - inside[0])
    error_ppm = (f_mean / f_target - 1.0) * 1e6
    worst = float(offsets[np.argmax(np.abs(offsets))])
    locked = bool(np.all(np.abs(offsets) <= window) and abs(error_ppm) <= ppm)
    return locked, worst, float(error_ppm)


def spacing_error_3sigma(deltas, nominal):
    """Worst pair of |mean| + 3 sigma of the signed spacing error (deltas[seed, pair] - nominal).

    The sign is kept until the statistics are taken, because the sigma of an absolute value reads low."""
    deltas = np.asarray(deltas, dtype=float)
    if deltas.ndim != 2 or deltas.shape[0] < 2:
        raise MeasureError("spacing needs a [seed, pair] table with two seeds or more")
    error = deltas - nominal
    figure = np.abs(error.mean(axis=0)) + 3.0 * error.std(axis=0, ddof=1)
    return float(figure.max()), int(np.argmax(figure))


# LOCK ON TRANSISTORS
INTEG_MAX = 32767
FINE_MAX = 127


def filter_replay(preset, decisions, kp, ki, dither=0, feed_forward=None):
    """Fine codes of the PI filter after each decision (1 when div led, else 0), bit for bit, from its state at the
    closing edge: the integrator at preset (Q7.8), the integral's residue at 0 and the dither's residue at dither
    (eight fraction bits). kp is in Q8, ki in Q16 and feed_forward, the filter's mean product, in Q8."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size == 0 or not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError(f"decisions must be a row of 0 and 1, got {decisions!r}")
    feed_forward = np.zeros(decisions.size, dtype=int) if feed_forward is None else np.asarray(feed_forward)
    if feed_forward.shape != decisions.shape:
        raise MeasureError("feed-forward must give one value a decision")
    state = [preset, kp, ki, dither, *feed_forward]
    if not all(float(value).is_integer() and value >= 0 for value in state):
        raise MeasureError("the filter's state, gains and feed-forward must be whole non-negative numbers")
    if not (preset <= INTEG_MAX and kp < 1 << 16 and ki < 1 << 16 and dither < 256):
        raise MeasureError(f"preset {preset}, kp {kp}, ki {ki} or dither {dither} is out of its register")

    integ, kp, ki, residue, ki_residue = int(preset), int(kp), int(ki), int(dither), 0
    codes = []
    for early, fed in zip(decisions, feed_forward):
        ki_sum = ki_residue + (ki & 0xFF)
        ki_step = (ki >> 8) + (ki_sum >> 8)
        ki_residue = ki_sum & 0xFF
        integ = min(max(integ - ki_step if early else integ + ki_step, 0), INTEG_MAX)
        code = integ + (-kp if early else kp) - int(fed)

        # first-order error feedback on the fraction
        total = residue + (code & 0xFF)
        residue = total & 0xFF
        codes.append(min(max((code >> 8) + (total >> 8), 0), FINE_MAX))
    return np.array(codes, dtype=int)


def open_loop_dither(preset, updates, dither=0):
    """Dither residue after updates falling edges with the loop open at code preset (Q7.8), and the code
    applied at each of them."""
    if not (float(preset).is_integer() and 0 <= preset <= INTEG_MAX and 0 <= dither < 256 and updates >= 0):
        raise MeasureError(f"preset {preset}, dither {dither} or {updates} updates out of range")
    totals = int(dither) + (int(preset) & 0xFF) * np.arange(updates + 1)
    codes = np.minimum((int(preset) >> 8) + np.diff(totals // 256), FINE_MAX)
    return int(totals[-1] % 256), codes


def phase_checks(phase_error, decisions, window=40e-12, final=5e-12, reversals=2, last=4, residue=None):
    """The lock rule's phase conditions: every error within window, every one of the last edges within final
    once the rotation residue is taken off, and at least reversals changes of decision. Returns window_ok,
    reversals_ok and final_ok as 0 or 1, and the reversals."""
    phase_error, decisions = np.asarray(phase_error, dtype=float), np.asarray(decisions)
    residue = np.zeros(phase_error.size) if residue is None else np.asarray(residue, dtype=float)
    if residue.shape != phase_error.shape or phase_error.size < last:
        raise MeasureError(f"the rule needs {last} edges at least and one residue an edge")
    turned = int(np.count_nonzero(np.diff(decisions.astype(int))))
    net = (phase_error - residue)[-last:]
    return {"window_ok": int(np.all(np.abs(phase_error) <= window)),
            "reversals_ok": int(turned >= reversals),
            "final_ok": int(np.all(np.abs(net) <= final))}, turned


def loop_lock(phase_error, decisions, fine, preset, kp, ki, mux_counts, dco_count, dco_expected, dither=0,
              feed_forward=None, residue=None, window=40e-12, final=5e-12, reversals=2, last=4, ratio=16):
    """Lock of a short closed-loop run started with a phase error.

    phase_error holds divider minus reference at every edge of the window (first edge first), decisions the
    detector output that the logic took at each later edge, and fine the code it applied after each. Every code
    must equal filter_replay from the filter's state at the closing edge. residue is the rotation residue at each
    edge, centred. Returns each check as 0 or 1, the reversals, and locked."""
    phase_error = np.asarray(phase_error, dtype=float)
    decisions = np.asarray(decisions)
    fine = np.asarray(fine, dtype=float)
    mux_counts = np.asarray(mux_counts)
    if phase_error.ndim != 1 or phase_error.size < last + 1 or not np.all(np.isfinite(phase_error)):
        raise MeasureError(f"the phase error needs {last + 1} finite values at least")
    if decisions.size != phase_error.size - 1 or fine.shape != decisions.shape:
        raise MeasureError(f"{phase_error.size} phase errors need {phase_error.size - 1} decisions and codes, "
                           f"got {decisions.size} and {fine.size}")
    if not np.all(np.isfinite(fine)):
        raise MeasureError("a fine code is unknown")
    if mux_counts.size < phase_error.size - 1:
        raise MeasureError(f"{mux_counts.size} divided periods in a window of {phase_error.size - 1}")
    if not np.isfinite(dco_expected) or dco_count < 0:
        raise MeasureError("the DCO edge count is missing")

    expected = filter_replay(preset, decisions, kp, ki, dither, feed_forward)
    phase, turned = phase_checks(phase_error, decisions, window, final, reversals, last, residue)
    checks = {"count_ok": int(abs(dco_count - dco_expected) <= 1),
              "periods_ok": int(np.all(mux_counts == ratio)),
              **phase,
              "steps_ok": int(np.array_equal(fine, expected))}
    checks["locked"] = int(all(checks.values()))
    checks["reversals"] = turned
    return checks
