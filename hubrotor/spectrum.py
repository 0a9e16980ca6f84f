"""Spectral peak of the DCO output from its edge times, in a resolution bandwidth, against an unspread carrier."""

import numpy as np

GRID = 100e-12
RBW = 100e3
CARRIER = 4.0e9


class SpectrumError(RuntimeError):
    pass


def phase_on_grid(edges, start, stop, grid=GRID):
    """DCO phase in cycles on a uniform grid from start to stop, linear between rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise SpectrumError("the DCO edges are missing or not finite")
    if np.any(np.diff(edges) <= 0):
        raise SpectrumError("the DCO edges are not in order")
    if start < edges[0] or stop > edges[-1] or stop <= start:
        raise SpectrumError(f"{start:.4e} to {stop:.4e} s is not inside the edges")
    times = start + grid * np.arange(int(np.floor((stop - start) / grid)))
    return times, np.interp(times, edges, np.arange(edges.size, dtype=float))


def rbw_power(times, cycles, rbw=RBW):
    """Power in an rbw-wide band around each offset from the mean frequency, as a share of the total power.

    The record is taken to baseband at its mean frequency, and its periodogram, with no window, is summed over
    a sliding band of rbw. A record of whole profile periods is then periodic, so its lines fall on the FFT's
    bins and the figure does not depend on where the record starts; a tapered window weights the profile's
    phases unequally and moved the peak by up to 1.2 dB with the start. Returns the band centres (Hz from the
    mean) and the shares.
    """
    times, cycles = np.asarray(times), np.asarray(cycles)
    if times.size < 16 or times.size != cycles.size:
        raise SpectrumError("the phase record is too short or its arrays differ in length")
    span = times[-1] - times[0]
    if span * rbw < 2:
        raise SpectrumError(f"a {span * 1e6:.2f} us record cannot resolve {rbw / 1e3:.0f} kHz")
    mean = (cycles[-1] - cycles[0]) / span
    baseband = np.exp(2j * np.pi * (cycles - cycles[0] - mean * (times - times[0])))
    power = np.abs(np.fft.fft(baseband)) ** 2
    power = np.fft.fftshift(power) / np.sum(power)
    offsets = np.fft.fftshift(np.fft.fftfreq(times.size, (times[-1] - times[0]) / (times.size - 1)))
    bins = max(1, int(round(rbw * span)))
    band = np.convolve(power, np.ones(bins), mode="valid")
    centres = np.convolve(offsets, np.ones(bins) / bins, mode="valid")
    return centres, band


def peak_power(times, cycles, rbw=RBW):
    """Largest power in any rbw-wide band, as a share of the carrier's total power."""
    return float(np.max(rbw_power(times, cycles, rbw)[1]))


def peak_reduction_db(edges, start, stop, grid=GRID, rbw=RBW, carrier=CARRIER):
    """Peak of the spread record against an unspread carrier at carrier Hz over the same grid, in dB (positive
    when lower). The record should hold whole profile periods."""
    times, cycles = phase_on_grid(edges, start, stop, grid)
    spread = peak_power(times, cycles, rbw)
    unspread = peak_power(times, carrier * (times - times[0]), rbw)
    return 10 * np.log10(unspread / spread)
