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
        dco.measuring_segment(64, 0, 250e-12)
    with pytest.raises(ValueError):
        dco.measuring_segment(0, 128, 250e-12)
    with pytest.raises(ValueError):
        dco.rough_period(0, -1)


def test_reset_follows_its_own_bit_and_stays_out_of_the_sweep(tmp_path):
    segments = [dco.Segment(32, 64, 0, 0.3e-9, running=0), dco.Segment(32, 64, 1, 0.3e-9, running=0),
                dco.Segment(32, 64, 1, 1e-9)]
    dco.write_codes(tmp_path / "core.spice", segments, VDD, reset=True)
    lines = {line.split()[0]: line for line in (tmp_path / "core.spice").read_text().splitlines()}
    # en rises at 0.3 ns and div_rst_n 0.3 ns later, both through inverters
    assert "3.000000e-10 0.7 3.200000e-10 0" in lines["ven"]
    assert "6.000000e-10 0.7 6.200000e-10 0" in lines["vreset"]
    dco.write_codes(tmp_path / "sweep.spice", segments, VDD)
    assert "vreset" not in (tmp_path / "sweep.spice").read_text()


def test_rough_period_is_longest_at_the_slow_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    bottom, top = dco.BAND_RANGE["tt"]
    typical = dco.rough_period(0, 0)
    assert typical == pytest.approx(dco.MARGIN / bottom)
    assert dco.rough_period(32, 0) == pytest.approx(dco.MARGIN * (1 / bottom + 1 / top) / 2)
    assert dco.rough_period(63, 127) == pytest.approx(dco.MARGIN / top)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert dco.rough_period(0, 0) > typical
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert dco.rough_period(0, 0) < typical
    monkeypatch.delenv("SIGNOFF_PROCESS")
    assert dco.rough_period(0, 0) == pytest.approx(dco.MARGIN / dco.BAND_RANGE["ss"][0])


def test_core_run_starts_at_the_first_code_with_the_divider_in_reset():
    segments = dco.core_segments([(40, 0), (40, 64)], [250e-12, 240e-12], long_codes=[(40, 64)])
    assert [(s.coarse, s.fine, s.enable, s.running) for s in segments] == [
        (40, 0, 0, 0), (40, 0, 1, 0), (40, 0, 1, 1), (40, 64, 1, 1)]
    assert segments[2].settle == pytest.approx(dco.SETTLE + dco.START_SETTLE)
    assert segments[3].length - segments[3].settle == pytest.approx(dco.SPACING_PERIODS * 240e-12)


def test_sweep_holds_every_band_end_once_and_three_starts():
    codes, starts = [], []
    for segments, measured, start_indices in dco.sweep_runs():
        assert segments[0].enable == 0 and all(s.enable for s in segments[1:measured[-1] + 1])
        codes += [(segments[i].coarse, segments[i].fine) for i in measured]
        starts += [(segments[i].coarse, segments[i].fine) for i in start_indices]
        for i in start_indices:
            assert segments[i - 1].enable == 0 and segments[i].enable == 1
    assert len(codes) == 2 * dco.BANDS and len(set(codes)) == 2 * dco.BANDS
    assert starts == [(0, 0), (63, 127), dco.RESET_CODE]


def test_a_stopped_run_runs_again_at_the_finer_step(tmp_path, monkeypatch):
    steps = []

    def stopping(folder, segments, core, name="dco", step=dco.STEP, supply_scale=1.0):
        steps.append(step)
        folder.mkdir(parents=True, exist_ok=True)
        if step == dco.STEP:
            (folder / "dco_sweep.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.6e-08\n")
            raise dco.spice.SimulationError("dco_sweep: ngspice exit code 1")
        return "run"

    monkeypatch.setattr(dco, "simulate", stopping)
    monkeypatch.setattr(dco, "FINER_STEP", set())
    assert dco.simulate_checked(tmp_path / "sweep0", [], False, "dco_sweep") == ("run", 1)
    assert steps == [dco.STEP, dco.RETRY_STEP]
    # the next sweep goes to the finer step at once; the core deck still tries the loop's step first
    assert dco.simulate_checked(tmp_path / "sweep1", [], False, "dco_sweep") == ("run", 1)
    assert steps == [dco.STEP, dco.RETRY_STEP, dco.RETRY_STEP]
    assert dco.simulate_checked(tmp_path / "core", [], True, "dco_sweep") == ("run", 1)
    assert steps == [dco.STEP, dco.RETRY_STEP, dco.RETRY_STEP, dco.STEP, dco.RETRY_STEP]
    assert dco.FINER_STEP == {"sweep", "core"}


def test_a_run_that_passes_leaves_the_step_alone(tmp_path, monkeypatch):
    steps = []

    def passing(folder, segments, core, name="dco", step=dco.STEP, supply_scale=1.0):
        steps.append(step)
        return "run"

    monkeypatch.setattr(dco, "simulate", passing)
    monkeypatch.setattr(dco, "FINER_STEP", set())
    assert dco.simulate_checked(tmp_path / "core", [], True) == ("run", 0)
    assert dco.simulate_checked(tmp_path / "core2", [], True) == ("run", 0)
    assert steps == [dco.STEP, dco.STEP] and not dco.FINER_STEP


def test_a_run_that_fails_another_way_is_not_run_again(tmp_path, monkeypatch):
    def failing(folder, segments, core, name="dco", step=dco.STEP, supply_scale=1.0):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "dco_sweep.log").write_text("Error: unknown subckt\n")
        raise dco.spice.SimulationError("dco_sweep: ngspice exit code 1")

    monkeypatch.setattr(dco, "simulate", failing)
    monkeypatch.setattr(dco, "FINER_STEP", set())
    with pytest.raises(dco.spice.SimulationError):
        dco.simulate_checked(tmp_path / "sweep0", [], False, "dco_sweep")


# WINDOW FREQUENCY

def test_window_frequency_needs_only_one_and_a_half_periods():
    t, phases = ring(4.0e9, duration=2e-9, step=0.25e-12)
    f = dco_measure.window_frequency(t, phases, VDD, 0.3e-9, 0.3e-9 + 1.55 * 250e-12)
    assert f == pytest.approx(4.0e9, rel=2e-4)
    t, phases = ring(2.0e9, duration=2e-9, step=0.25e-12)
    f = dco_measure.window_frequency(t, phases, VDD, 0.3e-9, 0.3e-9 + 1.55 * 500e-12)
    assert f == pytest.approx(2.0e9, rel=2e-4)


def test_window_frequency_counts_phases_that_miss_a_period():
    t, phases = ring(4.0e9, duration=2e-9, step=0.25e-12)
    with pytest.raises(MeasureError):
        dco_measure.window_frequency(t, phases, VDD, 0.3e-9, 0.3e-9 + 1.1 * 250e-12)
    f = dco_measure.window_frequency(t, phases, VDD, 0.3e-9, 0.3e-9 + 1.1 * 250e-12, min_phases=1)
    assert f == pytest.approx(4.0e9, rel=2e-4)


def test_window_frequency_rejects_small_swing_and_short_input():
    t, phases = ring(4.0e9, duration=2e-9, swing=0.5 * VDD)
    with pytest.raises(MeasureError):
        dco_measure.window_frequency(t, phases, VDD, 0.3e-9, 0.8e-9)
    t, phases = ring(4.0e9, duration=2e-9)
    with pytest.raises(MeasureError):
        dco_measure.window_frequency(t, phases[:-5], VDD, 0.3e-9, 0.8e-9)
    with pytest.raises(MeasureError):
        dco_measure.window_frequency(t, phases, VDD, 3e-9, 4e-9)


# FINE LAW AND DNL

T0, DT = 1 / 3.9e9, 2.5e-15   # one LSB shortens the period by about 10 ppm


def fine_table(units=(16,) * 7, lsb=(1, 2, 4, 8)):
    """Measured codes of a ring whose period each element shortens by its weight in LSB."""
    units, lsb = np.array(units, dtype=float), np.array(lsb, dtype=float)
    codes = set(dco_measure.fine_law_codes()) | set(dco_measure.boundary_codes()) | {64, 127}
    return {code: 1 / (T0 - DT * dco_measure.law_value(0.0, lsb, units, code)) for code in codes}


def test_codes_switch_each_element_alone_and_straddle_every_boundary():
    assert dco_measure.fine_law_codes() == [0, 1, 2, 4, 8, 16, 32, 48, 64, 80, 96, 112]
    assert dco_measure.boundary_codes() == [15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112]


def test_fine_law_adds_weights_in_period():
    law = dco_measure.fine_law(fine_table())
    codes = np.arange(128)
    assert law == pytest.approx(1 / (T0 - DT * codes), rel=1e-12)
    # frequency steps grow with f squared, 0.25 % over the range, and the DNL sees that and no more
    from_weights, at_boundaries = dco_measure.fine_dnl(fine_table())
    assert from_weights == pytest.approx(0.00123, abs=1e-4)
    assert 0.0008 < at_boundaries < from_weights


def test_weights_come_back_from_the_measured_codes():
    table = fine_table()
    base, lsb, units = dco_measure.element_weights({code: 1 / f for code, f in table.items()})
    assert base == pytest.approx(T0)
    assert lsb / DT == pytest.approx([-1, -2, -4, -8])
    assert units / DT == pytest.approx([-16] * 7)
    f0, weights = dco_measure.bit_weights(table)
    assert f0 == pytest.approx(1 / T0)
    lsb_hz = DT / T0 ** 2
    assert weights / lsb_hz == pytest.approx([1, 2, 4, 8, 16, 32, 64], rel=2e-3)


def test_a_heavy_unit_gives_a_double_step_and_a_light_one_a_flat_step():
    # unit 3 of 17 LSB: the step 47 to 48 is 2 LSB against a mean of 128/127
    table = fine_table(units=(16, 16, 17, 16, 16, 16, 16))
    from_weights, at_boundaries = dco_measure.fine_dnl(table)
    assert from_weights == pytest.approx(2 * 127 / 128 - 1, abs=3e-3)
    assert at_boundaries == pytest.approx(2 * 127 / 128 - 1, abs=3e-3)
    # unit 6 of 15 LSB: the step 95 to 96 is zero
    table = fine_table(units=(16, 16, 16, 16, 16, 15, 16))
    assert dco_measure.fine_dnl(table) == pytest.approx((1.0, 1.0), abs=3e-3)


def test_a_weak_lsb_shows_in_every_carry():
    # bit 3 of 7 LSB: 7 to 8 is a flat step, 15 to 16 is 2 LSB, against a mean of 126/127
    table = fine_table(lsb=(1, 2, 4, 7))
    from_weights, at_boundaries = dco_measure.fine_dnl(table)
    assert from_weights == pytest.approx(2 * 127 / 126 - 1, abs=3e-3)
    assert at_boundaries == pytest.approx(2 * 127 / 126 - 1, abs=3e-3)


def test_boundary_check_catches_what_the_weights_miss():
    table = fine_table()
    lsb_hz = (table[127] - table[0]) / 127
    table[47] += 0.5 * lsb_hz
    from_weights, at_boundaries = dco_measure.fine_dnl(table)
    assert from_weights == pytest.approx(0.0, abs=2e-3)
    assert at_boundaries == pytest.approx(0.5, abs=3e-3)


def test_fine_law_rejects_missing_codes_and_a_falling_law():
    table = fine_table()
    del table[80]
    with pytest.raises(MeasureError):
        dco_measure.fine_dnl(table)
    falling = {code: 2 / T0 - f for code, f in fine_table().items()}
    with pytest.raises(MeasureError):
        dco_measure.fine_dnl(falling)
    with pytest.raises(MeasureError):
        dco_measure.law_value(T0, np.ones(4), np.ones(7), 128)


def test_fine_range_excess_is_range_less_the_larger_step():
    # band 2 is 140 MHz wide and its larger step is 80 MHz
    assert dco_measure.fine_range_excess(LOW, HIGH, 2) == pytest.approx(60e6)
    with pytest.raises(MeasureError):
        dco_measure.fine_range_excess(LOW, HIGH, 9)


def test_a_short_sweep_window_runs_again_with_wider_segments(tmp_path, monkeypatch):
    margins = []

    def measure(folder, segments, measured, start_indices):
        wide = folder.name.endswith("_wide")
        margins.append((folder.name, segments[2].length))
        if not wide:
            raise dco.dco_measure.MeasureError("only 2 of 10 phases have a whole period")
        return {(0, 0): 1e9}, [1e-9], 0

    monkeypatch.setattr(dco, "measure_sweep", measure)
    found, startups, again, wide = dco.sweep_table(tmp_path, 1)
    assert wide == 1 and found == {(0, 0): 1e9}
    assert [name for name, _ in margins] == ["sweep1", "sweep1_wide"]
    assert margins[1][1] > margins[0][1] * 1.2        # segments sized at 1.5 against 1.15


def test_a_sweep_that_serves_is_not_widened_and_a_wide_miss_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dco, "measure_sweep", lambda folder, *args: ({}, [], 0))
    assert dco.sweep_table(tmp_path, 0)[3] == 0

    def never(folder, *args):
        raise dco.dco_measure.MeasureError("no whole period")

    monkeypatch.setattr(dco, "measure_sweep", never)
    with pytest.raises(dco.dco_measure.MeasureError):
        dco.sweep_table(tmp_path, 0)


def test_rough_period_scales_with_the_margin():
    assert dco.rough_period(10, 0, dco.WIDE_MARGIN) == pytest.approx(
        dco.rough_period(10, 0) * dco.WIDE_MARGIN / dco.MARGIN)


def test_a_short_core_window_runs_again_with_wider_segments(tmp_path, monkeypatch):
    calls = []

    def frequencies(folder, codes, periods, long_codes, name):
        calls.append((folder.name, periods[0]))
        if len(calls) == 1:
            raise dco.dco_measure.MeasureError("only 8 of 10 phases have a whole period")
        return [4e9], [], None, 0

    monkeypatch.setattr(dco, "core_frequencies", frequencies)
    assert dco.run_core(tmp_path / "codes0", [(12, 0)])[0] == [4e9]
    assert [name for name, _ in calls] == ["codes0", "codes0_wide"]
    assert calls[1][1] == pytest.approx(calls[0][1] * dco.WIDE_MARGIN / dco.MARGIN)
    # measured periods are not widened: a short window there fails at once
    calls.clear()
    with pytest.raises(dco.dco_measure.MeasureError):
        monkeypatch.setattr(dco, "core_frequencies", lambda *args: (_ for _ in ()).throw(
            dco.dco_measure.MeasureError("short")))
        dco.run_core(tmp_path / "core", [(12, 0)], periods=[250e-12])


# SUPPLY PUSHING

def test_pushing_is_the_frequency_step_over_the_supply_step():
    # 14 mV moves the ring from 3.96 to 4.04 GHz: 80 MHz over 14 mV
    assert dco_measure.pushing(3.96e9, 4.04e9, 0.693, 0.707) == pytest.approx(80 / 14)
    # a ring that slows with the supply gives a negative figure
    assert dco_measure.pushing(4.04e9, 3.96e9, 0.693, 0.707) == pytest.approx(-80 / 14)


def test_pushing_rejects_supplies_in_the_wrong_order_and_missing_frequencies():
    with pytest.raises(MeasureError):
        dco_measure.pushing(3.96e9, 4.04e9, 0.707, 0.693)
    with pytest.raises(MeasureError):
        dco_measure.pushing(float("nan"), 4.04e9, 0.693, 0.707)
    with pytest.raises(MeasureError):
        dco_measure.pushing(0.0, 4.04e9, 0.693, 0.707)


def test_supply_pushing_runs_the_code_at_both_supplies(tmp_path, monkeypatch):
    calls = []

    def core(folder, codes, periods, long_codes=(), name="dco_codes", supply_scale=1.0):
        calls.append((folder.name, codes, supply_scale))
        return [4e9 * (1 + 2.0 * (supply_scale - 1))], [], None, 0

    monkeypatch.setattr(dco, "run_core", core)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    push, retried = dco.supply_pushing(tmp_path, (43, 40), 4e9)
    assert [scale for _, _, scale in calls] == pytest.approx([0.99, 1.01])
    assert all(codes == [(43, 40)] for _, codes, _ in calls)
    assert calls[0][0] != calls[1][0]
    # 2 % of 4 GHz a 1 % step: 160 MHz over 14 mV
    assert push == pytest.approx(160 / 14) and retried == 0


# WIRE-LOAD RUN

def test_carry_bands_hold_both_sides_of_every_carry():
    assert dco_measure.carry_bands(64, 8) == [7, 8, 15, 16, 23, 24, 31, 32, 39, 40, 47, 48, 55, 56]
    assert dco_measure.carry_bands(16, 4) == [3, 4, 7, 8, 11, 12]
    with pytest.raises(MeasureError):
        dco_measure.carry_bands(8, 8)


def test_nearest_band_interpolates_between_measured_bands():
    bands = [7, 8, 15, 16]
    low = np.array([3.0e9, 3.04e9, 3.6e9, 3.66e9])
    high = low + 0.1e9
    # 3.3 GHz lies between bands 8 and 15 by period
    guess = dco_measure.nearest_band(bands, low, high, 3.35e9)
    assert 9 <= guess <= 13
    assert dco_measure.nearest_band(bands, low, high, 3.05e9) == 7
    with pytest.raises(MeasureError):
        dco_measure.nearest_band(bands, low, high, 5e9)
    with pytest.raises(MeasureError):
        dco_measure.nearest_band([8, 7, 15, 16], low, high, 3.35e9)


def test_overlap_of_measured_pairs_skips_gaps_and_finds_the_worst_in_either_order():
    bands = [7, 8, 15, 16, 17]
    low = np.array([3.00e9, 3.05e9, 3.50e9, 3.58e9, 3.62e9])
    high = low + 0.1e9
    # pairs 7/8 (50 %), 15/16 (20 %), 16/17 (60 %); 8/15 are not adjacent
    share, pair = dco_measure.overlap_min_pairs(bands, low, high)
    assert share == pytest.approx(0.2) and pair == 15
    low[1] = 3.09e9
    share, pair = dco_measure.overlap_min_pairs(bands, low, low + 0.1e9)
    assert share == pytest.approx(0.1) and pair == 7
    with pytest.raises(MeasureError):
        dco_measure.overlap_min_pairs([7, 9], low[:2], high[:2])
    with pytest.raises(MeasureError):
        dco_measure.overlap_min_pairs(bands, low, low)
