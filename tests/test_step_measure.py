import json
from pathlib import Path

import numpy as np
import pytest

from hubrotor import loop_steps
from hubrotor.benches import loop
from hubrotor.measure import MeasureError
from hubrotor.step_measure import decision_threshold, step_agreement, step_response

PS = 1e-12
CASES = Path(__file__).parent / "cases" / "loop"
LIMIT_CYCLE = np.array([1.0, 3.0, -1.0, -3.0]) * PS


def slewing(start, slew, edges=12):
    """A straight slew from start until it crosses zero, then a four-edge limit cycle."""
    ramp = start + slew * np.arange(edges)
    crossed = np.nonzero(np.sign(ramp) != np.sign(start))[0][0]
    ramp[crossed + 1:] = np.resize(LIMIT_CYCLE, edges - crossed - 1)
    return ramp


def shifted(errors, edges=len(LIMIT_CYCLE) // 2):
    """The same record with its limit cycle after the first crossing shifted by edges, half a cycle unless told."""
    errors = np.array(errors)
    crossed = np.nonzero(np.sign(errors) != np.sign(errors[0]))[0][0]
    errors[crossed + 1:] = np.roll(errors[crossed + 1:], edges)
    return errors


# KNOWN ANSWERS
def test_straight_slew_and_its_crossing():
    slew, crossing = step_response(slewing(-9 * PS, 2.5 * PS))
    assert slew == pytest.approx(2.5 * PS, rel=1e-9)
    assert crossing == pytest.approx(3.6, rel=1e-9)


def test_slew_from_above_keeps_its_sign():
    slew, crossing = step_response(slewing(9 * PS, -2.5 * PS))
    assert slew == pytest.approx(-2.5 * PS, rel=1e-9)
    assert crossing == pytest.approx(3.6, rel=1e-9)


def test_equal_records_agree():
    record = slewing(-9 * PS, 2.5 * PS)
    assert step_agreement(record, record)["error_pct"] == 0


def test_half_slew_in_the_model():
    result = step_agreement(slewing(-9 * PS, 1.25 * PS), slewing(-9 * PS, 2.5 * PS))
    assert result["slew_pct"] == pytest.approx(50.0)
    assert result["crossing_pct"] == pytest.approx(100.0)
    assert result["error_pct"] == pytest.approx(100.0)


def test_double_slew_in_the_model():
    result = step_agreement(slewing(-9 * PS, 5 * PS), slewing(-9 * PS, 2.5 * PS))
    assert result["slew_pct"] == pytest.approx(100.0)
    assert result["crossing_pct"] == pytest.approx(50.0)
    assert result["error_pct"] == pytest.approx(100.0)


def test_later_crossing_at_the_same_slew():
    transistors = slewing(-9 * PS, 2.5 * PS)
    held = np.r_[transistors[0], transistors[:-1]]
    result = step_agreement(held, transistors)
    assert result["crossing_pct"] == pytest.approx(1 / 3.6 * 100, rel=1e-6)
    assert result["error_pct"] == result["crossing_pct"] > result["slew_pct"]


# SIGN
def test_model_of_opposite_sign_is_far_off():
    transistors = slewing(-9 * PS, 2.5 * PS)
    assert step_agreement(-transistors, transistors)["slew_pct"] == pytest.approx(200.0)


def test_record_moving_away_from_zero_fails():
    transistors = slewing(-9 * PS, 2.5 * PS)
    with pytest.raises(MeasureError):
        step_agreement(-9 * PS - 2.5 * PS * np.arange(12), transistors)
    with pytest.raises(MeasureError):
        step_agreement(transistors, np.r_[-9, -11, -13, 4, 1, -1] * PS)


# LIMIT CYCLE PHASE
def test_half_limit_cycle_shift_after_the_crossing_moves_under_five_points():
    transistors = slewing(-9 * PS, 2.5 * PS)
    model = slewing(-9 * PS, 2.3 * PS)
    assert not np.array_equal(shifted(model), model)
    moved = step_agreement(shifted(model), transistors)["error_pct"]
    assert abs(moved - step_agreement(model, transistors)["error_pct"]) < 5


def test_bang_bang_windows_of_other_dither_fractions():
    gains = (loop.KP_WINDOW_HZ, loop.KI_WINDOW_HZ)
    transistors, _ = loop_steps.window(*gains, -loop.START_ERROR, 0, delay=1.5, cycles=12, lsb_hz=1.46e6)
    assert 4 < step_response(transistors)[1] < 5
    for fraction in np.arange(10) / 10:
        model, _ = loop_steps.window(*gains, -loop.START_ERROR, 0, delay=1.5, cycles=12, lsb_hz=1.46e6,
                                     fraction=fraction)
        assert not np.array_equal(shifted(model), model)
        near = step_agreement(model, transistors)["error_pct"]
        assert near < 10
        assert abs(step_agreement(shifted(model), transistors)["error_pct"] - near) < 5
        assert abs(step_agreement(model, shifted(transistors))["error_pct"] - near) < 5


# RECORDED RUNS
# Spread-off windows against their model replay, with the model's edges interpolated and on its 0.25 ps grid: the
# loop run at ss of 683a8f0 (Kp 3 MHz) and at tt of d79c824 (Kp 2 MHz), schematic.
def recorded(case, name):
    return np.array(json.loads((CASES / f"{case}_phase_step.json").read_text())[name]) * PS


def test_recorded_ss_model_crosses_about_an_edge_late():
    result = step_agreement(recorded("ss", "model_phase_error_ps"), recorded("ss", "phase_error_ps"))
    assert result["crossing"] == pytest.approx(3.780, abs=1e-3)
    assert result["model_crossing"] == pytest.approx(4.734, abs=1e-3)
    assert result["slew_pct"] == pytest.approx(17.93, abs=0.01)
    assert result["error_pct"] == pytest.approx(25.24, abs=0.01)


def test_recorded_tt_model_slews_six_percent_slower():
    result = step_agreement(recorded("tt", "model_phase_error_ps"), recorded("tt", "phase_error_ps"))
    assert result["slew"] == pytest.approx(1.857 * PS, abs=1e-3 * PS)
    assert result["model_slew"] == pytest.approx(1.737 * PS, abs=1e-3 * PS)
    assert result["crossing"] == pytest.approx(6.159, abs=1e-3)
    assert result["model_crossing"] == pytest.approx(6.458, abs=1e-3)
    assert result["error_pct"] == result["slew_pct"] == pytest.approx(6.45, abs=0.01)


@pytest.mark.parametrize("case", ["ss", "tt"])
def test_recorded_model_on_its_time_grid_moves_under_a_point(case):
    transistors = recorded(case, "phase_error_ps")
    interpolated = step_agreement(recorded(case, "model_phase_error_ps"), transistors)["error_pct"]
    on_grid = step_agreement(recorded(case, "grid_model_phase_error_ps"), transistors)["error_pct"]
    assert 0 < abs(on_grid - interpolated) < 1


@pytest.mark.parametrize("case", ["ss", "tt"])
@pytest.mark.parametrize("edges", [2, 3])
def test_recorded_limit_cycles_shifted_by_half_a_cycle_move_under_five_points(case, edges):
    model, transistors = recorded(case, "model_phase_error_ps"), recorded(case, "phase_error_ps")
    near = step_agreement(model, transistors)["error_pct"]
    for pair in [(shifted(model, edges), transistors), (model, shifted(transistors, edges))]:
        assert not np.array_equal(pair[0], model) or not np.array_equal(pair[1], transistors)
        assert abs(step_agreement(*pair)["error_pct"] - near) < 5


def test_recorded_tt_difference_at_every_edge_moves_with_the_limit_cycle():
    model, transistors = recorded("tt", "model_phase_error_ps"), recorded("tt", "phase_error_ps")
    for edges in (2, 3):
        rms = [np.sqrt(np.mean((pair[0] - pair[1]) ** 2)) / (10 * PS) * 100
               for pair in [(model, transistors), (shifted(model, edges), transistors)]]
        assert rms[1] - rms[0] > 5


@pytest.mark.parametrize("case", ["ss", "tt"])
def test_recorded_model_mirrored_is_far_off(case):
    result = step_agreement(-recorded(case, "model_phase_error_ps"), recorded(case, "phase_error_ps"))
    assert result["slew_pct"] > 150


# GARBLED RECORDS
@pytest.mark.parametrize("errors", [
    [-9, 1, -1, 1, -1],              # one edge before the crossing
    [-9, -7, -5, -4, -3.5],          # no crossing
    [-9, -6, np.nan, 1, -1],
    [0, -3, 1, -1],
    [-9, -6],
    [[-9, -6], [-3, 1]],
])
def test_garbled_records_fail(errors):
    with pytest.raises(MeasureError):
        step_response(np.array(errors, dtype=float) * PS)


# DETECTOR THRESHOLD
def test_threshold_bracketed_by_the_decisions():
    # a loop settled about -2.5 ps: div led at -3.9 and -3.0 ps, lagged at -1.1 and -1.8 ps
    errors = np.array([-8.0, -3.0, -1.1, -3.9, -1.8]) * PS
    middle, half = decision_threshold(errors, [1, 1, 0, 1, 0])
    assert middle == pytest.approx(-2.4 * PS)
    assert half == pytest.approx(0.6 * PS)


def test_threshold_keeps_its_sign_either_side_of_zero():
    errors = np.array([-8.0, 3.0, 1.2, 2.0]) * PS
    middle, _ = decision_threshold(errors, [1, 0, 1, 0])
    assert middle == pytest.approx(1.6 * PS)
    middle, _ = decision_threshold(-errors, [0, 1, 0, 1])
    assert middle == pytest.approx(-1.6 * PS)


def test_step_read_against_the_threshold_crosses_where_the_decisions_turn():
    errors = np.array([-11.0, -8.0, -5.0, -2.0, -1.5, -2.8, -1.2, -3.0]) * PS
    with pytest.raises(MeasureError):
        step_response(errors)
    slew, crossing = step_response(errors, zero=-2.4 * PS)
    assert slew == pytest.approx(3.0 * PS)
    assert crossing == pytest.approx(2 + 2.6 / 3.0)


@pytest.mark.parametrize("errors, decisions", [
    ([-3.0, -1.0, -2.0], [1, 1, 0]),     # led at -1 ps but lagged at -2 ps
    ([-3.0, -1.0], [1, 1]),              # never turns
    ([-3.0, -1.0], [0, 0]),
    ([-3.0, float("nan")], [1, 0]),
    ([-3.0, -1.0], [1, 2]),
    ([-3.0, -1.0, 0.5], [1, 0]),
])
def test_threshold_fails_on_inconsistent_or_garbled_records(errors, decisions):
    with pytest.raises(MeasureError):
        decision_threshold(np.array(errors) * PS, decisions)

