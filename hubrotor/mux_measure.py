"""Rotation step and edge errors of the phase mux and divider, from edge lists."""

import numpy as np

from hubrotor.measure import MeasureError

RATIO = 16
STEP = 0.1            # rotation step in DCO periods
NARROW = 0.3          # shortest sane mux_out pulse, high or low, in DCO periods
SANE = (0.75, 1.25)   # sane mux_out period in DCO periods


def _edges(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{name} needs at least {least} edges, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} edges must be finite and increasing")
    return values


def dco_period(mux_rises):
    """Mean period of the mux_out cycles that carry no rotation."""
    cycles = np.diff(_edges("mux_out", mux_rises, 3))
    rough = np.median(cycles)
    plain = cycles[np.abs(cycles - rough) < 0.5 * STEP * rough]
    if plain.size < cycles.size / 2:
        raise MeasureError("mux_out has no steady period")
    return float(plain.mean())


def divider_lag(mux_rises, div_rises, period):
    """Delay from the mux_out edge that clocks the divider to the div edge it makes."""
    before = np.searchsorted(mux_rises, div_rises) - 1
    if np.any(before < 0):
        raise MeasureError("a div edge comes before the first mux_out edge")
    lags = div_rises - mux_rises[before]
    middle = np.median(lags)
    lags = np.where(lags < middle - period / 2, lags + period, lags)
    if np.ptp(lags) > period / 4:
        raise MeasureError(f"div edges drift against mux_out by {1e12 * np.ptp(lags):.1f} ps")
    return float(np.median(lags))


def edge_errors(mux_rises, mux_falls, div_rises, period=None):
    """Divided periods that do not hold exactly 16 sane mux_out cycles.

    A mux_out cycle is not sane when its period lies outside SANE or its high or low time is under NARROW,
    both in DCO periods, so runts and lost edges both count. Returns (errors, periods checked)."""
    mux_rises = _edges("mux_out rising", mux_rises, 2 * RATIO)
    mux_falls = _edges("mux_out falling", mux_falls, 2 * RATIO)
    div_rises = _edges("div rising", div_rises, 3)
    period = dco_period(mux_rises) if period is None else period
    lag = divider_lag(mux_rises, div_rises, period)

    # each mux_out cycle: one falling edge between its rising edges, sane period and pulse widths
    first = np.searchsorted(mux_falls, mux_rises[:-1], side="right")
    last = np.searchsorted(mux_falls, mux_rises[1:], side="left")
    single = (last - first) == 1
    fall = mux_falls[np.minimum(first, mux_falls.size - 1)]
    high = fall - mux_rises[:-1]
    low = mux_rises[1:] - fall
    cycle = np.diff(mux_rises)
    sane = (single & (cycle > SANE[0] * period) & (cycle < SANE[1] * period)
            & (high > NARROW * period) & (low > NARROW * period))

    errors = 0
    starts = div_rises - lag - period / 2
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = np.nonzero((mux_rises > begin) & (mux_rises <= end))[0]
        cycles = inside[inside < sane.size]
        if inside.size != RATIO or cycles.size != RATIO or not np.all(sane[cycles]):
            errors += 1
    return errors, len(starts) - 1


def rotation_steps(div_rises, period):
    """Shortening of every divided period against its nearest unrotated neighbours on both sides.

    Returns (shortening, rotated), where rotated marks the periods shortened by more than half a step."""
    div_rises = _edges("div rising", div_rises, 3)
    lengths = np.diff(div_rises)
    rotated = lengths < (RATIO - STEP / 2) * period
    plain = np.nonzero(~rotated)[0]
    if plain.size == 0:
        raise MeasureError("no unrotated divided period to compare with")

    shortening = np.empty(lengths.size)
    for n in range(lengths.size):
        earlier = plain[plain < n]
        later = plain[plain > n]
        neighbours = [lengths[side] for side in (earlier[-1:], later[:1]) if side.size]
        if not neighbours:
            raise MeasureError(f"divided period {n} has no unrotated neighbour")
        shortening[n] = np.mean(np.concatenate(neighbours)) - lengths[n]
    return shortening, rotated


def step_error(div_rises, period):
    """Worst distance of a divided period's shortening from its legal value, T/10 when rotated and 0 when not.

    Returns (worst error, number of rotated periods)."""
    shortening, rotated = rotation_steps(div_rises, period)
    target = np.where(rotated, STEP * period, 0.0)
    return float(np.max(np.abs(shortening - target))), int(np.count_nonzero(rotated))


def carries(first, count, word=800, modulus=1000):
    """Carry of a first-order delta-sigma accumulator in each of count reference cycles from cycle first.

    The accumulator holds 0 before cycle 0 and adds word modulo modulus every cycle."""
    if first < 0 or count < 0 or not 0 <= word <= modulus or modulus <= 0:
        raise MeasureError(f"no delta-sigma sequence for first={first}, count={count}, word={word}/{modulus}")
    cycles = np.arange(first, first + count)
    return ((cycles % modulus) * word % modulus + word >= modulus).astype(int)


def ring_state(first, shifts, word=800, modulus=1000, length=5):
    """Starting state of a ring of length flops whose first flop, after that many shifts, gives the carry of cycle first.

    The ring repeats the sequence, so its length must be a whole number of sequence periods."""
    if modulus % length or (word * length) % modulus:
        raise MeasureError(f"a ring of {length} flops does not repeat word {word}/{modulus}")
    sequence = carries(first, length, word, modulus)
    return [int(sequence[(-flop - shifts) % length]) for flop in range(length)]


def pattern_errors(div_rises, rotated, go, expected):
    """Divided periods whose rotation disagrees with the requested sequence.

    The first request is made in the divided period that starts at the first div edge after go, and rotates the
    next one. No period before that may be rotated. Returns (errors, periods compared with expected)."""
    div_rises = _edges("div rising", div_rises, 3)
    rotated = np.asarray(rotated, dtype=bool)
    expected = np.asarray(expected, dtype=bool)
    if rotated.ndim != 1 or rotated.size != div_rises.size - 1:
        raise MeasureError(f"{rotated.size} rotation flags for {div_rises.size - 1} divided periods")
    first = int(np.searchsorted(div_rises, go, side="right")) + 1
    if first >= rotated.size:
        raise MeasureError("no divided period follows the first rotation request")
    followed = rotated.size - first
    if expected.size < followed:
        raise MeasureError(f"the sequence holds {expected.size} cycles, {followed} are needed")
    wanted = np.concatenate((np.zeros(first, dtype=bool), expected[:followed]))
    return int(np.count_nonzero(wanted != rotated)), followed


def enable_errors(t, enables, checks, vdd):
    """Check times at which the enables are not one-hot at the rails.

    enables holds one column for each input. At each check time exactly one enable must be above 0.9 vdd and
    every other one below 0.1 vdd. Returns (errors, the hot input at each check or -1)."""
    t = np.asarray(t, dtype=float)
    enables = np.asarray(enables, dtype=float)
    checks = np.asarray(checks, dtype=float)
    if enables.ndim != 2 or enables.shape[0] != t.size or enables.shape[1] < 2:
        raise MeasureError(f"enables of shape {enables.shape} do not match {t.size} time points")
    if checks.size == 0 or np.any(checks < t[0]) or np.any(checks > t[-1]):
        raise MeasureError("a check time lies outside the run")
    if vdd <= 0 or not np.all(np.isfinite(enables)):
        raise MeasureError("enables or vdd are not usable")
    errors, hot = 0, []
    for when in checks:
        levels = np.array([np.interp(when, t, column) for column in enables.T])
        high = levels > 0.9 * vdd
        low = levels < 0.1 * vdd
        if np.count_nonzero(high) == 1 and np.count_nonzero(high | low) == levels.size:
            hot.append(int(np.argmax(high)))
        else:
            errors += 1
            hot.append(-1)
    return errors, hot


def mid_level(t, signals, when, vdd):
    """Largest distance from the nearer rail of any signal at time when, as a share of vdd."""
    t = np.asarray(t, dtype=float)
    signals = np.asarray(signals, dtype=float)
    if signals.ndim == 1:
        signals = signals[:, None]
    if signals.ndim != 2 or signals.shape[0] != t.size or not t[0] <= when <= t[-1]:
        raise MeasureError("signals or time do not cover the check")
    levels = np.array([np.interp(when, t, column) for column in signals.T]) / vdd
    return float(np.max(np.minimum(levels, 1 - levels)))


def period_enable_errors(t, enables, div_rises, vdd, shares=(0.25, 0.75)):
    """Divided periods without exactly one enable at the rails.

    Each period from one div rising edge to the next is checked at the given shares of its length. A rotation
    moves the pointer near div's falling edge (half way), where two enables overlap for a moment, so the checks
    stay clear of it. Returns (errors, the hot input at each check or -1, in time order)."""
    div_rises = _edges("div rising", div_rises, 2)
    shares = np.asarray(shares, dtype=float)
    if shares.size == 0 or np.any((shares <= 0) | (shares >= 1)):
        raise MeasureError("check shares must lie inside the period")
    starts, lengths = div_rises[:-1], np.diff(div_rises)
    checks = (starts[:, None] + shares[None, :] * lengths[:, None]).ravel()
    _, hot = enable_errors(t, enables, checks, vdd)
    wrong = np.asarray(hot).reshape(starts.size, shares.size) < 0
    return int(np.count_nonzero(np.any(wrong, axis=1))), hot


def pointer_positions(hot):
    """Inputs that held the pointer at one check or more (-1, no single enable, is left out)."""
    return sorted({int(position) for position in hot if position >= 0})
