"""Plots of the datasheet, made from the bench folders of one sign-off run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from hubrotor import measure, model, noise, spectrum, spice
from hubrotor.benches import loop as loop_bench
from hubrotor.benches import model as model_bench

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}   # the locked corners' supplies
DPI = 100


class PlotError(RuntimeError):
    pass


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


def figure(width=7.0, height=4.2):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot.subplots(figsize=(width, height), dpi=DPI)


def save(fig, axes, label, out):
    axes.set_title(label, fontsize=9, loc="left")
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


# TUNING CURVES
def read_bands(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path) as table:
        rows = list(csv.DictReader(table))
    try:
        bands = np.array([int(row["band"]) for row in rows])
        low = np.array([float(row["f_fine0_ghz"]) for row in rows])
        high = np.array([float(row["f_fine127_ghz"]) for row in rows])
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path} is not a band table ({error})") from None
    if bands.size != 64 or not np.array_equal(bands, np.arange(64)):
        raise PlotError(f"{path} does not hold the 64 bands")
    return bands, low, high


def tuning(run, label, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    fig, (whole, near) = pyplot.subplots(1, 2, figsize=(9.0, 4.2), dpi=DPI, gridspec_kw={"width_ratios": [3, 2]})
    for corner in CORNERS:
        bands, low, high = read_bands(bench_folder(run, "dco", corner) / "bands.csv")
        for axes, width in ((whole, 2.5), (near, 6)):
            axes.vlines(bands, low, high, colors=COLOURS[corner], linewidth=width, alpha=0.8,
                        label=f"{corner}, fine 0 to 127")
    for axes in (whole, near):
        axes.axhspan(3.98, 4.00, color="0.6", alpha=0.5, label="3.980 to 4.000 GHz")
        axes.set_xlabel("coarse band")
        axes.grid(alpha=0.3)
    whole.set_ylabel("DCO frequency (GHz)")
    whole.legend(fontsize=8, loc="upper left")
    near.set_ylim(3.8, 4.2)
    near.set_title("3.8 to 4.2 GHz: band overlap", fontsize=9, loc="left")
    save(fig, whole, f"DCO tuning, schematic, {label}", out)


# LOCK TRANSIENT
def window_errors(folder, cycles, vdd):
    """Phase errors at the last cycles + 1 reference edges of a run, which the runs end on."""
    if (folder / "loop.dat").is_file():
        t, values = spice.read_wrdata(folder / "loop.dat", columns=8)
        reference = measure.crossings(t, values[:, 0], vdd / 2, "rise")
        divider = measure.crossings(t, values[:, 1], vdd / 2, "rise")
    else:
        events = model.read_vcd(folder / "events.vcd")
        reference, divider = model.rising_edges(events["clk_ref"]), model.rising_edges(events["div"])
    if reference.size < cycles + 1:
        raise PlotError(f"{folder} holds {reference.size} reference edges, fewer than {cycles + 1}")
    return model.phase_errors(reference[-(cycles + 1):], divider)


def lock(run, label, out, corner="tt"):
    events = model.read_vcd(bench_folder(run, "model", corner) / "run" / "events.vcd")
    reference = model.rising_edges(events["clk_ref"])
    dco = model.rising_edges(events["p0"])
    lock_at = model.rising_edges(events["lock"])
    calibrated = model.rising_edges(events["cal_done"])
    running = reference[reference > model.rising_edges(events["dco_en"])[0]]
    frequency = loop_bench.cycle_frequencies(dco, running)
    errors = model.phase_errors(reference, model.rising_edges(events["div"]))

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    fig, (top, middle, bottom) = pyplot.subplots(3, 1, figsize=(7.0, 7.2), dpi=DPI)
    top.plot(running[1:] * 1e6, frequency / 1e9, linewidth=0.6)
    low, high = np.min(frequency) / 1e9, np.max(frequency) / 1e9
    for time, name, height in ((calibrated, "cal_done", 0.9), (lock_at, "lock", 0.75)):
        if time.size:
            top.axvline(time[0] * 1e6, color="k", linestyle=":", linewidth=0.8)
            top.annotate(f" {name} {time[0] * 1e6:.1f} us", (time[0] * 1e6, low + height * (high - low)), fontsize=8)
    top.set_xlabel("time (us)")
    top.set_ylabel("DCO (GHz), each ref cycle")
    top.set_title(f"Model cold start at {corner}: band search, calibration, lock and the spread profile, {label}",
                  fontsize=9, loc="left")

    inside = np.abs(errors) < 1e-9
    middle.plot(reference[inside] * 1e6, errors[inside] * 1e12, ".", markersize=1)
    middle.set_ylim(-100, 100)
    middle.set_xlabel("time (us)")
    middle.set_ylabel("phase error (ps)")
    middle.set_title(f"model phase error on its {model_bench.MODEL_STEP * 1e12:g} ps time step", fontsize=9,
                     loc="left")

    loop_folder = bench_folder(run, "loop", corner)
    locked = loop_folder / "locked_trtol1" if (loop_folder / "locked_trtol1").is_dir() else loop_folder / "locked"
    spread_off = window_errors(locked, loop_bench.WINDOW_CYCLES, VDD[corner])
    replay = window_errors(loop_folder / "replay" / "locked", loop_bench.WINDOW_CYCLES, VDD[corner])
    edges = np.arange(spread_off.size)
    bottom.plot(edges, spread_off * 1e12, "o-", label="transistors (loop bench, locked run)")
    bottom.plot(edges, replay * 1e12, "s--", label="model, same codes and gains")
    bottom.axhspan(-5, 5, color="0.85")
    bottom.set_xlabel("reference edge from the closing edge")
    bottom.set_title("closed loop on transistors, spread off, started 10 ps off", fontsize=9, loc="left")
    bottom.set_ylabel("phase error (ps)")
    bottom.legend(fontsize=8)
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)


# SPREAD SPECTRUM
def spread(run, label, out, corner="tt"):
    folder = bench_folder(run, "model", corner)
    events = model.read_vcd(folder / "run" / "events.vcd")
    reference = model.rising_edges(events["clk_ref"])
    lock_at = model.rising_edges(events["lock"])
    if lock_at.size == 0:
        raise PlotError(f"the model run in {folder} never locked")
    start = int(np.searchsorted(reference, lock_at[0]))
    end = start + model_bench.PROFILE_CYCLES
    if end >= reference.size:
        raise PlotError(f"the model run in {folder} has no two profile periods after lock")
    dco = model.rising_edges(events["p0"])
    times, cycles = spectrum.phase_on_grid(dco, reference[start], reference[end])
    offsets, shares = spectrum.rbw_power(times, cycles)
    mean = (cycles[-1] - cycles[0]) / (times[-1] - times[0])
    # An ideal 4.000 GHz tone on the same grid and window stands for the spread-off carrier.
    carrier_offsets, carrier = spectrum.rbw_power(times, model_bench.TARGET * (times - times[0]))

    fig, axes = figure()
    axes.plot((carrier_offsets + model_bench.TARGET) / 1e9, 10 * np.log10(np.maximum(carrier, 1e-12)), color="0.5",
              label="ideal 4.000 GHz carrier, same window")
    axes.plot((offsets + mean) / 1e9, 10 * np.log10(np.maximum(shares, 1e-12)), label="spread, two profile periods")
    axes.set_xlim(3.970, 4.010)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power in 100 kHz (dB of total)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    reduction = 10 * np.log10(np.max(carrier) / np.max(shares))
    save(fig, axes, f"Model DCO spectrum at {corner}, peak {reduction:.1f} dB below an ideal 4.000 GHz carrier, "
                    f"{label}", out)


# PHASE NOISE BY SOURCE
def kick_times(path):
    """Kick instants from the kick source: the peak of each triangle of the PWL."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = re.search(r"pwl\(([^)]*)\)", path.read_text())
    if not found:
        raise PlotError(f"{path} holds no PWL source")
    values = np.array(found.group(1).split(), dtype=float).reshape(-1, 2)
    return values[2::3, 0]


def phase_noise_dbc(frequencies, psd, carrier):
    """Single-sideband phase noise (dBc/Hz) of a one-sided time-deviation PSD (s^2/Hz) on a carrier (Hz)."""
    frequencies, psd = np.asarray(frequencies, dtype=float), np.asarray(psd, dtype=float)
    if np.any(psd <= 0) or carrier <= 0:
        raise PlotError("phase noise needs a positive spectrum and carrier")
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * psd / 2)


def noise_sources(run, corner="tt"):
    """Free-running white and flicker parts of the DCO's jitter PSD, and the loop's transfer to the output."""
    folder = bench_folder(run, "model", corner)
    vdd = VDD[corner]
    t, values = spice.read_wrdata(folder / "kick" / "kick.dat", columns=model_bench.PHASE_NODES)
    times = kick_times(folder / "kick" / "kicks.spice")
    place, isf, noise_place, bias, period = model_bench.impulse_sensitivity(t, values, times, vdd)
    white, corner_hz = [], []
    for index in range(model_bench.BIAS_POINTS):
        frequency, samples = spice.read_wrdata(folder / "noise" / f"noise{index}.dat", columns=1)
        level, knee = model_bench.flicker_fit(frequency, samples[:, 0] ** 2)
        white.append(level)
        corner_hz.append(knee)
    white, corner_hz = np.array(white), np.array(corner_hz)
    rj, sigma, free, _ = model_bench.jitter_budget(place, isf, noise_place, white, corner_hz,
                                                  (model.KP_HZ, model.KI_HZ))
    frequencies = np.logspace(5, 8, 300)
    nodes = model_bench.PHASE_NODES
    white_part = noise.dco_jitter_psd(frequencies, place, isf, noise_place, white, 0 * corner_hz, nodes)
    total = noise.dco_jitter_psd(frequencies, place, isf, noise_place, white, corner_hz, nodes)
    kd = noise.detector_gain(sigma)
    transfer = noise.dco_transfer(frequencies, kd, model.KP_HZ, model.KI_HZ, model_bench.TARGET)
    return frequencies, white_part, total - white_part, transfer, rj, sigma


def phase_noise(run, label, out, corner="tt"):
    frequencies, white, flicker, transfer, rj, sigma = noise_sources(run, corner)
    carrier = model_bench.TARGET
    fig, axes = figure()
    axes.semilogx(frequencies, phase_noise_dbc(frequencies, white, carrier), "--", label="DCO white, free-running")
    axes.semilogx(frequencies, phase_noise_dbc(frequencies, flicker, carrier), ":", label="DCO flicker, free-running")
    axes.semilogx(frequencies, phase_noise_dbc(frequencies, white * transfer, carrier), label="DCO white, in loop")
    axes.semilogx(frequencies, phase_noise_dbc(frequencies, flicker * transfer, carrier), label="DCO flicker, in loop")
    axes.semilogx(frequencies, phase_noise_dbc(frequencies, (white + flicker) * transfer, carrier), "k",
                  linewidth=1.5, label=f"total in loop, {rj * 1e12:.2f} ps rms from 100 kHz to 100 MHz")
    axes.set_xlabel("offset from 4.000 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(fig, axes, f"Phase noise by source at {corner}, {label}\nestimate from .noise and charge kicks, "
                    f"loop linearised at {sigma * 1e12:.2f} ps of detector jitter", out)


# JITTER TRANSFER
def jitter_transfer(run, label, out, corner="tt"):
    """Reference-to-output jitter transfer of the linearised loop, spread off and at full depth."""
    _, _, _, _, _, sigma = noise_sources(run, corner)
    levels, weights = noise.rotation_pattern(model.DENSITY_FULL * model.A_FULL, 1 / (model_bench.TARGET * 0.995))
    modes = (("spread off", noise.detector_gain(sigma), model_bench.TARGET),
             ("full depth", noise.detector_gain(sigma, levels, weights), model_bench.TARGET * 0.995))
    frequencies = np.logspace(4, np.log10(noise.F_REF / 2), 400)
    fig, axes = figure()
    for name, kd, carrier in modes:
        loop = noise.open_loop(frequencies, kd, model.KP_HZ, model.KI_HZ, carrier)
        width, peaking = noise.bandwidth(kd, model.KP_HZ, model.KI_HZ, carrier)
        axes.semilogx(frequencies, 20 * np.log10(np.abs(loop / (1 + loop))),
                      label=f"{name}: -3 dB at {width / 1e6:.1f} MHz, peaking {peaking:.1f} dB")
    axes.axvspan(2e6, 4e6, color="0.85", label="2 to 4 MHz")
    axes.set_ylim(-30, 6)
    axes.set_xlabel("jitter frequency (Hz)")
    axes.set_ylabel("reference to output (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, loc="lower left")
    save(fig, axes, f"Jitter transfer at {corner}, tracking gains, linearised at {sigma * 1e12:.2f} ps of detector "
                    f"jitter (estimate), {label}", out)


PLOTS = {"tuning": tuning, "lock": lock, "spread": spread, "noise": phase_noise, "transfer": jitter_transfer}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the bench folders of a sign-off run")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("--run", required=True, help="the run's build/signoff/hubrotor folder")
    parser.add_argument("--label", required=True, help="the run, as the plot names it")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        PLOTS[options.plot](options.run, options.label, options.out)
    except (PlotError, model.ModelError, spice.SimulationError, spectrum.SpectrumError, noise.NoiseError,
            model_bench.ModelBenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
