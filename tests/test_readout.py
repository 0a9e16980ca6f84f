import numpy as np
import pytest

from hubrotor import readout

T_REF = 4e-9


def monitor_counts(depth, rate=31.25e3, top=4e9, offset=0.3, window=512, spacing=528, windows=30):
    """Whole DCO edges counted in each window of a down-spread triangle, integrated exactly."""
    starts = np.arange(windows) * spacing * T_REF + 7e-9
    stops = starts + window * T_REF
    step = 1e-9
    times = np.arange(0, stops[-1] + step, step)
    frequency = top * (1 - depth * readout.triangle(rate * times + offset))
    cycles = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    counts = np.floor(np.interp(stops, times, cycles)) - np.floor(np.interp(starts, times, cycles))
    return counts, starts, stops


@pytest.mark.parametrize("depth", [5000e-6, 2500e-6])
def test_triangle_fit_finds_depth_rate_and_mean(depth):
    counts, starts, stops = monitor_counts(depth)
    result = readout.fit_triangle(counts, starts, stops)
    assert result.depth_ppm == pytest.approx(depth * 1e6, rel=0.03)
    assert result.rate_hz == pytest.approx(31.25e3, rel=0.01)
    assert result.mean_hz == pytest.approx(4e9 * (1 - depth / 2), rel=20e-6)


def test_rate_and_start_of_the_profile_are_free():
    counts, starts, stops = monitor_counts(5000e-6, rate=33e3, offset=0.8)
    result = readout.fit_triangle(counts, starts, stops)
    assert result.rate_hz == pytest.approx(33e3, rel=0.01)
    assert result.depth_ppm == pytest.approx(5000, rel=0.03)


def test_a_steady_clock_reads_no_spread():
    counts, starts, stops = monitor_counts(0.0, top=4.0001e9)
    result = readout.fit_triangle(counts, starts, stops)
    assert result.depth_ppm < 150
    assert result.mean_hz == pytest.approx(4.0001e9, rel=20e-6)


def test_missing_or_garbled_counts_fail():
    counts, starts, stops = monitor_counts(5000e-6)
    with pytest.raises(readout.ReadoutError):
        readout.fit_triangle(counts[:5], starts[:5], stops[:5])
    with pytest.raises(readout.ReadoutError):
        readout.fit_triangle(counts, starts[:-1], stops)
    garbled = counts.copy()
    garbled[3] = np.nan
    with pytest.raises(readout.ReadoutError):
        readout.fit_triangle(garbled, starts, stops)
    with pytest.raises(readout.ReadoutError):
        readout.fit_triangle(counts, stops, starts)
    with pytest.raises(readout.ReadoutError):
        readout.fit_triangle(np.zeros_like(counts), starts, stops)


# MONITOR WINDOWS FROM MODEL EVENTS
DELAY = 30e-12
FIRST = 1e-9


def run_events(windows, writes, cycles=400):
    """clk_ref, mon_en and reg_rdata histories: windows are (first edge, length, count)."""
    at = lambda edge: FIRST + edge * T_REF + DELAY
    clock = [(0.0, 0.0)]
    for edge in range(cycles):
        clock += [(FIRST + edge * T_REF, 1.0), (FIRST + (edge + 0.5) * T_REF, 0.0)]
    enable = [(0.0, 0.0)]
    data = [(0.0, 0)]
    for first, length, count in windows:
        enable += [(at(first), 1.0), (at(first + length), 0.0)]
        data.append((at(first + length + 5), count))
    base = lambda instant: [value for time, value in data if time <= instant][-1]
    written = {at(cycle) for cycle in writes}
    changes = sorted({time for time, _ in data} | written | {at(cycle + 1) for cycle in writes})
    data = [(time, 0x81 if time in written else base(time)) for time in changes]
    events = {"clk_ref": tuple(np.array(column) for column in zip(*clock)),
              "mon_en": tuple(np.array(column) for column in zip(*enable))}
    for bit in range(16):
        events[f"reg_rdata{bit}"] = (np.array([time for time, _ in data]),
                                     np.array([float(value >> bit & 1) for _, value in data]))
    return events


def test_monitor_windows_pick_the_port_windows_and_their_counts():
    windows = [(10, 16, 257), (40, 64, 1030), (120, 16, 263), (200, 16, 251)]
    events = run_events(windows, writes=[50, 141, 300])
    counts, starts, stops = readout.monitor_windows(events, 16, [50, 141, 300], T_REF, FIRST)
    assert list(counts) == [257, 263, 251]
    assert starts == pytest.approx([FIRST + edge * T_REF + DELAY for edge in (10, 120, 200)])
    assert stops - starts == pytest.approx(np.full(3, 16 * T_REF))


def test_monitor_windows_need_the_port_and_known_data():
    events = run_events([(10, 16, 257)], writes=[])
    for name in ("mon_en", "clk_ref", "reg_rdata0"):
        with pytest.raises(readout.ReadoutError):
            readout.monitor_windows({k: v for k, v in events.items() if k != name}, 16, [], T_REF, FIRST)
    events["reg_rdata3"] = (np.array([0.0]), np.array([np.nan]))
    with pytest.raises(readout.ReadoutError):
        readout.monitor_windows(events, 16, [], T_REF, FIRST)
