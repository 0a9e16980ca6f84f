"""Mux bench: rotation step and divider edge errors of the dco, phase_mux and div16 at full depth."""

import math
import resource
import sys

import numpy as np

from hubrotor import measure, mux_measure, spice
from hubrotor.benches.dco import measure_codes
from hubrotor.kitcells import write_kit_cells

DECK = spice.ROOT / "benches" / "mux.sp"
TARGET = 4.0e9
FINE_TOP = 127
DENSITY = 0.8
ROTATIONS = 100
STEP = 3e-12

# a band guess for each corner, refined by a short sweep around it that moves on if it misses 4 GHz
GUESS = {"tt": 41, "ss": 57, "ff": 11}
SEARCH = (-6, -3, 0, 3, 6)

T_EN = 0.4e-9
STARTUP = 4e-9        # en to a settled ring
SETTLE_PERIODS = 2    # divided periods between reset release and the first request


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


def main():
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    corner = spice.corner_value("corner", "tt")

    band, fine, f_ghz = find_codes(folder, corner)
    divided = 16 / (f_ghz * 1e9)
    t_rst = T_EN + STARTUP
    t_go = t_rst + SETTLE_PERIODS * divided
    periods = math.ceil(ROTATIONS / DENSITY) + 8
    stop = t_go + periods * divided

    params = {"t_en": T_EN, "t_rst": t_rst, "t_go": t_go, "stop": stop, "step": STEP}
    params.update({f"coarse{i}": (band >> i) & 1 for i in range(6)})
    params.update({f"fine{i}": (fine >> i) & 1 for i in range(7)})
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    spice.run_deck(DECK, folder, params=params, minutes=120)

    t, values = spice.read_wrdata(folder / "mux.dat", columns=4)
    mux_out, div = values[:, 0], values[:, 1]
    start = t_rst + divided
    mux_rises = measure.crossings(t, mux_out, vdd / 2, "rise")
    mux_falls = measure.crossings(t, mux_out, vdd / 2, "fall")
    div_rises = measure.crossings(t, div, vdd / 2, "rise")
    mux_rises, mux_falls = mux_rises[mux_rises > start], mux_falls[mux_falls > start]
    div_rises = div_rises[div_rises > start + divided / 2]

    period = mux_measure.dco_period(mux_rises)
    errors, checked = mux_measure.edge_errors(mux_rises, mux_falls, div_rises, period)
    error, rotated = mux_measure.step_error(div_rises, period)
    if rotated < ROTATIONS:
        raise measure.MeasureError(f"only {rotated} rotated periods, {ROTATIONS} are needed")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"step_error_ps = {1e12 * error:.3f}")
    print(f"edge_errors = {errors}")
    print(f"rotations = {rotated}")
    print(f"divided_periods = {checked}")
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"dco_ghz = {1e-9 / period:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
