"""Mismatch bench: phase spacing, clk_out duty and detector offset over 60 seeds of threshold offset."""

import csv
import re
import resource
import shutil
from pathlib import Path

import numpy as np

from hubrotor import measure, spice
from hubrotor import mismatch_measure as mismatch
from hubrotor.bbpd_measure import flip_offset, levels_at
from hubrotor.benches.dco import measure_codes
from hubrotor.kitcells import write_kit_cells

SEED_DECK = spice.ROOT / "benches" / "mismatch.sp"
START_DECK = spice.ROOT / "benches" / "mismatch_start.sp"
OFFSET_DECK = spice.ROOT / "benches" / "mismatch_vth.sp"
DETECTOR_DECK = spice.ROOT / "benches" / "mismatch_bbpd.sp"
CORE = spice.ROOT / "top" / "hubrotor_core.sp"
KIT = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]

SEEDS = range(1, 61)
CONFIDENCE = 0.95
TARGET = 4.0e9
FINE_TOP = 127

# CODE SEARCH
# A band guess for each corner, moved by the measured frequencies until the band's fine range holds 4 GHz. Each
# try measures both ends of the fine range only, because every code costs a segment of a core run. The top of
# the range goes first, since at ff the core run from fine 0 in band 11 stopped with "timestep too small".
FINE_ORDER = (127, 0)
GUESS = {"tt": 30, "ss": 52, "ff": 15}
BAND_TRIES = 5
STEP_GUESS = 0.22               # coarse step over fine range, for the first move only

# NOMINAL START
# The ring at the 4 GHz bands runs within two cycles of en. The mux is released once it runs, and the state
# is taken near the end, about two cycles later, with the divider and the enable flops settled.
START_STEP = 2.5e-12
RETRY_STEP = 2e-12              # a start that stops with "timestep too small" runs once more at this step
T_EN = 0.1e-9
T_RELEASE = 0.5e-9
START_STOP = 1.1e-9
KEPT_PERIODS = 2.2
SETTLED = 2e-3                  # largest spread of the saved periods, as a share of their mean
EDGE = 20e-12

# SEED RUNS
# A seed starts a tenth of a cycle ahead of a rising edge of ph0 or ph5, which is long enough for its offsets to
# settle, and runs one cycle and MARGIN past that edge. clk_out lags that edge by the buffer delay, so the duty
# is read from the first pulse after it, because an earlier pulse still comes from the nominal state.
STEPS_PER_CYCLE = 200
ADVANCE = 0.1
GUARD = 0.04                    # of a period, a seed's first edge may come this much earlier
MARGIN = 0.04                   # of a period, for a seed's slower ring (up to 0.016 seen)

# DETECTOR STAGE
# Every seed's detector sits in one deck with its own drivers. Three runs ramp each divider edge in finer steps
# across the flip that the run before found, and the last ramps each way, because a decision can hold its last
# value for a step or two. Sources with their own edge times set two breakpoints an edge each, which tripled the
# time points of a cycle, so the sources of a run share their edge times and a raised level moves each stage's
# edge earlier along the 20 ps ramp. A lowered level would swing too little (17 ps of driver delay for a 6 ps
# move at tt), and the driver's delay moves with a raised level too (2.29 ps for 1.5 ps at ss), so the first
# run calibrates that law and every flip is read against the stage's own edges.
REF_PERIOD = 4e-9
REF_DELAY = 1e-9                # the supplies start at vdd, from .ic
DECISION_SKIP = 1               # decisions from the uic start
READ_AT = 0.95                  # of a reference period after the deciding edge, just before the next one
EDGE = 20e-12                   # 0 to 100 % edge of the sources
COARSE_RANGE = 6e-12            # either way of equal edges
RAMPS = ((2e-12, COARSE_RANGE), (0.4e-12, 1.4e-12), (0.1e-12, 0.5e-12))     # step, span either way
MAX_SHIFT = 7e-12               # largest edge move by level shift, 0.35 vdd on a 20 ps edge
SHIFT_POINTS = (-7e-12, -5e-12, -3e-12, -1.5e-12)    # calibration of the level-shift law in the first run
SHIFT_GAIN = 1.0                # largest departure of a shift's delay from the linear edge's, as a share
DETECTOR_STEP = 1e-12
DETECTOR_TMAX = 200e-12
# Each ramp starts a quarter step along its own direction, so a rising and a falling ramp about one centre
# interleave half a step apart. Centred alike, both crossed the centre in the same cycle, and their edge times,
# written to seven digits, fell 3e-19 s apart: above ngspice's smallest step, far too close to step across.
STAGGER = 0.25
SKEW_SPREAD = 0.5e-12           # largest spread of one stage's driver skew over its ramp

# OFFSET CHECK
# Every kit flavour, in the order of the check deck's columns, each nominal then with the offset.
FLAVOURS = [f"{kind}mos_{flavour} l={length}n" for kind in "np"
            for flavour, length in (("lvt", 50), ("lvt", 20), ("rvt", 20), ("slvt", 20), ("sram", 20))]
OFFSET_TOLERANCE = 0.02         # share of the set offset


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_files(folder)
    return folder


def code_params(band, fine):
    params = {f"coarse{i}": (band >> i) & 1 for i in range(6)}
    params.update({f"fine{i}": (fine >> i) & 1 for i in range(7)})
    return params


# OFFSET CHECK
def check_offsets(folder):
    """Threshold shift that delvtrand gives each kit transistor flavour. Returns the one furthest from the set
    offset, in volts."""
    prepare(folder)
    spice.run_deck(OFFSET_DECK, folder, name="vth", params={"offset": mismatch.SIGMA})
    gate, currents = spice.read_wrdata(folder / "vth.dat", columns=2 * len(FLAVOURS))

    # A positive delvtrand lowers the threshold of either type.
    shifts = {flavour: -mismatch.threshold_shift(gate, currents[:, 2 * k], currents[:, 2 * k + 1])
              for k, flavour in enumerate(FLAVOURS)}
    worst = max(shifts, key=lambda flavour: abs(shifts[flavour] - mismatch.SIGMA))
    if abs(shifts[worst] / mismatch.SIGMA - 1) > OFFSET_TOLERANCE:
        raise measure.MeasureError(f"delvtrand of {mismatch.SIGMA * 1e3:g} mV moves the threshold of {worst} by "
                                   f"{shifts[worst] * 1e3:.3f} mV")
    return shifts[worst]


# CODE NEAREST 4 GHZ
def nearest_fine(codes, frequencies, target=TARGET):
    """Fine code nearest the target, interpolated along the measured points of one band, or None when the
    band misses the target."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 2 or codes.size != frequencies.size or not np.all(np.diff(frequencies) > 0):
        raise measure.MeasureError(f"fine code does not raise the frequency: {list(frequencies)}")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    return int(np.clip(round(float(np.interp(target, frequencies, codes))), 0, FINE_TOP))


def next_band(tried, target=TARGET):
    """The band to try after the bands tried so far missed the target.

    tried maps each band to its frequencies at the fine codes measured. The move uses the coarse step
    between the two nearest bands tried, or half the fine range when only one band is known, and is at
    least one band."""
    bands = sorted(tried)
    middles = np.array([np.mean(tried[band]) for band in bands])
    nearest = bands[int(np.argmin(np.abs(middles - target)))]
    if len(bands) > 1:
        step = np.polyfit(bands, middles, 1)[0]
    else:
        step = STEP_GUESS * (tried[nearest][-1] - tried[nearest][0])
    if step <= 0:
        raise measure.MeasureError(f"frequency does not rise with the band code: {tried}")
    move = (target - np.mean(tried[nearest])) / step
    move = int(np.sign(move) * max(1, round(abs(move))))
    band = int(np.clip(nearest + move, 0, 63))
    if band in tried:
        raise measure.MeasureError(f"bands {bands} leave a gap at {target / 1e9:.1f} GHz")
    return band


def find_code(folder, corner):
    """Band and fine code nearest 4 GHz at this corner, from the DCO bench's measurement."""
    codes = sorted(FINE_ORDER)
    band, tried = GUESS.get(corner, GUESS["tt"]), {}
    for _ in range(BAND_TRIES):
        found = measure_codes(folder / f"band{band}", [(band, code) for code in FINE_ORDER])
        found = np.array([found[FINE_ORDER.index(code)] for code in codes]) * 1e9
        fine = nearest_fine(codes, found)
        if fine is not None:
            return band, fine, float(np.interp(fine, codes, found))
        tried[band] = found
        band = next_band(tried)
    raise measure.MeasureError(f"no band of {sorted(tried)} holds {TARGET / 1e9:.1f} GHz")


# NOMINAL START
def read_state(path):
    """Names and rows of a wrdata table written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    with open(path) as table:
        names = table.readline().split()
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path} is not a wrdata table: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise spice.SimulationError(f"{path} has {rows.shape} values for {len(names)} names")
    return names, rows


def start_run(folder, band, fine, vdd, period):
    """Nominal core from power-up. Returns the .ic lines of the seeds' starting state, the nominal period, the
    time from that state to the next rising edge of ph0 or ph5, and 1 if the run was made again."""
    prepare(folder)
    write_kit_cells(folder, KIT)
    shutil.copyfile(CORE, folder / "core.spice")
    params = {"t_en": T_EN, "t_rst": T_RELEASE, "edge": EDGE, "step": START_STEP, "stop": START_STOP,
              "keep_from": START_STOP - KEPT_PERIODS * period}
    params.update(code_params(band, fine))
    try:
        spice.run_deck(START_DECK, folder, name="start", params=params)
        retried = 0
    except spice.SimulationError:
        if not spice.stopped_on_step(folder / "start.log"):
            raise
        spice.run_deck(START_DECK, folder, name="start", params=dict(params, step=RETRY_STEP))
        retried = 1

    names, rows = read_state(folder / "state.dat")
    phase_names = [f"xcore.ph{k}" for k in range(10)]
    for name in phase_names:
        if name not in names:
            raise spice.SimulationError(f"the nominal state has no {name}")
    t = rows[:, names.index("time")]
    phases = rows[:, [names.index(name) for name in phase_names]]
    cycles = np.concatenate([np.diff(measure.crossings(t, phases[:, k], vdd / 2, "rise")) for k in range(10)])
    if cycles.size < 10:
        raise measure.MeasureError(f"the nominal ring has {cycles.size} whole cycles in its saved stretch")
    nominal = float(np.mean(cycles))
    spread = float(np.ptp(cycles))
    if spread > SETTLED * nominal:
        raise measure.MeasureError(f"the nominal ring has not settled, its periods spread by {spread * 1e12:.2f} ps")
    index, edge = mismatch.start_index(t, phases[:, [0, 5]], vdd, ADVANCE * nominal)
    return mismatch.state_lines(names, rows[index]), nominal, edge - t[index], retried


# SEED RUNS
def seed_run(folder, start, seed, netlist, paths, state, band, fine, vdd, period, advance):
    """One seed from the nominal state. Returns (delays of the ten pairs, period, duty)."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "kit.spice", "core.spice"):
        shutil.copyfile(start / name, folder / name)
    text, _ = mismatch.offset_netlist(netlist, seed, paths)
    (folder / "cells.spice").write_text(text)
    (folder / "state.spice").write_text("\n".join(state) + "\n")
    params = {"step": period / STEPS_PER_CYCLE, "stop": advance + (1 + MARGIN) * period}
    params.update(code_params(band, fine))
    spice.run_deck(SEED_DECK, folder, name="seed", params=params)

    t, values = spice.read_wrdata(folder / "seed.dat", columns=11)
    delays, cycle, begin = mismatch.cycle_spacing(t, values[:, :10], vdd, advance - GUARD * period)
    return delays, cycle, mismatch.pulse_duty(t, values[:, 10], vdd, begin, cycle)


# DETECTOR STAGE
def stage_lines(label, cell, start, step, delay):
    """One detector stage, its divider edge start + k*step from the reference edge k and moved by delay with a
    level shift of the source."""
    shift = f"{-delay / EDGE:+.6e}*vdd"
    return [f"* STAGE {label.upper()}",
            f"vsupply_{label} supply_{label} 0 {{vdd}}",
            f"rsupply_{label} supply_{label} vdd_{label} 0.25",
            f"cdecouple_{label} vdd_{label} 0 200p",
            f".ic v(vdd_{label})={{vdd}}",
            f"vdiv_{label} div_source_{label} 0 pulse({{{shift}}} {{vdd{shift}}} {{ref_delay{start:+.6e}}} {EDGE:g} "
            f"{EDGE:g} {{ref_period/2-{EDGE:g}}} {{ref_period{step:+.6e}}})",
            f"xdrive_ref_{label} 0 bench ref_source ref_{label} BUFx2_ASAP7_75t_R",
            f"xdrive_div_{label} 0 bench div_source_{label} div_{label} BUFx2_ASAP7_75t_R",
            f"cref_{label} ref_{label} 0 {{0.5f*wfac*cfac}}",
            f"cdiv_{label} div_{label} 0 {{0.5f*wfac*cfac}}",
            f"xdetector_{label} vdd_{label} 0 ref_{label} div_{label} early_{label} {cell}",
            f"cearly_{label} early_{label} 0 {{0.5f*wfac*cfac}}",
            f"xlogic_{label} 0 bench early_{label} logic_input_{label} INVx1_ASAP7_75t_R",
            f".save v(ref_{label}) v(div_{label}) v(early_{label})",
            ""]


def ramp_first(centre, step, count):
    """First edge offset of a ramp of count decisions about centre, moved a quarter step along the ramp."""
    return centre - step * (count - 1) / 2 + STAGGER * step


def ramp_decisions(t, ref, div, early, vdd, count, skip=DECISION_SKIP, period=REF_PERIOD, read_at=READ_AT):
    """Edge offset (div less ref) at each deciding reference edge after the first skip, and the decision read
    read_at of a period later (1 when div led). Returns (offsets, decisions, clean flags)."""
    ref_rises = measure.crossings(t, ref, vdd / 2, "rise")
    div_rises = measure.crossings(t, div, vdd / 2, "rise")
    if ref_rises.size < skip + count:
        raise measure.MeasureError(f"{ref_rises.size} reference edges for {skip + count} decisions")
    decided = ref_rises[skip:skip + count]
    decisions, clean = levels_at(t, early, decided + read_at * period, vdd)
    return measure.nearest_offsets(decided, div_rises), decisions, clean


def run_stages(folder, name, netlist, copies, stages, count, vdd):
    """One deck of detector stages. copies is the text of the detector copies and stages a list of (label, cell,
    start, step, delay). Returns each label's (offsets, decisions, clean flags)."""
    prepare(folder)
    write_kit_cells(folder, KIT)
    (folder / "cells.spice").write_text(netlist + copies)
    (folder / "stages.spice").write_text("\n".join(line for stage in stages for line in stage_lines(*stage)))
    params = {"ref_period": REF_PERIOD, "ref_delay": REF_DELAY, "step": DETECTOR_STEP, "tmax": DETECTOR_TMAX,
              "stop": REF_DELAY + (DECISION_SKIP + count) * REF_PERIOD}
    spice.run_deck(DETECTOR_DECK, folder, name=name, params=params)

    names, rows = read_state(folder / "stages.dat")
    names = [re.sub(r"^v\((.*)\)$", r"\1", label.lower()) for label in names]
    t = rows[:, names.index("time")]
    found = {}
    for label, *_ in stages:
        columns = []
        for node in ("ref", "div", "early"):
            if f"{node}_{label}" not in names:
                raise spice.SimulationError(f"{name}: the run saved no {node}_{label}")
            columns.append(rows[:, names.index(f"{node}_{label}")])
        found[label] = ramp_decisions(t, *columns, vdd, count)
    return found


def ramp_flips(folder, name, netlist, copies, ramps, count, vdd, skew=0.0, shift=None, calibration=None):
    """Flip of each ramp in one run.

    ramps maps a label to (cell, centre, step): count decisions centred on centre, an offset at the detector's
    pins. The sources of the stages with one step share their edge times, centred on the stages' latest centre
    less the driver skew (ramp_first), and shift(delay) gives the level-shift delay that moves a stage's edge by delay at
    the pins. calibration maps more labels to (cell, delay) on the first source, for a shift's own law. Returns
    (flips, total skew of every stage, mixed band widths, decisions read off a rail), a stage's total skew
    being its offset at the pins less its source's shared ramp."""
    stages, ramp = [], {}
    for step in sorted({step for _, _, step in ramps.values()}):
        centres = {label: centre for label, (_, centre, own) in ramps.items() if own == step}
        middle = max(centres.values())
        first = ramp_first(middle - skew, step, count)
        members = {label: (ramps[label][0], (shift or (lambda delay: delay))(centre - middle))
                   for label, centre in centres.items()}
        if calibration and not stages:
            members.update(calibration)
        for label, (cell, delay) in members.items():
            if abs(delay) > MAX_SHIFT:
                raise measure.MeasureError(f"{name}: stage {label} needs a level shift of {delay * 1e12:.2f} ps")
            stages.append((label, cell, first - DECISION_SKIP * step, step, delay))
            ramp[label] = first + step * np.arange(count)
    found = run_stages(folder / name, name, netlist, copies, stages, count, vdd)

    flips, skews, widths, unclean = {}, {}, [], 0
    for label in ramp:
        offsets, decisions, clean = found[label]
        own = offsets - ramp[label]
        if np.ptp(own) > SKEW_SPREAD:
            raise measure.MeasureError(f"{name}: the driver skew of {label} spreads by {np.ptp(own) * 1e12:.2f} ps")
        skews[label] = float(np.median(own))
        if label in ramps:
            flips[label], width = flip_offset(ramp[label] + skews[label], decisions)
            widths.append(width)
            unclean += int(np.count_nonzero(~clean))
    return flips, skews, widths, unclean


def shift_law(skews, zero, delays):
    """The level-shift delay that moves an edge by a wanted delay, interpolated from calibration stages at the
    given delays and the zero-shift stage zero."""
    labels = sorted(delays, key=delays.get)
    programmed = np.array([delays[label] for label in labels])
    actual = np.array([skews[label] - skews[zero] for label in labels])
    if np.any(np.diff(actual) <= 0) or np.any(np.abs(actual / programmed - 1) > SHIFT_GAIN):
        raise measure.MeasureError(f"level shifts of {np.round(programmed * 1e12, 2).tolist()} ps moved the edge by "
                                   f"{np.round(actual * 1e12, 2).tolist()} ps")
    actual, programmed = np.concatenate([[0.0], actual]), np.concatenate([[0.0], programmed])
    order = np.argsort(actual)
    actual, programmed = actual[order], programmed[order]

    def shift(delay):
        if not actual[0] <= delay <= actual[-1]:
            raise measure.MeasureError(f"a delay of {delay * 1e12:.2f} ps lies outside the level-shift law")
        return float(np.interp(delay, actual, programmed))
    return shift


def detector_offsets(folder, netlist, path, vdd):
    """Decision offset of the nominal detector and of every seed's. Returns (nominal, offsets[seed],
    hysteresis[seed], widest mixed band of the last run, spread of the zero-shift driver skews, decisions read
    off a rail)."""
    cells = {"nominal": "bbpd"} | {f"s{seed:02d}": f"bbpd_s{seed:02d}" for seed in SEEDS}
    copies = "".join(mismatch.offset_cell(netlist, "bbpd", path, seed, f"bbpd_s{seed:02d}")[0] for seed in SEEDS)
    calibration = {f"shift{k}": ("bbpd", delay) for k, delay in enumerate(SHIFT_POINTS)}

    # first run, every stage at zero shift, with the calibration stages of the level-shift law
    step, span = RAMPS[0]
    count = int(round(2 * span / step)) + 1
    ramps = {label: (cell, 0.0, step) for label, cell in cells.items()}
    centres, skews, _, unclean = ramp_flips(folder, "ramp1", netlist, copies, ramps, count, vdd,
                                            calibration=calibration)
    spread = float(np.ptp([skews[label] for label in cells]))
    skew = float(np.median([skews[label] for label in cells]))
    shift = shift_law(skews, "nominal", {label: delay for label, (_, delay) in calibration.items()})

    for index, (step, span) in enumerate(RAMPS[1:-1]):
        count = int(round(2 * span / step)) + 1
        ramps = {label: (cell, centres[label], step) for label, cell in cells.items()}
        centres, _, _, found = ramp_flips(folder, f"ramp{index + 2}", netlist, copies, ramps, count, vdd, skew, shift)
        unclean += found

    # last run, each way
    step, span = RAMPS[-1]
    count = int(round(2 * span / step)) + 1
    ramps = {f"{label}{way}": (cell, centres[label], sign * step)
             for label, cell in cells.items() for way, sign in (("r", 1), ("f", -1))}
    flips, _, widths, found = ramp_flips(folder, f"ramp{len(RAMPS)}", netlist, copies, ramps, count, vdd, skew, shift)
    unclean += found

    offsets = {label: 0.5 * (flips[f"{label}r"] + flips[f"{label}f"]) for label in cells}
    hysteresis = {label: flips[f"{label}f"] - flips[f"{label}r"] for label in cells}
    seeds = [f"s{seed:02d}" for seed in SEEDS]
    return (offsets["nominal"], np.array([offsets[label] for label in seeds]),
            np.array([hysteresis[label] for label in seeds]), max(widths), spread, unclean)


# FIGURES
def three_sigma(values, confidence=CONFIDENCE):
    """|mean| + 3 sigma over seeds, and the same with sigma at the upper end of its confidence interval."""
    mean, sigma, _, _ = mismatch.seed_statistics(values)
    upper = mismatch.sigma_interval(sigma, len(values), confidence)[1]
    return abs(mean) + 3 * sigma, abs(mean) + 3 * upper


def main():
    folder = spice.bench_folder()
    prepare(folder)
    vdd = float(spice.corner_value("vdd"))
    corner = spice.corner_value("corner", "tt")
    began = cpu_seconds()

    # NETLIST AND OFFSET CHECKS
    netlist = (folder / "cells.spice").read_text()
    paths = mismatch.instance_paths(CORE.read_text())
    mismatch.offset_netlist(netlist, SEEDS[0], paths)
    shift = check_offsets(folder / "offsets")
    checked = cpu_seconds()

    # DETECTOR
    detector_nominal, detector, hysteresis, mixed, skew_spread, unclean = detector_offsets(
        folder / "detector", netlist, paths["bbpd"], vdd)
    detected = cpu_seconds()

    # CODE AND NOMINAL STATE
    band, fine, f_code = find_code(folder / "codes", corner)
    searched = cpu_seconds()

    state, period, advance, retried = start_run(folder / "start", band, fine, vdd, 1.0 / f_code)
    started = cpu_seconds()

    # SEEDS
    delays, periods, duties = [], [], []
    for seed in SEEDS:
        seed_delays, seed_period, seed_duty = seed_run(folder / f"seed{seed:02d}", folder / "start", seed, netlist,
                                                       paths, state, band, fine, vdd, period, advance)
        delays.append(seed_delays)
        periods.append(seed_period)
        duties.append(seed_duty)
    delays, periods, duties = np.array(delays), np.array(periods), np.array(duties)
    finished = cpu_seconds()

    # FIGURES
    errors = delays - periods[:, None] / 10
    spacing, pair = measure.spacing_error_3sigma(delays, periods[:, None] / 10)
    spacing_bound = max(three_sigma(errors[:, k])[1] for k in range(errors.shape[1]))
    duty_mean, duty_sigma, duty_low, duty_high = mismatch.seed_statistics(100 * duties)
    duty_upper = mismatch.sigma_interval(duty_sigma, len(SEEDS), CONFIDENCE)[1]
    detector_figure, detector_bound = three_sigma(detector)
    with open(folder / "seeds.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["seed", "period_ps", "duty_pct", "bbpd_offset_ps", "bbpd_hysteresis_ps"]
                        + [f"pair{k}_error_ps" for k in range(10)])
        for seed, seed_period, seed_duty, seed_offset, seed_hysteresis, seed_errors in zip(
                SEEDS, periods, duties, detector, hysteresis, errors):
            writer.writerow([seed, f"{seed_period * 1e12:.4f}", f"{100 * seed_duty:.4f}",
                             f"{seed_offset * 1e12:.3f}", f"{seed_hysteresis * 1e12:.3f}"]
                            + [f"{error * 1e12:.4f}" for error in seed_errors])

    print(f"spacing_err_3sigma_ps = {spacing * 1e12:.3f}")
    print(f"spacing_err_3sigma_bound_ps = {spacing_bound * 1e12:.3f}")
    print(f"spacing_worst_pair = {pair}")
    print(f"spacing_mean_ps = {errors[:, pair].mean() * 1e12:.3f}")
    print(f"spacing_sigma_ps = {errors[:, pair].std(ddof=1) * 1e12:.3f}")
    print(f"duty_low_pct = {duty_low:.3f}")
    print(f"duty_high_pct = {duty_high:.3f}")
    print(f"duty_low_bound_pct = {duty_mean - 3 * duty_upper:.3f}")
    print(f"duty_high_bound_pct = {duty_mean + 3 * duty_upper:.3f}")
    print(f"duty_mean_pct = {duty_mean:.3f}")
    print(f"duty_sigma_pct = {duty_sigma:.3f}")
    print(f"bbpd_offset_3sigma_ps = {detector_figure * 1e12:.3f}")
    print(f"bbpd_offset_3sigma_bound_ps = {detector_bound * 1e12:.3f}")
    print(f"bbpd_offset_mean_ps = {detector.mean() * 1e12:.3f}")
    print(f"bbpd_offset_sigma_ps = {detector.std(ddof=1) * 1e12:.3f}")
    print(f"bbpd_offset_nominal_ps = {detector_nominal * 1e12:.3f}")
    print(f"bbpd_hysteresis_worst_ps = {hysteresis[np.argmax(np.abs(hysteresis))] * 1e12:.3f}")
    print(f"bbpd_mixed_band_ps = {mixed * 1e12:.3f}")
    print(f"bbpd_skew_spread_ps = {skew_spread * 1e12:.3f}")
    print(f"bbpd_unclean_decisions = {unclean}")
    print(f"seeds = {len(SEEDS)}")
    print(f"confidence_pct = {100 * CONFIDENCE:g}")
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"code_ghz = {f_code / 1e9:.4f}")
    print(f"core_ghz = {1e-9 / period:.4f}")
    print(f"period_sigma_ps = {periods.std(ddof=1) * 1e12:.3f}")
    print(f"threshold_shift_mv = {shift * 1e3:.3f}")
    print(f"start_retried = {retried}")
    print(f"cpu_check_s = {checked - began:.1f}")
    print(f"cpu_detector_s = {detected - checked:.1f}")
    print(f"cpu_codes_s = {searched - detected:.1f}")
    print(f"cpu_start_s = {started - searched:.1f}")
    print(f"cpu_seeds_s = {finished - started:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "mismatch")
