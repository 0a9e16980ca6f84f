import numpy as np
import pytest

from hubrotor import model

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


def test_edge_frequency_counts_whole_cycles():
    edges = np.arange(200) * T_DCO
    assert model.edge_frequency(edges, 0, 100e-9) == pytest.approx(4e9, rel=1e-9)
    assert model.edge_frequency(edges[::2], 0, 100e-9) == pytest.approx(2e9, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.edge_frequency(edges, 1, 2)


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
