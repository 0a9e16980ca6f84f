"""Model bench: fit the DCO at this corner, estimate random jitter, and run the behavioural loop from a cold start
through two profile periods."""

import re
import resource

import numpy as np

from hubrotor import measure, model, noise, readout, spectrum, spice
from hubrotor.benches import dco as dco_bench
from hubrotor.kitcells import write_kit_cells

TARGET = model.F_REF * model.RATIO
DEPTH_PPM = 5000.0
SURVEY_BANDS = tuple(range(0, 64, 8)) + (63,)   # every eighth band and the top one, so no target lies beyond
NEAR_BANDS = 2                            # bands measured on each side of the survey's guess
FINE_MID = 64

# NOISE BUDGET
KICK_DECK = spice.ROOT / "model" / "dco_kick.sp"
NOISE_DECK = spice.ROOT / "model" / "dco_noise.sp"
KIT = ["INVx1_ASAP7_75t_R"]
KICKS = 24
KICK_SPACING = 3                          # DCO cycles from one kick to the next
KICK_CHARGE = 2e-15                       # a few percent of the charge that ph0 swings
KICK_WIDTH = 2e-12
KICK_START = 3e-9                         # the ring has settled by then at every corner
KICK_STEP = 2.5e-12
BIAS_POINTS = 10
NOISE_LOW, NOISE_HIGH = 10e3, 1e9
PHASE_NODES = 10
BAND_LOW, BAND_HIGH = 100e3, 100e6        # integration band of the random jitter
WANDER_CYCLES = 1 << 16
WANDER_SETTLE = 4096
WANDER_SEED = 1

# COLD START (reference cycles)
PROGRAM_START = model.RESET_CYCLES + 1
SPREAD_DELAY = 40                         # spread_en after cal_en, once the band search has taken its target
MONITOR_WINDOW = 512
# Port windows from here on, after lock. Lock came at 8560 and 9600 cycles at tt and ss in earlier runs and at
# 15695 at tt in the CI run of 4ec1f64 (calibration done at 5860), so the run leaves room for a lock that late.
MONITOR_START = 16500
MONITOR_REQUEST = 64                      # mon_go this often keeps the port ahead of the sequencer
PROFILE_CYCLES = 16000                    # two periods of 8000
# A port request waits while the sequencer runs windows of its own, so the first port window can start well after
# MONITOR_START: about 240 cycles in most runs, 981 at ss once, which left the run 181 cycles short of two periods.
MONITOR_LATENCY = 2048
RUN_CYCLES = MONITOR_START + PROFILE_CYCLES + MONITOR_LATENCY
ACQUISITION_CYCLES = 2048
MODEL_STEP = 10e-12                       # with the rotating frame the DCO law holds at any step


class ModelBenchError(RuntimeError):
    pass


# DCO FIT
def fine_law_codes(band):
    return [(band, 0)] + [(band, 1 << bit) for bit in range(model.FINE_BITS)]


def fit_dco(folder):
    """Band that the band search will choose, its fine law and the local coarse step, as a model fit.

    The fine law of the survey's guess is measured in the same run as the bands around it. Only when a
    neighbour turns out nearer to 4.000 GHz is its fine law measured in a run of its own.
    """
    survey = np.array(dco_bench.measure_codes(folder / "survey", [(band, FINE_MID) for band in SURVEY_BANDS])) * 1e9
    if not np.all(np.diff(survey) > 0):
        raise ModelBenchError(f"band frequencies do not rise with the code: {survey}")
    guess = int(np.clip(round(np.interp(TARGET, survey, list(SURVEY_BANDS))), NEAR_BANDS, 63 - NEAR_BANDS))
    near = list(range(guess - NEAR_BANDS, guess + NEAR_BANDS + 1))

    # The fine law goes first, from the run's settled start. Read after a jump from the neighbour band's fine 64,
    # fine 0 came out about 1 MHz fast at tt with a varactor bank, which took 1 MHz off every bit's weight.
    law_codes = fine_law_codes(guess)
    codes = law_codes + [(band, FINE_MID) for band in near]
    frequencies = np.array(dco_bench.measure_codes(folder / "near", codes)) * 1e9
    law, local = frequencies[:len(law_codes)], frequencies[len(law_codes):]
    band = near[int(np.argmin(np.abs(local - TARGET)))]
    if band != guess:
        law = np.array(dco_bench.measure_codes(folder / "fine_law", fine_law_codes(band))) * 1e9
    weights = law[1:] - law[0]
    if np.any(weights <= 0):
        raise ModelBenchError(f"a fine bit lowers the frequency in band {band}: {weights}")

    # The law is anchored on the band's fine-64 frequency from the run that compared the bands, so that the
    # model's own band search picks the fitted band. A separate fine-law run can read the ring 1 % off.
    # The model places the other bands one coarse step apart, so the step is the measured one towards 4.000 GHz,
    # which decides the band search's choice. At ss a mean step put a neighbour nearer than the measurement did.
    index = near.index(band)
    f_mid = float(local[index])
    side = index + 1 if f_mid < TARGET else index - 1
    if not 0 <= side < len(near):
        # the nearest band closes the compared run, so the step on its inner side stands in
        side = 2 * index - side
    coarse_step = float(abs(local[side] - f_mid))
    k_fine = float(np.sum(weights) / 127)
    fit = model.Fit(f_band=f_mid - weights[-1], k_fine=k_fine, coarse_step=coarse_step, band=band,
                    fine_weights=tuple(weights))
    return fit, float(law[0] + weights[-1] - f_mid)


# NOISE BUDGET
def code_sources(fit, fine, vdd):
    """Static levels for every code pin through a kit inverter each, as in the DCO bench."""
    lines = []
    pins = [(f"coarse{bit}", fit.band >> bit & 1) for bit in range(6)]
    pins += [(f"fine{bit}", fine >> bit & 1) for bit in range(model.FINE_BITS)]
    for pin, level in pins:
        lines += [f"v{pin} {pin}_source 0 {(1 - level) * vdd:g}",
                  f"xdrive_{pin} 0 bench {pin}_source {pin} INVx1_ASAP7_75t_R",
                  f"c{pin} {pin} 0 {{0.5f*wfac*cfac}}"]
    return "\n".join(lines) + "\n"


def phase_loads():
    lines = [".subckt phase_load vdd vss in",
             "n1 out in vss vss nmos_lvt l=20n nfin=2",
             "n2 out in vdd vdd pmos_lvt l=20n nfin=2",
             "c1 out vss {0.5f*wfac*cfac}",
             ".ends phase_load"]
    for k in range(PHASE_NODES):
        lines += [f"xload{k} bench 0 ph{k} phase_load", f"cph{k} ph{k} 0 {{0.5f*wfac*cfac}}"]
    return "\n".join(lines) + "\n"


def prepare(folder, fit, fine, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_files(folder)
    write_kit_cells(folder, KIT)
    (folder / "codes.spice").write_text(code_sources(fit, fine, vdd))
    (folder / "loads.spice").write_text(phase_loads())


def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - width / 2, 0.0), (time, peak), (time + width / 2, 0.0)]
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"ikick 0 ph0 pwl({text})\n"


def edge_delays(edges, kick_times):
    """Delay that each kick adds to the later ph0 edges, by least squares over the whole record.

    Edges are modelled as t0 + n*T plus the delays of the kicks before them. The first edge after each kick
    is left out, because the ring has not settled back to its orbit by then.
    """
    edges = np.asarray(edges)
    period = float(np.median(np.diff(edges)))
    n = np.round((edges - edges[0]) / period)
    before = edges[:, None] > np.asarray(kick_times)[None, :]
    fresh = np.zeros(edges.size, dtype=bool)
    for time in kick_times:
        after = np.nonzero(edges > time)[0]
        if after.size:
            fresh[after[0]] = True
    use = ~fresh
    basis = np.column_stack([np.ones(edges.size), n, before.astype(float)])[use]
    solution, *_ = np.linalg.lstsq(basis, edges[use], rcond=None)
    return solution[2:], solution[1]


def kick_times(period):
    """Kicks that walk 1.5 cycles through the cycle, so that a period 1 % off the fit still covers all of it."""
    first = KICK_START + 3 * period
    return first + np.arange(KICKS) * (KICK_SPACING + 1.5 / KICKS) * period


def run_kicks(folder, fit, fine, vdd):
    """One transient of the DCO with charge kicks into ph0. Returns the time, the ten phases and the kick times."""
    prepare(folder, fit, fine, vdd)
    times = kick_times(1 / fit.frequency(fine))
    stop = times[-1] + (KICK_SPACING + 2) / fit.frequency(fine)
    (folder / "kicks.spice").write_text(kick_source(times))
    params = {"vdd": vdd, "enable": "0.2n", "step": f"{KICK_STEP:.3e}", "stop": f"{stop:.6e}"}
    spice.run_deck(KICK_DECK, folder, name="dco_kick", params=params)
    t, values = spice.read_wrdata(folder / "kick.dat", columns=PHASE_NODES)
    return t, values, times


def impulse_sensitivity(t, values, times, vdd):
    """ISF of ph0 from the kick run, and the phase voltages at BIAS_POINTS instants of one cycle before the kicks."""
    # A kick that lands on a falling edge near vdd/2 can take ph0 back above it for a moment.
    edges = measure.clean_rises(t, values[:, 0], vdd / 2, vdd / 4)
    edges = edges[edges > KICK_START]
    if edges.size < KICKS * KICK_SPACING:
        raise ModelBenchError(f"only {edges.size} ph0 edges in the kick run")
    delays, measured_period = edge_delays(edges, times)
    last_before = np.array([edges[edges < time][-1] for time in times])
    place, isf = noise.impulse_sensitivity(times - last_before, delays, KICK_CHARGE, measured_period)

    start = edges[edges < times[0]][-1]
    instants = start + np.arange(BIAS_POINTS) / BIAS_POINTS * measured_period
    bias = np.array([[np.interp(instant, t, values[:, k]) for k in range(PHASE_NODES)] for instant in instants])
    return place, isf, np.arange(BIAS_POINTS) / BIAS_POINTS, bias, measured_period


def noise_commands(bias):
    lines = []
    for index, point in enumerate(bias):
        lines += [f"alter vhold{k} dc = {level:.6f}" for k, level in enumerate(point)]
        lines += ["op", f"noise v(ph0,hold0) vhold0 dec 4 {NOISE_LOW:g} {NOISE_HIGH:g}",
                  f"wrdata noise{index}.dat noise1.onoise_spectrum", "destroy all"]
    return "\n".join(lines) + "\n"


def device_noise(folder, fit, fine, vdd, bias):
    """Noise current PSD into ph0 at each bias point: white level (A^2/Hz) and flicker corner (Hz)."""
    prepare(folder, fit, fine, vdd)
    hold = [f"vhold{k} hold{k} 0 dc 0{' ac 1' if k == 0 else ''}\nrsense{k} ph{k} hold{k} 1 noisy=0"
            for k in range(PHASE_NODES)]
    (folder / "hold.spice").write_text("\n".join(hold) + "\n")
    deck = NOISE_DECK.read_text().replace("* BIAS POINT COMMANDS\n", noise_commands(bias))
    (folder / "noise_points.sp").write_text(deck)
    try:
        spice.run_deck(folder / "noise_points.sp", folder, name="dco_noise", params={"vdd": vdd})
    except spice.SimulationError:
        check_noise_log((folder / "dco_noise.log").read_text())
    white, corner = [], []
    for index in range(len(bias)):
        frequency, values = spice.read_wrdata(folder / f"noise{index}.dat", columns=1)
        psd = values[:, 0] ** 2
        level, knee = flicker_fit(frequency, psd)
        white.append(level)
        corner.append(knee)
    return np.array(white), np.array(corner)


def check_noise_log(text):
    """Accept a noise log whose only complaint is a singular matrix on the way to an operating point that the
    gmin or source stepping then reached.

    Floating capacitor plates and the internal nodes of their off switches have no DC path, and ngspice warns
    while it steps gmin to the operating point. Anything else in the log fails, and a point without its noise
    file fails later.
    """
    tolerated = re.compile(r"Note: Starting dynamic gmin stepping\s*(Warning: singular matrix: +check nodes? \S+( and \S+)?\s*)+"
                           r"(Warning: Dynamic gmin stepping failed\s*Note: Starting true gmin stepping\s*"
                           r"(Warning: True gmin stepping failed\s*Note: Starting source stepping\s*)?)?"
                           r"Note: (Dynamic gmin|True gmin|Source) stepping completed")
    rest = tolerated.sub("", text)
    if spice.FAILURE.search(rest):
        line = spice.FAILURE.search(rest)
        raise spice.SimulationError(f"dco_noise: {rest[line.start():rest.find(chr(10), line.end())].strip()}")


def flicker_fit(frequency, psd):
    """White level W and corner fc of psd = W*(1 + fc/f), by least squares in W and W*fc."""
    frequency, psd = np.asarray(frequency), np.asarray(psd)
    if frequency.size < 4 or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise ModelBenchError("the noise spectrum is missing or not positive")
    basis = np.column_stack([np.ones(frequency.size), 1 / frequency]) / psd[:, None]
    (level, flicker), *_ = np.linalg.lstsq(basis, np.ones(frequency.size), rcond=None)
    if not level > 0:
        raise ModelBenchError(f"the noise spectrum has no white floor ({level:.3e})")
    return float(level), float(max(flicker, 0.0) / level)


def jitter_budget(place, isf, noise_place, white, corner, gains_hz):
    """Random jitter (s) of the locked loop from 100 kHz to 100 MHz, and the jitter at the detector.

    The detector gain depends on the jitter at the detector, which the loop itself sets, and a linear
    iteration underestimates it where the DCO walks further in a cycle than one proportional step. So the
    jitter at the detector comes from a time-domain run of the bang-bang loop against the DCO's wander, and
    the loop is linearised there. Returns rj, the detector jitter, the free-running jitter over the same band
    and rj read from the time-domain run.
    """
    kp_hz, ki_hz = gains_hz
    frequencies = np.logspace(3, np.log10(model.F_REF / 2), 3000)
    psd = noise.dco_jitter_psd(frequencies, place, isf, noise_place, white, corner, PHASE_NODES)
    wander = noise.dco_wander(frequencies, psd, WANDER_CYCLES, WANDER_SEED)
    error = noise.bang_bang_loop(wander, kp_hz, ki_hz, TARGET)[WANDER_SETTLE:]
    sigma = float(np.std(error))

    kd = noise.detector_gain(sigma)
    residue = psd * noise.dco_transfer(frequencies, kd, kp_hz, ki_hz, TARGET)
    rj = noise.integrated_jitter(frequencies, residue, BAND_LOW, BAND_HIGH)
    free = noise.integrated_jitter(frequencies, psd, BAND_LOW, BAND_HIGH)
    rj_time = noise.record_jitter(error, model.F_REF, BAND_LOW, BAND_HIGH)
    return rj, sigma, free, rj_time


# COLD START IN THE MODEL
def reference_sine():
    """A sine reference rising through mid-rail at REF_DELAY + n*T_REF. Unlike a PWL source it sets no
    breakpoints, which would cut the long steps of the model run short."""
    phase = -360 * ((model.REF_DELAY * model.F_REF) % 1)
    return f"vref ref_source 0 sin({model.VDD / 2} {model.VDD / 2} {model.F_REF:.6e} 0 0 {phase:.6f})\n"


def cold_start_program():
    """Register writes of the cold start and the port's monitor requests, and the cycles of the writes."""
    gains = [(0x13, round(model.KP_HZ / 16)), (0x14, round(model.KI_HZ)), (0x15, round(model.KP_ACQ_HZ / 16)),
             (0x16, round(model.KI_ACQ_HZ)), (0x17, round(model.F_REF / model.DCO_PHASES / model.A_FULL)),
             (model.ACQ_CYCLES, ACQUISITION_CYCLES), (model.MON_WIN, MONITOR_WINDOW)]
    writes = [(PROGRAM_START + index, address, data) for index, (address, data) in enumerate(gains)]
    start = PROGRAM_START + len(gains)
    calibrate = model.DCO_EN | model.LOOP_EN | model.FF_EN | model.CAL_EN
    writes += [(start, model.CTRL, calibrate), (start + SPREAD_DELAY, model.CTRL, calibrate | model.SPREAD_EN)]
    writes += [(cycle, model.CTRL, calibrate | model.SPREAD_EN | model.MON_GO)
               for cycle in range(MONITOR_START, RUN_CYCLES - MONITOR_WINDOW, MONITOR_REQUEST)]
    return writes


def run_cold_start(folder, fit):
    writes = cold_start_program()
    text = model.register_program(writes, RUN_CYCLES, idle_address=model.MON_COUNT_LO)
    stop = model.REF_DELAY + RUN_CYCLES * model.T_REF
    # At the 10 ps step the counter's d_cosim loses inputs (hubrotor/model.py, MONITORS), so it runs as XSPICE flops
    events, cpu = model.simulate(folder, fit, text, reference_sine(), stop, MODEL_STEP, frame=TARGET,
                                 monitor="native")
    return events, cpu, [cycle for cycle, _, _ in writes]


def first_rise(events, name):
    edges = model.rising_edges(events[name])
    return float(edges[0]) if edges.size else float("nan")


def loop_figures(events, write_cycles):
    """Lock, peak reduction and spread readout of the cold-start run."""
    reference = model.rising_edges(events["clk_ref"])
    divider = model.rising_edges(events["div"])
    dco = model.rising_edges(events["p0"])
    lock_time = first_rise(events, "lock")
    if np.isnan(lock_time):
        print("note: lock was never asserted, so there is no profile to give peak_reduction_db or the readout")
        return {"locked": 0}
    lock_times, lock_values = events["lock"]
    dropped = bool(np.any((lock_times > lock_time) & (lock_values == 0)))
    lol_times, lol_values = events["lol"]
    lost = bool(np.any((lol_times > lock_time) & (lol_values == 1)))

    # The spectrum and the readout take two profile periods from the first port window after lock, so that
    # the readout has windows over both periods when lock comes before the port's windows begin. The plan's lock
    # is judged over the 32 edges before the profile starts, and the window from lock to the end.
    counts, starts, stops = readout.monitor_windows(events, MONITOR_WINDOW, write_cycles, model.T_REF,
                                                    model.REF_DELAY)
    locked_at = int(np.searchsorted(reference, lock_time))
    after = starts[starts >= lock_time]
    start = max(locked_at, int(np.searchsorted(reference, after[0]))) if after.size else locked_at
    end = start + PROFILE_CYCLES
    if end + 1 > reference.size:
        print(f"note: lock came at {lock_time * 1e6:.2f} us, too late for two profile periods in the run")
        return {"locked": 0, "lock_time_us": lock_time * 1e6}
    at_lock = model.lock_figures(reference[:locked_at + 1], divider, dco, TARGET)
    profile_errors = model.phase_errors(reference[locked_at:end + 1], divider)
    worst = float(np.max(np.abs(profile_errors)))
    locked = at_lock["locked"] and worst <= model.LOCK_WINDOW and not dropped and not lost

    # spectrum and readout over the two periods
    reduction = spectrum.peak_reduction_db(dco, reference[start], reference[end])
    inside = (starts >= reference[start]) & (stops <= reference[end])
    spread = readout.fit_triangle(counts[inside], starts[inside], stops[inside])
    return {"locked": int(locked), "lock_time_us": lock_time * 1e6, "lock_frequency_ppm": at_lock["frequency_ppm"],
            "lock_phase_error_max_ps": at_lock["phase_error_max_ps"], "profile_phase_error_max_ps": worst * 1e12,
            "lock_dropped": int(dropped or lost), "peak_reduction_db": reduction,
            "readout_error_pct": abs(spread.depth_ppm - DEPTH_PPM) / DEPTH_PPM * 100,
            "readout_depth_ppm": spread.depth_ppm, "readout_mean_ghz": spread.mean_hz / 1e9,
            "readout_rate_khz": spread.rate_hz / 1e3, "readout_windows": int(np.sum(inside)),
            "readout_residual_counts": spread.residual_counts,
            "band": model.bus_at(events, "coarse", 6, np.array([reference[start]]))[0]}


def cold_start_figures(events, write_cycles):
    """Figures of the cold-start run, or only the failure where cal_fail was asserted and the deck stopped."""
    failed = model.calibration_failure(events)
    if failed is None:
        figures = loop_figures(events, write_cycles)
    else:
        print(f"note: cal_fail was asserted at {failed * 1e6:.2f} us and the model run stopped there, so there is "
              "no lock, profile, spectrum or readout to measure")
        figures = {"locked": 0, "cal_fail_time_us": failed * 1e6}
    end = model.rising_edges(events["clk_ref"])[-2:-1]
    figures["logic_band"] = model.bus_at(events, "coarse", 6, end)[0]
    figures["cal_fail"] = float(events["cal_fail"][1][-1])
    return figures


def main():
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    cpu = {}

    # FIT
    began = model.child_cpu()
    fit, run_offset = fit_dco(folder)
    cpu["fit"] = model.child_cpu() - began

    # NOISE BUDGET
    began = model.child_cpu()
    fine = int(np.clip(round(fit.preset(TARGET)), 0, 127))
    t, values, times = run_kicks(folder / "kick", fit, fine, vdd)
    place, isf, noise_place, bias, period = impulse_sensitivity(t, values, times, vdd)
    white, corner = device_noise(folder / "noise", fit, fine, vdd, bias)
    rj, sigma, free, rj_time = jitter_budget(place, isf, noise_place, white, corner, (model.KP_HZ, model.KI_HZ))
    cpu["noise"] = model.child_cpu() - began
    kd = noise.detector_gain(sigma)
    bandwidth, peaking = noise.bandwidth(kd, model.KP_HZ, model.KI_HZ, TARGET)
    levels, weights = noise.rotation_pattern(model.DENSITY_FULL * model.A_FULL, 1 / (TARGET * 0.995))
    kd_full = noise.detector_gain(sigma, levels, weights)
    bandwidth_full, peaking_full = noise.bandwidth(kd_full, model.KP_HZ, model.KI_HZ, TARGET * 0.995)

    figures = {"rj_ps": rj * 1e12, "rj_time_domain_ps": rj_time * 1e12, "rj_free_running_ps": free * 1e12,
               "detector_jitter_ps": sigma * 1e12, "bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking,
               "bandwidth_full_depth_mhz": bandwidth_full / 1e6, "peaking_full_depth_db": peaking_full,
               "fit_band": fit.band, "fit_f_band_ghz": fit.f_band / 1e9, "fit_lsb_mhz": fit.k_fine / 1e6,
               "fit_coarse_step_mhz": fit.coarse_step / 1e6,
               "fit_step_63_64_mhz": (fit.frequency(64) - fit.frequency(63)) / 1e6,
               "fit_run_offset_mhz": run_offset / 1e6,
               "isf_rms_ps_per_fc": float(np.sqrt(np.mean(isf ** 2))) * 1e-3, "dco_period_ps": period * 1e12}
    figures.update({f"fit_weight{bit}_mhz": weight / 1e6 for bit, weight in enumerate(fit.fine_weights)})
    print("note: rj_ps is an estimate from impulse sensitivity and .noise at bias points, not a simulated figure")
    report(figures)

    # COLD START AND TWO PROFILE PERIODS
    events, cpu["model"], write_cycles = run_cold_start(folder / "run", fit)
    figures = cold_start_figures(events, write_cycles)
    for stage, seconds in cpu.items():
        figures[f"cpu_{stage}_s"] = seconds
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    report(figures)
    return 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    spice.run_bench(main, "model", (ModelBenchError, model.ModelError, noise.NoiseError, readout.ReadoutError,
                                    spectrum.SpectrumError))
