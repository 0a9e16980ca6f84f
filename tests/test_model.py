import shutil
import subprocess

import numpy as np
import pytest

from hubrotor import model, spice

T_DCO = 250e-12


def vcd_text(signals, scale="1 fs"):
    """An eprvcd-style file from {name: [(time_fs, value)]}."""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$date today $end", f"$timescale {scale} $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{signals[name][0][1]}{codes[name]}" for name in signals]
    lines.append("$end")
    changes = sorted((when, name, value) for name, seq in signals.items() for when, value in seq[1:])
    for when, name, value in changes:
        lines += [f"#{when}", f"{value}{codes[name]}"]
    return "\n".join(lines) + "\n"


# EVENT FILE
def test_read_vcd_times_and_values(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(vcd_text({"clk": [(0, 0), (1000, 1), (3000, 0), (5000, 1)], "div": [(0, 1), (2000, "x")]},
                             scale="1 ps"))
    events = model.read_vcd(path)
    times, values = events["clk"]
    assert times == pytest.approx([0, 1e-9, 3e-9, 5e-9])
    assert list(values) == [0, 1, 0, 1]
    assert np.isnan(events["div"][1][1])
    assert model.rising_edges(events["clk"]) == pytest.approx([1e-9, 5e-9])


def test_read_vcd_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_vcd(tmp_path / "none.vcd")
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("model_done = 1\n0 1 2\n")
    with pytest.raises(model.ModelError):
        model.read_vcd(garbled)
    unit = tmp_path / "unit.vcd"
    unit.write_text(vcd_text({"clk": [(0, 0), (5, 1)]}, scale="1 xs"))
    with pytest.raises(model.ModelError):
        model.read_vcd(unit)


def test_bus_takes_bit_order_from_names(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(vcd_text({"fine0": [(0, 0), (10, 1)], "fine1": [(0, 1), (10, 1)], "fine2": [(0, 0), (10, 1)]}))
    events = model.read_vcd(path)
    assert model.bus_at(events, "fine", 3, np.array([5e-15, 20e-15])) == pytest.approx([2, 7])


# PHASE AND FREQUENCY
def test_phase_error_sign_is_positive_when_div_lags():
    reference = np.arange(10) * 4e-9
    assert model.phase_errors(reference, reference + 12e-12) == pytest.approx(np.full(10, 12e-12))
    assert model.phase_errors(reference, reference - 7e-12) == pytest.approx(np.full(10, -7e-12))


def test_phase_error_rejects_empty_edges():
    with pytest.raises(model.ModelError):
        model.phase_errors(np.arange(4) * 4e-9, np.array([]))


def test_line_frequency_of_known_clocks_and_a_limit_cycle():
    edges = np.arange(600) * T_DCO
    assert model.line_frequency(edges, 0, 124e-9) == pytest.approx(4e9, rel=1e-9)
    assert model.line_frequency(edges[::2], 0, 124e-9) == pytest.approx(2e9, rel=1e-9)
    assert model.line_frequency(edges * (1 + 200e-6), 0, 124e-9) == pytest.approx(4e9 / (1 + 200e-6), rel=1e-9)
    # a +-5 ps limit cycle of 4 ns with the window's ends on opposite sides
    swing = np.where((edges // 4e-9) % 2 == 0, 5e-12, -5e-12)
    swung = edges + swing
    start, stop = 0.0, 31 * 4e-9 + 0.5e-9
    inside = swung[(swung >= start) & (swung <= stop)]
    assert abs((inside.size - 1) / (inside[-1] - inside[0]) / 4e9 - 1) > 70e-6    # the end edges alone
    assert abs(model.line_frequency(swung, start, stop) / 4e9 - 1) < 10e-6


def test_line_frequency_refuses_few_or_garbled_edges():
    edges = np.arange(100) * T_DCO
    with pytest.raises(model.ModelError):
        model.line_frequency(edges, 1, 2)
    with pytest.raises(model.ModelError):
        model.line_frequency(edges[::-1], 0, 1e-6)
    garbled = edges.copy()
    garbled[10] = np.nan
    with pytest.raises(model.ModelError):
        model.line_frequency(garbled, 0, 1e-6)


def loop_edges(errors, frequency=4e9):
    reference = np.arange(len(errors)) * 4e-9
    dco = np.arange(0, reference[-1] + 4e-9, 1 / frequency)
    return reference, reference + np.asarray(errors), dco


def test_lock_needs_every_edge_inside_the_window():
    inside = np.full(40, 3e-12)
    reference, divider, dco = loop_edges(inside)
    figures = model.lock_figures(reference, divider, dco, 4e9)
    assert figures["locked"] == 1
    assert figures["phase_error_ps"] == pytest.approx(3.0)
    for position in (10, 30):
        errors = inside.copy()
        errors[position] = -45e-12
        errors[40 - position] = 20e-12
        figures = model.lock_figures(*loop_edges(errors), 4e9)
        assert figures["locked"] == 0
        assert figures["phase_error_max_ps"] == pytest.approx(45.0)


def test_lock_needs_the_frequency_on_target():
    reference, divider, _ = loop_edges(np.zeros(40))
    dco = np.arange(0, reference[-1], 1 / 4.0008e9)
    figures = model.lock_figures(reference, divider, dco, 4e9)
    assert figures["frequency_ppm"] == pytest.approx(200, abs=2)
    assert figures["locked"] == 0


def test_lock_rejects_a_short_run():
    with pytest.raises(model.ModelError):
        model.lock_figures(*loop_edges(np.zeros(20)), 4e9)


def test_settle_time_is_the_last_exit_from_the_window():
    errors = np.concatenate([np.linspace(30e-12, 0, 20), np.zeros(40)])
    errors[25] = 6e-12
    reference, divider, _ = loop_edges(errors)
    assert model.settle_time(reference, divider, 5e-12) == pytest.approx(reference[26])
    assert model.settle_time(reference, divider, 40e-12) == pytest.approx(reference[0])
    assert np.isnan(model.settle_time(reference[:30], divider, 1e-15))


# STIMULUS
def test_register_write_is_set_up_half_a_cycle_early_msb_first():
    text = model.register_writes([(10, model.KI, 0x0102)], 20)
    lines = text.splitlines()
    assert lines[0].split()[1:3] == ["0s", "0s"]
    write = lines[2].split()
    assert float(write[0]) == pytest.approx(model.REF_DELAY + 9.5 * model.T_REF)
    assert write[1:3] == ["1s", "1s"]
    assert write[3:9] == ["0s", "0s", "0s", "1s", "0s", "0s"]
    data = "".join("1" if bit == "1s" else "0" for bit in write[9:])
    assert int(data, 2) == 0x0102
    assert lines[3].split()[2] == "0s"


def test_register_writes_follow_the_moved_reference():
    text = model.register_writes([(10, model.KP, 1), (30, model.CTRL, 3)], 40, shift_cycle=20, shift=300e-12)
    times = [float(line.split()[0]) for line in text.splitlines()]
    assert times[2] == pytest.approx(model.REF_DELAY + 9.5 * model.T_REF)
    assert times[4] == pytest.approx(model.REF_DELAY + 29.5 * model.T_REF + 300e-12)


def test_register_writes_reject_overlap_and_overrun():
    with pytest.raises(model.ModelError):
        model.register_writes([(10, model.KP, 1), (10, model.KI, 2)], 40)
    with pytest.raises(model.ModelError):
        model.register_writes([(50, model.KP, 1)], 40)
    with pytest.raises(model.ModelError):
        model.register_writes([(10, model.KP, 1 << 16)], 40)


def test_start_error_follows_the_rest_phase():
    early = model.start_error(4e9, theta_rest=0.15708)
    later = model.start_error(4e9, theta_rest=0.15708 - 2 * np.pi * 0.1)
    assert later - early == pytest.approx(25e-12, abs=0.01e-12)
    assert 0 < early - sum(model.DELAYS[name] for name in ("logic_delay", "mux_delay", "div_delay")) < 1.5 * T_DCO


def test_fit_preset_and_bad_fit():
    fit = model.as_fit({"f_band": 3.9424e9, "k_fine": 0.9e6, "coarse_step": 67e6, "band": 32})
    assert fit.preset(4e9) == pytest.approx(64.0)
    assert model.as_fit(dict(fit.__dict__, fine_preset=70.5)).preset(4e9) == 70.5
    with pytest.raises(model.ModelError):
        model.as_fit({"f_band": 3.9e9, "k_fine": 0.9e6})


# FINE LAW
BINARY = [0.9e6 * (1 << bit) for bit in range(7)]


def test_bit_weights_give_the_law_and_its_inverse():
    line = model.Fit(3.9424e9, 0.9e6, 67e6, 32)
    weighted = model.Fit(3.9424e9, 0.9e6, 67e6, 32, fine_weights=BINARY)
    codes = np.arange(128)
    assert weighted.frequency(codes) == pytest.approx(line.frequency(codes), rel=1e-12)
    assert weighted.frequency(64, coarse=33) == pytest.approx(3.9424e9 + 67e6 + 64 * 0.9e6)
    assert weighted.preset(4e9) == pytest.approx(64.0)
    assert weighted.preset(4e9 + 0.45e6) == pytest.approx(64.5)


def test_a_heavy_bit_moves_the_preset_and_the_step():
    weights = list(BINARY)
    weights[6] = 64 * 0.9e6 + 4.5e6                      # code 63 to 64 is a 5.4 MHz step
    fit = model.Fit(3.9424e9, 0.9e6, 67e6, 32, fine_weights=weights)
    assert fit.frequency(64) - fit.frequency(63) == pytest.approx(5.4e6)
    assert fit.preset(3.9424e9 + 63 * 0.9e6 + 2.7e6) == pytest.approx(63.5)
    assert fit.preset(4e9 + 4.5e6) == pytest.approx(64.0)


def test_a_falling_step_is_never_chosen():
    weights = list(BINARY)
    weights[6] = 64 * 0.9e6 - 2.7e6                      # code 63 to 64 falls by 1.8 MHz
    fit = model.Fit(3.9424e9, 0.9e6, 67e6, 32, fine_weights=weights)
    target = fit.frequency(63) - 0.45e6
    preset = fit.preset(target)
    low = int(np.floor(preset))
    assert fit.frequency(low + 1) > fit.frequency(low)
    assert fit.frequency(low) + (preset - low) * (fit.frequency(low + 1) - fit.frequency(low)) == \
        pytest.approx(target)


def test_bad_bit_weights_fail():
    for weights in (BINARY[:6], BINARY[:6] + [-1.0], BINARY[:6] + [float("nan")], "garbled"):
        with pytest.raises(model.ModelError):
            model.Fit(3.9424e9, 0.9e6, 67e6, 32, fine_weights=weights)
    with pytest.raises(model.ModelError):
        model.as_fit({"f_band": 3.9e9, "k_fine": 0.0, "coarse_step": 67e6, "band": 32})


def test_deck_gets_the_weights_or_the_line():
    weighted = model.loop_params(model.Fit(3.9424e9, 0.9e6, 67e6, 32, fine_weights=BINARY), 1e-6)
    assert float(weighted["weight6"]) == pytest.approx(57.6e6)
    line = model.loop_params(model.Fit(3.9424e9, 0.9e6, 67e6, 32), 1e-6)
    assert float(line["weight0"]) < 0


# GAINS AND REGISTERS
def test_gains_scale_with_the_fine_lsb():
    tt, ss = model.default_gains(1.46e6), model.default_gains(2 * 1.46e6)
    assert tt["kp"] == round(180e3 / 1.46e6 * 256)
    assert tt["ki"] == round(3.6e3 / 1.46e6 * 65536)
    assert ss["kp"] == pytest.approx(tt["kp"] / 2, abs=0.5)
    assert ss["ff_gain"] == pytest.approx(tt["ff_gain"] / 2, abs=0.5)
    assert tt["kp_acq"] == round(1e6 / 1.46e6 * 256)
    assert set(tt) == set(model.GAIN_REGISTERS)


def test_new_register_constants():
    assert (model.KP_ACQ, model.KI_ACQ, model.ACQ_CYCLES) == (0x10, 0x11, 0x12)
    assert model.ROT_UNLOCKED == 0x40 and model.MON_GO == 0x80 and model.CAL_EN == 0x20
    assert (model.MON_COUNT_HI, model.STATUS, model.INTEG, model.A) == (0x0A, 0x0B, 0x0C, 0x0F)


def test_model_rejects_unknown_gains(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, model.Fit(3.9424e9, 0.9e6, 67e6, 32), gains={"kd": 3})


def test_replay_rejects_a_garbled_reference(tmp_path):
    fit = model.Fit(3.9424e9, 0.9e6, 67e6, 32)
    text = model.register_writes([(4, model.CTRL, model.DCO_EN)], 10)
    for reference in ("vref ref_source 0 pulse(0 0.7 1n 20p 20p 2n 4n)\n",
                      "vref ref_source 0 pwl(0 0 1n)\n", "vref ref_source 0 pwl(0 0 1n x)\n",
                      "vclk other 0 pwl(0 0 1n 0.7)\n", "vref ref_source 0 pwl(0 0 1n 0)\n"):
        with pytest.raises(model.ModelError):
            model.run_replay(tmp_path, fit, text, reference, 40e-9)


def test_program_reads_the_idle_address_between_writes():
    text = model.register_program([(10, model.CTRL, 0x81), (20, model.CTRL, 0x81)], 30, idle_address=0x09)
    lines = [line.split() for line in text.splitlines()]
    assert [float(line[0]) for line in lines[2:]] == pytest.approx(
        [model.REF_DELAY + (cycle - 0.5) * model.T_REF for cycle in (10, 11, 20, 21)])
    address = lambda line: int("".join("1" if bit == "1s" else "0" for bit in line[3:9]), 2)
    assert [address(line) for line in lines[1:]] == [0x09, 0x00, 0x09, 0x00, 0x09]
    assert [line[2] for line in lines[1:]] == ["0s", "1s", "0s", "1s", "0s"]
    with pytest.raises(model.ModelError):
        model.register_program([(10, model.CTRL, 1), (10, model.KP, 1)], 30)
    with pytest.raises(model.ModelError):
        model.register_program([(40, model.CTRL, 1)], 30)


# MODEL BENCH
from hubrotor.benches import model as bench  # noqa: E402


def test_kick_delays_from_edges():
    period = 250e-12
    kicks = 3e-9 + np.arange(8) * 3.1 * period
    delays = np.array([1.0, -0.5, 0.3, 2.0, -1.2, 0.0, 0.7, -0.4]) * 1e-12
    edges = 2e-9 + np.arange(120) * period
    for kick, delay in zip(kicks, delays):
        edges[edges > kick] += delay
    found, measured = bench.edge_delays(edges, kicks)
    assert found == pytest.approx(delays, abs=1e-16)
    assert measured == pytest.approx(period, rel=1e-9)


def test_flicker_fit_finds_floor_and_corner():
    frequency = np.logspace(4, 9, 21)
    level, corner = bench.flicker_fit(frequency, 2e-22 * (1 + 3e6 / frequency))
    assert level == pytest.approx(2e-22, rel=1e-6)
    assert corner == pytest.approx(3e6, rel=1e-6)
    with pytest.raises(bench.ModelBenchError):
        bench.flicker_fit(frequency[:3], np.ones(3))
    with pytest.raises(bench.ModelBenchError):
        bench.flicker_fit(frequency, np.full(21, np.nan))


def test_noise_log_accepts_only_completed_gmin_stepping():
    completed = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xdco.ncoarse4\n\n"
                 "Warning: singular matrix:  check node n.xdco.nscoarse5_6#t\n\nNote: Dynamic gmin stepping completed\n")
    bench.check_noise_log("Circuit: dco\n" + completed + "No. of Data Rows : 21\n")
    stepped = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.xdco.nsfine3b_8#di\n\n"
               "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
               "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n")
    bench.check_noise_log(stepped + "No. of Data Rows : 21\n")
    two_nodes = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check nodes n.xdco.nsunit3a_4#t and "
                 "n.xdco.nsfine3b_6#di\n\nNote: Dynamic gmin stepping completed\n")
    bench.check_noise_log(two_nodes + "No. of Data Rows : 21\n")
    with pytest.raises(spice.SimulationError):
        bench.check_noise_log("Warning: singular matrix:  check nodes n.xdco.nsunit3a_4#t and n.xdco.nsfine3b_6#di\n")
    with pytest.raises(spice.SimulationError):
        bench.check_noise_log(stepped.replace("Note: Source stepping completed", "Warning: source stepping failed"))
    with pytest.raises(spice.SimulationError):
        bench.check_noise_log("Warning: singular matrix:  check node xdco.ncoarse4\n")
    with pytest.raises(spice.SimulationError):
        bench.check_noise_log(completed + "Error: The operating point could not be simulated successfully.\n")


def test_cold_start_program_requests_windows_after_calibration():
    writes = bench.cold_start_program()
    cycles = [cycle for cycle, _, _ in writes]
    assert cycles == sorted(cycles)
    control = [(cycle, data) for cycle, address, data in writes if address == model.CTRL]
    assert control[0][1] & model.CAL_EN and not control[0][1] & model.SPREAD_EN
    assert control[1][1] & model.SPREAD_EN and not control[1][1] & model.MON_GO
    requests = [cycle for cycle, data in control if data & model.MON_GO]
    assert requests[0] == bench.MONITOR_START
    assert np.all(np.diff(requests) == bench.MONITOR_REQUEST)
    assert requests[-1] < bench.RUN_CYCLES - bench.MONITOR_WINDOW


WEIGHTS = [1.1e6, 2.3e6, 4.4e6, 9.1e6, 17.5e6, 36.0e6, 73.0e6]


def fake_dco(weights, calls, survey_scale=1.0, base=3.2e9):
    """measure_codes of a made-up DCO: bands 20 MHz apart from base at fine 0, the given bit weights in every band.

    The first run, the survey, reads every frequency survey_scale times its value."""
    def measure_codes(folder, codes):
        calls.append(list(codes))
        scale = survey_scale if len(calls) == 1 else 1.0
        return [scale * (base + 20e6 * band + sum(w for bit, w in enumerate(weights) if fine >> bit & 1)) / 1e9
                for band, fine in codes]
    return measure_codes


def test_fit_finds_the_band_and_its_bit_weights(monkeypatch, tmp_path):
    weights = WEIGHTS
    calls = []
    monkeypatch.setattr(bench.dco_bench, "measure_codes", fake_dco(weights, calls))
    fit, offset = bench.fit_dco(tmp_path)
    assert offset == pytest.approx(0, abs=1)
    # fine 64 adds 73 MHz, so band 36 (3.993 GHz) and band 37 (4.013 GHz) lie either side of 4.000 GHz
    assert fit.band == 36
    assert fit.fine_weights == pytest.approx(weights)
    assert fit.f_band == pytest.approx(3.2e9 + 20e6 * 36)
    assert fit.coarse_step == pytest.approx(20e6)
    assert fit.k_fine == pytest.approx(sum(weights) / 127)
    assert len(calls) == 2
    # the fine law opens the run that compares the bands
    assert calls[-1][:8] == [(36, 0)] + [(36, 1 << bit) for bit in range(7)]


def test_fit_rejects_bands_out_of_order_and_a_falling_bit(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.dco_bench, "measure_codes", lambda folder, codes: [4.0 - 0.01 * i for i in range(len(codes))])
    with pytest.raises(bench.ModelBenchError):
        bench.fit_dco(tmp_path)
    weights = [1.1e6, 2.3e6, -4.4e6, 9.1e6, 17.5e6, 36.0e6, 73.0e6]
    monkeypatch.setattr(bench.dco_bench, "measure_codes", fake_dco(weights, []))
    with pytest.raises(bench.ModelBenchError):
        bench.fit_dco(tmp_path)


def test_fit_is_anchored_on_the_run_that_compared_the_bands(monkeypatch, tmp_path):
    # the survey reads its bands 0.5 % fast, so the guess is one band low and a third run follows,
    # which reads the ring 40 MHz slow
    calls = []
    measure = fake_dco(WEIGHTS, calls, survey_scale=1.005)

    def measure_codes(folder, codes):
        values = measure(folder, codes)
        return [value - (0.04 if len(calls) == 3 else 0.0) for value in values]

    monkeypatch.setattr(bench.dco_bench, "measure_codes", measure_codes)
    fit, offset = bench.fit_dco(tmp_path)
    assert len(calls) == 3
    assert fit.band == 36
    assert fit.frequency(64) == pytest.approx(3.2e9 + 20e6 * 36 + 73e6)
    assert offset == pytest.approx(-40e6)


def test_coarse_step_is_the_one_towards_the_target(monkeypatch, tmp_path):
    # band 36 reads 3.990 GHz at fine 64 and band 37 lies 60 MHz above it, three times the other steps
    def measure_codes(folder, codes):
        return [(3.2e9 + 20e6 * band + 40e6 * (band >= 37) + 1e6 * fine / 64 * 73) / 1e9 for band, fine in codes]

    monkeypatch.setattr(bench.dco_bench, "measure_codes", measure_codes)
    fit, _ = bench.fit_dco(tmp_path)
    assert fit.band == 36
    assert fit.coarse_step == pytest.approx(60e6)
    assert abs(fit.frequency(64) - 4e9) < abs(fit.frequency(64, coarse=37) - 4e9)


def test_coarse_step_when_the_nearest_band_closes_the_compared_run(monkeypatch, tmp_path):
    # the survey reads 2 % fast, so the guess is four bands low and the nearest compared band is the last one,
    # still below 4.000 GHz; the step on its inner side stands in
    calls = []
    monkeypatch.setattr(bench.dco_bench, "measure_codes", fake_dco(WEIGHTS, calls, survey_scale=1.02))
    fit, _ = bench.fit_dco(tmp_path)
    near = [band for band, _ in calls[1][-(2 * bench.NEAR_BANDS + 1):]]
    assert fit.band == near[-1] < 36
    assert fit.coarse_step == pytest.approx(20e6)


# MONITOR COUNTER IN XSPICE FLOPS
COUNTER_DECK = """monitor counter check
.param mon_delay=8e-12
vp0 p0_a 0 pulse(0 1 0.1n 1p 1p 124p 250p)
ven en_a 0 pwl(0 0 1n 0 1.001n 1 5.1n 1 5.101n 0)
vclr clr_a 0 pwl(0 0 0.5n 0 0.501n 1 0.7n 1 0.701n 0 6.5n 0 6.501n 1)
abridge [p0_a en_a clr_a] [p0 mon_en mon_clr] bridge
.model bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
.include monitor.spice
.tran 1p 7n 0 10p
.control
run
eprvcd p0 mon_en mon_clr mon_q3 mon_q2 mon_q1 mon_q0 > count.vcd
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_native_monitor_counts_like_moncount(tmp_path):
    # mon_en falls on a p0 edge, at 10 ps steps: the count stops two edges later and is held until mon_clr
    (tmp_path / "monitor.spice").write_text(model.MONITORS["native"])
    (tmp_path / "count.sp").write_text(COUNTER_DECK)
    subprocess.run(["ngspice", "-b", "count.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    events = model.read_vcd(tmp_path / "count.vcd")
    p0 = model.rising_edges(events["p0"])
    fall = events["mon_en"][0][-1]
    assert np.min(np.abs(p0 - fall)) < 1e-15

    # p0 edges at 0.1 ns + k*250 ps; en rises before edge 4, so edges 6 to 21 count (16), or to 22 where the edge
    # on which en falls still takes it high, and q follows each edge by 8 ps
    def count(at):
        return model.bus_at(events, "mon_q", 4, np.array([at]))[0]
    times = np.unique(np.concatenate([events[f"mon_q{bit}"][0] for bit in range(4)]))
    steps = times[(times > 1e-9) & (times < 6.4e-9)]
    assert len(steps) in (16, 17)
    assert not np.any((times > 5.62e-9) & (times < 6.5e-9))    # held until mon_clr
    assert steps[0] - p0[p0 < steps[0]][-1] == pytest.approx(8e-12, abs=0.5e-12)
    assert count(3.3e-9) == 7
    assert count(6.6e-9) == 0                                   # cleared


def test_simulate_rejects_an_unknown_monitor(tmp_path):
    fit = model.Fit(f_band=3.9e9, k_fine=1e6, coarse_step=60e6, band=40)
    with pytest.raises(model.ModelError, match="monitor"):
        model.simulate(tmp_path, fit, "", "", 1e-9, monitor="verilog")
    assert set(model.MONITORS) == {"cosim", "native"}
    assert "d_cosim" in model.MONITORS["cosim"] and "d_cosim" not in model.MONITORS["native"]


def test_fit_finds_a_band_above_the_eighth_band_of_the_survey(monkeypatch, tmp_path):
    # 4.000 GHz at fine 64 lies in band 60, above the survey's band 56, as at ss with the wire loads doubled
    calls = []
    monkeypatch.setattr(bench.dco_bench, "measure_codes", fake_dco(WEIGHTS, calls, base=4.0e9 - 73e6 - 20e6 * 60))
    fit, _ = bench.fit_dco(tmp_path)
    assert fit.band == 60 and len(calls) == 2
    assert (63, bench.FINE_MID) in calls[0]


# CALIBRATION STOP
def stop_deck(tmp_path, flag_changes):
    """The model deck's own calibration stop around a d_source that drives cal_fail, on a 1 us run. Returns the
    deck and its run folder."""
    lines = model.DECK.read_text().splitlines()
    bridge = [line for line in lines if line.startswith(("acal_fail", ".model stop_flag"))]
    stop = [line for line in lines if line.startswith("stop when")]
    assert len(bridge) == 2 and len(stop) == 1
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "flag.txt").write_text("".join(f"{time:.6e} {state}\n" for time, state in flag_changes))
    text = ["calibration stop check", "vref ref_source 0 sin(0.35 0.35 250e6 0 0 0)", "rload ref_source 0 1k",
            "asource [cal_fail] flag", '.model flag d_source input_file="flag.txt"', *bridge,
            ".options interp", ".tran 1n 1u 0 10p", ".save ref_source cal_fail_stop", ".control", *stop, "run",
            "let last = time[length(time) - 1]", "print last", "eprvcd cal_fail > events.vcd",
            "echo model_done = 1", ".endc", ".end"]
    path = tmp_path / "stop.sp"
    path.write_text("\n".join(text) + "\n")
    return path, tmp_path / "run"


def last_time(text):
    return float(text.split("last = ")[1].split()[0])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_deck_stops_within_a_grid_step_of_cal_fail(tmp_path):
    path, run = stop_deck(tmp_path, [(0, "0s"), (0.33e-6, "1s")])
    text = spice.run_deck(path, run, expected=model.CAL_FAIL_STOP)
    assert len(model.CAL_FAIL_STOP.findall(text)) == 1 and "model_done = 1" in text
    assert 0.33e-6 < last_time(text) <= 0.332e-6
    events = model.read_vcd(run / "events.vcd")
    assert model.calibration_failure(events) == pytest.approx(0.33e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_deck_runs_to_the_end_without_cal_fail(tmp_path):
    # an unknown cal_fail at the start must not stop the run either
    path, run = stop_deck(tmp_path, [(0, "Us"), (2e-9, "0s")])
    text = spice.run_deck(path, run, expected=model.CAL_FAIL_STOP)
    assert not model.CAL_FAIL_STOP.search(text) and "model_done = 1" in text
    assert last_time(text) == pytest.approx(1e-6)
    assert model.calibration_failure(model.read_vcd(run / "events.vcd")) is None


def test_calibration_failure_is_the_first_high_cal_fail(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(vcd_text({"cal_fail": [(0, "x"), (1000, 0), (5000, 1), (7000, 0), (9000, 1)]}, scale="1 ns"))
    assert model.calibration_failure(model.read_vcd(path)) == pytest.approx(5e-6)
    path.write_text(vcd_text({"cal_fail": [(0, "x"), (1000, 0)]}, scale="1 ns"))
    assert model.calibration_failure(model.read_vcd(path)) is None
    path.write_text(vcd_text({"cal_done": [(0, 0), (1000, 1)]}, scale="1 ns"))
    with pytest.raises(model.ModelError, match="cal_fail"):
        model.calibration_failure(model.read_vcd(path))


STOP_LOG = ("7 : condition met: stop  when v(cal_fail_stop) > 0.5\ndoAnalyses: pause requested\n\n"
            "run simulation interrupted\nmodel_done = 1\n")

# The stderr report inside a cosim line of the stdout buffer, as the DCO fault's run at tt wrote it
COSIM_LINES = ("Instance: adivider   Message: XSPICE time is behind vtime:\nXSPICE 1.348148856718671e-05\n"
               "Cosim  1.348149490052004e-05\n\nInstance: adivider   Message: XSPICE time is behind vtime:\n"
               "XSPICE 1.348161956718672e-05\nCosim  1.348162590052005e-05\nmodel_done = 1\n")
SPLIT_STOP_LOG = COSIM_LINES.replace("vtime:\nXSPICE 1.3481619", "vtim3 : condition met: stop  when "
                                     "v(cal_fail_stop) > 0.5\ndoAnalyses: pause requested\n\n"
                                     "run simulation interrupted\ne:\nXSPICE 1.3481619")


def test_stop_report_inside_a_cosim_line_is_taken_out_whole():
    assert SPLIT_STOP_LOG != COSIM_LINES
    assert spice.FAILURE.search(SPLIT_STOP_LOG)
    assert len(model.CAL_FAIL_STOP.findall(SPLIT_STOP_LOG)) == 1
    assert model.CAL_FAIL_STOP.sub("", SPLIT_STOP_LOG) == COSIM_LINES
    assert model.CAL_FAIL_STOP.sub("", STOP_LOG) == "model_done = 1\n"

    # the report inside a number of the cosim line
    inside = COSIM_LINES.replace("XSPICE 1.348161956718672e-05\n", "XSPICE 1.3481619563 : condition met: stop  when "
                                 "v(cal_fail_stop) > 0.5\ndoAnalyses: pause requested\n\n"
                                 "run simulation interrupted\n6718672e-05\n")
    assert model.CAL_FAIL_STOP.sub("", inside) == COSIM_LINES.replace("1.348161956718672e-05", "1.6718672e-05")
    assert not spice.FAILURE.search(model.CAL_FAIL_STOP.sub("", inside))

    # a stop on another node or a second abort stays in the check
    other = SPLIT_STOP_LOG.replace("v(cal_fail_stop)", "v(ref_source)")
    assert spice.FAILURE.search(model.CAL_FAIL_STOP.sub("", other))
    aborted = SPLIT_STOP_LOG + "doAnalyses: TRAN:  Timestep too small\n"
    assert spice.FAILURE.search(model.CAL_FAIL_STOP.sub("", aborted))


def fake_deck(monkeypatch, tmp_path, log, cal_fail):
    """simulate() around a deck that writes the given log and a record in which cal_fail takes these values."""
    libraries = [tmp_path / name for name in (*model.BLOCK_LIBRARIES, "logic.so", "dco.osdi")]
    for path in libraries:
        path.write_text("")
    monkeypatch.setattr(model, "libraries", lambda: (libraries[:-1], libraries[-1]))

    def run_deck(deck, folder, name=None, params=None, osdi=(), extra_files=(), settings=(), expected=None):
        changes = [(index * 1000, value) for index, value in enumerate(cal_fail)]
        (folder / "events.vcd").write_text(vcd_text({"clk_ref": [(0, 0), (500, 1)], "cal_fail": changes}))
        if expected is None or spice.FAILURE.search(expected.sub("", log)):
            raise spice.SimulationError("log check")
        return log
    monkeypatch.setattr(model.spice, "run_deck", run_deck)


def test_simulate_takes_a_stop_only_with_cal_fail_in_the_record(monkeypatch, tmp_path):
    fit = model.Fit(f_band=3.9e9, k_fine=1e6, coarse_step=60e6, band=40)
    fake_deck(monkeypatch, tmp_path, STOP_LOG, [0, 1])
    events, _ = model.simulate(tmp_path / "stopped", fit, "", "", 1e-6)
    assert model.calibration_failure(events) == pytest.approx(1e-12)

    fake_deck(monkeypatch, tmp_path, SPLIT_STOP_LOG, [0, 1])
    events, _ = model.simulate(tmp_path / "split", fit, "", "", 1e-6)
    assert model.calibration_failure(events) == pytest.approx(1e-12)

    fake_deck(monkeypatch, tmp_path, STOP_LOG, [0, 0])
    with pytest.raises(model.ModelError, match="without cal_fail"):
        model.simulate(tmp_path / "no_flag", fit, "", "", 1e-6)

    fake_deck(monkeypatch, tmp_path, STOP_LOG + STOP_LOG, [0, 1])
    with pytest.raises(model.ModelError):
        model.simulate(tmp_path / "twice", fit, "", "", 1e-6)

    fake_deck(monkeypatch, tmp_path, STOP_LOG.replace("v(cal_fail_stop)", "v(ref_source)"), [0, 1])
    with pytest.raises(spice.SimulationError):
        model.simulate(tmp_path / "other_stop", fit, "", "", 1e-6)


def cold_start_events(cal_fail):
    """clk_ref, cal_fail and band 59 in ns."""
    reference = [(0, 0)] + [(time, level) for cycle in range(1, 6) for time, level in
                            ((cycle * 4, 1), (cycle * 4 + 2, 0))]
    signals = {"clk_ref": reference, "cal_fail": cal_fail}
    signals.update({f"coarse{bit}": [(0, 59 >> bit & 1)] for bit in range(6)})
    return signals


def test_cold_start_with_cal_fail_gives_only_the_failure(monkeypatch, tmp_path):
    def no_lock_figures(events, write_cycles):
        raise AssertionError("a failed calibration has no lock figures")
    monkeypatch.setattr(bench, "loop_figures", no_lock_figures)
    path = tmp_path / "events.vcd"
    path.write_text(vcd_text(cold_start_events([(0, "x"), (1, 0), (13000, 1)]), scale="1 ns"))
    figures = bench.cold_start_figures(model.read_vcd(path), [])
    assert figures == {"locked": 0, "cal_fail_time_us": pytest.approx(13.0), "logic_band": 59, "cal_fail": 1.0}


def test_cold_start_without_cal_fail_is_measured_in_full(monkeypatch, tmp_path):
    calls = []
    def lock_figures(events, write_cycles):
        calls.append(write_cycles)
        return {"locked": 1, "lock_time_us": 2.0}
    monkeypatch.setattr(bench, "loop_figures", lock_figures)
    path = tmp_path / "events.vcd"
    path.write_text(vcd_text(cold_start_events([(0, "x"), (1, 0)]), scale="1 ns"))
    figures = bench.cold_start_figures(model.read_vcd(path), [7, 8])
    assert calls == [[7, 8]]
    assert figures == {"locked": 1, "lock_time_us": 2.0, "logic_band": 59, "cal_fail": 0.0}
