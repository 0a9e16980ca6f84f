"""Divider bench: phase_mux, div16 and moncount on kit-driven phases, every divided period and one count window
checked.

At 4 GHz it holds the case that failed in the wire-load study (bit 3 of div16 toggled twice a cycle at ss with
every wire load doubled), as a row run with wfac = 2. With --fast it runs the same cells at 8.0 GHz, above the
fastest band at ff (7.89 GHz), which the coarse override can select."""

import argparse
import resource

from hubrotor import measure, spice
from hubrotor.divider_measure import divider_figures
from hubrotor.kitcells import write_kit_cells
from hubrotor.moncount_measure import window_counts

DECK = spice.ROOT / "benches" / "divider.sp"
PERIOD = 250e-12
FAST_PERIOD = 125e-12
RESET = 0.3e-9
SETTLE = 1.0e-9           # the first divided period after reset is left out
PERIODS = 2.5             # divided periods simulated after the settle
STEP = 3e-12              # the mux bench's step
RATIO = 16

# COUNT WINDOW
CLEAR = 0.3e-9
CLEAR_LENGTH = 0.6e-9
ENABLE = 1.2e-9
WINDOW = 40               # crosses 16 twice and ends at 8 (1000)
READ_DELAY = 1.0e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fast", action="store_true", help="run at 8.0 GHz instead of 4 GHz")
    period = FAST_PERIOD if parser.parse_args().fast else PERIOD

    folder = spice.bench_folder()
    spice.corner_files(folder)
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    vdd = float(spice.corner_value("vdd"))
    read = ENABLE + WINDOW * period + READ_DELAY
    stop = max(RESET + SETTLE + (PERIODS + 1) * RATIO * period, read + period)
    params = {"period": period, "t_rst": RESET, "stop": stop, "step": STEP, "t_clear": CLEAR,
              "clear_length": CLEAR_LENGTH, "t_enable": ENABLE, "window_cycles": WINDOW}
    spice.run_deck(DECK, folder, params=params)
    t, values = spice.read_wrdata(folder / "divider.dat", columns=14)
    figures = divider_figures(t, values[:, 0], values[:, 1], values[:, 2], values[:, 3:7].T, vdd,
                              RESET + SETTLE, RATIO)

    clock, synced, clear, outputs = values[:, 7], values[:, 8], values[:, 9], values[:, 10:14]
    clear_ends = measure.crossings(t, clear, vdd / 2, "fall")
    if clear_ends.size != 1 or not clear_ends[0] < ENABLE:
        raise measure.MeasureError("the counter is not cleared once ahead of its window")
    [(counted, edges)] = window_counts(t, clock, synced, outputs, clear_ends[0], [(clear_ends[0], read)], vdd)
    if edges < WINDOW - 1:
        raise measure.MeasureError(f"ens was high for {edges} clock edges, {WINDOW} were requested")
    figures["count_error"] = counted - edges
    figures["count_edges"] = edges
    figures["clock_ghz"] = 1e-9 / period

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = cpu.ru_utime + cpu.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "divider")
