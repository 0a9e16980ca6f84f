import numpy as np

from hubrotor.measure import MeasureError


def decision_threshold(errors, decisions):
    """The detector's own threshold, bracketed by a run's decisions: every error taken as div leading (1) lies
    under it and every other error over it. Returns the middle of the bracket and its half width, in the units
    of errors."""
    errors, decisions = np.asarray(errors, dtype=float), np.asarray(decisions)
    if errors.ndim != 1 or errors.shape != decisions.shape or not np.all(np.isfinite(errors)):
        raise MeasureError("a threshold needs one finite error a decision")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError(f"decisions must be 0 or 1, got {decisions!r}")
    led, lagged = errors[decisions == 1], errors[decisions == 0]
    if led.size == 0 or lagged.size == 0:
        raise MeasureError("the decisions never change, so they bracket no threshold")
    low, high = float(np.max(led)), float(np.min(lagged))
    if low >= high:
        raise MeasureError(f"the decisions fit no single threshold: div led at {low:g} and lagged at {high:g}")
    return (low + high) / 2, (high - low) / 2


def step_response(errors, zero=0.0):
    """Slew and first crossing of zero of a phase step, from the phase error at each reference edge (step first).

    The slew is the slope of a least-squares line over the edges before the first crossing, in seconds an edge.
    The crossing is a fractional edge index, interpolated between the two edges either side of it. zero is the
    detector's threshold, where the loop's decisions turn."""
    errors = np.asarray(errors, dtype=float) - zero
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise MeasureError("a step response needs three finite phase errors at least")
    side = np.sign(errors[0])
    if side == 0:
        raise MeasureError("the step starts at zero phase error")
    crossed = np.nonzero(np.sign(errors) != side)[0]
    if crossed.size == 0:
        raise MeasureError("the phase error never crosses zero")
    after = int(crossed[0])
    if after < 2:
        raise MeasureError(f"the phase error crosses zero after {after} edge, a slew needs two")

    slew = float(np.polyfit(np.arange(after), errors[:after], 1)[0])
    if slew * side >= 0:
        raise MeasureError("the phase error does not slew towards zero")
    before = errors[after - 1]
    return slew, float(after - 1 + before / (before - errors[after]))


def step_agreement(model_errors, errors):
    """Model against transistors on a phase step, both from the same start error.

    Returns both responses, the difference of the slews and of the crossing edges, each as a percentage of the
    transistors' own, and the larger of the two."""
    slew, crossing = step_response(errors)
    model_slew, model_crossing = step_response(model_errors)
    slew_pct = abs(model_slew - slew) / abs(slew) * 100
    crossing_pct = abs(model_crossing - crossing) / crossing * 100
    return {"slew": slew, "model_slew": model_slew, "crossing": crossing, "model_crossing": model_crossing,
            "slew_pct": slew_pct, "crossing_pct": crossing_pct, "error_pct": max(slew_pct, crossing_pct)}
