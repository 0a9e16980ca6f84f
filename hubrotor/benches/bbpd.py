"""Bang-bang detector bench: decision offset against equal edges and clean resolution near it."""


import numpy as np

from hubrotor import measure, spice
from hubrotor.bbpd_measure import early_delays, flip_offset, levels_at, wrong_decisions
from hubrotor.kitcells import write_kit_cells
from hubrotor.outbuf_measure import transition_times

REF_PERIOD = 4e-9
REF_DELAY = 1e-9
SKIP = 2
COARSE_STEP, COARSE_CYCLES, COARSE_START = -2e-12, 24, 24e-12
# The coarse ramp places the flip within 1 ps, so each fine ramp spans 1.6 ps either side of it, which leaves
# room for half a picosecond of hysteresis.
FINE_STEP, FINE_CYCLES, FINE_SPAN = 0.1e-12, 36, 1.6e-12

# WIDE RAMP
# div from 1.7 ns late to 1.7 ns early in 0.2 ns steps. From about 1.1 ns early at tt div falls before the
# retiming clock, and only the decision latch keeps the grant that div took at its rise.
WIDE_START, WIDE_STEP, WIDE_CYCLES = 2.1e-9, -0.2e-9, 21

# UNEQUAL EDGES
# Both pins driven straight by linear ramps, equal and with div 25 ps slower from 20 to 80 %, which is 41.7 ps
# over the whole ramp.
EDGE_REF = 20e-12
EDGE_DIFFERENCE = 25e-12

BUFFERED = """vref ref_source 0 pulse(0 {vdd} {ref_delay} 20p 20p {ref_period/2-20p} {ref_period})
vdiv div_source 0 pulse(0 {vdd} {ref_delay+div_start} 20p 20p {ref_period/2-20p} {ref_period+div_step})
xdrive_ref 0 bench ref_source ref BUFx2_ASAP7_75t_R
xdrive_div 0 bench div_source div BUFx2_ASAP7_75t_R
"""
DIRECT = """vref ref 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_period/2-ref_edge} {ref_period})
vdiv div 0 pulse(0 {vdd} {ref_delay+div_start} {div_edge} {div_edge} {ref_period/2-div_edge} {ref_period+div_step})
"""


def ramp(folder, name, vdd, start, step, cycles, edges=None):
    """One run with the divider edge moving by step each reference cycle, through the kit buffers or, with edges
    (ref, div), straight from linear ramps of those lengths. Returns offsets, decisions, clean flags, delays of
    early and the pins' 20 to 80 % rise times (ref, div)."""
    params = {"ref_period": REF_PERIOD, "ref_delay": REF_DELAY, "div_start": start, "div_step": step,
              "cycles": cycles, "step": 1e-12, "tmax": 20e-12}
    if edges:
        params.update(ref_edge=edges[0], div_edge=edges[1])
    (folder / "drivers.spice").write_text(DIRECT if edges else BUFFERED)
    spice.run_deck(spice.ROOT / "benches" / "bbpd.sp", folder, name=name, params=params)
    (folder / "bbpd.dat").replace(folder / f"{name}.dat")
    t, values = spice.read_wrdata(folder / f"{name}.dat", columns=5)
    ref, div, early, sampled, retime_clock = values.T

    ref_rises = measure.crossings(t, ref, vdd / 2, "rise")
    ref_falls = measure.crossings(t, ref, vdd / 2, "fall")
    div_rises = measure.crossings(t, div, vdd / 2, "rise")
    if ref_rises.size < SKIP + 3:
        raise measure.MeasureError(f"{name}: only {ref_rises.size} reference edges")
    offsets = measure.nearest_offsets(ref_rises, div_rises)

    # Each decision is taken at ref rising and retimed on ref delayed by about a nanosecond. The filter reads
    # it on ref falling and the rest of the logic on the next ref rising, so early must be at a rail at both.
    decided = ref_rises[SKIP:-1]
    clock_rises = measure.crossings(t, retime_clock, vdd / 2, "rise")
    retime = np.array([clock_rises[clock_rises > edge][0] for edge in decided])
    filter_read = np.array([ref_falls[ref_falls > edge][0] for edge in decided])
    read = ref_rises[SKIP + 1:]
    resolved, resolved_clean = levels_at(t, sampled, retime, vdd)
    taken, taken_clean = levels_at(t, early, filter_read, vdd)
    decisions, early_clean = levels_at(t, early, read, vdd)
    if np.any(resolved == decisions):
        raise measure.MeasureError(f"{name}: early does not follow the sampled decision")
    # a decision that reaches early after ref falls gives the filter the one before it
    settled = taken == decisions
    changes = np.concatenate([measure.crossings(t, early, vdd / 2, "rise"),
                              measure.crossings(t, early, vdd / 2, "fall")])
    changes = changes[changes > decided[0]]
    delays = early_delays(ref_rises, changes) if changes.size else np.array([])
    rises = [float(np.median(transition_times(t, wave, 0.2 * vdd, 0.8 * vdd, "rise"))) for wave in (ref, div)]
    return offsets[SKIP:-1], decisions, resolved_clean & taken_clean & early_clean & settled, delays, rises


def programmed(start, step, count):
    return start + step * np.arange(SKIP, SKIP + count)


def edge_flip(folder, name, vdd, edges):
    """Rising-ramp flip with both pins driven straight by ramps of the given lengths, centred by a coarse ramp.

    The coarse ramp is centred on the pins' mid-level crossings, which a slower div ramp moves later. Each ramp
    starts a quarter step off the grid, because sources whose breakpoints met within 1e-19 s stopped ngspice on
    the time step at tt."""
    start = COARSE_START - 0.5 * (edges[1] - edges[0]) + 0.25 * COARSE_STEP
    offsets, decisions, _, _, _ = ramp(folder, f"{name}_coarse", vdd, start, COARSE_STEP, COARSE_CYCLES, edges)
    coarse, _ = flip_offset(offsets, decisions)
    skew = float(np.median(offsets - programmed(start, COARSE_STEP, offsets.size)))
    start = coarse - skew - FINE_SPAN - FINE_STEP * SKIP + 0.25 * FINE_STEP
    _, decisions, _, _, _ = ramp(folder, f"{name}_fine", vdd, start, FINE_STEP, FINE_CYCLES, edges)
    flip, _ = flip_offset(programmed(start, FINE_STEP, decisions.size) + skew, decisions)
    return flip


def main():
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])

    offsets, decisions, clean, delays, rises = ramp(folder, "bbpd_coarse", vdd, COARSE_START, COARSE_STEP,
                                                    COARSE_CYCLES)
    coarse, _ = flip_offset(offsets, decisions)
    all_clean = [clean]
    all_delays = [delays]

    # Edge times read from the waveform carry about 0.1 ps of interpolation error, so the fine ramps use
    # the programmed offsets plus the driver skew, which is constant and taken from the coarse ramp.
    skew = float(np.median(offsets - programmed(COARSE_START, COARSE_STEP, offsets.size)))
    if np.max(np.abs(offsets - programmed(COARSE_START, COARSE_STEP, offsets.size) - skew)) > 0.5e-12:
        raise measure.MeasureError("the driver skew is not constant over the coarse ramp")
    centre = coarse - skew

    flips, widths = {}, []
    for name, step in (("bbpd_falling", -FINE_STEP), ("bbpd_rising", FINE_STEP)):
        start = centre - np.sign(step) * FINE_SPAN - step * SKIP
        _, decisions, clean, delays, _ = ramp(folder, name, vdd, start, step, FINE_CYCLES)
        all_delays.append(delays)
        flips[name], width = flip_offset(programmed(start, step, decisions.size) + skew, decisions)
        widths.append(width)
        all_clean.append(clean)

    # WIDE RAMP
    offsets, decisions, clean, delays, _ = ramp(folder, "bbpd_wide", vdd, WIDE_START, WIDE_STEP, WIDE_CYCLES)
    wide_errors = wrong_decisions(offsets, decisions)
    all_clean.append(clean)
    all_delays.append(delays)

    # UNEQUAL EDGES
    slow = EDGE_REF + EDGE_DIFFERENCE / 0.6
    equal_flip = edge_flip(folder, "bbpd_edges_equal", vdd, (EDGE_REF, EDGE_REF))
    slow_flip = edge_flip(folder, "bbpd_edges_slow_div", vdd, (EDGE_REF, slow))

    offset = 0.5 * (flips["bbpd_falling"] + flips["bbpd_rising"])
    hysteresis = flips["bbpd_falling"] - flips["bbpd_rising"]
    resolve_ok = int(all(np.all(flags) for flags in all_clean))
    delays = np.concatenate(all_delays)
    if np.count_nonzero(delays) < 2:
        raise measure.MeasureError("early changed fewer than twice over the three ramps")

    print(f"offset_ps = {1e12 * offset:.3f}")
    print(f"hysteresis_ps = {1e12 * hysteresis:.3f}")
    print(f"mixed_band_ps = {1e12 * max(widths):.3f}")
    print(f"offset_coarse_ps = {1e12 * coarse:.2f}")
    print(f"resolve_ok = {resolve_ok}")
    print(f"early_delay_min_ps = {1e12 * delays.min():.1f}")
    print(f"early_delay_max_ps = {1e12 * delays.max():.1f}")
    print(f"early_changes = {delays.size}")
    print(f"wide_errors = {wide_errors}")
    print(f"ref_rise_ps = {1e12 * rises[0]:.2f}")
    print(f"div_rise_ps = {1e12 * rises[1]:.2f}")
    print(f"edge_offset_equal_ps = {1e12 * equal_flip:.3f}")
    print(f"edge_offset_slow_div_ps = {1e12 * slow_flip:.3f}")
    print(f"edge_offset_added_ps = {1e12 * (slow_flip - equal_flip):.3f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "bbpd")
