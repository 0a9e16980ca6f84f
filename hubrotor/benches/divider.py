"""Divider bench: phase_mux and div16 on kit-driven phases at 4 GHz, every divided period counted.

It holds the case that failed in the wire-load study (bit 3 of div16 toggled twice a cycle at ss with every
wire load doubled), as a row run with wfac = 2."""

import resource

from hubrotor import spice
from hubrotor.divider_measure import divider_figures
from hubrotor.kitcells import write_kit_cells

DECK = spice.ROOT / "benches" / "divider.sp"
PERIOD = 250e-12
RESET = 0.3e-9
SETTLE = 1.0e-9           # the first divided period after reset is left out
PERIODS = 2.5             # divided periods simulated after the settle
STEP = 3e-12              # the mux bench's step
RATIO = 16


def main():
    folder = spice.bench_folder()
    spice.corner_files(folder)
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    vdd = float(spice.corner_value("vdd"))
    stop = RESET + SETTLE + (PERIODS + 1) * RATIO * PERIOD
    spice.run_deck(DECK, folder, params={"period": PERIOD, "t_rst": RESET, "stop": stop, "step": STEP})
    t, values = spice.read_wrdata(folder / "divider.dat", columns=7)
    figures = divider_figures(t, values[:, 0], values[:, 1], values[:, 2], values[:, 3:].T, vdd,
                              RESET + SETTLE, RATIO)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = cpu.ru_utime + cpu.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "divider")
