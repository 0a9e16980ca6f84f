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
PRESET = 64 * 256 + 77                   # 64.30 LSB
KP = 512                                 # 2 LSB
KI = 6554                                # 0.1 LSB


def test_filter_replay_known_codes():
    codes = measure.filter_replay(PRESET, [1, 1, 0, 0, 1], KP, 0x1A00, dither=200)
    assert codes.tolist() == [62, 63, 66, 66, 62]


def test_filter_replay_integral_residue_and_rails():
    # 0.5 LSB of integral a decision arrives as 0x80 Q16 residues that carry every other decision
    codes = measure.filter_replay(64 * 256, [0] * 4, 0, 0x80)
    assert codes.tolist() == [64] * 4
    assert measure.filter_replay(64 * 256, [0] * 4, 0, 0x8000).tolist() == [64, 65, 66, 66]
    assert measure.filter_replay(126 * 256, [0, 0], 0x300, 0).tolist() == [127, 127]
    assert measure.filter_replay(256, [1, 1], 0x300, 0).tolist() == [0, 0]


def test_filter_replay_feed_forward_lowers_the_code():
    codes = measure.filter_replay(PRESET, [0, 0, 0], 0, 0, feed_forward=[0, 1280, 2560])
    assert codes.tolist() == [64, 59, 54]


def test_filter_replay_rejects_fractional_or_wide_state():
    with pytest.raises(measure.MeasureError):
        measure.filter_replay(64.3, [1, 0], KP, KI)
    with pytest.raises(measure.MeasureError):
        measure.filter_replay(PRESET, [1, 0], KP, KI, dither=256)
    with pytest.raises(measure.MeasureError):
        measure.filter_replay(PRESET, [1, 2], KP, KI)
    with pytest.raises(measure.MeasureError):
        measure.filter_replay(PRESET, [1, 0], KP, KI, feed_forward=[0])


def test_open_loop_dither_carries_the_fraction():
    residue, codes = measure.open_loop_dither(PRESET, 6)
    assert residue == 6 * 77 % 256
    assert codes.tolist() == [64, 64, 64, 65, 64, 64]
    assert measure.open_loop_dither(PRESET, 2, dither=200)[1].tolist() == [65, 64]


def loop_record(ppm=0.0, start=-10e-12, dco_sign=1, filter_sign=1, follows=True, kp=KP, ki=KI, k_lsb=1.46e6,
                cycles=12, preset=PRESET, dither=0):
    """Bang-bang loop at 4 GHz / 16 with the bit-true PI filter, the code acting half a cycle after its decision.

    The DCO runs ppm off target at the preset. follows=False keeps the DCO at the preset whatever the logic
    sends (an open loop), filter_sign = -1 moves the code against the decision, dco_sign = -1 makes the code
    lower the frequency."""
    period = 4e-9
    error, decisions = [start], []
    code, applied = preset / 256, preset / 256
    for _ in range(cycles):
        early = int(error[-1] < 0)
        decisions.append(early)
        moved = early if filter_sign == 1 else 1 - early
        fine = measure.filter_replay(preset, np.array(decisions[:-1] + [moved]), kp, ki, dither)
        code = fine[-1] if follows else preset / 256
        mean = (applied + code) / 2
        applied = code
        offset = ppm * 1e-6 + dco_sign * k_lsb * (mean - preset / 256) / 4e9
        error.append(error[-1] - offset * period)
    decisions = np.array(decisions[:-1])
    if filter_sign == 1:
        fine = measure.filter_replay(preset, decisions, kp, ki, dither)
    else:
        fine = measure.filter_replay(preset, 1 - decisions, kp, ki, dither)
    count = round(16 * (cycles - 1) * (1 + ppm * 1e-6))
    return dict(phase_error=np.array(error[1:]), decisions=decisions, fine=fine, preset=preset, kp=kp, ki=ki,
                dither=dither, mux_counts=np.full(cycles, 16), dco_count=count, dco_expected=16 * (cycles - 1))


def one_reversal_record():
    """A window that closes a 10 ps error and stays on the late side, so its decisions turn once."""
    errors = np.array([-10.0, -7.0, -4.0, -1.0, 2.0, 3.0, 4.0, 4.5, 4.8]) * 1e-12
    decisions = (errors[:-1] < 0).astype(int)
    return dict(phase_error=errors, decisions=decisions, fine=measure.filter_replay(PRESET, decisions, KP, KI),
                preset=PRESET, kp=KP, ki=KI, mux_counts=np.full(8, 16), dco_count=128, dco_expected=128)


@pytest.mark.parametrize("dither", [0, 131, 255])
def test_loop_lock_passes_dithered_locked_records(dither):
    result = measure.loop_lock(**loop_record(dither=dither))
    assert result["locked"] == 1
    assert result["reversals"] >= 2


def test_loop_lock_record_needs_its_own_dither_residue():
    record = loop_record(dither=131)
    results = [measure.loop_lock(**dict(record, dither=other))["steps_ok"] for other in range(256)]
    assert results[131] == 1
    assert 0 < sum(results) < 256


@pytest.mark.parametrize("ppm", [-750, -250, 0, 120, 400, 1250])
def test_loop_lock_fails_open_loops(ppm):
    result = measure.loop_lock(**loop_record(ppm=ppm, follows=False))
    assert result["locked"] == 0
    assert result["reversals"] <= 1
    assert result["count_ok"] == result["periods_ok"] == result["steps_ok"] == 1


def test_loop_lock_fails_an_inverted_dco():
    result = measure.loop_lock(**loop_record(dco_sign=-1))
    assert result["locked"] == 0
    assert result["steps_ok"] == 1


def test_loop_lock_fails_a_frozen_logic_code():
    record = loop_record()
    record["fine"] = np.full_like(record["fine"], PRESET >> 8)
    result = measure.loop_lock(**record)
    assert result["steps_ok"] == 0 and result["locked"] == 0


def test_loop_lock_fails_one_reversal():
    result = measure.loop_lock(**one_reversal_record())
    assert result["reversals"] == 1
    assert result["reversals_ok"] == 0 and result["locked"] == 0
    assert result["count_ok"] == result["periods_ok"] == result["window_ok"] == result["final_ok"] == 1
    assert result["steps_ok"] == 1


@pytest.mark.parametrize("index", [0, 5, -1])
@pytest.mark.parametrize("lsb", [1, -1])
def test_loop_lock_fails_a_code_one_lsb_off(index, lsb):
    record = loop_record(dither=131)
    record["fine"] = record["fine"].copy()
    record["fine"][index] += lsb
    result = measure.loop_lock(**record)
    assert result["steps_ok"] == 0 and result["locked"] == 0


def test_loop_lock_fails_a_step_of_the_wrong_sign():
    result = measure.loop_lock(**loop_record(filter_sign=-1))
    assert result["steps_ok"] == 0 and result["locked"] == 0


def test_loop_lock_reads_every_one_of_the_last_four_edges():
    record = loop_record()
    assert measure.loop_lock(**record)["final_ok"] == 1
    for index in (-4, -3, -2, -1):
        late = record["phase_error"].copy()
        late[index] = 5.2e-12
        assert measure.loop_lock(**dict(record, phase_error=late))["final_ok"] == 0
    early = record["phase_error"].copy()
    early[-5] = -6e-12
    assert measure.loop_lock(**dict(record, phase_error=early))["final_ok"] == 1


def test_loop_lock_takes_the_rotation_residue_off():
    record = loop_record()
    residue = np.resize([-10e-12, -5e-12, 0.0, 5e-12, 10e-12], record["phase_error"].size)
    shifted = dict(record, phase_error=record["phase_error"] + residue)
    assert measure.loop_lock(**shifted)["final_ok"] == 0
    assert measure.loop_lock(**dict(shifted, residue=residue))["final_ok"] == 1
    assert measure.loop_lock(**dict(record, residue=residue))["final_ok"] == 0


def test_loop_lock_needs_every_condition():
    record = loop_record()
    assert measure.loop_lock(**dict(record, dco_count=record["dco_expected"] + 2))["locked"] == 0
    assert measure.loop_lock(**dict(record, dco_count=record["dco_expected"] - 1))["locked"] == 1
    assert measure.loop_lock(**dict(record, mux_counts=np.r_[record["mux_counts"][:-1], 15]))["locked"] == 0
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
    with pytest.raises(measure.MeasureError):
        measure.loop_lock(**dict(record, residue=np.zeros(3)))
    with pytest.raises(measure.MeasureError):
        measure.loop_lock(**dict(record, phase_error=record["phase_error"][-4:], decisions=record["decisions"][-3:],
                                 fine=record["fine"][-3:]))


# RECORDED TRANSISTOR RUNS
# These runs stored the filter's gains and preset in LSB and not the dither residue at the closing edge, so each
# record is replayed at every residue and the first that matches is taken.
CASES = Path(__file__).parent / "cases" / "loop"


def matching_residues(record):
    return [dither for dither in range(256)
            if measure.loop_lock(**dict(record, dither=dither))["steps_ok"]]


def recorded(name, dither=None):
    record = json.loads((CASES / name).read_text())
    record["phase_error"] = np.array(record.pop("phase_error_ps")) * 1e-12
    record["preset"] = round(record["preset"] * 256)
    record["kp"] = round(record["kp"] * 256)
    record["ki"] = round(record["ki"] * 65536)
    record["feed_forward"] = np.round(np.array(record["feed_forward"]) * 256).astype(int)
    residues = matching_residues(record)
    record["dither"] = residues[0] if residues else 0
    return record


@pytest.mark.parametrize("name", ["tt_preset_fast.json", "tt_hold_entry.json", "tt_locked.json",
                                  "ss_last_error.json"])
def test_recorded_runs_match_the_replay(name):
    assert measure.loop_lock(**recorded(name))["steps_ok"] == 1


def test_recorded_run_with_a_fast_preset_is_not_locked():
    result = measure.loop_lock(**recorded("tt_preset_fast.json"))
    assert result["locked"] == 0
    assert result["reversals"] == 0 and result["final_ok"] == 0
    assert result["window_ok"] == result["steps_ok"] == result["count_ok"] == 1


def test_recorded_run_with_its_codes_mirrored_fails_the_steps():
    record = recorded("tt_preset_fast.json")
    record["fine"] = 2 * np.round(record["preset"] / 256) - np.array(record["fine"])
    assert matching_residues(record) == []


def test_recorded_hold_entry_leaves_the_window():
    record = recorded("tt_hold_entry.json")
    result = measure.loop_lock(**record)
    assert result["locked"] == 0
    assert result["window_ok"] == 0 and result["steps_ok"] == 1 and result["count_ok"] == 1
    assert np.count_nonzero(record["feed_forward"]) == 8


def test_recorded_locked_run():
    result = measure.loop_lock(**recorded("tt_locked.json"))
    assert result["locked"] == 1 and result["reversals"] == 2


def test_recorded_locked_run_with_inverted_decisions_fails():
    record = recorded("tt_locked.json")
    record["decisions"] = 1 - np.array(record["decisions"])
    assert matching_residues(record) == []


def test_recorded_ss_run_misses_only_the_last_four_edges():
    result = measure.loop_lock(**recorded("ss_last_error.json"))
    assert result["locked"] == 0 and result["final_ok"] == 0
    assert result["window_ok"] == result["reversals_ok"] == result["steps_ok"] == result["count_ok"] == 1
