import numpy as np
import pytest

from hubrotor import dco_measure
from hubrotor.benches import dco
from hubrotor.measure import MeasureError

VDD = 0.7


def ring(frequency, offsets=None, count=10, duration=3e-9, step=0.5e-12, start=0.0, swing=VDD):
    """Clipped sines with steep edges, phase k delayed by offsets[k] (k/count of a period unless given)."""
    t = np.arange(0.0, duration, step)
    period = 1 / frequency
    if offsets is None:
        offsets = np.arange(count) * period / count
    phases = np.empty((t.size, len(offsets)))
    for k, offset in enumerate(offsets):
        wave = np.clip(3 * np.sin(2 * np.pi * (t - offset) / period), -1, 1)
        phases[:, k] = VDD / 2 + swing / 2 * wave
        phases[t < start, k] = 0.0
    return t, phases


# SEGMENT FREQUENCY

def test_segment_frequency_reads_known_rate_and_not_double():
    t, phases = ring(4.0e9)
    f = dco_measure.segment_frequency(t, phases, VDD, 0.1e-9, 2.9e-9)
    assert f == pytest.approx(4.0e9, rel=1e-4)
    t, phases = ring(2.0e9)
    assert dco_measure.segment_frequency(t, phases, VDD, 0.1e-9, 2.9e-9) == pytest.approx(2.0e9, rel=1e-4)


def test_segment_frequency_rejects_small_swing_and_empty_window():
    t, phases = ring(4.0e9, swing=0.5 * VDD)
    with pytest.raises(MeasureError):
        dco_measure.segment_frequency(t, phases, VDD, 0.1e-9, 2.9e-9)
    t, phases = ring(4.0e9)
    with pytest.raises(MeasureError):
        dco_measure.segment_frequency(t, phases, VDD, 5e-9, 6e-9)
    with pytest.raises(MeasureError):
        dco_measure.segment_frequency(t, phases[:-3], VDD, 0.1e-9, 2.9e-9)


# START-UP

def test_startup_counts_ten_full_swing_cycles_from_enable():
    t, phases = ring(2.5e9, offsets=[0.15e-9], duration=8e-9, start=0.5e-9)
    enable = np.where(t >= 0.5e-9, VDD, 0.0)
    v = phases[:, 0]

    # The first three cycles after en swing to 60 % only, so they are not counted.
    v = np.where(t < 1.7e-9, VDD / 2 + 0.6 * (v - VDD / 2), v)

    # Full-swing cycles start at 1.75 ns, so the tenth ends at 5.75 ns.
    time = dco_measure.startup_time(t, v, enable, VDD)
    assert time == pytest.approx(5.75e-9 - 0.49975e-9, abs=2e-12)


def test_startup_fails_without_ten_cycles_or_with_two_enables():
    t, phases = ring(2.5e9, offsets=[0.0], duration=3e-9, start=0.5e-9)
    enable = np.where(t >= 0.5e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        dco_measure.startup_time(t, phases[:, 0], enable, VDD)
    t, phases = ring(2.5e9, offsets=[0.0], duration=8e-9)
    twice = np.where((t >= 0.5e-9) & (t < 1e-9) | (t >= 2e-9), VDD, 0.0)
    with pytest.raises(MeasureError):
        dco_measure.startup_time(t, phases[:, 0], twice, VDD)


# BAND TABLE

LOW = np.array([3.70, 3.76, 3.84, 3.91, 3.99]) * 1e9
HIGH = np.array([3.85, 3.90, 3.98, 4.06, 4.15]) * 1e9


def test_band_overlaps_share_of_narrower_band():
    overlap, share = dco_measure.band_overlaps(LOW, HIGH)
    assert overlap / 1e6 == pytest.approx([90, 60, 70, 70])
    # pair 1: bands 140 and 140 MHz wide; pair 0: 150 and 140, so the narrower is 140
    assert share == pytest.approx([90 / 140, 60 / 140, 70 / 140, 70 / 150])


def test_band_overlaps_reject_a_fine_code_that_lowers_frequency_and_garbled_tables():
    with pytest.raises(MeasureError):
        dco_measure.band_overlaps(HIGH, LOW)
    with pytest.raises(MeasureError):
        dco_measure.band_overlaps(LOW, HIGH[:-1])
    with pytest.raises(MeasureError):
        dco_measure.band_overlaps(LOW, np.where(HIGH > 4e9, np.nan, HIGH))


def test_overlap_minimum_counts_only_pairs_meeting_the_spread_range():
    assert dco_measure.overlap_min_in(LOW, HIGH, 3.8e9, 4.2e9) == pytest.approx(60e6)
    assert dco_measure.overlap_min_in(LOW, HIGH, 3.95e9, 4.2e9) == pytest.approx(70e6)
    with pytest.raises(MeasureError):
        dco_measure.overlap_min_in(LOW, HIGH, 5e9, 6e9)


def test_overlap_minimum_picks_the_worst_pair_in_either_order():
    low = np.array([3.70, 3.76, 3.82]) * 1e9
    high = np.array([3.85, 3.90, 3.98]) * 1e9
    # overlaps 90 then 80
    assert dco_measure.overlap_min_in(low, high, 3.8e9, 4.2e9) == pytest.approx(80e6)
    low = np.array([3.70, 3.80, 3.84]) * 1e9
    high = np.array([3.85, 3.94, 3.98]) * 1e9
    # overlaps 50 then 100
    assert dco_measure.overlap_min_in(low, high, 3.8e9, 4.2e9) == pytest.approx(50e6)


def test_band_for_target_takes_the_most_central_band():
    # 4.0 GHz lies in bands 3 (mid 3.985) and 4 (mid 4.07)
    assert dco_measure.band_for(LOW, HIGH, 4.0e9) == 3
    assert dco_measure.band_for(LOW, HIGH, 4.1e9) == 4
    with pytest.raises(MeasureError):
        dco_measure.band_for(LOW, HIGH, 4.5e9)


def test_fine_range_uses_the_larger_coarse_step():
    # band 2 is 140 MHz wide, steps 80 below and 70 above at fine 0, 80 and 80 at fine 127
    assert dco_measure.fine_range_steps(LOW, HIGH, 2) == pytest.approx(140 / 80)
    low = LOW.copy()
    low[3] = 3.95e9
    # fine-0 step above band 2 is now 110 MHz
    assert dco_measure.fine_range_steps(low, HIGH, 2) == pytest.approx(140 / 110)
    with pytest.raises(MeasureError):
        dco_measure.fine_range_steps(LOW, HIGH, 7)


# PHASE SPACING

def test_phase_spacing_reads_even_phases():
    t, phases = ring(4.0e9)
    delays, period = dco_measure.phase_spacing(t, phases, VDD)
    assert period == pytest.approx(250e-12, rel=1e-4)
    assert delays == pytest.approx(np.full(10, 25e-12), abs=0.05e-12)


def test_phase_spacing_finds_a_late_phase_and_its_sign():
    period = 250e-12
    offsets = np.arange(10) * period / 10
    offsets[3] += 2e-12
    t, phases = ring(4.0e9, offsets=offsets)
    delays, _ = dco_measure.phase_spacing(t, phases, VDD)
    assert delays[2] == pytest.approx(27e-12, abs=0.05e-12)
    assert delays[3] == pytest.approx(23e-12, abs=0.05e-12)


def test_phase_spacing_rejects_out_of_order_phases():
    offsets = np.arange(10)[::-1] * 25e-12
    t, phases = ring(4.0e9, offsets=offsets)
    with pytest.raises(MeasureError):
        dco_measure.phase_spacing(t, phases, VDD)


# STIMULUS

def test_codes_switch_at_segment_boundaries_and_are_inverted(tmp_path):
    segments = [dco.Segment(0, 0, 0, 1e-9), dco.Segment(5, 127, 1, 2e-9)]
    stop = dco.write_codes(tmp_path / "codes.spice", segments, VDD)
    assert stop == pytest.approx(3e-9)
    lines = {line.split()[0]: line for line in (tmp_path / "codes.spice").read_text().splitlines()}
    assert "1.000000e-09 0.7 1.020000e-09 0" in lines["ven"]
    assert "1.020000e-09 0" in lines["vcoarse0"] and "1.020000e-09 0" in lines["vcoarse2"]
    assert "1.020000e-09" not in lines["vcoarse1"]
    assert lines["vcoarse1"].endswith("3.000000e-09 0.7)")


def test_segments_reject_codes_out_of_range():
    with pytest.raises(ValueError):
        dco.measuring_segment(64, 0)
    with pytest.raises(ValueError):
        dco.measuring_segment(0, 128)
