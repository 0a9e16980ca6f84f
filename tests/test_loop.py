import numpy as np
import pytest

from hubrotor import measure, model, spice
from hubrotor.benches import loop

GAINS = loop.gains_for(1.46e6)


def ramps(text, vdd):
    values = [float(word) for word in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    rises = times[:-1][(levels[:-1] == 0) & (levels[1:] == vdd)]
    falls = times[:-1][(levels[:-1] == vdd) & (levels[1:] == 0)]
    return rises, falls


# REFERENCE PLAN
def test_reference_source_fast_then_reference_halves():
    edges = loop.fast_edges(6, 3) + [4e-9 + index * loop.T_REF for index in range(3)]
    rises, falls = ramps(loop.reference_source(edges, 0.7), 0.7)
    assert rises == pytest.approx(edges, abs=1e-15)
    highs = falls - rises
    assert highs[:3] == pytest.approx([loop.WRITE_PERIOD / 2] * 3)
    assert highs[3:5] == pytest.approx([loop.FAST_PERIOD / 2] * 2)
    assert highs[6:] == pytest.approx([loop.T_REF / 2] * 3)


def test_reference_source_refuses_crowded_edges():
    with pytest.raises(loop.LoopError):
        loop.reference_source([1e-9, 1.1e-9, 2e-9], 0.7)


def test_phase_plan_runs_past_the_first_divider_edge():
    plan = loop.phase_plan(40, 64.0, GAINS, 4e9)
    enable = loop.programming(40, 64.0, GAINS)[1]
    release = plan.edges[enable + loop.RELEASE_EDGES]
    assert plan.stop - release > 8 / 4e9 + 0.5e-9
    assert plan.edges[-1] >= plan.stop
    assert (enable, model.CTRL, model.DCO_EN) in plan.writes


def test_locked_plan_closes_on_the_given_edge():
    closing = 14.123e-9
    plan = loop.locked_plan(40, 64.0, GAINS, closing)
    assert plan.edges[plan.close] == closing
    assert np.diff(plan.edges[plan.close:]) == pytest.approx([loop.T_REF] * (len(plan.edges) - plan.close - 1))
    assert plan.edges[plan.close] - plan.edges[plan.close - 1] >= loop.FAST_PERIOD
    writes = {cycle: (address, value) for cycle, address, value in plan.writes}
    assert writes[plan.close] == (model.CTRL, model.DCO_EN | model.LOOP_EN | model.FF_EN)
    assert writes[plan.close - loop.MONITOR_LEAD] == (model.CTRL, model.DCO_EN | model.MON_GO)
    assert plan.reads == [(plan.close + 1, model.MON_COUNT_LO)]
    assert plan.stop == pytest.approx(closing + loop.WINDOW_CYCLES * loop.T_REF + loop.RUN_TAIL)
    text = plan.regwrites()
    assert len(text.splitlines()) > len(plan.writes)


def test_locked_plan_holds_two_cycles_after_closing():
    plan = loop.locked_plan(40, 64.0, GAINS, 14.123e-9, spread=True)
    writes = {cycle: value for cycle, address, value in plan.writes if address == model.CTRL}
    hold = writes[plan.close + loop.HOLD_AFTER]
    assert hold & model.HOLD and hold & model.ROT_UNLOCKED and hold & model.SPREAD_EN
    assert not writes[plan.close] & model.HOLD
    assert plan.reads == []


def test_locked_plan_runs_on_for_the_jitter_after_hold():
    plan = loop.locked_plan(40, 64.0, GAINS, 14.123e-9, spread=True)
    hold = plan.edges[plan.close + loop.HOLD_AFTER]
    assert plan.stop - hold > 2 * loop.T_REF + loop.JITTER_CYCLES / loop.HOLD_TARGET
    assert plan.edges[-1] >= plan.stop
    assert len(loop.window_edges(np.array(plan.edges) + 20e-12, plan, spread=True)) == loop.SPREAD_CYCLES + 1


def test_locked_plan_closes_after_the_release():
    enable = loop.programming(40, 64.0, GAINS)[1]
    release = loop.fast_edges(enable + loop.RELEASE_EDGES + 1, enable)[-1]
    with pytest.raises(loop.LoopError):
        loop.locked_plan(40, 64.0, GAINS, release + 0.2e-9, spread=True)
    assert loop.locked_plan(40, 64.0, GAINS, release + 2e-9, spread=True).close > enable + loop.RELEASE_EDGES


def test_locked_plan_needs_room_for_the_monitor():
    with pytest.raises(loop.LoopError):
        loop.locked_plan(40, 64.0, GAINS, loop.fast_edges(20, 13)[-1])


def test_gains_are_the_window_gains_for_good():
    slow = loop.gains_for(2.92e6)
    spread = loop.gains_for(1.46e6, spread=True)
    assert GAINS["acq_cycles"] == 0xFFFF
    assert GAINS["kp_acq"] == GAINS["kp"] and GAINS["ki_acq"] == GAINS["ki"]
    assert GAINS["kp_acq"] / 256 * 1.46e6 == pytest.approx(2e6, rel=0.01)
    assert GAINS["ki_acq"] / 65536 * 1.46e6 == pytest.approx(0.1e6, rel=0.01)
    assert spread["kp_acq"] / 256 * 1.46e6 == pytest.approx(1e6, rel=0.01)
    assert slow["kp_acq"] == pytest.approx(GAINS["kp_acq"] / 2, abs=1)


# PHASE OF THE CLOSING EDGE
def test_closing_edge_puts_the_divider_ahead():
    divider, delay = 13.5e-9, 17e-12
    start = loop.closing_edge(divider, delay)
    assert start + delay - divider == pytest.approx(loop.START_ERROR)
    assert loop.closing_edge(divider, delay, -3e-12) + delay - divider == pytest.approx(-3e-12)


def test_reference_delay_of_known_crossings():
    edges = np.array(loop.fast_edges(8, 4))
    assert loop.reference_delay(edges + 23e-12, edges) == pytest.approx(23e-12)
    with pytest.raises(loop.LoopError):
        loop.reference_delay(edges[:2] + 23e-12, edges)
    with pytest.raises(loop.LoopError):
        loop.reference_delay(edges + np.linspace(0, 20e-12, edges.size), edges)


def test_first_divider_edge_after_release():
    assert loop.first_divider_edge([1e-9, 5e-9, 9e-9], 4e-9) == 5e-9
    with pytest.raises(loop.LoopError):
        loop.first_divider_edge([1e-9], 4e-9)


def test_phase_plan_holds_each_code_after_the_first_divider_edge():
    bare = loop.phase_plan(40, 64.3, GAINS, 4e9)
    plan = loop.phase_plan(40, 64.3, GAINS, 4e9, codes=[62, 63, 64, 65])
    writes = [(cycle, value) for cycle, address, value in plan.writes if address == model.FINE_PRESET]
    assert [value for _, value in writes] == [round(64.3 * 256), 62 << 8, 63 << 8, 64 << 8, 65 << 8]
    assert plan.edges[writes[1][0]] >= bare.stop - loop.RUN_TAIL
    assert np.diff([cycle for cycle, _ in writes[1:]]).tolist() == [loop.PRESET_SPAN] * 3
    assert [code for code, _, _ in plan.holds] == [62, 63, 64, 65]
    for (cycle, _), (_, start, stop) in zip(writes[1:], plan.holds):
        assert start == pytest.approx(plan.edges[cycle] + loop.PRESET_SETTLE)
        assert stop - start == pytest.approx(loop.PRESET_SPAN * loop.FAST_PERIOD + loop.CODE_DELAY
                                             - loop.PRESET_SETTLE)
    assert plan.stop == pytest.approx(plan.holds[-1][2] + loop.RUN_TAIL)
    assert plan.edges[-1] >= plan.stop


def test_preset_codes_reach_two_below_and_one_above():
    assert loop.preset_codes(64.3) == [62, 63, 64, 65]
    assert loop.preset_codes(1.5) == [0, 1, 2]


def test_held_frequency_of_a_jittered_clock():
    edges = 1e-9 + np.arange(12) / 4.001e9 + np.resize([0.1e-12, -0.1e-12], 12)
    assert loop.held_frequency(edges, 0.9e-9, 4e-9) == pytest.approx(4.001e9, rel=50e-6)
    with pytest.raises(loop.LoopError):
        loop.held_frequency(edges, 1.9e-9, 2.6e-9)


def test_preset_law_between_and_beyond_the_held_codes():
    law = loop.PresetLaw([65, 63, 64], [4.002e9, 3.999e9, 4.0005e9])
    assert law.preset(4.0e9) == pytest.approx(63 + 1 / 1.5)
    assert law.frequency(63.5) == pytest.approx(3.99975e9)
    assert law.preset(4.0035e9) == pytest.approx(66.0)
    assert law.preset(3.9975e9) == pytest.approx(62.0)
    assert law.bracketed(64.9) and not law.bracketed(62.5)
    assert law.step() == pytest.approx(1.5e6)
    with pytest.raises(loop.LoopError):
        loop.PresetLaw([63, 64], [4.0e9, 3.9e9])
    with pytest.raises(loop.LoopError):
        loop.PresetLaw([63, 65], [4.0e9, 4.1e9])


def test_quantised_preset_is_whole_in_q8():
    assert loop.quantised(64.3) * 256 == round(64.3 * 256)


def test_hold_gain_brings_the_preset_to_the_hold_code():
    law = loop.PresetLaw([50, 51], [loop.HOLD_TARGET - 0.5e6, loop.HOLD_TARGET + 1e6])
    gain = loop.hold_gain(64.0, law)
    hold = 64.0 - loop.feed_forward_step(gain) / 256
    assert law.frequency(hold) == pytest.approx(loop.HOLD_TARGET, abs=20e3)
    with pytest.raises(loop.LoopError):
        loop.hold_gain(49.0, law)


# DITHER AND ROTATION RESIDUE
def clock_events(rises, high=0.1e-9):
    times = np.sort(np.r_[rises, np.asarray(rises) + high])
    return times, np.resize([1.0, 0.0], times.size)


def test_closing_dither_from_the_preset_write():
    plan = loop.locked_plan(40, 64.3, GAINS, 14.123e-9)
    edges = np.array(plan.edges) + 20e-12
    clock = clock_events(edges)
    write = [cycle for cycle, address, _ in plan.writes if address == model.FINE_PRESET][0]
    falls = clock[0][clock[1] == 0]
    opened = falls[(falls > edges[write]) & (falls < edges[plan.close + 1])]
    residue, codes = measure.open_loop_dither(round(64.3 * 256), opened.size - 1)
    code_times = np.r_[0.0, opened[1:] + 30e-12]
    code_values = np.r_[64, codes]
    events = {"clk_ref": clock}
    for bit in range(7):
        events[f"dfine{bit}"] = (code_times, (code_values >> bit) & 1)
    assert loop.closing_dither(events, plan, round(64.3 * 256), edges[plan.close + 1]) == residue
    # one code off the rebuilt dither stops the check
    code_values[5] += 1
    for bit in range(7):
        events[f"dfine{bit}"] = (code_times, (code_values >> bit) & 1)
    with pytest.raises(loop.LoopError):
        loop.closing_dither(events, plan, round(64.3 * 256), edges[plan.close + 1])


def test_preset_updates_count_the_edges_from_the_write_to_closing():
    plan = loop.locked_plan(40, 64.3, GAINS, 14.123e-9)
    write = [cycle for cycle, address, _ in plan.writes if address == model.FINE_PRESET][0]
    assert loop.preset_updates(plan) == plan.close - write
    later = loop.locked_plan(40, 64.3, GAINS, 14.123e-9 + 3 * loop.WRITE_PERIOD, pause=3)
    assert later.close == plan.close + 3
    assert loop.preset_updates(later) == loop.preset_updates(plan) + 3
    with pytest.raises(loop.LoopError):
        loop.preset_updates(loop.Plan(plan.edges, [], close=plan.close))


def test_pause_delays_the_enable_and_the_closing_edge_alike():
    plan = loop.locked_plan(40, 64.3, GAINS, 14.123e-9)
    later = loop.locked_plan(40, 64.3, GAINS, 14.123e-9 + 5 * loop.WRITE_PERIOD, pause=5)
    enable = [cycle for cycle, _, value in plan.writes if value == model.DCO_EN][0]
    moved = [cycle for cycle, _, value in later.writes if value == model.DCO_EN][0]
    assert moved == enable + 5
    assert later.edges[moved] - plan.edges[enable] == pytest.approx(5 * loop.WRITE_PERIOD)
    assert later.edges[later.close] - plan.edges[plan.close] == pytest.approx(5 * loop.WRITE_PERIOD)


def test_replay_pause_gives_the_model_the_transistors_residue():
    plan = loop.locked_plan(40, 64.3, GAINS, 14.123e-9)
    code = round(64.3 * 256)                              # fraction 77 of 256
    updates = loop.preset_updates(plan)
    own = measure.open_loop_dither(code, updates)[0]
    assert loop.replay_pause(plan, code, own) == 0
    # a residue three updates on needs three idle edges, and one three updates back needs the rest of the cycle
    assert loop.replay_pause(plan, code, measure.open_loop_dither(code, updates + 3)[0]) == 3
    assert loop.replay_pause(plan, code, (own - 3 * 77) % 256) == 253
    # a whole preset never moves the residue, and an odd residue can't come from an even fraction
    assert loop.replay_pause(plan, 64 * 256, 0) == 0
    with pytest.raises(loop.LoopError):
        loop.replay_pause(plan, 64 * 256, 5)
    with pytest.raises(loop.LoopError):
        loop.replay_pause(plan, 64 * 256 + 2, 1)


def test_rotation_residue_of_four_rotations_in_five():
    rotation = np.array([0, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1])
    residue = loop.rotation_residue(rotation, period=250e-12) * 1e12
    tenth = 25.0
    raw = np.array([0.8 * cycles - before for cycles, before in
                    zip(range(1, 8), [1, 2, 3, 4, 4, 5, 6])]) * tenth
    assert residue[:5] == pytest.approx([0] * 5)
    assert residue[5:] == pytest.approx(raw - raw.mean())
    with pytest.raises(loop.LoopError):
        loop.rotation_residue(np.zeros(8))
    with pytest.raises(loop.LoopError):
        loop.rotation_residue(np.array([0, 0, 0, 0, 0, 1, 1, 1]))


def test_mean_frequency_of_a_fractional_preset():
    fit = model.Fit(f_band=3.9e9, k_fine=1e6, coarse_step=60e6, band=40)
    assert loop.mean_frequency(fit, 64.25) == pytest.approx(3.9e9 + 64.25e6)


# FEED-FORWARD
def test_hold_feed_forward_found_at_the_code_step():
    step = (800 * GAINS["ff_gain"] + 128) >> 8
    unfed = np.array([64, 63, 65, 64, 63, 64, 65], dtype=float)
    fine = np.floor(unfed - np.array([0, 0, 0, step / 2, step, step, step]) / 256 + 0.5)
    feed_forward = loop.hold_feed_forward(fine, GAINS["ff_gain"], unfed)
    assert feed_forward.tolist() == [0, 0, 0, (step + 1) // 2, step, step, step]
    # a code one LSB under the unfed code is dither, not feed-forward
    with pytest.raises(loop.LoopError):
        loop.hold_feed_forward(unfed - 1, GAINS["ff_gain"], unfed)
    # a drop before the hold write is not the hold's step
    early = np.floor(unfed - np.array([step, 0, 0, 0, step / 2, step, step]) + 0.5)
    assert loop.hold_feed_forward(early, GAINS["ff_gain"], unfed)[:4] == pytest.approx([0, 0, 0, 0])
    with pytest.raises(loop.LoopError):
        loop.hold_feed_forward(fine[:-1], GAINS["ff_gain"], unfed)


# HOLD ENTRY STEP
def stepped_clock(before, after, change=2e-9, stop=5e-9):
    edges = list(np.arange(0, change, before))
    while edges[-1] < stop:
        edges.append(edges[-1] + after)
    return np.array(edges)


def test_period_step_of_a_slower_clock_after_entry():
    clk = stepped_clock(250e-12, 251.25e-12)
    assert loop.period_step(clk, 0.1e-9, 2.5e-9) == pytest.approx(1.25e-12, rel=1e-6)
    assert loop.period_step(clk, 2.5e-9, 0.1e-9) == pytest.approx(-1.25e-12, rel=1e-6)


def test_period_step_needs_edges_in_both_spans():
    clk = stepped_clock(250e-12, 251.25e-12)
    with pytest.raises(loop.LoopError):
        loop.period_step(clk, 0.1e-9, 4.8e-9)
    with pytest.raises(loop.LoopError):
        loop.period_step(clk[:2], 0.0, 2.5e-9)


# AGREEMENT
def test_phase_agreement_of_a_known_slew_and_crossing():
    window = np.arange(13) * loop.T_REF
    errors = np.r_[np.linspace(-9e-12, 3.5e-12, 6), np.resize([-1e-12, 1e-12], 7)]
    slower = np.r_[np.linspace(-9e-12, 1e-12, 6), np.resize([3e-12, -3e-12], 7)]
    result = loop.agreement(window, window + slower, None, window, errors, None, spread=False)
    assert result["slew_ps_per_edge"] == pytest.approx(2.5)
    assert result["model_slew_ps_per_edge"] == pytest.approx(2.0)
    assert result["crossing_edge"] == pytest.approx(3.6)
    assert result["model_crossing_edge"] == pytest.approx(4.5)
    assert result["phase_step_error_pct"] == pytest.approx(25.0)
    assert result["phase_step_rms_pct"] > 25


def test_phase_agreement_of_a_model_that_never_crosses_gives_no_figure(capsys):
    window = np.arange(13) * loop.T_REF
    errors = np.r_[np.linspace(-9e-12, 3.5e-12, 6), np.resize([-1e-12, 1e-12], 7)]
    result = loop.agreement(window, window - 9e-12 - np.arange(13) * 1e-12, None, window, errors, None, spread=False)
    assert "phase_step_error_pct" not in result
    assert "phase_step_rms_pct" in result
    assert "not compared" in capsys.readouterr().out


def test_frequency_agreement_of_a_known_offset():
    window = np.arange(12) * loop.T_REF
    transistors = np.arange(0, 12 * loop.T_REF, 1 / 3.98e9)
    slower = np.arange(0, 12 * loop.T_REF, 1 / (3.98e9 - 4e6))
    result = loop.agreement(window, None, slower, window, None, transistors, spread=True)
    assert result["frequency_step_error_pct"] == pytest.approx(20.0, rel=1e-3)
    result = loop.agreement(window, None, transistors, window, None, slower, spread=True)
    assert result["frequency_step_error_pct"] == pytest.approx(20.0, rel=1e-3)


# MODEL EDGES
def test_replay_deck_keeps_every_point_and_writes_the_pair(tmp_path):
    text = loop.replay_deck(tmp_path).read_text()
    assert ".options interp" not in text
    assert ".save ndco#xf ndco#yf ref_source" in text
    assert text.index("wrdata replay.dat") < text.index("echo model_done = 1")


def test_replay_deck_refuses_a_deck_it_does_not_know(monkeypatch, tmp_path):
    changed = tmp_path / "loop.sp"
    changed.write_text(model.DECK.read_text().replace(".options interp\n", ""))
    monkeypatch.setattr(loop.model, "DECK", changed)
    with pytest.raises(loop.LoopError):
        loop.replay_deck(tmp_path)


def test_dco_crossings_of_a_turning_pair():
    t = np.arange(0, 1e-9, 2.5e-12)
    angle = 2 * np.pi * 4e9 * (t - 3e-12) + 0.1
    times, phases = loop.dco_crossings(t, np.cos(angle), np.sin(angle))
    expected = 3e-12 + (np.arange(1, times.size + 1) - 0.1 / (2 * np.pi) * 10) / 4e10
    assert times == pytest.approx(expected, abs=1e-16)
    assert list(phases[:12]) == [1, 2, 3, 4, 5, 6, 7, 8, 9, 0, 1, 2]


def test_dco_crossings_refuse_a_pair_sampled_too_coarsely():
    t = np.arange(0, 1e-9, 40e-12)
    angle = 2 * np.pi * 4e9 * t
    with pytest.raises(loop.LoopError):
        loop.dco_crossings(t, np.cos(angle), np.sin(angle))


def test_edges_moved_onto_their_crossings():
    crossings = np.array([100e-12, 125e-12, 150e-12])
    edges = crossings[[0, 2]] + 17e-12 + np.array([0.05e-12, loop.REPLAY_STEP])
    assert loop.moved_onto(edges, crossings, 17e-12, "divider") == pytest.approx(crossings[[0, 2]] + 17e-12,
                                                                                 abs=1e-18)
    with pytest.raises(loop.LoopError):
        loop.moved_onto(crossings[[1]] + 17e-12 + 1e-12, crossings, 17e-12, "divider")
    with pytest.raises(loop.LoopError):
        loop.moved_onto(np.array([90e-12]), crossings, 1e-12, "divider")
    with pytest.raises(loop.LoopError):
        loop.moved_onto(np.array([]), crossings, 1e-12, "divider")


def test_cycle_frequencies_need_edges():
    with pytest.raises(loop.LoopError):
        loop.cycle_frequencies(np.array([1e-9, 2e-9]), np.array([0.0, 4e-9]))


def test_level_at_needs_the_signal():
    events = {"dearly": (np.array([0.0, 2e-9]), np.array([0.0, 1.0]))}
    assert list(loop.level_at(events, "dearly", np.array([1e-9, 3e-9]))) == [0, 1]
    with pytest.raises(loop.LoopError):
        loop.level_at(events, "drot", np.array([1e-9]))
    unknown = {"dearly": (np.array([0.0]), np.array([np.nan]))}
    with pytest.raises(loop.LoopError):
        loop.level_at(unknown, "dearly", np.array([1e-9]))


# TRTOL RETRY
def fake_runs(monkeypatch, tmp_path, outcomes):
    """run_deck stand-in: each call takes the next outcome ("ok", "small" or "other") and records its settings."""
    calls = []

    def run_deck(deck, folder, name=None, params=None, settings=()):
        calls.append((folder.name, list(settings)))
        outcome = outcomes[len(calls) - 1]
        if outcome != "ok":
            text = "doAnalyses: TRAN:  Timestep too small" if outcome == "small" else "Error: singular matrix"
            (folder / f"{name}.log").write_text(text)
            raise spice.SimulationError(f"{name}: {text}")
        return "loop_done = 1"

    monkeypatch.setattr(loop, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(loop, "LOGIC", tmp_path / "logic.so")
    (tmp_path / "logic.so").write_text("")
    monkeypatch.setattr(loop.spice, "run_deck", run_deck)
    monkeypatch.setattr(loop.spice, "read_wrdata", lambda path, columns: (np.zeros(2), np.zeros((2, 8))))
    monkeypatch.setattr(loop.model, "read_vcd", lambda path: {})
    return calls


def test_run_transistors_retries_at_trtol_1_after_a_step_stop(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["small", "ok"])
    plan = loop.phase_plan(40, 64.0, GAINS, 4e9)
    *_, retried = loop.run_transistors(tmp_path / "phase", "loop_phase", plan, 0.7)
    assert retried == 1
    assert calls == [("phase", [f"set xtrtol={loop.FIT_TRTOL}"]), ("phase_trtol1", [])]


def test_run_transistors_keeps_the_fit_trtol_when_it_runs(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["ok"])
    plan = loop.phase_plan(40, 64.0, GAINS, 4e9)
    *_, retried = loop.run_transistors(tmp_path / "phase", "loop_phase", plan, 0.7)
    assert retried == 0 and calls == [("phase", [f"set xtrtol={loop.FIT_TRTOL}"])]


def test_run_transistors_at_trtol_1_alone_and_other_failures_raise(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["ok"])
    plan = loop.phase_plan(40, 64.0, GAINS, 4e9)
    *_, retried = loop.run_transistors(tmp_path / "locked", "loop_locked", plan, 0.7, fit_trtol=False)
    assert retried == 1 and calls == [("locked_trtol1", [])]
    calls = fake_runs(monkeypatch, tmp_path, ["small", "ok"])
    *_, retried = loop.run_transistors(tmp_path / "back", "loop_locked", plan, 0.7, fit_trtol=False)
    assert retried == 0 and calls == [("back_trtol1", []), ("back", [f"set xtrtol={loop.FIT_TRTOL}"])]
    fake_runs(monkeypatch, tmp_path, ["other"])
    with pytest.raises(spice.SimulationError):
        loop.run_transistors(tmp_path / "other", "loop_locked", plan, 0.7)
    fake_runs(monkeypatch, tmp_path, ["small", "small"])
    with pytest.raises(spice.SimulationError):
        loop.run_transistors(tmp_path / "twice", "loop_locked", plan, 0.7)


def made_up_ring(period_56=281.7e-12, per_band=7.3e-12, per_lsb=0.0977e-12):
    """A ring whose period falls linearly with band and fine code, like the DCO at ss with doubled wire loads:
    4.000 GHz lies in band 60, above the scan's upper bands, where the frequency steps grow."""
    def period(band, fine):
        return period_56 - (band - 56) * per_band - (fine - 64) * per_lsb
    return period


def fake_fit_runs(monkeypatch, period):
    laws = []

    def measure_codes(folder, codes):
        return [1 / period(band, fine) / 1e9 for band, fine in codes]

    def measure_fine_law(folder, band):
        laws.append(band)
        f0 = 1 / period(band, 0)
        weights = [1 / period(band, 1 << bit) - f0 for bit in range(7)]
        return f0, weights

    monkeypatch.setattr(loop.dco_bench, "measure_codes", measure_codes)
    monkeypatch.setattr(loop.dco_bench, "measure_fine_law", measure_fine_law)
    return laws


def test_fit_finds_a_band_above_the_scan_with_fine_margin(monkeypatch, tmp_path):
    period = made_up_ring()
    laws = fake_fit_runs(monkeypatch, period)
    fit = loop.fit_band(tmp_path, 4.0e9)
    assert fit.band == 60 and len(laws) <= 2
    assert loop.FINE_MARGIN <= fit.preset(4.0e9) <= 127 - loop.FINE_MARGIN
    assert 1 / period(60, fit.preset(4.0e9)) == pytest.approx(4.0e9, rel=2e-3)


def test_fit_finds_a_low_band_and_fails_where_no_band_reaches(monkeypatch, tmp_path):
    # the same ring 2.4 times faster puts 4.000 GHz in band 12
    fast = made_up_ring(281.7e-12 / 2.4, 7.3e-12 / 2.4, 0.0977e-12 / 2.4)
    fake_fit_runs(monkeypatch, fast)
    fit = loop.fit_band(tmp_path, 4.0e9)
    assert loop.FINE_MARGIN <= fit.preset(4.0e9) <= 127 - loop.FINE_MARGIN and fit.band < 20
    # a ring too slow for 4.000 GHz in its top band
    fake_fit_runs(monkeypatch, made_up_ring(281.7e-12 * 1.3))
    with pytest.raises(loop.LoopError):
        loop.fit_band(tmp_path, 4.0e9)


# SUPPLY STEP
def test_supply_step_move_per_mv():
    errors = np.array([10, 5, 2, 2, 8, 12, 6]) * 1e-12
    figures = loop.supply_step_figures(errors, 2.0)
    assert figures["supply_phase_move_ps_per_mv"] == pytest.approx(5.0)
    assert figures["supply_phase_error_5_ps"] == pytest.approx(12.0)


def test_supply_step_keeps_the_sign_of_the_larger_move():
    later = np.array([10, 5, 2, 2, -12, 12, 6]) * 1e-12
    assert loop.supply_step_figures(later, 1.0)["supply_phase_move_ps_per_mv"] == pytest.approx(-14.0)
    earlier = np.array([10, 5, 2, 2, 12, -12, 6]) * 1e-12
    assert loop.supply_step_figures(earlier, 1.0)["supply_phase_move_ps_per_mv"] == pytest.approx(-14.0)


@pytest.mark.parametrize("errors", [np.array([1, 2, 3, 4]) * 1e-12, np.array([1, 2, 3, np.nan, 5, 6]) * 1e-12])
def test_supply_step_short_or_unknown_fails(errors):
    with pytest.raises(loop.LoopError):
        loop.supply_step_figures(errors, 1.0)


def test_supply_source_plain_or_stepped():
    plan = loop.locked_plan(40, 64.0, GAINS, 20e-9)
    assert loop.supply_source(plan, 0.0) == "vsupply supply 0 {vdd}\n"
    stepped = loop.supply_source(plan, 1e-3)
    at = plan.edges[plan.close + loop.SUPPLY_STEP_AFTER] + loop.T_REF / 4
    assert f"{at:.6e} {{vdd}} {at + 20e-12:.6e} {{vdd+1.000000e-03}}" in stepped


def test_progress_names_the_stage_and_its_cpu(capsys):
    loop.progress("fit", {"fit": 120.4})
    loop.progress("model settling run", {"fit": 120.4, "model": 300.2})
    lines = capsys.readouterr().out.splitlines()
    assert all(" = " not in line for line in lines)
    assert lines == ["loop: fit done in 120 CPU s (120 s so far)",
                                         "loop: model settling run done in 300 CPU s (421 s so far)"]

