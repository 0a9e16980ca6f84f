import numpy as np

from hubrotor.measure import MeasureError


def step_response(errors):
    """Slew and first zero crossing of a phase step, from the phase error at each reference edge (step first).

    The slew is the slope of a least-squares line over the edges before the first crossing, in seconds an edge.
    The crossing is a fractional edge index, interpolated between the two edges either side of it."""
    errors = np.asarray(errors, dtype=float)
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
