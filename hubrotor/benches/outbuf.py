"""Output buffer bench: duty cycle, edge rates and supply power at 4 GHz."""


from hubrotor import measure, spice
from hubrotor.kitcells import write_kit_cells
from hubrotor.outbuf_measure import transition_times

PERIOD = 250e-12
CYCLES = 24
SETTLE = 8


def main():
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R"])
    spice.run_deck(spice.ROOT / "benches" / "outbuf.sp", folder,
                   params={"period": PERIOD, "cycles": CYCLES})

    t, values = spice.read_wrdata(folder / "outbuf.dat", columns=2)
    clock, current = values[:, 0], values[:, 1]
    settled = t >= SETTLE * PERIOD
    t, clock, current = t[settled], clock[settled], current[settled]

    rises = measure.crossings(t, clock, vdd / 2, "rise")
    if rises.size < CYCLES - SETTLE - 2:
        raise measure.MeasureError(f"clk_out has only {rises.size} rising edges after settling")
    window = (t >= rises[0]) & (t <= rises[-1])

    duty = measure.duty(t, clock, vdd / 2)
    rise = transition_times(t, clock, 0.2 * vdd, 0.8 * vdd, "rise")
    fall = transition_times(t, clock, 0.2 * vdd, 0.8 * vdd, "fall")
    power = measure.average_power(t[window], current[window], vdd)

    print(f"duty_pct = {100 * duty:.3f}")
    print(f"rise_ps = {1e12 * rise.mean():.2f}")
    print(f"fall_ps = {1e12 * fall.mean():.2f}")
    print(f"power_mw = {1e3 * power:.4f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "outbuf")
