"""Monitor counter bench: en edges swept through the synchroniser's sampling window, two count windows and a hold."""

import resource

import numpy as np

from hubrotor import measure, spice
from hubrotor.kitcells import write_kit_cells
from hubrotor.moncount_measure import (flip_bracket, hold_droop, monitor_count, read_counter, regeneration_fit,
                                       runts, synchroniser_mtbf, window_counts, window_edges)

DECK = spice.ROOT / "benches" / "moncount.sp"
PERIOD = 250e-12
HOLD_PERIOD = 1e-9
EDGE = 20e-12
CLEAR = 0.5e-9
CLEAR_LENGTH = 1e-9

# COUNT WINDOWS
# Times are from the start of the count part of the run. The window of 41 ends at 9 (1001), which leaves bits 0
# and 3 with a floating first stage in the hold.
WINDOWS = (24, 41)
CLEARS = (0.5e-9, 12.5e-9)
STARTS = (2.1e-9, 14.13e-9)  # enable edges 100 and 130 ps after a clock edge
READ_DELAY = 2e-9
HOLD = 64e-9  # 16 reference cycles

# ENABLE SWEEP
# Window k raises en at clock edge FIRST + k (HIGH + GAP) plus its rising offset and lowers it HIGH edges later
# plus its falling offset. Offsets are source edge against source edge, both through the same kit buffer.
FIRST = 8
HIGH = 3
GAP = 5
READ_LEAD = 70e-12      # each window is read this long before the clock edge of the next one
COARSE = tuple(1e-12 * offset for offset in (-60, -40, -20, -10, 0, 10, 20, 30, 40, 60, 80))
# The rising offset that held the earlier TSPC synchroniser's first flop at a mid level for a cycle at ss, and
# the falling offset that dipped its count clock to 0.4 vdd.
REVIEWED_RISE = 21.588e-12
REVIEWED_FALL = -1.611e-12
FINE_STEP = 0.5e-12
BISECTIONS = 9          # from the fine step to about 1 fs, one short run each

# REGENERATION
# One run places both en edges these distances ahead of their flips, where sync1 decides in the early cycle and
# its delay grows as the log of the distance up to about 2 ps at ss. The flip of a window moves by some 10 to
# 20 fs with the time steps around it, which scattered the delays at 30 and 50 fs by several ps at ss, so the
# nearest distance is 80 fs.
DISTANCES = tuple(1e-15 * distance for distance in (80, 120, 200, 300, 500, 700, 1000))
FIT_RANGE = (50e-15, 1.2e-12)

# ENABLE RATE
# A monitor window spends 2 reference cycles in clear, its W cycles with en high and 4 in settle, and the monitor
# then idles a cycle before the next one (rtl/hubrotor_monitor.sv). In lock the sequencer runs 1024-cycle check
# windows back to back; the register port's shortest window is 4 cycles.
REFERENCE_PERIOD = 4e-9
WINDOW_OVERHEAD = 7
LOCK_WINDOW = 1024
PORT_WINDOW = 4
FLOPS = 3
YEAR = 365.25 * 86400


def pwl(name, points):
    pairs = [f"{time:.9e} {value:.4f}" for time, value in points]
    lines = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return f"{name} {name.removeprefix('v')}_source 0 pwl(\n+ " + "\n+ ".join(lines) + ")\n"


def clock_source(vdd, period, slow_from, slow_period, stop):
    """PWL clock with 20 ps edges: period up to slow_from (rounded up to a whole cycle), then slow_period."""
    if not 0 < period <= slow_period or stop <= slow_from:
        raise measure.MeasureError("the clock needs a fast part, then a slower part that ends later")
    points, start = [], 0.0
    while start < stop:
        cycle = period if start < slow_from else slow_period
        points += [(start, 0.0), (start + EDGE, vdd), (start + cycle / 2, vdd), (start + cycle / 2 + EDGE, 0.0)]
        start += cycle
    return pwl("vclock", points)


def pulses(name, vdd, edges):
    """PWL source that is high between each (rise, fall) pair of edges, with 20 ps ramps."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        if not points[-1][0] < rise < fall - EDGE:
            raise measure.MeasureError(f"{name} edges must come in order with room for their ramps")
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(name, points)


def sweep_plan(rising, falling):
    """Enable edges and read times of the sweep windows, one rising and one falling offset each. The shorter list
    is filled up from its own start."""
    count = max(len(rising), len(falling))
    rising = [rising[k % len(rising)] for k in range(count)]
    falling = [falling[k % len(falling)] for k in range(count)]
    edges, spans, references = [], [], []
    firsts = [(FIRST + k * (HIGH + GAP)) * PERIOD for k in range(count + 1)]
    for k in range(count):
        edges.append((firsts[k] + rising[k], firsts[k] + HIGH * PERIOD + falling[k]))
        spans.append((firsts[k] - READ_LEAD, firsts[k + 1] - READ_LEAD))
        references.append((firsts[k], firsts[k] + HIGH * PERIOD))
    return rising, falling, edges, spans, references


def write_sources(folder, vdd, enable_edges, clear_edges, fast_until, stop):
    text = clock_source(vdd, PERIOD, fast_until, HOLD_PERIOD, stop)
    text += pulses("vclear", vdd, clear_edges)
    text += pulses("venable", vdd, enable_edges)
    (folder / "sources.spice").write_text(text)


def run(folder, name, vdd, enable_edges, clear_edges, fast_until, stop):
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_files(folder)
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    write_sources(folder, vdd, enable_edges, clear_edges, fast_until, stop)
    spice.run_deck(DECK, folder, params={"period": PERIOD, "stop": stop})
    t, values = spice.read_wrdata(folder / "moncount.dat", columns=15)
    return t, {"clock": values[:, 0], "enable": values[:, 1], "clear": values[:, 2], "synced": values[:, 3],
               "outputs": values[:, 4:8], "current": values[:, 8], "stored": values[:, 9:13],
               "count_clock": values[:, 13], "sync1": values[:, 14]}


def sweep_figures(t, waves, plan, vdd):
    """Count errors, sampled cycles and sync1 delays of the sweep windows, and runts of the count clock and sync1."""
    rising, falling, _, spans, references = plan
    clear_ends = measure.crossings(t, waves["clear"], vdd / 2, "fall")
    if clear_ends.size == 0 or clear_ends[0] > spans[0][0]:
        raise measure.MeasureError("the sweep windows are not preceded by a clear")
    counts = window_counts(t, waves["clock"], waves["synced"], waves["outputs"], clear_ends[0], spans, vdd)

    clock_rises = measure.crossings(t, waves["clock"], vdd / 2, "rise")
    synced_rises = measure.crossings(t, waves["synced"], vdd / 2, "rise")
    synced_falls = measure.crossings(t, waves["synced"], vdd / 2, "fall")

    def cycle(edges, reference, read):
        taken = edges[(edges > reference - PERIOD / 2) & (edges < read)]
        return measure.count_between(clock_rises, reference - PERIOD / 2, taken[0]) if taken.size else -1

    rise_cycles = [cycle(synced_rises, up, read) for (up, _), (_, read) in zip(references, spans)]
    fall_cycles = [cycle(synced_falls, down, read) for (_, down), (_, read) in zip(references, spans)]

    # sync1 delay from the clock edge that took each en edge
    delays = []
    for edges in (measure.crossings(t, waves["sync1"], vdd / 2, "rise"),
                  measure.crossings(t, waves["sync1"], vdd / 2, "fall")):
        for begin, read in spans:
            for edge in edges[(edges > begin) & (edges < read)]:
                delays.append(edge - clock_rises[clock_rises < edge][-1])

    if not delays:
        raise measure.MeasureError("sync1 never moved in the sweep windows")

    # sync1 decision that follows each window's rising and falling en edge
    def decision(edges, reference):
        taken = edges[(edges > reference - PERIOD / 2) & (edges < reference + 2 * PERIOD)]
        return taken[0] - clock_rises[clock_rises < taken[0]][-1] if taken.size else np.nan

    sync1_rises = measure.crossings(t, waves["sync1"], vdd / 2, "rise")
    sync1_falls = measure.crossings(t, waves["sync1"], vdd / 2, "fall")
    rise_delays = [decision(sync1_rises, up) for up, _ in references]
    fall_delays = [decision(sync1_falls, down) for _, down in references]
    found, longest = runts(t, waves["count_clock"], vdd, PERIOD / 4, clear_ends[0], spans[-1][1])
    held, _ = runts(t, waves["sync1"], vdd, PERIOD / 4, clear_ends[0], spans[-1][1])
    return {"rising": list(rising), "falling": list(falling), "rise_cycles": rise_cycles,
            "fall_cycles": fall_cycles, "count_errors": sum(counted != edges for counted, edges in counts),
            "runts": found + held, "longest": longest, "counts": counts, "delay": max(delays),
            "rise_delays": rise_delays, "fall_delays": fall_delays}


def distinct(offsets, cycles):
    """One cycle for each offset; a repeated offset must have been taken in the same cycle."""
    taken = {}
    for offset, cycle in zip(offsets, cycles):
        _, seen = taken.setdefault(round(offset * 1e16), (offset, cycle))
        if seen != cycle:
            raise measure.MeasureError(f"an en edge at {1e12 * offset:.4f} ps was taken in two cycles")
    return [offset for offset, _ in taken.values()], [cycle for _, cycle in taken.values()]


def early_cycle(results, direction, bracket):
    """Cycle in which the early end of a bracket was taken."""
    cycles = "rise_cycles" if direction == "rising" else "fall_cycles"
    for result in results:
        for offset, cycle in zip(result[direction], result[cycles]):
            if offset == bracket[0]:
                return cycle
    raise measure.MeasureError("the early end of a bracket was never run")


def fine_offsets(bracket):
    low, high = bracket
    return list(np.arange(low + FINE_STEP, high - FINE_STEP / 2, FINE_STEP)) or [(low + high) / 2]


def main():
    folder = spice.bench_folder()
    vdd = float(spice.corner_value("vdd"))

    # COARSE SWEEP, COUNT WINDOWS AND HOLD
    plan = sweep_plan(list(COARSE) + [REVIEWED_RISE], list(COARSE) + [REVIEWED_FALL])
    base = plan[3][-1][1] + READ_LEAD + PERIOD
    clears = [(CLEAR, CLEAR + CLEAR_LENGTH)] + [(base + clear, base + clear + CLEAR_LENGTH) for clear in CLEARS]
    enables = plan[2] + [(base + start, base + start + window * PERIOD) for start, window in zip(STARTS, WINDOWS)]
    ends = [base + start + window * PERIOD for start, window in zip(STARTS, WINDOWS)]
    reads = [end + READ_DELAY for end in ends]
    stop = reads[-1] + HOLD + 1e-9
    t, waves = run(folder, "coarse", vdd, enables, clears, reads[-1], stop)
    coarse = sweep_figures(t, waves, plan, vdd)

    windows = [window for window in window_edges(t, waves["clock"], waves["synced"], vdd) if window[0] > base]
    if len(windows) != len(WINDOWS):
        raise measure.MeasureError(f"ens opened {len(windows)} count windows, expected {len(WINDOWS)}")
    clear_ends = measure.crossings(t, waves["clear"], vdd / 2, "fall")
    clear_ends = clear_ends[clear_ends > base]
    if clear_ends.size != len(CLEARS):
        raise measure.MeasureError(f"clr fell {clear_ends.size} times in the count part, expected {len(CLEARS)}")
    errors, latencies = [], []
    enable_rises = measure.crossings(t, waves["enable"], vdd / 2, "rise")
    clock_rises = measure.crossings(t, waves["clock"], vdd / 2, "rise")
    for (opened, closed, edges), cleared, read in zip(windows, clear_ends, reads):
        if not cleared < opened < closed < read:
            raise measure.MeasureError("clear, window and read are out of order")
        errors.append(monitor_count(t, waves["outputs"], cleared, read, vdd) - edges)
        requested = enable_rises[enable_rises < opened][-1]
        latencies.append(measure.count_between(clock_rises, requested, opened))
    held = (read_counter(t, waves["outputs"], reads[-1] + HOLD, vdd)
            - read_counter(t, waves["outputs"], reads[-1], vdd))
    droop = hold_droop(t, waves["stored"], reads[-1], reads[-1] + HOLD, vdd)
    counting = (t >= windows[-1][0]) & (t <= windows[-1][1])
    power = measure.average_power(t[counting], waves["current"][counting], vdd)
    count_runts, _ = runts(t, waves["count_clock"], vdd, PERIOD / 4, base, reads[-1])

    # FINE SWEEP ACROSS BOTH FLIPS
    rise_bracket = flip_bracket(*distinct(coarse["rising"], coarse["rise_cycles"]))
    fall_bracket = flip_bracket(*distinct(coarse["falling"], coarse["fall_cycles"]))
    plan = sweep_plan(fine_offsets(rise_bracket), fine_offsets(fall_bracket))
    stop = plan[3][-1][1] + PERIOD
    t, waves = run(folder, "fine", vdd, plan[2], [(CLEAR, CLEAR + CLEAR_LENGTH)], stop, stop + PERIOD)
    fine = sweep_figures(t, waves, plan, vdd)
    results = [coarse, fine]
    rise_bracket = flip_bracket(*distinct(coarse["rising"] + fine["rising"],
                                          coarse["rise_cycles"] + fine["rise_cycles"]))
    fall_bracket = flip_bracket(*distinct(coarse["falling"] + fine["falling"],
                                          coarse["fall_cycles"] + fine["fall_cycles"]))

    # BISECTION OF BOTH FLIPS
    # Each run holds one window, its rising edge half way across the rising bracket and its falling edge half
    # way across the falling one.
    for k in range(BISECTIONS):
        plan = sweep_plan([sum(rise_bracket) / 2], [sum(fall_bracket) / 2])
        stop = plan[3][-1][1] + PERIOD
        t, waves = run(folder, f"bisect{k}", vdd, plan[2], [(CLEAR, CLEAR + CLEAR_LENGTH)], stop, stop + PERIOD)
        result = sweep_figures(t, waves, plan, vdd)
        results.append(result)
        early_rise = early_cycle(results, "rising", rise_bracket)
        early_fall = early_cycle(results, "falling", fall_bracket)
        if result["rise_cycles"][0] not in (early_rise, early_rise + 1) or \
                result["fall_cycles"][0] not in (early_fall, early_fall + 1):
            raise measure.MeasureError(f"bisection {k} took an en edge outside the bracket's two cycles")
        late_rise = result["rise_cycles"][0] > early_rise
        late_fall = result["fall_cycles"][0] > early_fall
        middle_rise, middle_fall = result["rising"][0], result["falling"][0]
        rise_bracket = (rise_bracket[0], middle_rise) if late_rise else (middle_rise, rise_bracket[1])
        fall_bracket = (fall_bracket[0], middle_fall) if late_fall else (middle_fall, fall_bracket[1])

    # REGENERATION RUN
    rise_flip, fall_flip = sum(rise_bracket) / 2, sum(fall_bracket) / 2
    early_rise = early_cycle(results, "rising", rise_bracket)
    early_fall = early_cycle(results, "falling", fall_bracket)
    plan = sweep_plan([rise_flip - distance for distance in DISTANCES],
                      [fall_flip - distance for distance in DISTANCES])
    stop = plan[3][-1][1] + PERIOD
    t, waves = run(folder, "regeneration", vdd, plan[2], [(CLEAR, CLEAR + CLEAR_LENGTH)], stop, stop + PERIOD)
    regeneration = sweep_figures(t, waves, plan, vdd)
    results.append(regeneration)
    fits = {}
    for direction, flip, early, cycles, delays in (
            ("rise", rise_flip, early_rise, regeneration["rise_cycles"], regeneration["rise_delays"]),
            ("fall", fall_flip, early_fall, regeneration["fall_cycles"], regeneration["fall_delays"])):
        offsets = regeneration["rising" if direction == "rise" else "falling"]
        taken = [k for k, cycle in enumerate(cycles) if cycle == early and np.isfinite(delays[k])]
        fits[direction] = regeneration_fit([offsets[k] for k in taken], [delays[k] for k in taken], flip,
                                           *FIT_RANGE)
    rates = {"lock": 2 / ((LOCK_WINDOW + WINDOW_OVERHEAD) * REFERENCE_PERIOD),
             "port": 2 / ((PORT_WINDOW + WINDOW_OVERHEAD) * REFERENCE_PERIOD)}
    # Each direction is given every edge, which counts the worse one twice.
    mtbf = {name: min(synchroniser_mtbf(t0, tau, PERIOD, rate, FLOPS) for t0, tau, _, _ in fits.values())
            - np.log10(YEAR) for name, rate in rates.items()}
    mtbf_two = {name: min(synchroniser_mtbf(t0, tau, PERIOD, rate, 2) for t0, tau, _, _ in fits.values())
                - np.log10(YEAR) for name, rate in rates.items()}

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    sweep_runts = sum(result["runts"] for result in results) + count_runts
    sweep_count_errors = sum(result["count_errors"] for result in results)
    worst = max(errors, key=abs)
    print(f"count_error = {worst}")
    for window, error, (_, _, edges) in zip(WINDOWS, errors, windows):
        print(f"count_error_{window} = {error}")
        print(f"edges_{window} = {edges}")
    print(f"latency_cycles = {max(latencies)}")
    print(f"retention_error = {held}")
    print(f"retention_droop_mv = {1e3 * droop:.2f}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"sweep_errors = {sweep_runts + sweep_count_errors}")
    print(f"sweep_runts = {sweep_runts}")
    print(f"sweep_count_errors = {sweep_count_errors}")
    print(f"sweep_points = {sum(len(result['rising']) for result in results)}")
    print(f"sweep_mid_stay_max_ps = {1e12 * max(result['longest'] for result in results):.2f}")
    print(f"sync1_delay_max_ps = {1e12 * max(result['delay'] for result in results):.2f}")
    print(f"flip_rise_ps = {1e12 * (rise_bracket[0] + rise_bracket[1]) / 2:.4f}")
    print(f"flip_fall_ps = {1e12 * (fall_bracket[0] + fall_bracket[1]) / 2:.4f}")
    print(f"flip_width_fs = {1e15 * max(rise_bracket[1] - rise_bracket[0], fall_bracket[1] - fall_bracket[0]):.2f}")
    for direction, (t0, tau, error, points) in fits.items():
        print(f"regeneration_tau_{direction}_ps = {1e12 * tau:.3f}")
        print(f"regeneration_tau_error_{direction}_ps = {1e12 * error:.3f}")
        print(f"regeneration_t0_{direction}_ps = {1e12 * t0:.2f}")
        print(f"regeneration_points_{direction} = {points}")
    for name in rates:
        print(f"enable_edges_per_s_{name} = {rates[name]:.4g}")
        print(f"mtbf_log10_years_{name} = {mtbf[name]:.1f}")
        print(f"mtbf_two_flops_log10_years_{name} = {mtbf_two[name]:.1f}")
    names = ["coarse", "fine"] + [f"bisection {k}" for k in range(len(results) - 3)] + ["regeneration"]
    for name, result in zip(names, results):
        for k, (up, down) in enumerate(zip(result["rising"], result["falling"])):
            counted, edges = result["counts"][k]
            print(f"sweep {name} {k}: rise {1e12 * up:+.4f} ps cycle {result['rise_cycles'][k]} sync1 "
                  f"{1e12 * result['rise_delays'][k]:.2f} ps, fall {1e12 * down:+.4f} ps cycle "
                  f"{result['fall_cycles'][k]} sync1 {1e12 * result['fall_delays'][k]:.2f} ps, "
                  f"count {counted} of {edges}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "moncount")
