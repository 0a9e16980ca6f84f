"""Monitor counter bench: two count windows against the clock edges seen while ens is high."""


import numpy as np

from hubrotor import measure, spice
from hubrotor.kitcells import write_kit_cells
from hubrotor.moncount_measure import hold_droop, monitor_count, read_counter, window_edges

PERIOD = 250e-12
HOLD_PERIOD = 1e-9
EDGE = 20e-12
WINDOWS = (24, 41)  # 41 ends at 9 (1001), which leaves bits 0 and 3 with a floating first stage in the hold
CLEARS = (0.5e-9, 12.5e-9)
CLEAR_LENGTH = 1e-9
STARTS = (2.1e-9, 14.13e-9)  # enable edges 100 and 130 ps after a clock edge
READ_DELAY = 2e-9
HOLD = 64e-9  # 16 reference cycles


def clock_source(vdd, period, slow_from, slow_period, stop):
    """PWL clock with 20 ps edges: period up to slow_from (rounded up to a whole cycle), then slow_period."""
    if not 0 < period <= slow_period or stop <= slow_from:
        raise measure.MeasureError("the clock needs a fast part, then a slower part that ends later")
    points, start = [], 0.0
    while start < stop:
        cycle = period if start < slow_from else slow_period
        points += [(start, 0.0), (start + EDGE, vdd), (start + cycle / 2, vdd), (start + cycle / 2 + EDGE, 0.0)]
        start += cycle
    pairs = [f"{time:.6e} {value:.4f}" for time, value in points]
    lines = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "vclock clock_source 0 pwl(\n+ " + "\n+ ".join(lines) + ")\n"


def main():
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])

    ends = [start + window * PERIOD for start, window in zip(STARTS, WINDOWS)]
    reads = [end + READ_DELAY for end in ends]
    stop = reads[-1] + HOLD + 1e-9
    (folder / "clock.spice").write_text(clock_source(vdd, PERIOD, reads[-1], HOLD_PERIOD, stop))
    params = {"period": PERIOD, "window1": WINDOWS[0], "window2": WINDOWS[1], "start1": STARTS[0],
              "start2": STARTS[1], "clear1": CLEARS[0], "clear2": CLEARS[1], "clear_length": CLEAR_LENGTH,
              "stop": stop}
    spice.run_deck(spice.ROOT / "benches" / "moncount.sp", folder, params=params)

    t, values = spice.read_wrdata(folder / "moncount.dat", columns=13)
    clock, enable, clear, synced = values[:, 0], values[:, 1], values[:, 2], values[:, 3]
    outputs, current, stored = values[:, 4:8], values[:, 8], values[:, 9:13]

    windows = window_edges(t, clock, synced, vdd)
    if len(windows) != len(WINDOWS):
        raise measure.MeasureError(f"ens opened {len(windows)} windows, expected {len(WINDOWS)}")
    clear_ends = measure.crossings(t, clear, vdd / 2, "fall")
    if clear_ends.size != len(CLEARS):
        raise measure.MeasureError(f"clr fell {clear_ends.size} times, expected {len(CLEARS)}")

    errors, latencies = [], []
    enable_rises = measure.crossings(t, enable, vdd / 2, "rise")
    clock_rises = measure.crossings(t, clock, vdd / 2, "rise")
    for (opened, closed, edges), cleared, read in zip(windows, clear_ends, reads):
        if not cleared < opened < closed < read:
            raise measure.MeasureError("clear, window and read are out of order")
        errors.append(monitor_count(t, outputs, cleared, read, vdd) - edges)
        requested = enable_rises[enable_rises < opened][-1]
        latencies.append(measure.count_between(clock_rises, requested, opened))

    held = read_counter(t, outputs, reads[-1] + HOLD, vdd) - read_counter(t, outputs, reads[-1], vdd)
    droop = hold_droop(t, stored, reads[-1], reads[-1] + HOLD, vdd)
    counting = (t >= windows[-1][0]) & (t <= windows[-1][1])
    power = measure.average_power(t[counting], current[counting], vdd)

    worst = max(errors, key=abs)
    print(f"count_error = {worst}")
    for window, error, (_, _, edges) in zip(WINDOWS, errors, windows):
        print(f"count_error_{window} = {error}")
        print(f"edges_{window} = {edges}")
    print(f"latency_cycles = {max(latencies)}")
    print(f"retention_error = {held}")
    print(f"retention_droop_mv = {1e3 * droop:.2f}")
    print(f"power_mw = {1e3 * power:.4f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "moncount")
