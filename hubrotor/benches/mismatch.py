"""Mismatch bench: phase spacing, clk_out duty and detector offset over 60 seeds of threshold offset."""

import csv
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
GUESS = {"tt": 42, "ss": 58, "ff": 11}
BAND_TRIES = 5
STEP_GUESS = 0.5                # coarse step over fine range, for the first move only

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
EDGE = 20e-12                   # 0 to 100 % edge of the sources

# SEED RUNS
# A seed starts a tenth of a cycle ahead of a rising edge of ph0 or ph5, which is long enough for its offsets to
# settle, and runs one cycle and MARGIN past that edge. clk_out lags that edge by the buffer delay, so the duty
# is read from the first pulse after it, because an earlier pulse still comes from the nominal state.
STEPS_PER_CYCLE = 200
ADVANCE = 0.1
GUARD = 0.04                    # of a period, a seed's first edge may come this much earlier
MARGIN = 0.04                   # of a period, for a seed's slower ring (up to 0.016 seen)

# DETECTOR STAGE
# Each detector, the nominal cell and every seed's copy, runs in small decks of its own, because detectors that
# switch at their own times in one deck all set its time step and cost as the square of their number. Three
# ramps move the divider edge in finer steps across the flip that the ramp before found. The last ramps up and
# back down in one deck, because a decision can hold its last value for a step or two.
# Every seed runs on its decision core, the cell without the retiming chain past its first stage, the retiming
# flop and the output driver, read at the sampling flop's output while ref is high. A core costs about a third
# of a whole cell's CPU time, and the stages it leaves out only retime a settled decision. The nominal cell and a
# few seeds also run whole, and their offsets must agree with their cores'.
REF_PERIOD = 4e-9
REF_DELAY = 1e-9                # the supply starts at vdd, from .ic
DECISION_SKIP = 1               # decisions from the uic start
READ_AT = 0.95                  # of a reference period after the deciding edge, just before the next one
CORE_READ_AT = 0.4              # of a reference period, while ref is high and the sampling flop drives its output
WHOLE_SEEDS = (1, 2, 3)
CORE_TOLERANCE = 0.2e-12        # largest offset difference between a whole cell and its core
RETIMING_NODES = ("retime_d2", "retime_d3", "retime_clock", "retime_load2", "retime_load3", "retime_second",
                  "retime_foot2", "retime_foot3", "retimed", "late", "early")
RETIMING_PREFIXES = ("stage2_", "stage3_")
CORE_OUTPUT = "sampled"
RAMPS = ((2e-12, 6e-12), (0.4e-12, 1.4e-12), (0.1e-12, 0.5e-12))     # step, span either way
DETECTOR_STEP = 1e-12
DETECTOR_TMAX = 200e-12
FINER_STEP = 0.5e-12            # a deck that stops with "timestep too small" runs once more at these
FINER_TMAX = 20e-12
SKEW_SPREAD = 0.5e-12           # largest spread of the driver skew over one deck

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
def decision_core(text, cell="bbpd", name="bbpd_core"):
    """The netlist with a copy of cell added as name, without every element on a retiming node and with the
    sampling flop's output in place of early."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise mismatch.NetlistError(f"the netlist holds {len(starts)} cells {cell}")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise mismatch.NetlistError(f"cell {cell} has no .ends")
    header = lines[start].split()
    if header[-1].lower() != "early":
        raise mismatch.NetlistError(f"cell {cell} does not end its ports with early: {lines[start]}")

    kept, seen = [], set()
    for line in lines[start + 1:end]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind not in "ncr":
            raise mismatch.NetlistError(f"cell {cell} holds an element the core cut cannot read: {line}")
        nodes = [node.lower() for node in words[1:5 if kind == "n" else 3]]
        seen.update(nodes)
        if not any(node in RETIMING_NODES or node.startswith(RETIMING_PREFIXES) for node in nodes):
            kept.append(line)

    missing = [node for node in RETIMING_NODES + (CORE_OUTPUT,) if node not in seen]
    missing += [prefix for prefix in RETIMING_PREFIXES if not any(node.startswith(prefix) for node in seen)]
    if missing:
        raise mismatch.NetlistError(f"cell {cell} has no node {', '.join(missing)}")
    channels = [line.split()[1:4:2] for line in kept if line.lower().startswith("n")]
    if not any(CORE_OUTPUT in [node.lower() for node in nodes] for nodes in channels):
        raise mismatch.NetlistError(f"the core of {cell} has no device driving {CORE_OUTPUT}")
    core = [" ".join([".subckt", name] + header[2:-1] + [CORE_OUTPUT])] + kept + [f".ends {name}"]
    return text.rstrip("\n") + "\n" + "\n".join(core) + "\n"


def detector_lines(view):
    """The deck's detector, whole with the logic's input on its output or as its decision core."""
    if view == "whole":
        return ("xdetector vdd 0 ref div decision bbpd\n"
                "cdecision decision 0 {0.5f*wfac*cfac}\n"
                "xlogic 0 bench decision logic_input INVx1_ASAP7_75t_R\n")
    if view == "core":
        return "xdetector vdd 0 ref div decision bbpd_core\n"
    raise measure.MeasureError(f"no detector view {view!r}")


def divider_source(offsets, period=REF_PERIOD, delay=REF_DELAY, edge=EDGE):
    """PWL divider source whose rise k starts offsets[k] after reference rise k, with the reference's edges and
    high time."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError(f"divider offsets must be a finite list, got {offsets!r}")
    points = [(0.0, "0")]
    for rise in delay + period * np.arange(offsets.size) + offsets:
        points += [(rise, "0"), (rise + edge, "{vdd}"), (rise + period / 2, "{vdd}"), (rise + period / 2 + edge, "0")]
    times = np.array([time for time, _ in points])
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("divider edges overlap or start before zero")
    return "\n".join(["vdiv div_source 0 pwl("] + [f"+ {time * 1e12:.4f}p {level}" for time, level in points]
                     + ["+ )"]) + "\n"


def ramp_decisions(t, ref, div, early, vdd, count, skip=DECISION_SKIP, period=REF_PERIOD, read_at=READ_AT,
                   inverted=False):
    """Edge offset (div less ref) at each deciding reference edge after the first skip, and the decision read
    read_at of a period later (1 when div led, or when the output is low if inverted). Returns (offsets,
    decisions, clean flags)."""
    ref_rises = measure.crossings(t, ref, vdd / 2, "rise")
    div_rises = measure.crossings(t, div, vdd / 2, "rise")
    if ref_rises.size < skip + count:
        raise measure.MeasureError(f"{ref_rises.size} reference edges for {skip + count} decisions")
    decided = ref_rises[skip:skip + count]
    decisions, clean = levels_at(t, early, decided + read_at * period, vdd)
    if inverted:
        decisions = 1 - decisions
    return measure.nearest_offsets(decided, div_rises), decisions, clean


def pin_skew(programmed, offsets, spread=SKEW_SPREAD):
    """Driver skew of one deck, the median of the edge offsets at the detector's pins less those at the sources.
    Fails if it spreads by more than spread over the deck."""
    programmed = np.asarray(programmed, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if programmed.ndim != 1 or programmed.size == 0 or programmed.shape != offsets.shape:
        raise measure.MeasureError(f"{programmed.size} source offsets for {offsets.size} offsets at the pins")
    own = offsets - programmed
    if not np.all(np.isfinite(own)):
        raise measure.MeasureError("an edge offset is not finite")
    if np.ptp(own) > spread:
        raise measure.MeasureError(f"the driver skew spreads by {np.ptp(own) * 1e12:.2f} ps over the deck")
    return float(np.median(own))


def detector_deck(folder, cells, source, params, view="core"):
    prepare(folder)
    write_kit_cells(folder, KIT)
    (folder / "cells.spice").write_text(cells)
    (folder / "divider.spice").write_text(source)
    (folder / "detector.spice").write_text(detector_lines(view))
    spice.run_deck(DETECTOR_DECK, folder, name="detector", params=params)
    return spice.read_wrdata(folder / "detector.dat", columns=3)


def detector_run(folder, programmed, cells, vdd, view="core"):
    """One deck of one detector, divider rise k programmed[k] after reference rise k at the sources. A deck that
    stops with "timestep too small" runs once more at the finer step in a folder of its own. Returns the edge
    offsets at the pins, decisions and clean flags after the first DECISION_SKIP, and 1 if the deck ran again."""
    params = {"ref_period": REF_PERIOD, "ref_delay": REF_DELAY, "step": DETECTOR_STEP, "tmax": DETECTOR_TMAX,
              "stop": REF_DELAY + len(programmed) * REF_PERIOD}
    source = divider_source(programmed)
    try:
        t, values = detector_deck(folder, cells, source, params, view)
        rerun = 0
    except spice.SimulationError as error:
        if not spice.stopped_on_step(folder / "detector.log"):
            raise spice.SimulationError(f"detector {folder.name}: {error}") from None
        finer = folder.with_name(f"{folder.name}_finer")
        try:
            t, values = detector_deck(finer, cells, source, dict(params, step=FINER_STEP, tmax=FINER_TMAX), view)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"detector {folder.name} at the finer step: {error}") from None
        rerun = 1
    ref, div, decision = values.T
    read_at, inverted = (READ_AT, False) if view == "whole" else (CORE_READ_AT, True)
    return (*ramp_decisions(t, ref, div, decision, vdd, len(programmed) - DECISION_SKIP, read_at=read_at,
                            inverted=inverted), rerun)


def detector_flip(folder, label, cells, vdd, view="core"):
    """Decision offset of one detector from its ramps, each centred on the flip that the one before found.

    Every flip is read against the programmed source offsets plus the deck's own driver skew. Returns (offset,
    hysteresis, widest mixed band of the last ramp, driver skew of the first ramp, decisions read off a rail,
    decks run again)."""
    centre, skew, skews, unclean, reruns = 0.0, 0.0, [], 0, 0
    for index, (step, span) in enumerate(RAMPS):
        last = index == len(RAMPS) - 1
        count = int(round(2 * span / step)) + 1
        ramp = centre - skew + step * (np.arange(count) - (count - 1) / 2)
        if last:
            ramp = np.concatenate([ramp, ramp[::-1]])
        programmed = np.concatenate([ramp[0] - step * np.arange(DECISION_SKIP, 0, -1), ramp])
        offsets, decisions, clean, rerun = detector_run(folder / f"{label}_ramp{index + 1}", programmed, cells, vdd,
                                                        view)
        skew = pin_skew(ramp, offsets)
        skews.append(skew)
        unclean += int(np.count_nonzero(~clean))
        reruns += rerun
        if not last:
            centre, _ = flip_offset(ramp + skew, decisions)

    rising, rising_width = flip_offset(ramp[:count] + skew, decisions[:count])
    falling, falling_width = flip_offset(ramp[count:] + skew, decisions[count:])
    return (0.5 * (rising + falling), falling - rising, max(rising_width, falling_width), skews[0], unclean,
            reruns)


def detector_offsets(folder, netlist, path, vdd):
    """Decision offset of the nominal detector and of every seed's, from their cores. Returns (nominal,
    offsets[seed], hysteresis[seed], widest mixed band of the last ramps, spread of the first ramps' driver skews,
    decisions read off a rail, decks run again, largest offset difference of a whole cell from its core)."""
    cells = {"nominal": netlist}
    cells |= {f"s{seed:02d}": mismatch.offset_netlist(netlist, seed, {"bbpd": path})[0] for seed in SEEDS}
    found = {label: detector_flip(folder, f"{label}_core", decision_core(text), vdd, "core")
             for label, text in cells.items()}

    # whole cells
    checked = ["nominal"] + [f"s{seed:02d}" for seed in WHOLE_SEEDS]
    whole = {label: detector_flip(folder, f"{label}_whole", cells[label], vdd, "whole") for label in checked}
    errors = {label: whole[label][0] - found[label][0] for label in checked}
    worst = max(errors, key=lambda label: abs(errors[label]))
    if abs(errors[worst]) > CORE_TOLERANCE:
        raise measure.MeasureError(f"detector {worst} reads {whole[worst][0] * 1e12:.3f} ps whole and "
                                   f"{found[worst][0] * 1e12:.3f} ps on its core")

    offsets, hysteresis, widths, skews, unclean, reruns = (np.array(column) for column in zip(*found.values()))
    _, _, whole_widths, _, whole_unclean, whole_reruns = (np.array(column) for column in zip(*whole.values()))
    return (float(offsets[0]), offsets[1:], hysteresis[1:], float(max(widths.max(), whole_widths.max())),
            float(np.ptp(skews)), int(unclean.sum() + whole_unclean.sum()), int(reruns.sum() + whole_reruns.sum()),
            float(errors[worst]))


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
    detector_nominal, detector, hysteresis, mixed, skew_spread, unclean, reruns, core_error = detector_offsets(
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
    print(f"bbpd_decks_rerun = {reruns}")
    print(f"bbpd_core_error_ps = {core_error * 1e12:.3f}")
    print(f"bbpd_whole_cells = {1 + len(WHOLE_SEEDS)}")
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
