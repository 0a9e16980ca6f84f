"""Mux bench: rotation step and divider edge errors of the dco, phase_mux and div16 at full depth."""

import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from hubrotor import measure, mux_measure, spice
from hubrotor.benches.dco import measure_codes
from hubrotor.kitcells import write_kit_cells

DECK = spice.ROOT / "benches" / "mux.sp"
TARGET = 4.0e9
FINE_TOP = 127
WORD, MODULUS = 800, 1000     # density 0.8
PARTS = 4
PART_ROTATIONS = 25
ROTATIONS = PARTS * PART_ROTATIONS

# Keep the step at 3 ps. At 4 ps ff stopped with "timestep too small", and 5 ps moved rotated periods by 0.6 ps.
STEP = 3e-12

# a band guess for each corner, refined by a short sweep around it that moves on if it misses 4 GHz
GUESS = {"tt": 41, "ss": 57, "ff": 11}
SEARCH = (-6, -3, 0, 3, 6)

T_EN = 0.4e-9
STARTUP = 4e-9        # en to a settled ring
SETTLE_PERIODS = 1    # divided periods between reset release and the first request
TAIL_PERIODS = 1.5    # divided periods kept after the last rotated one
PART_NICE = 10


def find_codes(folder, corner):
    """Band and fine code nearest 4 GHz at this corner, and the frequency there, from the dco's own sweep."""
    guess = GUESS.get(corner, GUESS["tt"])
    for attempt in range(4):
        bands = sorted({min(max(guess + offset, 0), 63) for offset in SEARCH})
        found = measure_codes(folder / f"bands{attempt}", [(band, 64) for band in bands])
        periods = 1.0 / np.array(found)
        if not np.all(np.diff(periods) < 0):
            raise measure.MeasureError(f"band periods do not fall with the code: {found}")
        if periods[-1] <= 1e9 / TARGET <= periods[0]:
            break
        guess += 12 if found[-1] * 1e9 < TARGET else -12
    else:
        raise measure.MeasureError(f"no band near {guess} reaches {TARGET / 1e9:.1f} GHz")
    band = int(round(np.interp(1e9 / TARGET, periods[::-1], np.array(bands[::-1], dtype=float))))
    low, high = measure_codes(folder / "fine", [(band, 0), (band, FINE_TOP)])
    if not low * 1e9 <= TARGET <= high * 1e9:
        raise measure.MeasureError(f"band {band} spans {low:.3f} to {high:.3f} GHz and misses 4 GHz")
    fine = int(round((TARGET / 1e9 - low) / (high - low) * FINE_TOP))
    return band, fine, low + (high - low) * fine / FINE_TOP


def part_params(first, count, band, fine, divided):
    """Deck parameters of one part: its own ring state and a stop time that covers count rotated periods."""
    t_rst = T_EN + STARTUP
    t_go = t_rst + SETTLE_PERIODS * divided
    stop = t_rst + (SETTLE_PERIODS + 1.5 + count + TAIL_PERIODS) * divided
    params = {"t_en": T_EN, "t_rst": t_rst, "t_go": t_go, "stop": stop, "step": STEP}
    params.update({f"coarse{i}": (band >> i) & 1 for i in range(6)})
    params.update({f"fine{i}": (fine >> i) & 1 for i in range(7)})
    state = mux_measure.ring_state(first, SETTLE_PERIODS + 1, WORD, MODULUS)
    params.update({f"ring{i}": bit for i, bit in enumerate(state)})
    return params


def run_part(folder, first, count, band, fine, divided, vdd):
    """Simulate and measure one part from reset. Returns its figures and the CPU seconds of its run."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    params = part_params(first, count, band, fine, divided)
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_files(folder)
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    spice.run_deck(DECK, folder, params=params)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    t, values = spice.read_wrdata(folder / "mux.dat", columns=4)
    mux_out, div = values[:, 0], values[:, 1]
    start = params["t_rst"] + divided
    mux_rises = measure.crossings(t, mux_out, vdd / 2, "rise")
    mux_falls = measure.crossings(t, mux_out, vdd / 2, "fall")
    div_rises = measure.crossings(t, div, vdd / 2, "rise")
    mux_rises, mux_falls = mux_rises[mux_rises > start], mux_falls[mux_falls > start]
    div_rises = div_rises[div_rises > params["t_go"]]

    period = mux_measure.dco_period(mux_rises)
    errors, checked = mux_measure.edge_errors(mux_rises, mux_falls, div_rises, period)
    error, rotations = mux_measure.step_error(div_rises, period)
    _, rotated = mux_measure.rotation_steps(div_rises, period)
    expected = mux_measure.carries(first, div_rises.size, WORD, MODULUS)
    missed, followed = mux_measure.pattern_errors(div_rises, rotated, params["t_go"], expected)
    if followed < count:
        raise measure.MeasureError(f"{followed} divided periods after the first request, {count} are needed")
    return {"step_error": error, "edge_errors": errors, "rotations": rotations, "checked": checked,
            "pattern_errors": missed, "period": period, "cpu": cpu}


def main():
    began = time.monotonic()
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    corner = spice.corner_value("corner", "tt")

    # CODES NEAR 4 GHZ
    band, fine, f_ghz = find_codes(folder, corner)
    divided = 16 / (f_ghz * 1e9)

    # PARTS IN PARALLEL
    # Every part starts from reset with its ring set to the accumulator phase where the part before it ended,
    # so the parts together cover the whole full-depth sequence. They run at a lower priority, so that the loop
    # benches' single-thread runs get the cores first when benches share the machine.
    cycles = mux_measure.part_cycles(PARTS, PART_ROTATIONS, WORD, MODULUS)
    with ProcessPoolExecutor(max_workers=PARTS, initializer=os.nice, initargs=(PART_NICE,)) as pool:
        futures = [pool.submit(run_part, folder / f"part{k}", first, count, band, fine, divided, vdd)
                   for k, (first, count) in enumerate(cycles)]
        results, failures = [], []
        for k, future in enumerate(futures):
            try:
                results.append(future.result())
            except Exception as error:
                failures.append(f"part {k}: {error}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1

    # MERGE
    error, errors, rotations = mux_measure.merge_parts(
        [(part["step_error"], part["edge_errors"], part["rotations"]) for part in results],
        PART_ROTATIONS, ROTATIONS)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"step_error_ps = {1e12 * error:.3f}")
    print(f"edge_errors = {errors}")
    print(f"rotations = {rotations}")
    print(f"pattern_errors = {sum(part['pattern_errors'] for part in results)}")
    print(f"divided_periods = {sum(part['checked'] for part in results)}")
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"dco_ghz = {1e-9 / np.mean([part['period'] for part in results]):.4f}")
    for k, part in enumerate(results):
        print(f"part{k}_step_error_ps = {1e12 * part['step_error']:.3f}")
        print(f"part{k}_rotations = {part['rotations']}")
        print(f"part{k}_cpu_s = {part['cpu']:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "mux")
