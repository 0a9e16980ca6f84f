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
