"""Mux bench: rotation step, divider edge and enable errors of the dco, phase_mux and div16 at full depth."""

import argparse
import resource
import time

import numpy as np

from hubrotor import measure, mux_measure, spice
from hubrotor.benches.dco import measure_codes
from hubrotor.kitcells import write_kit_cells

DECK = spice.ROOT / "benches" / "mux.sp"
TARGET = 4.0e9
BANDS = 64
FINE_TOP = 127
WORD, MODULUS = 800, 1000     # density 0.8
ROTATIONS = 10                # every pointer position once
INPUTS = 10

# The first request carries the first of four carries in a row, so ten rotations fit in twelve reference cycles.
# The divided period before it is the unrotated neighbour of the first four rotated ones.
FIRST_CYCLE = 1
CYCLES = 12

# Keep the step at 3 ps. At 4 ps ff stopped with "timestep too small", and 5 ps moved rotated periods by 0.6 ps.
STEP = 3e-12

# band nearest 4 GHz at each corner, checked by the dco at both ends of its fine code
GUESS = {"tt": 30, "ss": 52, "ff": 15}
BAND_MOVE = 1
FINE_STEPS = 1.8             # the fine range in coarse steps, at least (row dco_fine_range)
ATTEMPTS = 6

T_EN = 0.2e-9
T_RST = 2.0e-9        # reset release, with the ring settled
TAIL = 0.15           # divided periods kept after the last div edge

# rot synchroniser sweep on kit-driven phases at 4 GHz
SYNC_DECK = spice.ROOT / "benches" / "mux_sync.sp"
SYNC_PERIOD = 250e-12
SYNC_LEAD = 20e-12    # rot source edge to the rot crossing, roughly
SYNC_RESET = 0.3e-9
SYNC_WIDTH = 2e-9     # rot falls mid-period, so only the first tc edge is close to a rot edge
SYNC_CHECK = 3        # mux cycles after tc falls, when the enables are checked
SYNC_COARSE = (-50e-12, -20e-12, 0.0, 20e-12, 50e-12, 150e-12, 300e-12)
SYNC_BISECTIONS = 13


def find_codes(folder, corner):
    """Band and fine code nearest 4 GHz at this corner, and the frequency there, from the dco's own runs."""
    band = GUESS.get(corner, GUESS["tt"])
    for attempt in range(ATTEMPTS):
        low, high = measure_codes(folder / f"codes{attempt}", [(band, 0), (band, FINE_TOP)])
        if not low < high:
            raise measure.MeasureError(f"band {band} runs at {low:.3f} GHz at fine 0 and {high:.3f} GHz at the top")
        if low * 1e9 <= TARGET <= high * 1e9:
            fine = int(round((TARGET / 1e9 - low) / (high - low) * FINE_TOP))
            return band, fine, low + (high - low) * fine / FINE_TOP
        # The fine range spans at least FINE_STEPS coarse steps, so this step estimate is never short and the
        # move never overshoots; it is at least one band. Off the locked corners (the crossings) the band that
        # serves 4 GHz can lie several bands from the guess.
        step = (high - low) / FINE_STEPS
        move = max(BAND_MOVE, int(abs(TARGET / 1e9 - (low + high) / 2) / step))
        band += move if high * 1e9 < TARGET else -move
        if not 0 <= band < BANDS:
            break
    raise measure.MeasureError(f"no band reaches {TARGET / 1e9:.1f} GHz within {ATTEMPTS} tries")


def run_params(band, fine, divided):
    """Deck parameters: codes, the ring's starting state and a stop time just past the last div edge needed."""
    stop = T_RST + (CYCLES + 1.5 + TAIL) * divided
    params = {"t_en": T_EN, "t_rst": T_RST, "t_go": T_RST, "stop": stop, "step": STEP}
    params.update({f"coarse{i}": (band >> i) & 1 for i in range(6)})
    params.update({f"fine{i}": (fine >> i) & 1 for i in range(7)})
    state = mux_measure.ring_state(FIRST_CYCLE, 1, WORD, MODULUS)
    params.update({f"ring{i}": bit for i, bit in enumerate(state)})
    return params


def measure_run(folder, params, divided, vdd):
    """Figures of one run from reset, read from mux_out and div."""
    t, values = spice.read_wrdata(folder / "mux.dat", columns=2 + INPUTS)
    mux_out, div, enables = values[:, 0], values[:, 1], values[:, 2:]
    start = params["t_rst"] + divided / 4
    mux_rises = measure.crossings(t, mux_out, vdd / 2, "rise")
    mux_falls = measure.crossings(t, mux_out, vdd / 2, "fall")
    div_rises = measure.crossings(t, div, vdd / 2, "rise")
    mux_rises, mux_falls = mux_rises[mux_rises > start], mux_falls[mux_falls > start]
    div_rises = div_rises[div_rises > params["t_go"]]

    period = mux_measure.dco_period(mux_rises)
    errors, checked = mux_measure.edge_errors(mux_rises, mux_falls, div_rises, period)
    error, rotations = mux_measure.step_error(div_rises, period)
    _, rotated = mux_measure.rotation_steps(div_rises, period)
    expected = mux_measure.carries(FIRST_CYCLE, div_rises.size, WORD, MODULUS)
    missed, followed = mux_measure.pattern_errors(div_rises, rotated, params["t_go"], expected)
    if followed < CYCLES:
        raise measure.MeasureError(f"{followed} divided periods after the first request, {CYCLES} are needed")
    enable_errors, hot = mux_measure.period_enable_errors(t, enables, div_rises, vdd)
    return {"step_error": error, "edge_errors": errors, "rotations": rotations, "checked": checked,
            "pattern_errors": missed, "period": period, "enable_errors": enable_errors,
            "positions": mux_measure.pointer_positions(hot), "hot": hot}


def sync_params(t_rot, stop):
    return {"period": SYNC_PERIOD, "t_rst": SYNC_RESET, "t_rot": t_rot, "width": SYNC_WIDTH, "stop": stop,
            "step": STEP}


def sync_run(folder, t_rot, stop, vdd):
    """One run with a rot edge at t_rot. Returns the rot edge against the first tc edge, the enable errors, the
    input that is selected at the end, the sync1 delay from tc and its largest mid level when tc falls."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_files(folder)
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    spice.run_deck(SYNC_DECK, folder, params=sync_params(t_rot, stop))
    t, values = spice.read_wrdata(folder / "mux_sync.dat", columns=14)
    tc, rot, sync1, enables = values[:, 0], values[:, 1], values[:, 2:4], values[:, 4:]

    tc_rises = measure.crossings(t, tc, vdd / 2, "rise")
    tc_falls = measure.crossings(t, tc, vdd / 2, "fall")
    if tc_rises.size == 0 or tc_falls.size == 0 or tc_falls[-1] < tc_rises[0]:
        raise measure.MeasureError("no whole tc pulse in the run")
    first_fall = tc_falls[tc_falls > tc_rises[0]][0]
    checks = [fall + SYNC_CHECK * SYNC_PERIOD for fall in tc_falls if fall + SYNC_CHECK * SYNC_PERIOD < t[-1]]
    errors, hot = mux_measure.enable_errors(t, enables, checks + [t[-1]], vdd)

    rot_rises = measure.crossings(t, rot, vdd / 2, "rise")
    offset = rot_rises[0] - tc_rises[0] if rot_rises.size else np.nan
    q_rises = measure.crossings(t, sync1[:, 0], vdd / 2, "rise")
    q_rises = q_rises[(q_rises > tc_rises[0]) & (q_rises < first_fall)]
    delay = q_rises[0] - tc_rises[0] if q_rises.size else np.nan
    mid = mux_measure.mid_level(t, sync1, first_fall, vdd)
    return {"offset": offset, "errors": errors, "hot": hot[-1], "delay": delay, "mid": mid, "tc": tc_rises[0]}


def sync_sweep():
    """Sweep the rot edge through the first tc window, then bisect to where sync1 flips and step round it."""
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))

    # TC EDGE
    first_tc = sync_run(folder / "sync_tc", 1.0, SYNC_RESET + 17 * SYNC_PERIOD, vdd)["tc"]
    stop = first_tc + (17 + SYNC_CHECK + 0.5) * SYNC_PERIOD
    results = []

    def point(t_rot, name):
        result = sync_run(folder / name, t_rot, stop, vdd)
        result["t_rot"] = t_rot
        results.append(result)
        print(f"sync point {name}: rot {1e12 * result['offset']:+.4f} ps from tc, selected {result['hot']}, "
              f"enable errors {result['errors']}, sync1 delay {1e12 * result['delay']:.1f} ps, "
              f"mid level {100 * result['mid']:.1f} %", flush=True)
        return result

    # COARSE STEPS
    coarse = [point(first_tc + offset - SYNC_LEAD, f"sync_coarse{k}") for k, offset in enumerate(SYNC_COARSE)]
    flips = [k for k in range(len(coarse) - 1) if coarse[k]["hot"] != coarse[k + 1]["hot"]]
    if not flips:
        raise measure.MeasureError("the selected input is the same for every rot edge, so no flip was found")

    # BISECTION
    early, late = coarse[flips[0]], coarse[flips[0] + 1]
    for k in range(SYNC_BISECTIONS):
        middle = point(0.5 * (early["t_rot"] + late["t_rot"]), f"sync_bisect{k}")
        if middle["hot"] == early["hot"]:
            early = middle
        else:
            late = middle

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sync_points = {len(results)}")
    print(f"sync_enable_errors = {sum(result['errors'] for result in results)}")
    print(f"sync_flip_width_fs = {1e15 * (late['t_rot'] - early['t_rot']):.2f}")
    print(f"sync_delay_max_ps = {1e12 * np.nanmax([result['delay'] for result in results]):.2f}")
    print(f"sync_mid_level_max_pct = {100 * max(result['mid'] for result in results):.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


def rotation_bench():
    """Ten rotations at full depth from reset, on the codes nearest 4 GHz."""
    began = time.monotonic()
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    corner = spice.corner_value("corner", "tt")

    # CODES NEAR 4 GHZ
    band, fine, f_ghz = find_codes(folder, corner)
    divided = 16 / (f_ghz * 1e9)
    codes_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ROTATIONS
    params = run_params(band, fine, divided)
    run = folder / "rotations"
    run.mkdir(parents=True, exist_ok=True)
    spice.corner_files(run)
    write_kit_cells(run, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    spice.run_deck(DECK, run, params=params)
    figures = measure_run(run, params, divided, vdd)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"step_error_ps = {1e12 * figures['step_error']:.3f}")
    print(f"edge_errors = {figures['edge_errors']}")
    print(f"rotations = {figures['rotations']}")
    print(f"pattern_errors = {figures['pattern_errors']}")
    print(f"enable_errors = {figures['enable_errors']}")
    print(f"pointer_positions = {len(figures['positions'])}")
    print("pointer at each check: " + " ".join(str(position) for position in figures["hot"]))
    print(f"divided_periods = {figures['checked']}")
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"dco_ghz = {1e-9 / figures['period']:.4f}")
    print(f"codes_cpu_s = {codes_cpu.ru_utime + codes_cpu.ru_stime:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"wall_s = {time.monotonic() - began:.0f}")
    if figures["rotations"] < ROTATIONS:
        raise measure.MeasureError(f"{figures['rotations']} rotated periods, {ROTATIONS} were requested")
    if len(figures["positions"]) < INPUTS:
        raise measure.MeasureError(f"the pointer visited inputs {figures['positions']}, not all {INPUTS}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sync-sweep", action="store_true", help="sweep the rot edge through the tc window")
    return sync_sweep() if parser.parse_args().sync_sweep else rotation_bench()


if __name__ == "__main__":
    spice.run_bench(main, "mux")
