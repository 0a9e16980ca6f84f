import numpy as np
import pytest

from hubrotor import divider_measure as dm
from hubrotor.measure import MeasureError

VDD = 0.7
STEP = 1e-12


def square(t, period, delay=0.0, high=VDD, duty=0.5):
    """A square wave with 10 ps ramps, low first."""
    phase = np.mod(t - delay, period) / period
    wave = np.where(phase < duty, 0.0, high)
    ramp = 10e-12 / period
    rising = (phase >= duty) & (phase < duty + ramp)
    wave = np.where(rising, high * (phase - duty) / ramp, wave)
    return np.where(t < delay, 0.0, wave)


def chain(ratio, duration=20e-9, mux_period=250e-12):
    t = np.arange(0, duration, STEP)
    mux = square(t, mux_period)
    div = square(t, ratio * mux_period, delay=mux_period * 0.3)
    tc = square(t, ratio * mux_period, delay=mux_period * 0.6, duty=1 - 1 / ratio)
    bits = [square(t, 2 ** (k + 1) * mux_period, delay=mux_period * 0.2) for k in range(4)]
    return t, mux, div, tc, bits


def test_a_divide_by_16_has_no_errors():
    t, mux, div, tc, bits = chain(16)
    figures = dm.divider_figures(t, mux, div, tc, bits, VDD, 0.5e-9)
    assert figures["period_errors"] == 0 and figures["tc_errors"] == 0
    assert figures["counts_min"] == figures["counts_max"] == 16 and figures["periods"] == 4
    assert figures["high_floor_pct"] == pytest.approx(100, abs=0.1)


def test_a_divide_by_8_is_caught_in_every_period():
    t, mux, div, tc, bits = chain(8)
    figures = dm.divider_figures(t, mux, div, tc, bits, VDD, 0.5e-9)
    assert figures["period_errors"] == figures["periods"] == 9
    assert figures["counts_max"] == 8


def test_a_sagging_high_level_is_read():
    t, mux, div, tc, bits = chain(16)
    bits[3] = np.where(bits[3] > 0.9 * VDD, 0.48 / 0.7 * VDD, bits[3])
    sag = dm.divider_figures(t, mux, div, tc, bits, VDD, 0.5e-9)["high_floor_pct"]
    assert sag == pytest.approx(100 * 0.48 / 0.7, abs=0.5)
    # the lowest bit of either order is the one reported
    assert dm.divider_figures(t, mux, div, tc, bits[::-1], VDD, 0.5e-9)["high_floor_pct"] == sag


def test_missing_edges_fail():
    t, mux, div, tc, bits = chain(16, duration=3e-9)
    with pytest.raises(MeasureError):
        dm.divider_figures(t, mux, div, tc, bits, VDD, 0.5e-9)
    t, mux, div, tc, bits = chain(16)
    with pytest.raises(MeasureError):
        dm.divider_figures(t, mux, div, tc, [np.zeros_like(t)], VDD, 0.5e-9)
    with pytest.raises(MeasureError):
        dm.divider_figures(t, mux, div, tc, bits, VDD, 30e-9)
