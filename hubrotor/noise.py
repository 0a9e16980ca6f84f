"""Linearised bang-bang loop and the random jitter budget from impulse sensitivity and device noise."""

import math

import numpy as np

F_REF = 250e6
T_REF = 1 / F_REF
MODULUS = 1000
LATENCY = 2                               # a decision at edge n first moves the divider edge at n + 2


trapezoid = getattr(np, "trapezoid", None) or np.trapz


class NoiseError(RuntimeError):
    pass


# DETECTOR
def normal_pdf(x):
    return np.exp(-0.5 * x * x) / np.sqrt(2 * np.pi)


def normal_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def detector_gain(sigma, levels=(0.0,), weights=None):
    """Mean slope (1/s) of a +-1 decision against the phase error, at the point where decisions balance.

    The error at the detector is the loop's own error plus a deterministic pattern (levels, seconds, with
    weights) and Gaussian jitter of sigma. With no pattern this is sqrt(2/pi)/sigma.
    """
    levels = np.asarray(levels, dtype=float)
    weights = np.full(levels.size, 1 / levels.size) if weights is None else np.asarray(weights, dtype=float)
    if not sigma > 0 or levels.size == 0 or weights.shape != levels.shape or np.any(weights < 0):
        raise NoiseError("detector gain needs a positive sigma and one weight a level")
    weights = weights / np.sum(weights)

    # balance point by bisection, then the slope of the mean decision there
    low, high = levels.min() - 10 * sigma, levels.max() + 10 * sigma
    for _ in range(200):
        middle = (low + high) / 2
        share = np.sum(weights * np.array([normal_cdf((middle - level) / sigma) for level in levels]))
        low, high = (middle, high) if share < 0.5 else (low, middle)
    return float(2 * np.sum(weights * normal_pdf((middle - levels) / sigma)) / sigma)


def rotation_pattern(a_value, dco_period, modulus=MODULUS):
    """Divider phase pattern of the first-order modulator at A = a_value: levels (s) and their weights.

    Each carry shortens a divided period by a tenth of a DCO period, and the DCO is slowed to match the
    mean, so the divider edge wanders by the accumulator's residue times dco_period/10.
    """
    if not 0 <= a_value <= modulus:
        raise NoiseError(f"A = {a_value} is outside 0 to {modulus}")
    residues = (np.arange(modulus) * int(a_value)) % modulus
    levels, counts = np.unique(residues, return_counts=True)
    return levels / modulus * dco_period / 10, counts / counts.sum()


# LOOP
def open_loop(frequencies, kd, kp_hz, ki_hz, f_dco, f_ref=F_REF):
    """Loop gain L at each frequency: detector, PI filter in Hz a decision, and the DCO's phase in time."""
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) / f_ref)
    accumulate = 1 / (1 - 1 / z)
    return kd / f_ref / f_dco * (kp_hz + ki_hz * accumulate) * accumulate * z ** -LATENCY


def bandwidth(kd, kp_hz, ki_hz, f_dco, f_ref=F_REF):
    """Frequency where the closed-loop response from the reference falls to -3 dB, and its peaking in dB."""
    frequencies = np.logspace(3, np.log10(f_ref / 2), 4000)
    loop = open_loop(frequencies, kd, kp_hz, ki_hz, f_dco, f_ref)
    magnitude = np.abs(loop / (1 + loop))
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise NoiseError("the closed loop has no -3 dB point between 1 kHz and half the reference")
    k = below[0]
    span = np.log(frequencies[k] / frequencies[k - 1])
    fraction = (magnitude[k - 1] - 1 / np.sqrt(2)) / (magnitude[k - 1] - magnitude[k])
    return float(frequencies[k - 1] * np.exp(fraction * span)), float(20 * np.log10(magnitude.max()))


def dco_transfer(frequencies, kd, kp_hz, ki_hz, f_dco, f_ref=F_REF):
    """Share of the DCO's own phase noise left at the output, |1/(1 + L)|^2."""
    loop = open_loop(frequencies, kd, kp_hz, ki_hz, f_dco, f_ref)
    return np.abs(1 / (1 + loop)) ** 2


# IMPULSE SENSITIVITY AND DEVICE NOISE
def impulse_sensitivity(kick_times, delays, charge, period):
    """Delay of later edges per unit charge (s/C) against the kick's place in the cycle (0 to 1).

    kick_times are taken from a ph0 rising edge, delays are the edge delays that each kick added.
    """
    kick_times, delays = np.asarray(kick_times, dtype=float), np.asarray(delays, dtype=float)
    if kick_times.size < 8 or kick_times.shape != delays.shape or not charge > 0 or not period > 0:
        raise NoiseError("impulse sensitivity needs at least 8 kicks, a charge and a period")
    if not np.all(np.isfinite(delays)):
        raise NoiseError("a kick's delay is not a number")
    place = np.mod(kick_times / period, 1.0)
    order = np.argsort(place)
    return place[order], delays[order] / charge


def periodic_interp(x, xp, fp):
    return np.interp(np.mod(x, 1.0), xp, fp, period=1.0)


def dco_jitter_psd(frequencies, isf_place, isf, noise_place, white, flicker_corner, nodes):
    """One-sided PSD of the free-running DCO's time deviation (s^2/Hz).

    white (A^2/Hz) is the noise current at a node at each bias point, with flicker above it as
    white*flicker_corner/f. White noise is weighted by the mean square of the sensitivity over the cycle,
    flicker (slow against the cycle) by its mean. Every one of nodes nodes is taken as equal.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    white, flicker_corner = np.asarray(white, dtype=float), np.asarray(flicker_corner, dtype=float)
    if np.any(frequencies <= 0) or np.any(white < 0) or np.any(flicker_corner < 0) or nodes < 1:
        raise NoiseError("noise spectra must be positive at positive frequencies")
    h = periodic_interp(noise_place, isf_place, isf)
    white_term = np.mean(h ** 2 * white)
    flicker_term = np.mean(h * np.sqrt(white * flicker_corner)) ** 2 / frequencies
    return nodes * (white_term + flicker_term) / (2 * np.pi * frequencies) ** 2


def integrated_jitter(frequencies, psd, low=100e3, high=100e6):
    """rms time deviation (s) from a one-sided PSD, integrated from low to high on the given points."""
    frequencies, psd = np.asarray(frequencies, dtype=float), np.asarray(psd, dtype=float)
    if frequencies.shape != psd.shape or frequencies.size < 2 or not np.all(np.isfinite(psd)):
        raise NoiseError("the jitter spectrum is missing or not finite")
    if frequencies[0] > low or frequencies[-1] < high:
        raise NoiseError(f"the spectrum does not cover {low:.3g} to {high:.3g} Hz")
    inside = (frequencies >= low) & (frequencies <= high)
    return float(np.sqrt(trapezoid(psd[inside], frequencies[inside])))


# TIME DOMAIN
def dco_wander(frequencies, psd, cycles, seed, f_ref=F_REF):
    """Free-running DCO time deviation at every reference edge, with the given one-sided PSD (s^2/Hz).

    White Gaussian noise from a fixed seed is shaped in frequency, so the record is periodic over cycles.
    """
    generator = np.random.default_rng(seed)
    bins = np.fft.rfftfreq(cycles, 1 / f_ref)[1:]
    shape = np.sqrt(np.interp(np.log(bins), np.log(frequencies), psd) * f_ref * cycles / 2)
    spectrum = np.zeros(bins.size + 1, dtype=complex)
    spectrum[1:] = shape * (generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size))
    return np.fft.irfft(spectrum, cycles) / np.sqrt(2)


def bang_bang_loop(wander, kp_hz, ki_hz, f_dco, f_ref=F_REF):
    """Phase error at the detector (s, positive when the divider lags) of the bang-bang loop against wander.

    The decision at edge n sets the DCO's correction, kp_hz and the integral of ki_hz, from edge n + 1 on, so it
    first moves the error at edge n + 2.
    """
    scale = 1 / f_ref / f_dco
    error = np.zeros(wander.size)
    correction = np.zeros(LATENCY - 1)
    integral = 0.0
    for n in range(wander.size - 1):
        decision = 1.0 if error[n] > 0 else -1.0
        integral += ki_hz * decision
        applied = correction[0]
        correction[:-1] = correction[1:]
        correction[-1] = kp_hz * decision + integral
        error[n + 1] = error[n] + (wander[n + 1] - wander[n]) - applied * scale
    return error


def record_jitter(error, f_ref, low, high):
    """rms of a record sampled at f_ref, counting only its content from low to high (Hann-windowed periodogram)."""
    error = np.asarray(error, dtype=float)
    if error.size < 1024 or not np.all(np.isfinite(error)):
        raise NoiseError("the phase error record is too short or not finite")
    window = np.hanning(error.size)
    spectrum = np.abs(np.fft.rfft((error - error.mean()) * window)) ** 2
    frequencies = np.fft.rfftfreq(error.size, 1 / f_ref)
    psd = 2 * spectrum / (f_ref * np.sum(window ** 2))
    inside = (frequencies >= low) & (frequencies <= high)
    return float(np.sqrt(np.sum(psd[inside]) * f_ref / error.size))
