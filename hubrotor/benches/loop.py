import argparse
import os
import shutil
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from hubrotor import measure, model, moncount_measure, spice, step_measure
from hubrotor.benches import dco as dco_bench
from hubrotor.kitcells import write_kit_cells

DECK = spice.ROOT / "benches" / "loop.sp"
CORE = spice.ROOT / "top" / "hubrotor_core.sp"
KIT = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]

F_REF = model.F_REF
T_REF = model.T_REF
RATIO = model.RATIO
TARGET = F_REF * RATIO
HOLD_TARGET = TARGET * (1 - model.DENSITY_FULL / model.DCO_PHASES / RATIO)
START_ERROR = 10e-12                      # divider ahead of the reference at the closing edge
SPREAD_START_ERROR = 0.0                  # loop_spread closes in phase
FREQUENCY_STEP = F_REF / model.DCO_PHASES * model.DENSITY_FULL
A_HOLD = round(model.DENSITY_FULL * model.A_FULL)

# WINDOW GAINS
# The window must show the 10 ps phase error corrected and the bang-bang limit cycle, so the transistor run keeps
# its gains for good (ACQ_CYCLES = 0xFFFF). 2 MHz a decision moves the divider 2 ps a cycle. At full depth the
# rotation residue sets most decisions, so loop_spread starts in phase at half the gain.
KP_WINDOW_HZ = 2e6
KI_WINDOW_HZ = 0.1e6
KP_SPREAD_HZ = 1e6
KI_SPREAD_HZ = 0.0125e6
ACQ_FOREVER = 0xFFFF

# REFERENCE PLAN
# Registers are written on a 0.2 ns reference, and the DCO is started and the divider released on a 0.4 ns one,
# because the loop is open and the detector is not read until then. The closing edge is placed 10 ps after the
# divider's first edge, which the phase run finds, and the 4 ns reference starts there.
EDGE = 20e-12
WRITE_PERIOD = 0.2e-9
FAST_PERIOD = 0.4e-9
WRITE_START = model.RESET_CYCLES + 1
RELEASE_EDGES = 5                         # div_rst_n rises this many edges after the enable write
RELEASE_SETTLE = 0.3e-9                   # the running mux loads the ring a little more than in reset
WINDOW_CYCLES = 12                        # closed-loop cycles after the closing edge, spread off
SPREAD_CYCLES = 11                        # and in loop_spread: two spread off, then nine in hold
HOLD_AFTER = 2                            # loop_spread enters hold this many cycles after closing
MONITOR_CYCLES = 8
PRESET_SPAN = 7                           # fast edges a held integer preset lasts in the phase run
PRESET_SETTLE = 1.0e-9                    # from its write to the first DCO edge fitted
CODE_DELAY = 0.6e-9                       # from a preset write to the code at the DCO
MONITOR_LEAD = 7                          # monitor start this many edges before closing
MONITOR_SPAN = 17                         # edges from the start to a readable count
RUN_TAIL = 0.25e-9                        # past the last edge, for its divider edge and the count read
CODE_SAMPLE = 0.1e-9                      # after a falling edge of clk_ref, the logic's code has settled
JITTER_CYCLES = 160
HOLD_RUN_CYCLES = 16                      # loop_spread runs on this long after the hold write, for the jitter
SUPPLY_STEP_AFTER = 2                     # the supply step comes a quarter cycle after this closed-loop edge
DECK_STEP = 2.5e-12                       # 100 points a DCO cycle, as the fit

# TIME-STEP CONTROL
# ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices unless xtrtol is set. At trtol 1 the core ran
# about 530 ppm faster than in the DCO deck (no XSPICE devices, trtol 7), and 19 to 24 % slower in CPU at tt and
# ss (16 ns of the locked deck: 258 s against 208 s at tt, 283 s against 231 s at ss). The loop deck therefore
# runs at the fit's trtol, and a run that stops with "timestep too small" is made again at ngspice's trtol of 1 in
# a folder of its own; the locked run starts at the trtol that the phase run needed. At ff the phase run stopped so
# about 5.6 ns in until the output buffer's mirror stage got its load. A locked run that starts at trtol 1 and
# stops is made again at the fit's trtol.
FIT_TRTOL = 7
REPLAY_STEP = 0.25e-12

# FIT
BAND_SCAN = (8, 24, 40, 56, 63)        # both ends of the range in reach of the interpolation
FIT_TRIES = 3
FINE_MARGIN = 12

LOGIC = Path(os.environ.get("HUBROTOR_LOGIC_COSIM", spice.ROOT / "build" / "cosim" / "hubrotor_logic_cosim.so"))


class LoopError(RuntimeError):
    pass


@dataclass
class Plan:
    """Reference edges (start of each rising ramp), register accesses by edge number, and the stop time."""

    edges: list
    writes: list
    reads: list = field(default_factory=list)
    close: int = None
    stop: float = None
    holds: list = field(default_factory=list)

    def setup(self, cycle):
        return (self.edges[cycle - 1] + self.edges[cycle]) / 2

    def regwrites(self):
        return model.register_writes(self.writes, len(self.edges) - 1, self.reads, setup=self.setup)

    def reference(self, vdd):
        return reference_source(self.edges, vdd)


# STIMULUS
def reference_source(edges, vdd):
    """PWL reference with 20 ps ramps, high for half of the fast period or of the reference period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) < WRITE_PERIOD - 1e-15):
        raise LoopError("reference edges must rise and leave room for a high and a low half")
    points = [(0.0, 0.0)]
    for index, rise in enumerate(edges):
        gap = edges[index + 1] - rise if index + 1 < edges.size else T_REF
        high = T_REF / 2 if gap > T_REF * 0.9 else min(gap, FAST_PERIOD) / 2
        if rise <= points[-1][0] + EDGE:
            raise LoopError(f"reference edge at {rise:.4e} s overlaps the one before")
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    text = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"vref ref_source 0 pwl({text})\n"


def gain_writes(gains):
    return [(model.KP, gains["kp"]), (model.KI, gains["ki"]), (model.KP_ACQ, gains["kp_acq"]),
            (model.KI_ACQ, gains["ki_acq"]), (model.ACQ_CYCLES, gains["acq_cycles"]),
            (model.FF_GAIN, gains["ff_gain"])]


def programming(band, preset, gains, pause=0):
    """Writes of the warm start and the DCO enable, one an edge from WRITE_START, with pause idle edges before the
    enable; returns them and the enable's edge."""
    registers = gain_writes(gains) + [(model.COARSE, band), (model.FINE_PRESET, int(round(preset * 256))),
                                      (model.MON_WIN, MONITOR_CYCLES)]
    writes = [(WRITE_START + index, address, value) for index, (address, value) in enumerate(registers)]
    enable = WRITE_START + len(writes) + pause
    return writes + [(enable, model.CTRL, model.DCO_EN)], enable


def fast_edges(count, enable):
    """The first count edges: writes up to the enable, then the start-up period."""
    return [model.REF_DELAY + min(index, enable) * WRITE_PERIOD + max(index - enable, 0) * FAST_PERIOD
            for index in range(count)]


def phase_plan(band, preset, gains, f_dco, extra=0, codes=()):
    """Open loop until just past the divider's first edge, on the fast reference throughout, and extra DCO
    cycles more. The divider's output first rises eight mux cycles after its release. Each of codes is then
    held as the fine preset for PRESET_SPAN edges; holds lists each with the span of DCO edges to fit."""
    writes, enable = programming(band, preset, gains)
    release = fast_edges(enable + RELEASE_EDGES + 1, enable)[-1]
    stop = release + (RATIO // 2 + 3 + extra) / f_dco + RUN_TAIL
    count = enable + int(np.ceil((stop - release) / FAST_PERIOD)) + RELEASE_EDGES + 2
    if not codes:
        return Plan(fast_edges(count, enable), writes, stop=stop)

    first = count - 1
    count += len(codes) * PRESET_SPAN + 3
    edges = fast_edges(count, enable)
    holds = []
    for index, code in enumerate(codes):
        write = first + index * PRESET_SPAN
        writes.append((write, model.FINE_PRESET, int(code) << 8))
        holds.append((int(code), edges[write] + PRESET_SETTLE, edges[write + PRESET_SPAN] + CODE_DELAY))
    stop = holds[-1][2] + RUN_TAIL
    return Plan(edges, writes, stop=stop, holds=holds)


def preset_codes(preset):
    """Integer codes around a fractional preset, two below and one above its own pair, since the fit's presets
    have run fast."""
    low = int(np.floor(preset))
    return [code for code in range(low - 2, low + 2) if 0 <= code <= 127]


def window_cycles(spread):
    return SPREAD_CYCLES if spread else WINDOW_CYCLES


def locked_plan(band, preset, gains, closing_edge, spread=False, pause=0):
    """Fast edges up to the closing edge, then the 4 ns reference; the loop closes at the closing edge. pause
    idle edges before the enable delay the DCO and everything after it by pause write periods."""
    writes, enable = programming(band, preset, gains, pause)
    edges = [t for t in fast_edges(int((closing_edge - model.REF_DELAY) / WRITE_PERIOD) + 1, enable)
             if t <= closing_edge - FAST_PERIOD]
    close = len(edges)
    if close <= enable + RELEASE_EDGES:
        raise LoopError(f"the loop would close at edge {close}, before the divider's release")
    cycles = window_cycles(spread)
    run = max(cycles, HOLD_AFTER + HOLD_RUN_CYCLES) if spread else cycles
    edges += [closing_edge + index * T_REF for index in range(run + 2)]
    closed = model.DCO_EN | model.LOOP_EN | model.FF_EN
    reads = []
    if spread:
        hold = closed | model.SPREAD_EN | model.HOLD | model.ROT_UNLOCKED
        control = [(close, model.CTRL, closed), (close + HOLD_AFTER, model.CTRL, hold)]
    else:
        start = close - MONITOR_LEAD
        if start <= enable or start + MONITOR_SPAN > close + cycles:
            raise LoopError(f"the monitor window does not fit between edges {enable} and {close + cycles}")
        control = [(start, model.CTRL, model.DCO_EN | model.MON_GO), (close, model.CTRL, closed)]
        reads = [(close + 1, model.MON_COUNT_LO)]
    stop = edges[close + run] + RUN_TAIL
    return Plan(edges, writes + control, reads, close, stop)


def gains_for(k_fine, spread=False):
    """Register values: the window's gains for good, and the feed-forward scaled by the fine LSB.

    KP and KI get the same values, so the run does not rest on when the gear would change."""
    gains = model.default_gains(k_fine)
    kp = min(round((KP_SPREAD_HZ if spread else KP_WINDOW_HZ) / k_fine * 256), 0xFFFF)
    ki = min(round((KI_SPREAD_HZ if spread else KI_WINDOW_HZ) / k_fine * 65536), 0xFFFF)
    gains.update({"kp": kp, "ki": ki, "kp_acq": kp, "ki_acq": ki, "acq_cycles": ACQ_FOREVER})
    return gains


# RUNS
def prepare(folder, kit=KIT):
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_files(folder)
    write_kit_cells(folder, kit)
    shutil.copyfile(CORE, folder / "core.spice")


def supply_source(plan, step):
    """The IP's supply source: {vdd}, or with a step of step volts in 20 ps a quarter cycle after the closed
    loop's edge SUPPLY_STEP_AFTER."""
    if not step:
        return "vsupply supply 0 {vdd}\n"
    at = plan.edges[plan.close + SUPPLY_STEP_AFTER] + T_REF / 4
    return f"vsupply supply 0 pwl(0 {{vdd}} {at:.6e} {{vdd}} {at + 20e-12:.6e} {{vdd+{step:.6e}}})\n"


def run_transistors(folder, name, plan, vdd, fit_trtol=True, supply_step=0.0):
    """One run of the transistor deck at FIT_TRTOL, made again at trtol 1 if it stops with "timestep too small",
    or without fit_trtol the other way round.

    Returns the time, the waveforms, the events, the CPU seconds of both attempts and 1 if it ran at trtol 1."""
    began = model.child_cpu()
    attempts = ([f"set xtrtol={FIT_TRTOL}"], []) if fit_trtol else ([], [f"set xtrtol={FIT_TRTOL}"])
    for attempt, settings in enumerate(attempts):
        retried = int(not settings)
        run = folder if not retried else folder.with_name(folder.name + "_trtol1")
        prepare(run)
        if not LOGIC.is_file():
            raise LoopError(f"{LOGIC} is missing (make cosim)")
        shutil.copyfile(LOGIC, run / LOGIC.name)
        (run / "regwrites.txt").write_text(plan.regwrites())
        (run / "ref.spice").write_text(plan.reference(vdd))
        (run / "supply.spice").write_text(supply_source(plan, supply_step))
        params = {"tstep": f"{DECK_STEP:.3e}", "tmax": f"{DECK_STEP:.3e}", "tstop": f"{plan.stop:.6e}",
                  "logic_delay": model.DELAYS["logic_delay"]}
        try:
            text = spice.run_deck(DECK, run, name=name, params=params, settings=settings)
            break
        except spice.SimulationError:
            if attempt == len(attempts) - 1 or not spice.stopped_on_step(run / f"{name}.log"):
                raise
    cpu = model.child_cpu() - began
    if "loop_done = 1" not in text:
        raise LoopError(f"{name} did not finish (see {run / (name + '.log')})")
    t, values = spice.read_wrdata(run / "loop.dat", columns=8)
    waves = dict(zip(["ref", "div", "ph0", "ph3", "clk_out", "supply", "ens", "mux_out"], values.T))
    events = model.read_vcd(run / "events.vcd")
    return t, waves, events, cpu, retried


def progress(stage, cpu):
    """A line as each stage ends, with its CPU seconds and the total so far. It holds no "name = value"."""
    _, seconds = list(cpu.items())[-1]
    print(f"loop: {stage} done in {seconds:.0f} CPU s ({sum(cpu.values()):.0f} s so far)", flush=True)


def rises(t, wave, vdd):
    return measure.crossings(t, wave, vdd / 2, "rise")


def reference_delay(crossings, edges):
    """Delay from the start of each reference ramp to its crossing at the core, the same for every edge."""
    edges = np.asarray(edges)
    delays = [crossing - edges[np.argmin(np.abs(edges - crossing))] for crossing in crossings]
    if len(delays) < 4 or not 0 < np.median(delays) < 0.2e-9 or np.ptp(delays[-4:]) > 2e-12:
        raise LoopError(f"the reference crossings do not follow their edges: {np.round(np.array(delays) * 1e12, 2)}")
    return float(np.median(delays[-4:]))


def first_divider_edge(divider, release):
    after = np.asarray(divider)[np.asarray(divider) > release]
    if after.size == 0:
        raise LoopError("the divider has no edge after its release")
    return float(after[0])


def dco_frequency(edges, start, stop, least=RATIO):
    edges = np.asarray(edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise LoopError(f"only {inside.size} DCO edges between {start:.4e} and {stop:.4e} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def held_frequency(edges, start, stop, least=6):
    """Frequency of a line fitted to the DCO edges between start and stop."""
    edges = np.asarray(edges)
    count = np.count_nonzero((edges >= start) & (edges <= stop))
    if count < least:
        raise LoopError(f"only {count} DCO edges between {start:.4e} and {stop:.4e} s")
    return model.line_frequency(edges, start, stop)


class PresetLaw:
    """Open-loop DCO frequency against the fine code, from integer presets held in the phase run. Between two
    held codes the dither's mean lies on the line through them, and outside them the end pair is extended."""

    def __init__(self, codes, frequencies):
        codes, frequencies = np.asarray(codes, dtype=float), np.asarray(frequencies, dtype=float)
        order = np.argsort(codes)
        self.codes, self.frequencies = codes[order], frequencies[order]
        if self.codes.size < 2 or np.any(np.diff(self.codes) != 1) or not np.all(np.isfinite(self.frequencies)):
            raise LoopError(f"held codes {codes} need two adjacent codes or more with a frequency each")
        if np.any(np.diff(self.frequencies) <= 0):
            raise LoopError(f"held frequencies {self.frequencies} do not rise with the code")

    def _segment(self, index):
        index = int(np.clip(index, 0, self.codes.size - 2))
        return self.codes[index], self.frequencies[index], self.frequencies[index + 1] - self.frequencies[index]

    def frequency(self, preset):
        code, base, step = self._segment(np.floor(preset) - self.codes[0])
        return float(base + (preset - code) * step)

    def preset(self, target):
        index = np.searchsorted(self.frequencies, target) - 1
        code, base, step = self._segment(index)
        return float(code + (target - base) / step)

    def bracketed(self, preset):
        return bool(self.codes[0] <= preset <= self.codes[-1])

    def step(self):
        return float(np.mean(np.diff(self.frequencies)))


def quantised(preset):
    """A fine preset as the FINE_PRESET register holds it (Q7.8)."""
    return round(preset * 256) / 256


def mean_frequency(fit, preset):
    """Open-loop frequency of a fractional preset, which the dither spreads over the two codes around it."""
    low = int(np.floor(preset))
    return float(fit.frequency(low) + (preset - low) * (fit.frequency(min(low + 1, 127)) - fit.frequency(low)))


def closing_edge(divider_edge, reference_delay, error=START_ERROR):
    """Start of the reference ramp that reaches the core error after the divider edge."""
    return divider_edge + error - reference_delay


# FIT
def fit_band(folder, target):
    """The band that holds target with margin and its fine law (the bit weights), measured in the core."""
    coarse = np.array(BAND_SCAN)
    bands = np.array(dco_bench.measure_codes(folder / "bands", [(band, 64) for band in coarse])) * 1e9
    if not np.all(np.diff(bands) > 0):
        raise LoopError(f"band frequencies do not rise with the code: {bands}")

    # The switched capacitors make the period, not the frequency, close to linear in the band, and the scan
    # reaches both ends of the range, so the band is read off the scan's periods rather than a mean step.
    periods = 1 / bands[::-1]

    def scan_band(frequency):
        return int(np.clip(round(np.interp(1 / frequency, periods, coarse[::-1])), 0, 63))

    def scan_frequency(band):
        return float(1 / np.interp(band, coarse, 1 / bands))

    band, tried = scan_band(target), []
    for attempt in range(FIT_TRIES):
        tried.append(band)
        f0, weights = dco_bench.measure_fine_law(folder / f"law{attempt}", band)
        coarse_step = float(np.interp(band, (coarse[1:] + coarse[:-1]) / 2, np.diff(bands) / np.diff(coarse)))
        fit = model.Fit(f_band=f0, k_fine=float(np.sum(weights)) / 127, coarse_step=coarse_step, band=band,
                        fine_weights=tuple(weights))
        code = fit.preset(target)
        if FINE_MARGIN <= code <= 127 - FINE_MARGIN:
            return fit
        # The next band comes from the scan's curve scaled by what this band measured against it; where the
        # curve names this band again, the target sits at its edge, and the neighbour towards it is taken.
        moved = scan_band(target * scan_frequency(band) / fit.frequency(64))
        if moved == band:
            moved = band + (1 if fit.frequency(64) < target else -1)
        if moved in tried or not 0 <= moved <= 63:
            break
        band = moved
    raise LoopError(f"no band holds {target / 1e9:.4f} GHz with {FINE_MARGIN} codes of margin (last band {band})")


# FIGURES
def window_edges(reference, plan, spread):
    """Reference crossings at the core from the closing edge to the end of the window."""
    cycles = window_cycles(spread)
    first = plan.edges[plan.close]
    window = reference[(reference > first) & (reference < plan.edges[plan.close + cycles] + T_REF / 4)]
    if window.size != cycles + 1:
        raise LoopError(f"{window.size} reference edges in a window of {cycles + 1}")
    return window


def transistor_figures(t, waves, events, vdd, plan, preset, gains, spread):
    """Lock, frequency, monitor, jitter and power of the locked run from its closing edge on."""
    reference = rises(t, waves["ref"], vdd)
    window = window_edges(reference, plan, spread)
    divider = rises(t, waves["div"], vdd)
    mux = rises(t, waves["mux_out"], vdd)
    ph0 = rises(t, waves["ph0"], vdd)
    errors = measure.nearest_offsets(window, divider)

    # decisions and codes
    # The detector retimes its decision on ref delayed by about a nanosecond and the filter takes it on the
    # falling edge, so the code set after the decision on edge n is read a quarter cycle after that fall and
    # first moves the error on edge n + 1. The filter's stage registers see the loop close on the falling edge
    # after the closing edge, which still sets the preset: the decision on the closing edge is not taken.
    falls = window[1:-1] + T_REF / 2
    decisions = level_at(events, "dearly", falls).astype(int)
    fine = model.bus_at(events, "dfine", 7, falls + T_REF / 4)
    rotation = level_at(events, "drot", window[1:] + T_REF / 2)
    if np.any(np.isnan(fine)):
        raise LoopError("a fine code is unknown in the closed-loop run")
    preset_code = round(preset * 256)
    dither = closing_dither(events, plan, preset_code, window[1])
    feed_forward = np.zeros(decisions.size, dtype=int)
    residue = None
    if spread:
        unfed = measure.filter_replay(preset_code, decisions, gains["kp_acq"], gains["ki_acq"], dither)
        feed_forward = hold_feed_forward(fine, gains["ff_gain"], unfed)
        residue = rotation_residue(rotation)

    # divided periods and DCO edges
    periods = [measure.count_between(mux, start, stop) for start, stop in zip(divider[:-1], divider[1:])
               if start >= window[0] - T_REF / 2 and stop <= window[-1] + T_REF / 2]
    count = measure.count_between(ph0, window[0], window[-1])
    expected = RATIO * (window.size - 1) - float(np.sum(rotation[:-1])) / model.DCO_PHASES
    lock = measure.loop_lock(errors[1:], decisions, fine, preset_code, gains["kp_acq"], gains["ki_acq"],
                             np.array(periods), count, expected, dither, feed_forward, residue)
    net = errors[1:] - (0 if residue is None else residue)
    tail = net[-4:][np.argmax(np.abs(net[-4:]))]

    target = HOLD_TARGET if spread else TARGET
    span = (t >= window[0]) & (t <= window[-1])
    figures = {f"lock_{name}": value for name, value in lock.items() if name != "locked"}
    figures.update({"transistor_locked": lock["locked"], "dco_count": count, "dco_count_expected": expected,
                    "phase_error_first_ps": errors[0] * 1e12, "phase_error_last_ps": errors[-1] * 1e12,
                    "phase_error_max_ps": float(np.max(np.abs(errors))) * 1e12, "phase_error_tail_ps": tail * 1e12,
                    "dither_at_closing": dither,
                    "first_cycle_error_ppm": (dco_frequency(ph0, window[0], window[1], RATIO // 2) / TARGET - 1) * 1e6,
                    "frequency_error_ppm": (dco_frequency(ph0, window[0], window[-1]) / target - 1) * 1e6,
                    "power_mw": measure.average_power(t[span], waves["supply"][span], vdd) * 1e3})
    # jitter
    # At full depth the jitter starts once the code holds the whole feed-forward step, a quarter cycle after the
    # falling edge that applies its second half. The step itself is printed on its own.
    clk = rises(t, waves["clk_out"], vdd)
    start = window[0]
    if spread:
        first = int(np.argmax(feed_forward > 0))
        if first + 1 >= falls.size:
            raise LoopError("the second half of the feed-forward step falls after the window")
        before = falls[first - 1] + T_REF / 4
        start = falls[first + 1] + T_REF / 4
        figures["hold_entry_step_ps"] = period_step(clk, before, start) * 1e12
    if lock["locked"]:
        clk = clk[clk >= start][:JITTER_CYCLES + 1]
        if clk.size < JITTER_CYCLES + 1:
            raise LoopError(f"only {clk.size} clk_out edges in the closed-loop run")
        figures["jitter_pp_ps"] = measure.pp_jitter(measure.periods(clk)) * 1e12
        figures["jitter_cycles"] = clk.size - 1
        figures["jitter_start_ns"] = (start - window[0]) * 1e9
    if not spread:
        figures.update(monitor_figures(t, waves, events, vdd, window[-1]))
    return figures, errors, window, decisions


def level_at(events, name, instants):
    """A one-bit event signal just before each instant, which must be known."""
    if name not in events:
        raise LoopError(f"the event file has no {name}")
    level = model.bus_at({f"{name}0": events[name]}, name, 1, instants)
    if np.any(np.isnan(level)):
        raise LoopError(f"{name} is unknown in the closed-loop run")
    return level


def feed_forward_step(ff_gain):
    """The filter's feed-forward product at full depth (Q8)."""
    return (A_HOLD * ff_gain + 128) >> 8


def hold_gain(preset, hold_law):
    """FF_GAIN whose step at full depth brings the preset down to the code that hold_law gives HOLD_TARGET at."""
    step = round(preset * 256) - round(hold_law.preset(HOLD_TARGET) * 256)
    if step <= 0:
        raise LoopError(f"the hold code lies {-step / 256:.2f} LSB above the preset")
    return min(round(step * 256 / A_HOLD), 0xFFFF)


def hold_feed_forward(fine, ff_gain, unfed):
    """Feed-forward in Q8 after each decision, from the applied codes against the filter's codes without it.

    The filter takes the mean of the last two feed-forward products, so the step at hold arrives as two
    halves a cycle apart. The first half is placed where the code first falls below the unfed code by a
    quarter of the step, no earlier than the hold write; the dither alone keeps the two within one LSB."""
    fine, unfed = np.asarray(fine, dtype=float), np.asarray(unfed, dtype=float)
    if fine.shape != unfed.shape:
        raise LoopError("the applied and unfed codes differ in length")
    step = feed_forward_step(ff_gain)
    if step < 8 * 256:
        raise LoopError(f"a feed-forward step of {step / 256:.1f} LSB can't be told from the dither")
    start = HOLD_AFTER - 1
    fed = np.nonzero(unfed[start:] - fine[start:] > step / 256 / 4)[0]
    if fed.size == 0:
        raise LoopError(f"the fine code shows no feed-forward step of {step / 256:.1f} LSB after the hold write")
    first = start + fed[0]
    feed_forward = np.zeros(fine.size, dtype=int)
    feed_forward[first] = (step + 1) >> 1
    feed_forward[first + 1:] = step
    return feed_forward


def period_step(clk, before, after, span=0.75 * T_REF):
    """Mean clk_out period over span from after, less the mean over span from before."""
    means = []
    for start in (before, after):
        edges = clk[(clk >= start) & (clk <= start + span)]
        if edges.size < 3:
            raise LoopError(f"only {edges.size} clk_out edges in {span * 1e9:g} ns from {start:.4e} s")
        means.append((edges[-1] - edges[0]) / (edges.size - 1))
    return means[1] - means[0]


def falling_edges(history):
    times, values = history
    previous = np.concatenate(([1.0], values[:-1]))
    return times[(values == 0) & (previous == 1)]


def preset_updates(plan):
    """Falling edges of clk_ref that add the fine preset's fraction to the dither residue before the first decision,
    one for each edge from the last FINE_PRESET write to the closing edge."""
    writes = [cycle for cycle, address, _ in plan.writes if address == model.FINE_PRESET and cycle < plan.close]
    if not writes:
        raise LoopError("the plan writes no fine preset before the loop closes")
    return plan.close - writes[-1]


def closing_dither(events, plan, preset_code, before, prefix="d"):
    """Dither residue of the PI filter as the loop closes.

    The RTL does not expose the residue on the register port, so it is rebuilt from the last FINE_PRESET write:
    the residue is 0 at reset and under the reset preset (a whole code), and every falling edge of clk_ref from
    the second after the write adds the preset's fraction. Every open-loop code on the way must match."""
    writes = [cycle for cycle, address, _ in plan.writes if address == model.FINE_PRESET and cycle < plan.close]
    if not writes:
        raise LoopError("the plan writes no fine preset before the loop closes")
    rises, falls = model.rising_edges(events["clk_ref"]), falling_edges(events["clk_ref"])
    written = rises[rises >= plan.edges[writes[-1]]]
    if written.size == 0:
        raise LoopError("clk_ref has no edge at the fine preset write")
    opened = falls[(falls > written[0]) & (falls < before)]
    if opened.size < 2:
        raise LoopError(f"{opened.size} falling edges of clk_ref between the preset write and the first decision")
    if opened.size - 1 != preset_updates(plan):
        raise LoopError(f"{opened.size - 1} open-loop updates of the dither, {preset_updates(plan)} in the plan")
    residue, codes = measure.open_loop_dither(preset_code, opened.size - 1)
    seen = model.bus_at(events, f"{prefix}fine", 7, opened[1:] + CODE_SAMPLE)
    if not np.array_equal(seen, codes):
        raise LoopError(f"the open-loop codes {seen.astype(int).tolist()} do not follow the rebuilt dither "
                        f"{codes.tolist()}")
    return residue


def rotation_residue(rotation, period=1 / HOLD_TARGET):
    """Phase that the modulator's own rotations leave at each edge after the closing edge, centred on its mean
    over the edges in hold (0 before).

    rotation holds the rotation request read in each cycle, from the cycle after the closing edge. A request read
    after edge k shortens the divided period that ends on edge k + 2 by a tenth of a DCO period, and the hold
    frequency lengthens every period from that one on by DENSITY_FULL of a tenth. What the pointer has not
    caught up is the residue."""
    rotation = np.asarray(rotation, dtype=float)
    requested = np.nonzero(rotation)[0]
    if requested.size == 0:
        raise LoopError("the modulator asked for no rotation in the hold window")
    cycles = np.arange(rotation.size) - requested[0] - 1
    before = np.r_[0.0, 0.0, np.cumsum(rotation[:-2])]
    residue = period / model.DCO_PHASES * (model.DENSITY_FULL * cycles - before)
    hold = cycles > 0
    if np.count_nonzero(hold) < 4:
        raise LoopError("fewer than four edges in hold")
    return np.where(hold, residue - residue[hold].mean(), 0.0)


def monitor_figures(t, waves, events, vdd, end):
    """The monitor's count against the DCO edges at the counter's input over its own synchronised enable."""
    # The synchronised enable starts high for a few picoseconds before reset reaches the counter.
    started = model.rising_edges(events["dmon_en"])
    if started.size != 1:
        raise LoopError(f"the logic opened {started.size} monitor windows, one expected")
    windows = [window for window in moncount_measure.window_edges(t, waves["ph3"], waves["ens"], vdd)
               if window[0] > started[0]]
    if len(windows) != 1:
        raise LoopError(f"{len(windows)} monitor windows at the counter, one expected")
    count = model.bus_at(events, "reg_rdata", 16, np.array([end + RUN_TAIL - 0.05e-9]))[0]
    if np.isnan(count):
        raise LoopError("the monitor count reads unknown")
    edges = windows[0][2]
    return {"monitor_count": count, "monitor_edges": edges, "monitor_error_counts": abs(count - edges)}


def cycle_frequencies(dco, reference):
    """DCO frequency over whole DCO cycles inside each reference cycle."""
    return np.array([dco_frequency(dco, start, stop, RATIO // 2) for start, stop in zip(reference[:-1], reference[1:])])


# MODEL REPLAY
# adc_bridge sets a digital edge on the first time point past its threshold, 1 ps later, so every edge of the model
# lies up to a time step late. The replay deck also writes the DCO's quadrature pair and the reference at every
# time point, and each edge is moved back onto the crossing that set it off.
BRIDGE_DELAY = 1e-12
REPLAY_VECTORS = ("ndco#xf", "ndco#yf", "ref_source")
REPLAY_TOLERANCE = 0.01e-12


def replay_deck(folder):
    """The model deck with every time point kept and REPLAY_VECTORS written to replay.dat."""
    text = model.DECK.read_text()
    vectors = " ".join(REPLAY_VECTORS)
    changes = {".options interp\n": "", ".save ref_source cal_fail_stop\n": f".save {vectors} cal_fail_stop\n",
               "echo model_done = 1\n": f"wrdata replay.dat {vectors}\necho model_done = 1\n"}
    for old, new in changes.items():
        if text.count(old) != 1:
            raise LoopError(f"the model deck does not hold {old.strip()!r} exactly once")
        text = text.replace(old, new)
    deck = folder / "replay_deck.sp"
    deck.write_text(text)
    return deck


def dco_crossings(t, x, y):
    """Rising crossings of the model DCO's ten phases, and the phase of each. Phase k crosses half its swing where
    the angle of the quadrature pair passes k tenths of a turn."""
    tenths = np.unwrap(np.arctan2(y, x)) / (2 * np.pi) * model.DCO_PHASES
    level = np.floor(tenths)
    if np.any(np.abs(np.diff(level)) > 1):
        raise LoopError("the model's DCO turns past more than one phase in a time step")
    index = np.nonzero(np.diff(level) > 0)[0]
    target = level[index + 1]
    times = t[index] + (target - tenths[index]) * (t[index + 1] - t[index]) / (tenths[index + 1] - tenths[index])
    return times, target.astype(int) % model.DCO_PHASES


def moved_onto(edges, crossings, delay, name):
    """Each edge moved onto the crossing that set it off. An edge follows its crossing by delay and up to one time
    step more."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(crossings, edges - delay + REPLAY_TOLERANCE, side="right") - 1
    late = edges - delay - np.asarray(crossings)[np.clip(index, 0, None)]
    if edges.size == 0 or np.any(index < 0) or np.any(late > REPLAY_STEP + REPLAY_TOLERANCE):
        raise LoopError(f"a model {name} edge follows no crossing by {delay * 1e12:g} ps and at most a time step")
    return np.asarray(crossings)[index] + delay


def model_run(folder, fit, plan, vdd):
    """The model deck with the plan's writes and reference at REPLAY_STEP. Returns its reference, divider and DCO
    (ph0) edges, each moved onto its interpolated crossing, its events and the CPU seconds.

    The model's detector still decides on its own edges, and at its own 2.5 ps step that grid would be about
    10 % of the phase step, so the replay runs at a finer step. It costs a few CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    events, cpu = model.simulate(folder, fit, plan.regwrites(), plan.reference(vdd), plan.stop,
                                 time_step=REPLAY_STEP, threshold=vdd / 2, deck=replay_deck(folder))
    # The vectors at every time point take about 30 MB, so only the edges taken from them are kept.
    t, values = spice.read_wrdata(folder / "replay.dat", columns=len(REPLAY_VECTORS))
    (folder / "replay.dat").unlink()
    x, y, source = values.T
    times, phases = dco_crossings(t, x, y)

    # The DCO's phases idle high or low before the enable, so their edges are taken from it on.
    enabled = model.rising_edges(events["dco_en"])
    if enabled.size != 1:
        raise LoopError(f"the model's DCO was enabled {enabled.size} times, once expected")
    dco = model.rising_edges(events["p0"])
    through_mux = BRIDGE_DELAY + model.DELAYS["mux_delay"] + model.DELAYS["div_delay"]
    edges = {"reference": moved_onto(model.rising_edges(events["clk_ref"]),
                                     measure.crossings(t, source, vdd / 2, "rise"), BRIDGE_DELAY, "reference"),
             "divider": moved_onto(model.rising_edges(events["div"]), times, through_mux, "divider"),
             "dco": moved_onto(dco[dco > enabled[0]], times[phases == 0], BRIDGE_DELAY, "ph0")}
    return edges, events, cpu


def replay_pause(plan, preset_code, dither):
    """Idle edges before the model's enable that give its filter the transistors' dither residue at closing.

    The residue at closing is the preset's fraction summed over the open-loop falling edges, whose count follows
    where each run's divider puts its closing edge. With a fine LSB above the proportional step every decision
    moves the code by a whole LSB, so a model that closes on another residue takes other codes from the second
    edge on (48 against 49 at ss), and the two slews part by quantisation alone."""
    updates = preset_updates(plan)
    for pause in range(256):
        if measure.open_loop_dither(preset_code, updates + pause)[0] == dither:
            return pause
    raise LoopError(f"no pause gives the model a dither residue of {dither} at preset {preset_code}")


def replay(folder, fit, band, preset, gains, transistor_error, dither, spread, vdd):
    """The model with the same writes, gains and codes. Its own phase run places its closing edge so that it
    starts with the transistors' phase error, and idle edges before its enable close it on the transistors'
    dither residue. Returns the reference edges, divider edges, DCO edges, the idle edges and CPU s."""
    phase = phase_plan(band, preset, gains, TARGET, extra=RATIO)
    edges, _, cpu_phase = model_run(folder / "phase", fit, phase, vdd)
    delay = reference_delay(edges["reference"], phase.edges)
    release = phase.edges[programming(band, preset, gains)[1] + RELEASE_EDGES]

    # The model's divider first rises a mux cycle after its release, not eight, so its first edge can come
    # too soon for the monitor write. The next edge, a divided period later, is then taken.
    divider = edges["divider"][edges["divider"] > release]
    for edge in divider:
        closing = closing_edge(edge, delay, -transistor_error)
        try:
            plan = locked_plan(band, preset, gains, closing, spread)
            break
        except LoopError:
            continue
    else:
        raise LoopError(f"no model divider edge among {divider.size} leaves room for the writes")
    preset_code = round(preset * 256)
    pause = replay_pause(plan, preset_code, dither)
    plan = locked_plan(band, preset, gains, closing + pause * WRITE_PERIOD, spread, pause)
    edges, events, cpu = model_run(folder / "locked", fit, plan, vdd)
    window = window_edges(edges["reference"], plan, spread)
    model_dither = closing_dither(events, plan, preset_code, window[1], prefix="")
    if model_dither != dither:
        raise LoopError(f"the model closed on a dither residue of {model_dither}, the transistors on {dither}")
    return window, edges["divider"], edges["dco"], pause, cpu_phase + cpu


def agreement(model_window, model_divider, model_dco, window, errors, ph0, spread):
    """Model against transistors. Spread off, the slew and the first zero crossing of the phase step, with the
    RMS difference of the phase error at every edge beside them. In loop_spread, the RMS difference of the DCO
    frequency of every reference cycle after rotation starts, as a share of the frequency step."""
    if not spread:
        model_errors = model.phase_errors(model_window, model_divider)
        figures = {"phase_step_rms_pct": rms(model_errors - errors) / START_ERROR * 100,
                   "model_phase_error_first_ps": model_errors[0] * 1e12,
                   "model_phase_error_last_ps": model_errors[-1] * 1e12}
        try:
            step = step_measure.step_agreement(model_errors, errors)
        except measure.MeasureError as error:
            print(f"loop: phase step not compared: {error}", flush=True)
            return figures
        figures.update({"phase_step_error_pct": step["error_pct"],
                        "phase_step_slew_error_pct": step["slew_pct"],
                        "phase_step_crossing_error_pct": step["crossing_pct"],
                        "slew_ps_per_edge": step["slew"] * 1e12, "model_slew_ps_per_edge": step["model_slew"] * 1e12,
                        "crossing_edge": step["crossing"], "model_crossing_edge": step["model_crossing"]})
        return figures
    rotating = slice(HOLD_AFTER + 1, None)
    model_cycles = cycle_frequencies(model_dco, model_window)[rotating]
    transistor_cycles = cycle_frequencies(ph0, window)[rotating]
    return {"frequency_step_error_pct": rms(model_cycles - transistor_cycles) / FREQUENCY_STEP * 100}


def supply_step_figures(errors, step_mv):
    """Phase error at every closed-loop edge, and the largest move after the supply step against the error at
    the last edge before it, per mV of step."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < SUPPLY_STEP_AFTER + 3 or not np.all(np.isfinite(errors)) or step_mv == 0:
        raise LoopError("a supply step needs a finite phase error at every edge of the window and a step")
    before = errors[SUPPLY_STEP_AFTER]
    after = errors[SUPPLY_STEP_AFTER + 1:]
    worst = after[np.argmax(np.abs(after - before))]
    figures = {f"supply_phase_error_{index}_ps": value * 1e12 for index, value in enumerate(errors)}
    figures["supply_step_mv"] = step_mv
    figures["supply_phase_move_ps_per_mv"] = (worst - before) * 1e12 / step_mv
    return figures


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LoopError("no finite values to compare")
    return float(np.sqrt(np.mean(values ** 2)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed loop on transistors from the model's settled codes")
    parser.add_argument("--spread", action="store_true", help="hold at full depth two cycles after closing")
    parser.add_argument("--supply-step-mv", type=float, default=0.0,
                        help="step the IP's supply by this much a quarter cycle after the third closed-loop edge, "
                        "and print the phase error at every edge instead of comparing with the model")
    options = parser.parse_args(argv)
    if options.supply_step_mv and options.spread:
        parser.error("the supply step runs with spread off")
    folder = spice.bench_folder()
    spice.corner_files(folder)
    vdd = float(spice.corner_value("vdd"))
    cpu, figures = {}, {}

    # FIT AND MODEL SETTLING RUN
    began = model.child_cpu()
    fit = fit_band(folder, TARGET)
    cpu["fit"] = model.child_cpu() - began
    progress("fit", cpu)
    settled = model.run_model(folder / "model", fit, spread=False)
    cpu["model"] = settled["cpu_s"]
    progress("model settling run", cpu)
    preset = settled["settled_integ"]
    gains = gains_for(fit.k_fine)

    # PHASE RUN
    # The phase run starts at the fit's trtol at every corner and runs again at trtol 1 only if it stops there. After
    # the divider's first edge the run holds whole fine codes around the model's preset (and around the hold code in
    # loop_spread), and the locked run's preset comes from their frequencies. The fine law is summed from single
    # bits, and at the model's code that sum missed the transistors by 290 to 680 ppm.
    codes = preset_codes(preset)
    hold_codes = preset_codes(preset - FREQUENCY_STEP / fit.k_fine) if options.spread else []
    plan = phase_plan(fit.band, preset, gains, mean_frequency(fit, preset), codes=codes + hold_codes)
    t, waves, _, cpu["phase"], retried = run_transistors(folder / "phase", "loop_phase", plan, vdd,
                                                         fit_trtol=True)
    progress("transistor phase run", cpu)
    reference = rises(t, waves["ref"], vdd)
    delay = reference_delay(reference, plan.edges)
    release = plan.edges[programming(fit.band, preset, gains)[1] + RELEASE_EDGES]
    divider = first_divider_edge(rises(t, waves["div"], vdd), release)
    dco = rises(t, waves["ph0"], vdd)
    f_phase = dco_frequency(dco, release + RELEASE_SETTLE, plan.holds[0][1] - PRESET_SETTLE + CODE_DELAY,
                            RATIO // 2)
    held = {code: held_frequency(dco, start, stop) for code, start, stop in plan.holds}
    law = PresetLaw(codes, [held[code] for code in codes])
    model_preset = preset
    preset = quantised(law.preset(TARGET))
    f_start = law.frequency(preset)
    if options.spread:
        hold_law = PresetLaw(hold_codes, [held[code] for code in hold_codes])
        gains = gains_for(law.step(), spread=True)
        gains["ff_gain"] = hold_gain(preset, hold_law)
        hold_code = preset - feed_forward_step(gains["ff_gain"]) / 256
        figures["hold_start_error_ppm"] = (hold_law.frequency(hold_code) / HOLD_TARGET - 1) * 1e6
        figures["hold_start_bracketed"] = int(hold_law.bracketed(hold_code))
    else:
        gains = gains_for(law.step())
    figures["start_error_ppm"] = (f_start / TARGET - 1) * 1e6
    figures["start_bracketed"] = int(law.bracketed(preset))
    for code in held:
        figures[f"held_{code}_mhz"] = held[code] / 1e6

    # The model's fit is moved to the held frequency at the new preset, for the replay. The divider's first edge
    # is scaled from the enable to that frequency.
    fit = replace(fit, f_band=fit.f_band + f_start - mean_frequency(fit, preset))
    started = plan.edges[programming(fit.band, model_preset, gains)[1] + 1]
    divider = started + (divider - started) * f_phase / f_start

    # LOCKED RUN
    error = SPREAD_START_ERROR if options.spread else START_ERROR
    plan = locked_plan(fit.band, preset, gains, closing_edge(divider, delay, error), options.spread)
    # The locked run starts as the phase run did, so it takes the trtol that the phase run needed.
    t, waves, events, cpu["locked"], again = run_transistors(folder / "locked", "loop_locked", plan, vdd,
                                                             fit_trtol=not retried,
                                                             supply_step=options.supply_step_mv * 1e-3)
    retried += again
    progress("transistor locked run", cpu)
    locked, errors, window, decisions = transistor_figures(t, waves, events, vdd, plan, preset, gains,
                                                           options.spread)
    figures.update(locked)

    # SUPPLY STEP OR MODEL REPLAY
    if options.supply_step_mv:
        figures.update(supply_step_figures(errors, options.supply_step_mv))
    else:
        # The transistors' detector turns at its own threshold in the loop, which the model's ideal detector
        # lacks, so the model starts as far from its zero as the transistors from theirs and both steps are
        # read against their own zero. Spread off only: at full depth the residue sets the decisions.
        threshold = 0.0
        if not options.spread:
            threshold, bracket = step_measure.decision_threshold(errors[1:-1], decisions)
            figures["detector_threshold_ps"] = threshold * 1e12
            figures["detector_threshold_bracket_ps"] = bracket * 1e12
        model_window, model_divider, model_dco, figures["replay_pause_edges"], cpu["replay"] = replay(
            folder / "replay", fit, fit.band, preset, gains, errors[0] - threshold, figures["dither_at_closing"],
            options.spread, vdd)
        figures.update(agreement(model_window, model_divider, model_dco, window, errors - threshold,
                                 rises(t, waves["ph0"], vdd), options.spread))
        progress("model replay", cpu)

    figures["settle_locked"] = settled["locked"]
    figures["settle_time_ns"] = settled["settle_time_ns"]
    figures["locked"] = int(settled["locked"] and figures["transistor_locked"])
    figures["preset_error_ppm"] = (f_phase / TARGET - 1) * 1e6
    figures["band"] = fit.band
    figures["fine_preset"] = preset
    figures["fine_preset_model"] = settled["settled_integ"]
    figures["fine_gain_mhz"] = fit.k_fine / 1e6
    figures["held_fine_gain_mhz"] = law.step() / 1e6
    figures["kp_hz"] = gains["kp_acq"] / 256 * law.step()
    figures["ki_hz"] = gains["ki_acq"] / 65536 * law.step()
    figures["runs_retried"] = retried
    for stage, seconds in cpu.items():
        figures[f"cpu_{stage}_s"] = seconds
    figures["cpu_s"] = sum(cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "loop", (LoopError, model.ModelError))
