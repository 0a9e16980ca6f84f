import numpy as np
import pytest

from hubrotor import spectrum


def hopping_edges(frequencies, dwell):
    """Rising edges of a clock that runs dwell seconds at each frequency in turn."""
    edges, now = [], 0.0
    for frequency in frequencies:
        count = int(round(dwell * frequency))
        edges.append(now + np.arange(count) / frequency)
        now += count / frequency
    return np.concatenate(edges + [[now]])


def triangle_edges(depth, period=32e-6, periods=2, top=4e9, step=10e-12):
    """Edges of a down-spread triangle: the phase is integrated on a fine grid and inverted."""
    times = np.arange(0, periods * period + 2e-9, step)
    position = (times / period) % 1
    frequency = top * (1 - depth * (1 - np.abs(2 * position - 1)))
    cycles = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    return np.interp(np.arange(int(cycles[-1])), cycles, times)


def test_a_carrier_has_no_reduction():
    edges = np.arange(300000) / 4.001e9
    assert spectrum.peak_reduction_db(edges, 1e-9, 64e-6) == pytest.approx(0, abs=0.05)


def test_power_split_over_hops_in_both_orders():
    # A wide band holds all of each hop's line, which the window's taper broadens.
    two = hopping_edges([4.0e9, 3.98e9], 32e-6)
    assert spectrum.peak_reduction_db(two, 0, 64e-6 - 1e-9, rbw=1e6) == pytest.approx(3.0, abs=0.1)
    reverse = hopping_edges([3.98e9, 4.0e9], 32e-6)
    assert spectrum.peak_reduction_db(reverse, 0, 64e-6 - 1e-9, rbw=1e6) == pytest.approx(3.0, abs=0.1)

    # with no window each quarter holds a quarter of the power
    four = hopping_edges([4.0e9, 3.99e9, 3.98e9, 3.97e9], 16e-6)
    assert spectrum.peak_reduction_db(four, 0, 64e-6 - 1e-9, rbw=1e6) == pytest.approx(6.02, abs=0.15)
    unequal = hopping_edges([4.0e9, 3.99e9, 3.99e9, 3.97e9], 16e-6)
    assert spectrum.peak_reduction_db(unequal, 0, 64e-6 - 1e-9, rbw=1e6) == pytest.approx(3.01, abs=0.15)
    unequal = hopping_edges([3.97e9, 3.99e9, 3.99e9, 4.0e9], 16e-6)
    assert spectrum.peak_reduction_db(unequal, 0, 64e-6 - 1e-9, rbw=1e6) == pytest.approx(3.01, abs=0.15)


def test_triangle_spread_and_half_depth():
    # an ideal 5000 ppm, 31.25 kHz triangle over two whole periods gives 20.26 dB in 100 kHz
    full = spectrum.peak_reduction_db(triangle_edges(5000e-6), 1e-9, 64e-6)
    half = spectrum.peak_reduction_db(triangle_edges(2500e-6), 1e-9, 64e-6)
    assert full == pytest.approx(20.26, abs=0.1)
    assert full - half == pytest.approx(3.0, abs=0.5)


def test_peak_reduction_does_not_depend_on_where_whole_periods_start():
    edges = triangle_edges(5000e-6, periods=3)
    figures = [spectrum.peak_reduction_db(edges, start, start + 64e-6) for start in (1e-9, 5e-6, 13.3e-6, 31e-6)]
    assert np.ptp(figures) < 0.05
    assert figures[0] == pytest.approx(20.26, abs=0.1)


def test_bad_records_fail():
    edges = np.arange(1000) / 4e9
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak_reduction_db([], 0, 1e-9)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak_reduction_db(edges[::-1], 0, 1e-9)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak_reduction_db(edges, 0, 2 * edges[-1])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak_reduction_db(edges, 0, edges[-1])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak_reduction_db(np.array([0, np.nan, 1e-9]), 0, 1e-9)


def test_band_centres_put_each_hop_on_its_side():
    # 4.000 GHz for two thirds of the time and 3.970 GHz for one: the mean is 3.990 GHz, so the stronger line
    # sits at +10 MHz and the weaker at -20 MHz
    edges = hopping_edges([4.0e9, 4.0e9, 3.97e9], 32e-6)
    times, cycles = spectrum.phase_on_grid(edges, 0, 96e-6 - 1e-9)
    centres, shares = spectrum.rbw_power(times, cycles, rbw=1e6)
    assert centres[np.argmax(shares)] == pytest.approx(10e6, abs=0.6e6)
    lower = centres < -5e6
    assert centres[lower][np.argmax(shares[lower])] == pytest.approx(-20e6, abs=0.6e6)
    assert np.max(shares) == pytest.approx(spectrum.peak_power(times, cycles, rbw=1e6))
