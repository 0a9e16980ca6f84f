"""Bang-bang detector bench: decision offset against equal edges and clean resolution near it."""


import numpy as np

from hubrotor import measure, spice
from hubrotor.bbpd_measure import early_delays, flip_offset, levels_at
from hubrotor.kitcells import write_kit_cells

REF_PERIOD = 4e-9
REF_DELAY = 1e-9
SKIP = 2
COARSE_STEP, COARSE_CYCLES, COARSE_START = -2e-12, 24, 24e-12
# The coarse ramp places the flip within 1 ps, so each fine ramp spans 1.6 ps either side of it, which leaves
# room for half a picosecond of hysteresis.
FINE_STEP, FINE_CYCLES, FINE_SPAN = 0.1e-12, 36, 1.6e-12


def ramp(folder, name, vdd, start, step, cycles):
    """One run with the divider edge moving by step each reference cycle. Returns offsets, decisions, clean flags."""
    params = {"ref_period": REF_PERIOD, "ref_delay": REF_DELAY, "div_start": start, "div_step": step,
              "cycles": cycles, "step": 1e-12, "tmax": 20e-12}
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
    return offsets[SKIP:-1], decisions, resolved_clean & taken_clean & early_clean & settled, delays


def programmed(start, step, count):
    return start + step * np.arange(SKIP, SKIP + count)


def main():
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])

    offsets, decisions, clean, delays = ramp(folder, "bbpd_coarse", vdd, COARSE_START, COARSE_STEP, COARSE_CYCLES)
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
        _, decisions, clean, delays = ramp(folder, name, vdd, start, step, FINE_CYCLES)
        all_delays.append(delays)
        flips[name], width = flip_offset(programmed(start, step, decisions.size) + skew, decisions)
        widths.append(width)
        all_clean.append(clean)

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
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "bbpd")
