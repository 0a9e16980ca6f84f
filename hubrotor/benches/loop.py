"""Closed loop on transistors: fit the locked band at this corner, lock the model, then run the transistor loop
from the model's settled codes with a phase error."""

import argparse
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hubrotor import measure, model, spice
from hubrotor.benches import dco as dco_bench
from hubrotor.kitcells import write_kit_cells

DECK = spice.ROOT / "benches" / "loop.sp"
CORE = spice.ROOT / "top" / "hubrotor_core.sp"
KIT = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
LOAD_GUESS = 1.011                         # DCO bench frequency over the loop's at equal codes (tt, band 42)

F_REF = model.F_REF
T_REF = model.T_REF
RATIO = model.RATIO
TARGET = F_REF * RATIO
HOLD_TARGET = TARGET * (1 - model.DENSITY_FULL / model.DCO_PHASES / RATIO)
START_ERROR = 10e-12                      # divider leads the reference at the first closed-loop decision

# CYCLE PLAN (reference edges)
# The register writes, the DCO's start and the divider's release run on a 1 ns reference, because the loop is
# open and the detector is not read until then. This saves about 40 ns of transistor simulation a run.
WRITE_START = model.RESET_CYCLES + 1
ENABLE_CYCLE = WRITE_START + 5            # CTRL.dco_en, the DCO starts one edge later
FAST_CYCLES = ENABLE_CYCLE + 5            # div_rst_n released at this edge, the reference slows to 4 ns after it
FAST_PERIOD = 1e-9
SHIFT_CYCLE = FAST_CYCLES                 # the reference moves in the low half of this cycle
CLOSE_CYCLE = SHIFT_CYCLE + 1             # CTRL.loop_en written here, first decision one edge later
PHASE_END = 1.5 * T_REF                   # the phase run ends this long after SHIFT_CYCLE, past the first divider edge
RELEASE_SETTLE = 0.3e-9                   # the running mux loads the ring about 0.1 % more than in reset
LOCKED_CYCLES = 11                        # closed-loop reference edges on transistors, 160 DCO cycles between
                                          # (one more in hold, where the DCO runs at 3.980 GHz)
DECK_STEP = 2.5e-12                       # 100 points a DCO cycle

# FIT (DCO bench, scaled to the loop's phase loads)
FIT_CODES = (32, 96)
FIT_TRIES = 3
FINE_MARGIN = 12

LOGIC = Path(os.environ.get("HUBROTOR_LOGIC_COSIM", spice.ROOT / "build" / "cosim" / "hubrotor_logic_cosim.so"))


class LoopError(RuntimeError):
    pass


@dataclass
class Line:
    """DCO frequency against the fine code in one band, with the loop's own loads: f = f0 + k * fine."""

    band: int
    f0: float
    k: float
    coarse_step: float

    def code(self, target):
        return (target - self.f0) / self.k

    def frequency(self, code):
        return self.f0 + self.k * code


# STIMULUS
def edge_time(cycle, shift_cycle=None, shift=0.0):
    """Start of the rising edge of reference cycle number cycle (the edge reaches mid-rail 10 ps later)."""
    moved = shift if shift_cycle is not None and cycle > shift_cycle else 0.0
    fast = min(cycle, FAST_CYCLES)
    return model.REF_DELAY + fast * FAST_PERIOD + (cycle - fast) * T_REF + moved


def period_of(cycle):
    return FAST_PERIOD if cycle < FAST_CYCLES else T_REF


def reference_source(cycles, vdd, shift_cycle=None, shift=0.0, edge=20e-12):
    """PWL reference with 20 ps edges; from shift_cycle on every edge is later by shift, which stretches the low
    half of cycle shift_cycle."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        rise = edge_time(cycle, shift_cycle, shift)
        fall = edge_time(cycle, shift_cycle, 0.0) + period_of(cycle) / 2 + (rise - edge_time(cycle))
        if fall - rise < 2 * edge or rise < points[-1][0] + edge:
            raise LoopError(f"reference shift {shift:.3e} s leaves no room for edges")
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vref ref_source 0 pwl({text})\n"


def writes_for(line, preset, gains, control):
    kp, ki, ff_gain = gains
    return [(WRITE_START, model.KP, kp), (WRITE_START + 1, model.KI, ki), (WRITE_START + 2, model.COARSE, line.band),
            (WRITE_START + 3, model.FINE_PRESET, int(round(preset * 256))), (WRITE_START + 4, model.FF_GAIN, ff_gain),
            (ENABLE_CYCLE, model.CTRL, model.DCO_EN)] + control


def gains_for(line):
    """Gains in Hz scaled by the fine gain, as the model uses them."""
    kp = round(model.KP_HZ / line.k * 256)
    ki = round(model.KI_HZ / line.k * 65536)
    ff_gain = min(round(F_REF / model.DCO_PHASES / model.A_FULL / line.k * 65536), 0xFFFF)
    return kp, ki, ff_gain


# RUNS
def prepare(folder, kit=KIT):
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_files(folder)
    write_kit_cells(folder, kit)
    shutil.copyfile(CORE, folder / "core.spice")


def run_transistors(folder, name, writes, cycles, vdd, shift_cycle=None, shift=0.0, after=T_REF / 2):
    """One run of the transistor loop deck to after past edge cycles.

    Returns the time, the waveforms, the events and the CPU seconds."""
    prepare(folder)
    if not LOGIC.is_file():
        raise LoopError(f"{LOGIC} is missing (make cosim)")
    shutil.copyfile(LOGIC, folder / LOGIC.name)
    stop = edge_time(cycles, shift_cycle, shift) + after
    setup = lambda cycle: edge_time(cycle, shift_cycle, shift) - period_of(cycle - 1) / 2
    (folder / "regwrites.txt").write_text(model.register_writes(writes, cycles, (), setup=setup))
    (folder / "ref.spice").write_text(reference_source(cycles + 1, vdd, shift_cycle, shift))
    params = {"tstep": f"{DECK_STEP:.3e}", "tmax": f"{DECK_STEP:.3e}", "tstop": f"{stop:.6e}",
              "logic_delay": model.DELAYS["logic_delay"]}
    began = model.child_cpu()
    text = spice.run_deck(DECK, folder, name=name, params=params)
    cpu = model.child_cpu() - began
    if "loop_done = 1" not in text:
        raise LoopError(f"{name} did not finish (see {folder / (name + '.log')})")
    t, values = spice.read_wrdata(folder / "loop.dat", columns=8)
    waves = dict(zip(["ref", "div", "ph0", "ph3", "clk_out", "supply", "ens", "mux_out"], values.T))
    events = model.read_vcd(folder / "events.vcd")
    return t, waves, events, cpu


def rises(t, wave, vdd):
    return measure.crossings(t, wave, vdd / 2, "rise")


def fit_line(folder, target, vdd):
    """The band that holds target with margin, and its fine line, from the DCO bench scaled to the loop's loads."""
    coarse = list(range(0, 64, 4))
    bench = np.array(dco_bench.measure_codes(folder / "bands", [(band, 64) for band in coarse])) * 1e9
    if not np.all(np.diff(bench) > 0):
        raise LoopError(f"band frequencies do not rise with the code: {bench}")
    coarse_step = float(np.interp(target, bench[1:], np.diff(bench)) / 4 / LOAD_GUESS)

    band = int(np.clip(round(np.interp(target * LOAD_GUESS, bench, coarse)), 0, 63))
    for attempt in range(FIT_TRIES):
        low, high = np.array(dco_bench.measure_codes(folder / f"line{attempt}", [(band, code) for code in FIT_CODES]))
        k = (high - low) * 1e9 / LOAD_GUESS / (FIT_CODES[1] - FIT_CODES[0])
        if k <= 0:
            raise LoopError(f"the fine code does not raise the frequency in band {band}")
        line = Line(band, low * 1e9 / LOAD_GUESS - k * FIT_CODES[0], k, coarse_step)
        code = line.code(target)
        if FINE_MARGIN <= code <= 127 - FINE_MARGIN:
            return line
        moved = int(np.clip(band + round((target - line.frequency(63.5)) / coarse_step), 0, 63))
        if moved == band:
            break
        band = moved
    raise LoopError(f"no band holds {target / 1e9:.4f} GHz with {FINE_MARGIN} codes of margin (last band {band})")


def enable_time():
    """The DCO's enable at its pin: one logic delay and a kit inverter after the edge that follows the write."""
    return edge_time(ENABLE_CYCLE + 1) + 10e-12 + model.DELAYS["logic_delay"] + 10e-12


def shift_for(t, waves, vdd, f_locked, error=START_ERROR):
    """Reference shift that puts the divider edge at CLOSE_CYCLE + 1 error ahead of the reference, and the DCO
    frequency that the phase run measured.

    The phase run ends a cycle after the divider's first edge. That edge is carried forward at the DCO period,
    and scaled from the DCO's start to the frequency f_locked that the locked run will have. The frequency is
    taken after the mux and divider are released, since the running mux slows the ring a little."""
    ref = rises(t, waves["ref"], vdd)
    div = rises(t, waves["div"], vdd)
    ph0 = rises(t, waves["ph0"], vdd)
    if div.size < 1 or ref.size == 0:
        raise LoopError(f"the phase run shows {div.size} divider and {ref.size} reference edges")
    running = ph0[ph0 > edge_time(FAST_CYCLES) + RELEASE_SETTLE]
    if running.size < RATIO:
        raise LoopError("the DCO ran too short a time in the phase run")
    f_phase = (running.size - 1) / (running[-1] - running[0])
    measured = ref[np.argmin(np.abs(ref - edge_time(SHIFT_CYCLE)))]
    delay = measured - edge_time(SHIFT_CYCLE)
    if not 0 < delay < 0.2e-9:
        raise LoopError(f"the reference edge of cycle {SHIFT_CYCLE} is {delay:.3e} s from its nominal time")
    nominal = edge_time(CLOSE_CYCLE + 1) + delay
    start = enable_time()
    first = start + (div[0] - start) * f_phase / f_locked
    ahead = np.round((nominal - first) * f_locked / RATIO)
    shift = first + ahead * RATIO / f_locked + error - nominal
    return float((shift + 1.5e-9) % T_REF - 1.5e-9), f_phase


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spread", action="store_true", help="modulator held at full depth")
    options = parser.parse_args(argv)
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    target = HOLD_TARGET if options.spread else TARGET
    cpu = {}

    # FIT AND MODEL SETTLING RUN
    began = model.child_cpu()
    line = fit_line(folder, TARGET, vdd)
    cpu["fit"] = model.child_cpu() - began
    fit = model.Fit(f_band=line.f0, k_fine=line.k, coarse_step=line.coarse_step, band=line.band)
    settled = model.run_model(folder / "model", fit, spread=options.spread)
    cpu["model"] = settled["cpu_s"]
    preset = settled["settled_integ"]
    gains = gains_for(line)

    # TRANSISTORS: DIVIDER PHASE BEFORE THE LOOP CLOSES
    closed = model.DCO_EN | model.LOOP_EN | model.FF_EN
    if options.spread:
        closed |= model.SPREAD_EN | model.HOLD
    writes = writes_for(line, preset, gains, [])
    t, waves, _, cpu["phase"] = run_transistors(folder / "phase", "loop_phase", writes, SHIFT_CYCLE, vdd,
                                                after=PHASE_END)

    # The fit deck holds the mux in reset, and the running mux loads the ring a little more, so the preset is
    # moved by the frequency error that the phase run shows at the model's code.
    f_model = line.frequency(preset)
    shift, f_phase = shift_for(t, waves, vdd, f_model)
    preset += (f_model - f_phase) / line.k

    # TRANSISTORS: STARTED IN LOCK WITH A PHASE ERROR
    cycles = CLOSE_CYCLE + LOCKED_CYCLES + int(options.spread)
    writes = writes_for(line, preset, gains, [(CLOSE_CYCLE, model.CTRL, closed)])
    t, waves, events, cpu["locked"] = run_transistors(folder / "locked", "loop_locked", writes, cycles, vdd,
                                                      SHIFT_CYCLE, shift)
    expected = preset - (model.A_FULL * model.DENSITY_FULL * gains[2] / 65536 if options.spread else 0.0)
    figures = locked_figures(t, waves, events, vdd, target, cycles, shift, expected)
    figures["settle_locked"] = settled["locked"]
    figures["settle_time_ns"] = settled["settle_time_ns"]
    figures["locked"] = int(settled["locked"] and figures["window_ok"] and figures["count_ok"]
                            and figures["correction_ok"])
    figures["band"] = line.band
    figures["fine_preset"] = preset
    figures["fine_gain_mhz"] = line.k / 1e6
    for stage, seconds in cpu.items():
        figures[f"cpu_{stage}_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def locked_figures(t, waves, events, vdd, target, cycles, shift, expected):
    """Figures of the transistor run from the first closed-loop decision to the end."""
    first = edge_time(CLOSE_CYCLE + 1, SHIFT_CYCLE, shift)
    end = edge_time(cycles, SHIFT_CYCLE, shift)
    ref = rises(t, waves["ref"], vdd)
    ref = ref[(ref > first) & (ref < end + 0.2e-9)]
    div = rises(t, waves["div"], vdd)
    mux = rises(t, waves["mux_out"], vdd)
    if ref.size < LOCKED_CYCLES:
        raise LoopError(f"only {ref.size} reference edges in the closed-loop run")
    errors = measure.nearest_offsets(ref, div)

    # every divided period holds 16 mux cycles
    div_closed = div[(div > first - T_REF) & (div < end)]
    counts = [measure.count_between(mux, start, stop) for start, stop in zip(div_closed[:-1], div_closed[1:])]
    count_ok = len(counts) >= LOCKED_CYCLES - 2 and all(count == RATIO for count in counts)

    # correction: the divider led by START_ERROR, so the fine code must sit below the settled code
    fine = model.bus_at(events, "dfine", 7, ref + T_REF / 2)
    if np.any(np.isnan(fine)):
        raise LoopError("the fine code is unknown in the closed-loop run")
    correction = float(np.mean(fine) - expected)

    clk = rises(t, waves["clk_out"], vdd)
    clk = clk[(clk > ref[0] - T_REF / 32) & (clk < ref[-1] + T_REF / 32)]
    if clk.size < 161:
        raise LoopError(f"only {clk.size} clk_out edges in the closed-loop run")
    ph0 = rises(t, waves["ph0"], vdd)
    inside = ph0[(ph0 >= ref[0]) & (ph0 <= ref[-1])]
    span = (t >= ref[0]) & (t <= ref[-1])
    return {"window_ok": int(np.all(np.abs(errors) <= 40e-12)), "count_ok": int(count_ok),
            "correction_ok": int(correction < 0),
            "phase_error_first_ps": errors[0] * 1e12, "phase_error_last_ps": errors[-1] * 1e12,
            "phase_error_max_ps": float(np.max(np.abs(errors))) * 1e12,
            "fine_correction_lsb": correction,
            "frequency_error_ppm": ((inside.size - 1) / (inside[-1] - inside[0]) / target - 1) * 1e6,
            "jitter_pp_ps": measure.pp_jitter(measure.periods(clk)) * 1e12,
            "jitter_cycles": clk.size - 1,
            "power_mw": measure.average_power(t[span], waves["supply"][span], vdd) * 1e3}


if __name__ == "__main__":
    spice.run_bench(main, "loop", (LoopError, model.ModelError))
