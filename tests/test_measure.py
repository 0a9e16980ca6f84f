import json
from pathlib import Path

import numpy as np
import pytest

from hubrotor import measure


def square(period, high, cycles, step=1e-12, delay=0.0, edge=5e-12):
    """Trapezoid clock from 0 to 1 with linear edges, sampled every step."""
    t = np.arange(0.0, cycles * period, step)
    phase = np.mod(t - delay, period)
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return t, v


# CROSSINGS
def test_crossings_rise_and_fall_are_not_swapped():
    t, v = square(250e-12, 100e-12, 4, delay=20e-12)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    assert rises[0] == pytest.approx(22.5e-12, abs=0.1e-12)
    assert falls[0] == pytest.approx(122.5e-12, abs=0.1e-12)


def test_crossings_rejects_unknown_edge_and_garbled_input():
    t, v = square(250e-12, 125e-12, 2)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v[:-1], 0.5)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, bad, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[::-1], v, 0.5)


def test_clean_rises_skip_a_bump_on_a_falling_edge():
    t, v = square(250e-12, 125e-12, 4, delay=20e-12)
    # a kick on the second falling edge takes it from 0.45 back to 0.55 for 2 ps
    fall = 20e-12 + 250e-12 + 125e-12
    bump = (t > fall + 3.5e-12) & (t < fall + 5.5e-12)
    v = np.where(bump, 0.55, v)
    assert measure.crossings(t, v, 0.5, "rise").size == 5
    rises = measure.clean_rises(t, v, 0.5, 0.25)
    assert rises == pytest.approx(22.5e-12 + 250e-12 * np.arange(4), abs=0.1e-12)
    assert measure.clean_rises(t[::2], v[::2], 0.5, 0.25).size == 4


def test_clean_rises_reject_a_rearming_level_above_the_crossing():
    t, v = square(250e-12, 125e-12, 2)
    with pytest.raises(measure.MeasureError):
        measure.clean_rises(t, v, 0.5, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.clean_rises(t, v[:-1], 0.5, 0.25)


# FREQUENCY AND DUTY
def test_frequency_known_clock():
    t, v = square(250e-12, 125e-12, 12)
    assert measure.frequency(t, v, 0.5) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_fails_without_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, np.zeros_like(t), 0.5)


def test_duty_known_values_both_sides():
    t, v = square(250e-12, 100e-12, 8)
    assert measure.duty(t, v, 0.5) == pytest.approx(0.40, abs=1e-3)
    t, v = square(250e-12, 150e-12, 8)
    assert measure.duty(t, v, 0.5) == pytest.approx(0.60, abs=1e-3)


# JITTER
def test_pp_jitter_of_one_short_period():
    edges = np.arange(10) * 250e-12
    edges[5:] -= 25e-12
    assert measure.pp_jitter(measure.periods(edges)) == pytest.approx(25e-12)


def test_pp_jitter_needs_two_periods():
    with pytest.raises(measure.MeasureError):
        measure.pp_jitter([1.0])


# POWER
def test_average_power_of_known_current():
    t = np.linspace(0, 1e-9, 1001)
    current = np.where(t < 0.5e-9, -2e-3, -6e-3)
    assert measure.average_power(t, current, 0.7) == pytest.approx(0.7 * 4e-3, rel=1e-3)


# LOCK
def test_lock_check_passes_inside_window_and_fails_outside():
    ref = np.arange(40) * 4e-9 + 1e-9
    dco = np.arange(16 * 41) * 250e-12 + 1e-9
    div = ref - 10e-12
    locked, worst, ppm = measure.lock_check(ref, div, dco, 4.0e9)
    assert locked and worst == pytest.approx(-10e-12) and abs(ppm) < 1
    late = div.copy()
    late[-3] += 60e-12
    locked, worst, _ = measure.lock_check(ref, late, dco, 4.0e9)
    assert not locked and worst == pytest.approx(50e-12)


def test_lock_check_frequency_error_sign():
    ref = np.arange(40) * 4e-9
    fast = np.arange(16 * 41) * (250e-12 / 1.0005)
    locked, _, ppm = measure.lock_check(ref, ref, fast, 4.0e9)
    assert not locked and ppm == pytest.approx(500, rel=0.01)


def test_lock_check_needs_enough_reference_edges():
    with pytest.raises(measure.MeasureError):
        measure.lock_check(np.arange(10) * 4e-9, np.arange(10) * 4e-9, np.arange(200) * 250e-12, 4e9)


# COUNTS AND OFFSETS
def test_count_between_half_open():
    assert measure.count_between([1, 2, 3, 4], 2, 4) == 2
    with pytest.raises(measure.MeasureError):
        measure.count_between([1, 2], 3, 1)


def test_nearest_offsets_sign():
    assert measure.nearest_offsets([10.0, 20.0], [9.0, 21.5])[0] == pytest.approx(-1.0)
    assert measure.nearest_offsets([10.0, 20.0], [9.0, 21.5])[1] == pytest.approx(1.5)


# SPACING
def test_spacing_keeps_sign_until_statistics():
    rng = np.random.default_rng(1)
    error = rng.normal(0.0, 1.13e-12, size=(20000, 1))
    deltas = np.hstack([25e-12 + error, np.full_like(error, 25e-12) + 0.1e-12 * rng.normal(size=error.shape)])
    figure, pair = measure.spacing_error_3sigma(deltas, 25e-12)
    assert pair == 0
    assert figure == pytest.approx(3.39e-12, rel=0.03)


def test_spacing_worst_pair_in_either_order():
    low = np.array([[25e-12, 26e-12], [25e-12, 27e-12], [25e-12, 26e-12]])
    assert measure.spacing_error_3sigma(low, 25e-12)[1] == 1
    assert measure.spacing_error_3sigma(low[:, ::-1], 25e-12)[1] == 0


def test_spacing_needs_two_seeds():
    with pytest.raises(measure.MeasureError):
        measure.spacing_error_3sigma(np.ones((1, 10)), 1.0)


# LOCK ON TRANSISTORS
def loop_record(ppm=0.0, start=-10e-12, closed=True, dco_sign=1, filter_sign=1, frozen=False, kp=2.0, ki=0.1,
                k_lsb=1.46e6, cycles=10, preset=64.3):
    """Bang-bang loop at 4 GHz / 16 with a dithered PI filter and a one-cycle decision delay.

    The DCO runs ppm off target at the preset. frozen keeps the DCO at the preset whatever the logic sends,
    filter_sign = -1 moves the code against the decision, dco_sign = -1 makes the code lower the frequency."""
    period = 4e-9
    error, decisions, fine = [start], [], []
    applied, integrator, residue = preset, preset, 0.0
    for _ in range(cycles):
        offset = ppm * 1e-6 + dco_sign * k_lsb * (applied - preset) / 4e9
        error.append(error[-1] - offset * period)
        early = int(error[-2] < 0)
        sign = (-1 if early else 1) * filter_sign if closed else 0
        integrator += sign * ki
        total = integrator + sign * kp + residue
        code = np.floor(total)
        residue = total - code
        fine.append(code)
        decisions.append(early)
        applied = preset if frozen else code
    count = round(16 * cycles * (1 + ppm * 1e-6))
    return dict(phase_error=np.array(error), decisions=np.array(decisions), fine=np.array(fine), preset=preset,
                kp=kp, ki=ki, mux_counts=np.full(cycles, 16), dco_count=count, dco_expected=16 * cycles)


def test_loop_lock_passes_a_locked_record():
    result = measure.loop_lock(**loop_record())
    assert result["locked"] == 1
    assert result["reversals"] >= 2


@pytest.mark.parametrize("ppm", [-750, -250, 0, 120, 400, 1250])
def test_loop_lock_fails_open_loops(ppm):
    record = loop_record(ppm=ppm, closed=False)
    result = measure.loop_lock(**record)
    assert result["locked"] == 0
    assert result["reversals"] <= 1
    assert result["count_ok"] == 1 and result["periods_ok"] == 1


@pytest.mark.parametrize("ppm", [-250, 0, 250])
def test_loop_lock_fails_a_frozen_dco_code(ppm):
    result = measure.loop_lock(**loop_record(ppm=ppm, frozen=True))
    assert result["locked"] == 0
    assert result["steps_ok"] == 1


def test_loop_lock_fails_an_inverted_dco():
    result = measure.loop_lock(**loop_record(dco_sign=-1))
    assert result["locked"] == 0
    assert result["final_ok"] == 0


def test_loop_lock_fails_a_filter_moving_against_its_decisions():
    record = loop_record(filter_sign=-1)
    assert measure.loop_lock(**record)["steps_ok"] == 0
    assert measure.loop_lock(**record)["locked"] == 0


def test_loop_lock_fails_a_frozen_logic_code():
    record = loop_record()
    record["fine"] = np.full_like(record["fine"], np.round(record["preset"]))
    assert measure.loop_lock(**record)["steps_ok"] == 0


def test_loop_lock_needs_every_condition():
    record = loop_record()
    assert measure.loop_lock(**dict(record, dco_count=record["dco_expected"] + 2))["locked"] == 0
    assert measure.loop_lock(**dict(record, dco_count=record["dco_expected"] - 1))["locked"] == 1
    assert measure.loop_lock(**dict(record, mux_counts=np.r_[record["mux_counts"][:-1], 15]))["locked"] == 0
    late = record["phase_error"].copy()
    late[-1] = 6e-12
    assert measure.loop_lock(**dict(record, phase_error=late))["final_ok"] == 0
    wide = record["phase_error"].copy()
    wide[3] = -41e-12
    assert measure.loop_lock(**dict(record, phase_error=wide))["window_ok"] == 0


def test_loop_lock_rejects_garbled_records():
    record = loop_record()
    with pytest.raises(measure.MeasureError):
        measure.loop_lock(**dict(record, decisions=record["decisions"][:-1]))
    with pytest.raises(measure.MeasureError):
        measure.loop_lock(**dict(record, decisions=np.r_[record["decisions"][:-1], 2]))
    with pytest.raises(measure.MeasureError):
        measure.loop_lock(**dict(record, fine=np.r_[record["fine"][:-1], np.nan]))
    with pytest.raises(measure.MeasureError):
        measure.loop_lock(**dict(record, dco_expected=np.nan))


def test_filter_codes_follow_the_decisions():
    codes = measure.filter_codes(64.0, [1, 1, 0], kp=2.0, ki=0.25)
    assert codes == pytest.approx([61.75, 61.5, 65.75])
    held = measure.filter_codes(64.0, [1, 1, 0], kp=2.0, ki=0.25, feed_forward=[0, 10, 10])
    assert held == pytest.approx([61.75, 51.5, 55.75])


# RECORDED TRANSISTOR RUNS
CASES = Path(__file__).parent / "cases" / "loop"


def recorded(name):
    record = json.loads((CASES / name).read_text())
    record["phase_error"] = np.array(record.pop("phase_error_ps")) * 1e-12
    return record


def test_recorded_run_with_a_fast_preset_is_not_locked():
    result = measure.loop_lock(**recorded("tt_preset_fast.json"))
    assert result["locked"] == 0
    assert result["reversals"] == 0
    assert result["window_ok"] == result["final_ok"] == result["steps_ok"] == result["count_ok"] == 1


def test_recorded_run_with_its_codes_mirrored_fails_the_steps():
    record = recorded("tt_preset_fast.json")
    record["fine"] = 2 * np.round(record["preset"]) - np.array(record["fine"])
    assert measure.loop_lock(**record)["steps_ok"] == 0


def test_recorded_hold_entry_leaves_the_window():
    record = recorded("tt_hold_entry.json")
    result = measure.loop_lock(**record)
    assert result["locked"] == 0
    assert result["window_ok"] == 0 and result["steps_ok"] == 1 and result["count_ok"] == 1
    assert np.count_nonzero(record["feed_forward"]) == 8


def test_recorded_locked_run():
    record = recorded("tt_locked.json")
    result = measure.loop_lock(**record)
    assert result["locked"] == 1 and result["reversals"] == 2


def test_recorded_locked_run_with_inverted_decisions_fails():
    record = recorded("tt_locked.json")
    record["decisions"] = 1 - np.array(record["decisions"])
    assert measure.loop_lock(**record)["steps_ok"] == 0


def test_recorded_ss_run_misses_only_the_last_error():
    result = measure.loop_lock(**recorded("ss_last_error.json"))
    assert result["locked"] == 0 and result["final_ok"] == 0
    assert result["window_ok"] == result["reversals_ok"] == result["steps_ok"] == result["count_ok"] == 1
