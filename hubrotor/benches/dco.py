"""DCO bench: the band table, the fine law of the band that serves 4 GHz, and start-up from en."""

import os
import resource
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hubrotor import dco_measure, measure, spice
from hubrotor.kitcells import write_kit_cells

DECK = spice.ROOT / "benches" / "dco.sp"
SWEEP_DECK = spice.ROOT / "benches" / "dco_sweep.sp"
CORE = spice.ROOT / "top" / "hubrotor_core.sp"
KIT = ["INVx1_ASAP7_75t_R"]
CORE_CELLS = ["dco", "phase_mux", "div16", "bbpd", "outbuf", "moncount", "phase_dummy"]

BANDS = 64
FINE_TOP = dco_measure.FINE_TOP
TARGET = 4.0e9
SPREAD_LOW, SPREAD_HIGH = 3.8e9, 4.2e9
RESET_CODE = (32, 64)
STARTUP_CYCLES = 10

# The loop deck's own step, so that a fit and the loop agree. The sweep uses it too, because at 5 ps it stopped
# with "timestep too small" at tt in band 0 and saved only a fifth of the CPU time. At ff both decks also stop that
# way at 2.5 ps, the core at start-up and the sweep in the upper bands, so a run that stops so is run again at
# RETRY_STEP. The core stopped at 2 ps too.
STEP = 2.5e-12
RETRY_STEP = 1.5e-12

EDGE = 20e-12
STOP = 0.3e-9             # en low before a start
RELEASE = 0.3e-9          # en to div_rst_n in the core run
START_SETTLE = 0.5e-9     # en to the first measured code in the core run
SETTLE = 0.2e-9           # an open plate drifts for about 150 ps after its switch opens
WINDOW_PERIODS = 1.6      # every phase completes one period in 1.5
SPACING_PERIODS = 3.6     # phase spacing needs three rising edges of ph0
SWEEP_SETTLE = 0.1e-9     # within 0.1 % of the settled frequency, enough for the band table
SWEEP_PERIODS = 1.1       # one phase completes a period in 1.05
SWEEP_PHASES = 3
SWEEP_BANDS = 16
SWEEP_START = 2.5         # periods from en to a steady ring, the first of them long

# Segments are sized from a rough band model: period linear in the code between the slowest and fastest
# frequency of the corner's process, widened by MARGIN for supply and temperature. It is within 5 % of the
# sweep at tt, ss and ff.
BAND_RANGE = {"tt": (2.9e9, 6.4e9), "ss": (2.2e9, 4.8e9), "ff": (3.5e9, 8.0e9)}
MARGIN = 1.15
# Off the locked corners the ring can run slower than the margin allows: at ss with the wire loads doubled, band 63
# left only two phases with a whole period in its window. A sweep run whose windows come up short is run once more
# with segments sized at WIDE_MARGIN, which costs nothing where the first run serves.
WIDE_MARGIN = 1.5


@dataclass
class Segment:
    coarse: int
    fine: int
    enable: int
    length: float
    settle: float = SETTLE
    running: int = 1


def check_code(coarse, fine):
    if not (0 <= coarse < BANDS and 0 <= fine <= FINE_TOP):
        raise ValueError(f"code ({coarse}, {fine}) is out of range")


def rough_period(coarse, fine, margin=MARGIN):
    """Period at this corner from the rough band model, made long enough for the slowest case."""
    check_code(coarse, fine)
    bottom, top = BAND_RANGE.get(os.environ.get("SIGNOFF_PROCESS", "ss"), BAND_RANGE["ss"])
    code = coarse + fine / FINE_TOP
    return margin * (1 / bottom - (1 / bottom - 1 / top) * code / BANDS)


def measuring_segment(coarse, fine, period, periods=WINDOW_PERIODS):
    check_code(coarse, fine)
    return Segment(coarse, fine, 1, SETTLE + periods * period)


def write_codes(path, segments, vdd, reset=False):
    """PWL sources for en, div_rst_n and every code bit, inverted for the kit inverters that drive the pins."""
    bits = [("en", lambda s: s.enable)]
    if reset:
        bits.append(("reset", lambda s: s.running))
    bits += [(f"coarse{i}", lambda s, i=i: (s.coarse >> i) & 1) for i in range(6)]
    bits += [(f"fine{i}", lambda s, i=i: (s.fine >> i) & 1) for i in range(7)]
    lines = []
    for name, value in bits:
        points, now, level = [(0.0, value(segments[0]))], 0.0, value(segments[0])
        for segment in segments:
            new = value(segment)
            if new != level:
                points += [(now, level), (now + EDGE, new)]
                level = new
            now += segment.length
        points.append((now, level))
        text = " ".join(f"{time:.6e} {(1 - state) * vdd:g}" for time, state in points)
        lines.append(f"v{name} {name}_source 0 pwl({text})")
    Path(path).write_text("\n".join(lines) + "\n")
    return now


def simulate(folder, segments, core, name="dco", step=STEP):
    """Run the core deck or the sweep deck over the segments.

    Returns (t, en, phases[n, 10], supply current, segment starts, vdd)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    write_kit_cells(folder, KIT)
    if core:
        netlist = (folder / "cells.spice").read_text().lower()
        missing = [cell for cell in CORE_CELLS if f".subckt {cell} " not in netlist]
        if missing:
            raise spice.SimulationError(f"the netlist lacks {', '.join(missing)}: the bench must list every cell of the core")
        shutil.copyfile(CORE, folder / "core.spice")
    stop = write_codes(folder / "codes.spice", segments, vdd, reset=core)
    spice.run_deck(DECK if core else SWEEP_DECK, folder, name=name, params={"step": step, "stop": stop})
    t, values = spice.read_wrdata(folder / "dco.dat", columns=12)
    starts = np.cumsum([0.0] + [segment.length for segment in segments])
    return t, values[:, 0], values[:, 1:11], values[:, 11], starts, vdd


# Decks ("core" or "sweep") that have stopped at STEP in this bench's process. At ff every core run stopped so,
# each after up to a minute of CPU, so once one has, the later runs of the same deck go to RETRY_STEP at once.
FINER_STEP = set()


def deck_kind(core):
    return "core" if core else "sweep"


def simulate_checked(folder, segments, core, name="dco"):
    """simulate, run once more at RETRY_STEP in a folder of its own if ngspice stops with "timestep too small",
    or at RETRY_STEP alone once a run of the same deck has stopped so in this process.

    Returns the run and 1 if it ran at RETRY_STEP."""
    folder = Path(folder)
    retry = folder.with_name(folder.name + "_retry")
    if deck_kind(core) in FINER_STEP:
        return simulate(retry, segments, core, name, step=RETRY_STEP), 1
    try:
        return simulate(folder, segments, core, name), 0
    except spice.SimulationError:
        if not spice.stopped_on_step(folder / f"{name}.log"):
            raise
    FINER_STEP.add(deck_kind(core))
    return simulate(retry, segments, core, name, step=RETRY_STEP), 1


def window_frequencies(t, phases, starts, segments, vdd, min_phases=None):
    return [dco_measure.window_frequency(t, phases, vdd, start + segment.settle, start + segment.length,
                                         min_phases)
            for segment, start in zip(segments, starts)]


# CORE RUNS
def core_segments(codes, periods, long_codes=()):
    """A start at the first code with the mux and divider held in reset, then one segment for each code."""
    first = codes[0]
    segments = [Segment(*first, 0, STOP, running=0), Segment(*first, 1, RELEASE, running=0)]
    for code, period in zip(codes, periods):
        segments.append(measuring_segment(*code, period, SPACING_PERIODS if code in long_codes else WINDOW_PERIODS))
    segments[2].settle += START_SETTLE
    segments[2].length += START_SETTLE
    return segments


def run_core(folder, codes, periods=None, long_codes=(), name="dco_codes"):
    """Frequencies in Hz of codes in the core, the segments, the run for any other figure and 1 if it was run
    again."""
    codes = [tuple(code) for code in codes]
    if not codes:
        raise ValueError("no codes to measure")
    if periods is not None:
        return core_frequencies(folder, codes, periods, long_codes, name)
    # Segments from the rough band model are made once more at WIDE_MARGIN when a window comes up short, as in
    # the sweep (at ff, 100 °C and 0.665 V the mux bench's code search left 8 of 10 phases a whole period).
    try:
        return core_frequencies(folder, codes, [rough_period(*code) for code in codes], long_codes, name)
    except dco_measure.MeasureError:
        return core_frequencies(Path(folder).with_name(Path(folder).name + "_wide"), codes,
                                [rough_period(*code, WIDE_MARGIN) for code in codes], long_codes, name)


def core_frequencies(folder, codes, periods, long_codes, name):
    segments = core_segments(codes, periods, long_codes)
    run, retried = simulate_checked(folder, segments, core=True, name=name)
    t, _, phases, _, starts, vdd = run
    frequencies = window_frequencies(t, phases, starts[2:-1], segments[2:], vdd)
    return frequencies, segments, run, retried


def measure_codes(folder, codes):
    """DCO frequency in GHz at each (coarse, fine) of codes, in the core with its own loads, at the corner
    signoff has set."""
    frequencies, _, _, _ = run_core(folder, codes)
    return [f / 1e9 for f in frequencies]


def measure_fine_law(folder, band):
    """Frequency at fine 0 and the weight in Hz of each fine bit 0 to 6, in band, in the core."""
    codes = [0] + [1 << bit for bit in range(7)]
    frequencies, _, _, _ = run_core(folder, [(band, code) for code in codes], name="dco_fine_law")
    f0, weights = dco_measure.bit_weights(dict(zip(codes, frequencies)))
    return float(f0), [float(weight) for weight in weights]


# SWEEP
def sweep_runs(margin=MARGIN):
    """The band table in four runs of 16 bands, each started from en, so that a run that stops costs only its
    own bands. The first run starts in the slowest band, and the last ends with start-ups in the fastest band and
    at the reset code. Returns (segments, indices of measured segments, indices of start-ups) for each run."""

    def rough(coarse, fine):
        return rough_period(coarse, fine, margin)

    runs = []
    for first in range(0, BANDS, SWEEP_BANDS):
        codes = [(coarse, fine) for coarse in range(first, first + SWEEP_BANDS) for fine in (0, FINE_TOP)]
        period = rough(*codes[0])
        segments = [Segment(*codes[0], 0, STOP)]
        if first == 0:
            length = (STARTUP_CYCLES + WINDOW_PERIODS) * period + 1e-9
            segments.append(Segment(*codes[0], 1, length, length - WINDOW_PERIODS * period))
            starts = [1]
        else:
            settle = SWEEP_START * period + SWEEP_SETTLE
            segments.append(Segment(*codes[0], 1, settle + SWEEP_PERIODS * period, settle))
            starts = []
        segments += [Segment(*code, 1, SWEEP_SETTLE + SWEEP_PERIODS * rough(*code), SWEEP_SETTLE)
                     for code in codes[1:]]
        measured = list(range(1, len(segments)))
        if first + SWEEP_BANDS == BANDS:
            for code in ((BANDS - 1, FINE_TOP), RESET_CODE):
                segments.append(Segment(*code, 0, STOP))
                segments.append(Segment(*code, 1, (STARTUP_CYCLES + 2) * rough(*code) + 0.5e-9))
                starts.append(len(segments) - 1)
        runs.append((segments, measured, starts))
    return runs


def startup_times(t, enable, phases, starts, start_indices, vdd):
    """en to the tenth full-swing cycle of ph0 for each start, each measured from its stop segment on."""
    times = []
    for index in start_indices:
        inside = (t >= starts[index - 1]) & (t <= starts[index + 1])
        times.append(dco_measure.startup_time(t[inside], phases[inside, 0], enable[inside], vdd, STARTUP_CYCLES))
    return times


def measure_sweep(folder, segments, measured, start_indices):
    """Frequencies {(coarse, fine): Hz} and start-up times of one sweep run, and 1 if it went to the finer step."""
    run, again = simulate_checked(folder, segments, core=False, name="dco_sweep")
    t, enable, phases, _, starts, vdd = run
    startups = startup_times(t, enable, phases, starts, start_indices, vdd)
    frequencies = window_frequencies(t, phases, starts[measured], [segments[i] for i in measured], vdd, SWEEP_PHASES)
    return {(segments[i].coarse, segments[i].fine): f for i, f in zip(measured, frequencies)}, startups, again


def sweep_table(folder, index):
    """measure_sweep of sweep run index, made once more with segments sized at WIDE_MARGIN when a window or a
    start holds too few edges; 1 more at the end if it was."""
    try:
        return measure_sweep(folder / f"sweep{index}", *sweep_runs(MARGIN)[index]) + (0,)
    except dco_measure.MeasureError:
        return measure_sweep(folder / f"sweep{index}_wide", *sweep_runs(WIDE_MARGIN)[index]) + (1,)


def main():
    folder = spice.bench_folder()

    # SWEEP AND START-UP
    table, startups, retried, widened = {}, [], 0, 0
    for index in range(len(sweep_runs())):
        found, starts_found, again, wide = sweep_table(folder, index)
        table.update(found)
        startups += starts_found
        retried += again
        widened += wide
    slow_start, fast_start, reset_start = startups
    f_low = np.array([table[(c, 0)] for c in range(BANDS)])
    f_high = np.array([table[(c, FINE_TOP)] for c in range(BANDS)])

    _, overlap_share = dco_measure.band_overlaps(f_low, f_high)
    band = dco_measure.band_for(f_low, f_high, TARGET)
    steps = dco_measure.fine_range_steps(f_low, f_high, band)
    excess = dco_measure.fine_range_excess(f_low, f_high, band)

    # FINE LAW IN THE CORE
    codes = sorted(set(dco_measure.fine_law_codes()) | set(dco_measure.boundary_codes()) | {64, FINE_TOP})
    periods = [1.02 / np.interp(code, [0, FINE_TOP], [f_low[band], f_high[band]]) for code in codes]
    found, core_segs, run, again = run_core(folder / "core", [(band, code) for code in codes], periods,
                                            long_codes=[(band, 64)])
    retried += again
    law = dict(zip(codes, found))
    dnl_weights, dnl_boundaries = dco_measure.fine_dnl(law)
    fine_law = dco_measure.fine_law(law)
    fine = int(np.argmin(np.abs(fine_law - TARGET)))

    # PHASES AND POWER AT FINE 64
    t4, _, phases4, current4, starts4, vdd = run
    index = 2 + codes.index(64)
    window = (t4 >= starts4[index] + core_segs[index].settle) & (t4 <= starts4[index + 1])
    delays, period = dco_measure.phase_spacing(t4[window], phases4[window], vdd)
    rises = measure.crossings(t4[window], phases4[window, 0], vdd / 2, "rise")
    whole = (t4 >= rises[0]) & (t4 <= rises[-1])
    power = measure.average_power(t4[whole], current4[whole], vdd)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "fmin_ghz": f_low.min() / 1e9,
        "fmax_ghz": f_high.max() / 1e9,
        "overlap_min_pct": 100 * overlap_share.min(),
        "overlap_min_mhz": dco_measure.overlap_min_in(f_low, f_high, SPREAD_LOW, SPREAD_HIGH) / 1e6,
        "startup_ns": max(slow_start, fast_start) * 1e9,
        "startup_reset_ns": reset_start * 1e9,
        "fine_dnl_lsb": max(dnl_weights, dnl_boundaries),
        "fine_dnl_weights_lsb": dnl_weights,
        "fine_dnl_boundary_lsb": dnl_boundaries,
        "fine_range_steps": steps,
        "fine_excess_mhz": excess / 1e6,
        "band_4g": band,
        "fine_4g": fine,
        "f_4g_ghz": fine_law[fine] / 1e9,
        "fine_lsb_mhz": (law[FINE_TOP] - law[0]) / FINE_TOP / 1e6,
        "sweep_offset_pct": 100 * (f_low[band] / law[0] - 1),
        "phase_spacing_max_ps": np.max(np.abs(delays - period / 10)) * 1e12,
        "core_power_mw": power * 1e3,
        "overlap_min_pair": int(np.argmin(overlap_share)),
        "runs_retried": retried,
        "sweeps_widened": widened,
        "cpu_s": cpu.ru_utime + cpu.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    with open(folder / "bands.csv", "w") as table_file:
        table_file.write("band,f_fine0_ghz,f_fine127_ghz\n")
        for coarse in range(BANDS):
            table_file.write(f"{coarse},{f_low[coarse] / 1e9:.5f},{f_high[coarse] / 1e9:.5f}\n")
    with open(folder / "fine_law.csv", "w") as law_file:
        law_file.write("fine,f_ghz\n")
        for code in codes:
            law_file.write(f"{code},{law[code] / 1e9:.6f}\n")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "dco")
