"""DCO bench: every band at both ends of the fine code, start-up from en, and the 4 GHz operating point."""

import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hubrotor import dco_measure, measure, spice
from hubrotor.kitcells import write_kit_cells

DECK = spice.ROOT / "benches" / "dco.sp"
BANDS = 64
FINE_TOP = 127
TARGET = 4.0e9
SPREAD_LOW, SPREAD_HIGH = 3.8e9, 4.2e9

EDGE = 20e-12
POWER_UP = 0.4e-9
SETTLE = 0.15e-9
SWEEP_STEP = 5e-12
FINE_STEP = 1e-12

# measure_codes sizes its segments from a rough band model at tt, stretched for the slow corner. The full
# sweep sizes them from the slowest and fastest bands that its own start-up run measured at this corner.
TT_TOP, TT_BOTTOM = 6.8e9, 2.24e9
SLOW_FACTOR = 0.55
WINDOW_PERIODS = 3
STARTUP_WINDOW_SLOW = 9e-9
STARTUP_WINDOW_FAST = 3e-9
STARTUP_MEASURE = 1e-9


@dataclass
class Segment:
    coarse: int
    fine: int
    enable: int
    length: float
    settle: float = SETTLE


def expected_frequency(coarse, fine):
    """Rough tt frequency, linear in period over the code, only used to size segments."""
    code = coarse + fine / FINE_TOP
    return 1.0 / (1.0 / TT_TOP + (BANDS - 1 - min(code, BANDS - 1)) / (BANDS - 1) * (1.0 / TT_BOTTOM - 1.0 / TT_TOP))


def measuring_segment(coarse, fine):
    if not (0 <= coarse < BANDS and 0 <= fine <= FINE_TOP):
        raise ValueError(f"code ({coarse}, {fine}) is out of range")
    return Segment(coarse, fine, 1, SETTLE + WINDOW_PERIODS / (SLOW_FACTOR * expected_frequency(coarse, fine)))


def sweep_segment(coarse, fine, f_bottom, f_top):
    """A segment sized from this corner's own slowest and fastest bands, period taken linear in coarse."""
    period = 1 / f_bottom - (1 / f_bottom - 1 / f_top) * coarse / (BANDS - 1)
    return Segment(coarse, fine, 1, SETTLE + WINDOW_PERIODS * period)


def write_codes(path, segments, vdd):
    """PWL sources for en and every code bit, inverted for the kit inverters that drive the pins."""
    bits = [("en", lambda s: s.enable)]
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


def simulate(folder, segments, step, name="dco"):
    """Run the deck over the segments. Returns (t, en, phases[n, 10], supply current, segment starts, vdd)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    write_kit_cells(folder, ["INVx1_ASAP7_75t_R"])
    stop = write_codes(folder / "codes.spice", segments, vdd)
    spice.run_deck(DECK, folder, name=name, params={"step": step, "stop": stop})
    t, values = spice.read_wrdata(folder / "dco.dat", columns=12)
    starts = np.cumsum([0.0] + [segment.length for segment in segments])
    return t, values[:, 0], values[:, 1:11], values[:, 11], starts, vdd


def segment_frequencies(t, phases, starts, segments, vdd):
    return [dco_measure.segment_frequency(t, phases, vdd, start + segment.settle, start + segment.length,
                                          min_cycles=1)
            for segment, start in zip(segments, starts)]


def measure_codes(folder, codes, step=SWEEP_STEP):
    """DCO frequency in GHz at each (coarse, fine) of codes, at the corner signoff has set.

    The simulator's time step biases the result: at tt a 5 ps step reads about 0.3 % below a 1 ps step, so
    a caller that fits a run should pass the step of that run."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to measure")
    segments = [Segment(codes[0][0], codes[0][1], 0, POWER_UP)]
    segments += [measuring_segment(coarse, fine) for coarse, fine in codes]
    segments[1].settle += 1.5e-9
    segments[1].length += 1.5e-9
    t, _, phases, _, starts, vdd = simulate(folder, segments, step, name="dco_codes")
    frequencies = segment_frequencies(t, phases, starts[1:-1], segments[1:], vdd)
    return [f / 1e9 for f in frequencies]


def startup_segments():
    """Slowest band from en, a stop, then the fastest band from en."""
    return [Segment(0, 0, 0, POWER_UP),
            Segment(0, 0, 1, STARTUP_WINDOW_SLOW, STARTUP_WINDOW_SLOW - 3 * STARTUP_MEASURE),
            Segment(BANDS - 1, FINE_TOP, 0, POWER_UP),
            Segment(BANDS - 1, FINE_TOP, 1, STARTUP_WINDOW_FAST, STARTUP_WINDOW_FAST - STARTUP_MEASURE)]


def main():
    folder = spice.bench_folder()

    # START-UP
    segments = startup_segments()
    t, enable, phases, _, starts, vdd = simulate(folder / "startup", segments, SWEEP_STEP, name="dco_startup")
    slow, fast = (t < starts[2]), (t >= starts[2])
    startup = max(dco_measure.startup_time(t[slow], phases[slow, 0], enable[slow], vdd),
                  dco_measure.startup_time(t[fast], phases[fast, 0], enable[fast], vdd))
    f_bottom, f_top = segment_frequencies(t, phases, [starts[1], starts[3]], [segments[1], segments[3]], vdd)

    # BAND SWEEP
    segments = [Segment(0, 0, 0, POWER_UP), Segment(0, 0, 1, 1.5e-9 + WINDOW_PERIODS / f_bottom, 1.5e-9)]
    segments += [sweep_segment(coarse, fine, f_bottom, f_top)
                 for coarse in range(BANDS) for fine in (0, FINE_TOP) if (coarse, fine) != (0, 0)]
    t, _, phases, _, starts, vdd = simulate(folder / "sweep", segments, SWEEP_STEP)
    frequencies = segment_frequencies(t, phases, starts[1:-1], segments[1:], vdd)
    table = {(s.coarse, s.fine): f for s, f in zip(segments[1:], frequencies)}
    f_low = np.array([table[(c, 0)] for c in range(BANDS)])
    f_high = np.array([table[(c, FINE_TOP)] for c in range(BANDS)])

    _, overlap_share = dco_measure.band_overlaps(f_low, f_high)
    band = dco_measure.band_for(f_low, f_high, TARGET)
    lsb = (f_high[band] - f_low[band]) / FINE_TOP
    steps = dco_measure.fine_range_steps(f_low, f_high, band)

    # 4 GHZ OPERATING POINT
    fine = int(np.clip(round((TARGET - f_low[band]) / lsb), 0, FINE_TOP))
    point = [Segment(band, fine, 0, POWER_UP), Segment(band, fine, 1, 3e-9, 1.5e-9)]
    t4, _, phases4, current4, starts4, _ = simulate(folder / "point", point, FINE_STEP)
    window = t4 >= starts4[1] + point[1].settle
    delays, period = dco_measure.phase_spacing(t4[window], phases4[window], vdd)
    rises = measure.crossings(t4[window], phases4[window, 0], vdd / 2, "rise")
    whole = (t4 >= rises[0]) & (t4 <= rises[-1])
    power = measure.average_power(t4[whole], current4[whole], vdd)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"fmin_ghz = {f_low.min() / 1e9:.4f}")
    print(f"fmax_ghz = {f_high.max() / 1e9:.4f}")
    print(f"overlap_min_pct = {100 * overlap_share.min():.2f}")
    print(f"overlap_min_mhz = {dco_measure.overlap_min_in(f_low, f_high, SPREAD_LOW, SPREAD_HIGH) / 1e6:.2f}")
    print(f"startup_ns = {startup * 1e9:.3f}")
    print(f"band_4g = {band}")
    print(f"fine_4g = {fine}")
    print(f"fine_lsb_mhz = {lsb / 1e6:.4f}")
    print(f"fine_range_steps = {steps:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"phase_spacing_max_ps = {np.max(np.abs(delays - period / 10)) * 1e12:.3f}")
    print(f"overlap_min_pair = {int(np.argmin(overlap_share))}")
    print(f"f_4g_ghz = {1e-9 / period:.4f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    with open(folder / "bands.csv", "w") as table_file:
        table_file.write("band,f_fine0_ghz,f_fine127_ghz\n")
        for coarse in range(BANDS):
            table_file.write(f"{coarse},{f_low[coarse] / 1e9:.5f},{f_high[coarse] / 1e9:.5f}\n")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "dco")
