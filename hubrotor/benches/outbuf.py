"""Output buffer bench: duty cycle, edge rates and power with the DCO driving ph0 and ph5."""


import sys

import numpy as np

from hubrotor import measure, spice
from hubrotor.kitcells import write_kit_cells
from hubrotor.outbuf_measure import crossing_delays, crossing_skew, offset_copy, transition_times

# Bands near 4 GHz at fine code 64, from the DCO's band table at each corner
BANDS = {"tt": 30, "ss": 52, "ff": 15}
FINE = 64
STEPS_PER_CYCLE = 200
NOMINAL_PERIOD = 250e-12
ENABLE = 0.1e-9
SETTLE = 1.2e-9
CYCLES = 8
SKEW = 8e-12
SKEW_EDGE = 15e-12
SKEW_CYCLES = 8
SKEW_SETTLE = 3
OFFSET = 0.01  # V, one sigma of the threshold offset
OFFSET_CYCLES = 10
OFFSET_EDGE = 25e-12


def code_params(band, fine):
    params = {f"coarse{i}": (band >> i) & 1 for i in range(6)}
    params.update({f"fine{i}": (fine >> i) & 1 for i in range(7)})
    return params


def edge_shares(folder, vdd):
    """Shift of clk_out's rising and falling edges over a delay of ph5 alone, as shares of that delay."""
    params = {"period": NOMINAL_PERIOD, "edge": SKEW_EDGE, "skew": SKEW, "cycles": SKEW_CYCLES,
              "step": NOMINAL_PERIOD / STEPS_PER_CYCLE}
    spice.run_deck(spice.ROOT / "benches" / "outbuf_skew.sp", folder, params=params)
    t, values = spice.read_wrdata(folder / "outbuf_skew.dat", columns=2)
    settled = t >= SKEW_SETTLE * NOMINAL_PERIOD
    t, clock, clock_late = t[settled], values[settled, 0], values[settled, 1]
    shares = []
    for edge in ("rise", "fall"):
        edges = measure.crossings(t, clock, vdd / 2, edge)
        late = measure.crossings(t, clock_late, vdd / 2, edge)
        if edges.size < 2 or late.size < 2:
            raise measure.MeasureError(f"clk_out has fewer than two {edge} edges in the skew run")
        shift = measure.nearest_offsets(edges, late)
        shares.append(float(np.mean(shift)) / SKEW)
    return tuple(shares)


def offset_copies(count, shift):
    """count + 1 buffer copies, copy k with device k offset by shift (copy 0 nominal), and the control block."""
    lines = []
    for k in range(count + 1):
        lines += [f"xdrive0_{k} 0 bench source0 ph0_{k} BUFx2_ASAP7_75t_R",
                  f"xdrive5_{k} 0 bench source5 ph5_{k} BUFx2_ASAP7_75t_R",
                  f"xd0_{k} vdd 0 ph0_{k} phase_dummy",
                  f"xd5_{k} vdd 0 ph5_{k} phase_dummy",
                  f"cph0_{k} ph0_{k} 0 {{0.5f*wfac*cfac}}",
                  f"cph5_{k} ph5_{k} 0 {{0.5f*wfac*cfac}}",
                  f"xbuffer{k} vdd 0 ph0_{k} ph5_{k} clk_out{k} outbuf_offset shift={shift} index={k}",
                  f"cclock{k} clk_out{k} 0 {{0.5f*wfac*cfac}}",
                  f"cserializer{k} clk_out{k} 0 40f"]
    outputs = " ".join(f"v(clk_out{k})" for k in range(count + 1))
    lines += [".control", "run", f"wrdata outbuf_offsets.dat {outputs}", ".endc"]
    return "\n".join(lines) + "\n"


def offsets():
    """Duty shift from OFFSET on each buffer device alone, and their sum in quadrature, an estimate of the
    buffer's own duty sigma."""
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    write_kit_cells(folder, ["BUFx2_ASAP7_75t_R"])
    subcircuit, devices = offset_copy((folder / "cells.spice").read_text())
    (folder / "offsets.spice").write_text(subcircuit + offset_copies(len(devices), OFFSET))

    params = {"period": NOMINAL_PERIOD, "edge": OFFSET_EDGE, "cycles": OFFSET_CYCLES,
              "step": NOMINAL_PERIOD / STEPS_PER_CYCLE}
    spice.run_deck(spice.ROOT / "benches" / "outbuf_offsets.sp", folder, params=params)
    t, values = spice.read_wrdata(folder / "outbuf_offsets.dat", columns=len(devices) + 1)
    settled = t >= SKEW_SETTLE * NOMINAL_PERIOD
    duties = np.array([measure.duty(t[settled], column[settled], vdd / 2) for column in values.T])
    shifts = duties[1:] - duties[0]
    worst = int(np.argmax(np.abs(shifts)))

    print(f"offset_nominal_duty_pct = {100 * duties[0]:.3f}")
    print(f"offset_duty_sigma_pct = {100 * np.sqrt(np.sum(shifts ** 2)):.3f}")
    print(f"offset_worst_shift_pct = {100 * shifts[worst]:.3f}")
    print(f"offset_worst_device = {worst + 1}")
    return 0


def main():
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    corner = spice.corner_value("corner")
    if corner not in BANDS:
        raise measure.MeasureError(f"no 4 GHz band is known for corner {corner}")
    write_kit_cells(folder, ["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"])
    share_rise, share_fall = edge_shares(folder, vdd)

    stop = SETTLE + (CYCLES + 2) * NOMINAL_PERIOD
    params = {"enable": ENABLE, "step": NOMINAL_PERIOD / STEPS_PER_CYCLE, "stop": stop}
    params.update(code_params(BANDS[corner], FINE))
    spice.run_deck(spice.ROOT / "benches" / "outbuf.sp", folder, params=params)

    t, values = spice.read_wrdata(folder / "outbuf.dat", columns=4)
    settled = t >= SETTLE
    t, values = t[settled], values[settled]
    ph0, ph5, clock, current = values.T

    rises = measure.crossings(t, clock, vdd / 2, "rise")
    if rises.size < CYCLES - 2:
        raise measure.MeasureError(f"clk_out has only {rises.size} rising edges after settling")
    window = (t >= rises[0]) & (t <= rises[-1])

    duty = measure.duty(t, clock, vdd / 2)
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    rise = transition_times(t, clock, 0.2 * vdd, 0.8 * vdd, "rise")
    fall = transition_times(t, clock, 0.2 * vdd, 0.8 * vdd, "fall")
    power = measure.average_power(t[window], current[window], vdd)
    skew = crossing_skew(t, ph0, ph5, vdd / 2)
    delay_rise, delay_fall = crossing_delays(t, ph0, ph5, clock, vdd / 2)

    print(f"duty_pct = {100 * duty:.3f}")
    print(f"ph0_duty_pct = {100 * measure.duty(t, ph0, vdd / 2):.3f}")
    print(f"ph5_duty_pct = {100 * measure.duty(t, ph5, vdd / 2):.3f}")
    print(f"ph5_fall_to_ph0_rise_ps = {1e12 * skew:.3f}")
    print(f"delay_rise_ps = {1e12 * delay_rise:.2f}")
    print(f"delay_fall_ps = {1e12 * delay_fall:.2f}")
    print(f"ph5_share_rise = {share_rise:.3f}")
    print(f"ph5_share_fall = {share_fall:.3f}")
    print(f"frequency_ghz = {1e-9 * frequency:.4f}")
    print(f"rise_ps = {1e12 * rise.mean():.2f}")
    print(f"fall_ps = {1e12 * fall.mean():.2f}")
    print(f"power_mw = {1e3 * power:.4f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--offsets"]:
        spice.run_bench(offsets, "outbuf_offsets")
    spice.run_bench(main, "outbuf")
