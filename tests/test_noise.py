import numpy as np
import pytest

from hubrotor import noise


# DETECTOR
def test_detector_gain_of_gaussian_jitter():
    assert noise.detector_gain(1.4e-12) == pytest.approx(np.sqrt(2 / np.pi) / 1.4e-12, rel=1e-6)
    assert noise.detector_gain(2.8e-12) == pytest.approx(noise.detector_gain(1.4e-12) / 2, rel=1e-6)


def test_rotation_pattern_at_full_depth_cuts_the_gain_five_times():
    levels, weights = noise.rotation_pattern(800, 250e-12)
    assert levels * 1e12 == pytest.approx([0, 5, 10, 15, 20])
    assert weights == pytest.approx(np.full(5, 0.2))
    gain = noise.detector_gain(1.4e-12, levels, weights)
    assert gain == pytest.approx(0.2 * noise.detector_gain(1.4e-12), rel=0.01)
    assert noise.detector_gain(1.4e-12, levels[::-1], weights[::-1]) == pytest.approx(gain, rel=1e-6)


def test_uneven_pattern_balances_at_its_median():
    # two thirds of the edges at 0 and a third at 30 ps: the decisions balance where Phi(x/sigma) = 3/4
    gain = noise.detector_gain(1e-12, [0.0, 30e-12], [2, 1])
    assert gain == pytest.approx(2 * (2 / 3) * noise.normal_pdf(0.67449) / 1e-12, rel=0.01)


def test_bad_detector_inputs_fail():
    with pytest.raises(noise.NoiseError):
        noise.detector_gain(0.0)
    with pytest.raises(noise.NoiseError):
        noise.detector_gain(1e-12, [0, 1e-12], [1])
    with pytest.raises(noise.NoiseError):
        noise.rotation_pattern(1200, 250e-12)


# LOOP
def test_bandwidth_follows_the_proportional_gain():
    kd = noise.detector_gain(1.4e-12)
    slow, _ = noise.bandwidth(kd, 20e3, 0.0, 4e9)
    fast, _ = noise.bandwidth(kd, 40e3, 0.0, 4e9)
    # a first-order loop of gain G a cycle, well below one, has its -3 dB point near G*f_ref/(2*pi)
    gain = kd * noise.T_REF * 20e3 / 4e9
    assert slow == pytest.approx(gain * noise.F_REF / (2 * np.pi), rel=0.05)
    assert fast / slow == pytest.approx(2, rel=0.05)


def test_latency_of_two_edges_peaks_the_loop():
    # with the decision acting two edges later, a loop gain of 0.5 a cycle rings; one of 0.05 does not
    kd = 1.0
    _, calm = noise.bandwidth(kd, 0.05 * 4e9 * noise.F_REF, 0.0, 4e9)
    _, ringing = noise.bandwidth(kd, 0.5 * 4e9 * noise.F_REF, 0.0, 4e9)
    assert calm < 0.5
    assert ringing > 3


def test_dco_noise_is_suppressed_inside_the_loop_and_passed_outside():
    kd = noise.detector_gain(1.4e-12)
    low, high = noise.dco_transfer([10e3, 100e6], kd, 88e3, 0.9e3, 4e9)
    assert low < 1e-3
    assert high == pytest.approx(1, abs=0.1)


# JITTER
def test_integrated_jitter_of_known_spectra():
    frequencies = np.logspace(4, 9, 20001)
    flat = noise.integrated_jitter(frequencies, np.full(frequencies.size, 1e-30))
    assert flat == pytest.approx(np.sqrt(1e-30 * (100e6 - 100e3)), rel=1e-3)
    falling = noise.integrated_jitter(frequencies, 1e-20 / frequencies ** 2)
    assert falling == pytest.approx(np.sqrt(1e-20 * (1 / 100e3 - 1 / 100e6)), rel=1e-3)


def test_jitter_spectrum_that_misses_the_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(np.logspace(6, 9, 100), np.ones(100))
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(np.logspace(4, 9, 100), np.ones(99))
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(np.logspace(4, 9, 3), np.array([1, np.nan, 1]))


def test_dco_psd_from_sensitivity_and_white_noise():
    place = np.linspace(0, 1, 50, endpoint=False)
    frequencies = np.array([1e6, 2e6])
    psd = noise.dco_jitter_psd(frequencies, place, np.full(50, 2e3), place, np.full(50, 1e-24), 0.0, 10)
    assert psd == pytest.approx(10 * 4e6 * 1e-24 / (2 * np.pi * frequencies) ** 2, rel=1e-9)

    # a sensitivity that is +h half the cycle and -h the other: white noise sees h^2, flicker cancels
    sign = np.where(place < 0.5, 2e3, -2e3)
    with_flicker = noise.dco_jitter_psd(frequencies, place, sign, place + 0.01, np.full(50, 1e-24), 1e7, 10)
    assert with_flicker == pytest.approx(psd, rel=0.05)
    even = noise.dco_jitter_psd(frequencies, place, np.full(50, 2e3), place, np.full(50, 1e-24), 1e7, 10)
    assert even == pytest.approx(psd * (1 + 1e7 / frequencies), rel=1e-9)


def test_impulse_sensitivity_sorts_by_place_in_the_cycle():
    period = 250e-12
    times = np.array([3.5, 0.25, 1.75, 2.0, 4.1, 5.6, 6.3, 7.9]) * period
    delays = np.arange(8) * 1e-15
    place, h = noise.impulse_sensitivity(times, delays, 1e-17, period)
    assert place == pytest.approx(np.sort(np.mod(times / period, 1)))
    assert h[0] == pytest.approx(delays[3] / 1e-17)
    with pytest.raises(noise.NoiseError):
        noise.impulse_sensitivity(times[:4], delays[:4], 1e-17, period)
    with pytest.raises(noise.NoiseError):
        noise.impulse_sensitivity(times, np.full(8, np.nan), 1e-17, period)


# TIME DOMAIN
def test_wander_has_the_random_walk_of_its_spectrum():
    frequencies = np.logspace(2, np.log10(125e6), 400)
    diffusion = 1.5e-16
    wander = noise.dco_wander(frequencies, diffusion / (2 * np.pi * frequencies) ** 2, 1 << 16, 7)
    # a one-sided S_x = D/(2 pi f)^2 walks sqrt(D/2 * T) a cycle
    assert np.std(np.diff(wander)) == pytest.approx(np.sqrt(diffusion / 2 * noise.T_REF), rel=0.1)
    again = noise.dco_wander(frequencies, diffusion / (2 * np.pi * frequencies) ** 2, 1 << 16, 7)
    assert np.array_equal(wander, again)


def test_bang_bang_loop_corrects_a_frequency_offset():
    # the DCO 200 ppm slow: the divider lags 0.8 ps more every cycle, and the integral must take it up
    ramp = np.arange(20000) * 0.8e-12
    error = noise.bang_bang_loop(ramp, 180e3, 3.6e3, 4e9)
    assert np.max(np.abs(error[-5000:])) < 5e-12
    assert np.mean(error[-5000:]) == pytest.approx(0, abs=1e-12)
    wrong = noise.bang_bang_loop(-ramp, 180e3, 3.6e3, 4e9)
    assert np.max(np.abs(wrong[-5000:])) < 5e-12
    stuck = noise.bang_bang_loop(ramp, 0.0, 0.0, 4e9)
    assert stuck[-1] == pytest.approx(ramp[-1])


def test_bang_bang_error_shrinks_with_the_gain():
    frequencies = np.logspace(2, np.log10(125e6), 400)
    wander = noise.dco_wander(frequencies, 1.5e-16 / (2 * np.pi * frequencies) ** 2, 1 << 15, 3)
    slow = np.std(noise.bang_bang_loop(wander, 88e3, 0.9e3, 4e9)[4096:])
    fast = np.std(noise.bang_bang_loop(wander, 180e3, 3.6e3, 4e9)[4096:])
    assert 1e-12 < fast < slow < 5e-12


def test_record_jitter_counts_only_the_band():
    t = np.arange(1 << 16) / noise.F_REF
    assert noise.record_jitter(np.sin(2 * np.pi * 1.003e6 * t), noise.F_REF, 100e3, 100e6) == \
        pytest.approx(1 / np.sqrt(2), rel=1e-3)
    assert noise.record_jitter(2 * np.sin(2 * np.pi * 1.003e6 * t), noise.F_REF, 100e3, 100e6) == \
        pytest.approx(np.sqrt(2), rel=1e-3)
    assert noise.record_jitter(np.sin(2 * np.pi * 11.4e3 * t), noise.F_REF, 100e3, 100e6) < 1e-4
    with pytest.raises(noise.NoiseError):
        noise.record_jitter(np.ones(100), noise.F_REF, 100e3, 100e6)
