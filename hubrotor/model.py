"""Behavioural loop in ngspice: OpenVAF DCO, behavioural mux, divider and counter, and the logic's RTL."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hubrotor import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "loop.sp"
MODEL_BUILD = ROOT / "build" / "model"
LOGIC_LIBRARY = Path(os.environ.get("HUBROTOR_LOGIC_COSIM", ROOT / "build" / "cosim" / "hubrotor_logic_cosim.so"))
BLOCK_LIBRARIES = ("phase_mux_cosim.so", "div16_cosim.so", "moncount_cosim.so")

F_REF = 250e6
T_REF = 1 / F_REF
RATIO = 16
DENSITY_FULL = 0.8
DCO_PHASES = 10
FINE_BITS = 7

# REGISTER MAP
CTRL, AMAX, STEP, KP, KI, COARSE, FINE_PRESET, FF_GAIN, MON_WIN, MON_COUNT_LO = range(10)
MON_COUNT_HI, STATUS, INTEG, FINE_GAIN, COARSE_STEP, A = range(0x0A, 0x10)
KP_ACQ, KI_ACQ, ACQ_CYCLES = 0x10, 0x11, 0x12
DCO_EN, LOOP_EN, SPREAD_EN, HOLD, FF_EN, CAL_EN, ROT_UNLOCKED, MON_GO = (1 << bit for bit in range(8))

# LOOP SETTINGS
# A +-1 decision on a phase error with sigma of Gaussian jitter has a mean slope of sqrt(2/pi)/sigma. These are
# the logic's register defaults, set for about 2 ps at the detector, which a DCO walking 0.63 ps a reference
# cycle leaves. The model bench prints the bandwidth that its own noise budget gives at each corner.
KP_HZ = 180e3
KI_HZ = 3.6e3
KP_ACQ_HZ = 1e6
KI_ACQ_HZ = 60e3
ACQ_CYCLES_DEFAULT = 0                    # warm starts run on the tracking gains
A_FULL = 1000
LOCK_EDGES = 32
LOCK_WINDOW = 40e-12
LOCK_PPM = 100.0
SETTLE_CYCLES = 64
SETTLE_WINDOW = 5e-12
MONITOR_WINDOW = 64

# SIMULATION SETTINGS
VDD = 0.7
TIME_STEP = 2.5e-12
ANALOG_GRID = 1e-9                        # print step; events are read back, not analog points
START_CYCLES = 12                         # dco_en, div_rst_n and the first divider edges come first
LOCK_CYCLES = 500
SPREAD_CYCLES = 300
REF_DELAY = 1e-9
RESET_CYCLES = 3
START_ERROR = 10e-12
START_RAMP = 7.3e-12                      # enable ramp to the first ph0 edge, seen in the model
THETA_REST = 0.15708
DELAYS = {"logic_delay": 30e-12, "mux_delay": 8e-12, "div_delay": 8e-12, "mon_delay": 8e-12, "bbpd_delay": 5e-12,
          "bbpd_retime": 0.85e-9}


class ModelError(RuntimeError):
    pass


@dataclass
class Fit:
    """DCO law fitted at one corner: f = f_band + coarse_step*(coarse - band) + k_fine*fine.

    With fine_weights (seven Hz values, bits 0 to 6) the fine term is the sum of the weights of the bits that
    are set, and k_fine is only the mean LSB that scales the gains.
    """

    f_band: float
    k_fine: float
    coarse_step: float
    band: int
    fine_preset: float = None
    fine_weights: tuple = None

    def __post_init__(self):
        if self.fine_weights is not None:
            try:
                weights = np.asarray(self.fine_weights, dtype=float)
            except (TypeError, ValueError):
                weights = np.array([])
            if weights.shape != (FINE_BITS,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
                raise ModelError(f"fine_weights must be seven positive Hz values, not {self.fine_weights!r}")
            self.fine_weights = tuple(float(weight) for weight in weights)
        if not self.k_fine > 0:
            raise ModelError(f"k_fine must be positive, not {self.k_fine}")

    def weights(self):
        if self.fine_weights is None:
            return tuple(self.k_fine * (1 << bit) for bit in range(FINE_BITS))
        return self.fine_weights

    def frequency(self, fine, coarse=None):
        """DCO frequency at an integer fine code (and coarse code, the fitted band by default)."""
        coarse = self.band if coarse is None else coarse
        fine = np.asarray(fine, dtype=int)
        bits = (fine[..., None] >> np.arange(FINE_BITS)) & 1
        return self.f_band + self.coarse_step * (coarse - self.band) + bits @ np.array(self.weights())

    def preset(self, target):
        """Fractional fine code whose dithered mean gives target, between the two codes around it."""
        if self.fine_preset is not None:
            return float(self.fine_preset)
        line = (target - self.f_band) / self.k_fine
        if self.fine_weights is None:
            return line

        # a rising step that holds target, the nearest one to the line where the law is not monotonic
        law = self.frequency(np.arange(1 << FINE_BITS))
        low, high = law[:-1], law[1:]
        holding = np.nonzero((high > low) & (low <= target) & (target <= high))[0]
        if holding.size == 0:
            return line
        code = holding[np.argmin(np.abs(holding - line))]
        return float(code + (target - low[code]) / (high[code] - low[code]))


def as_fit(fit):
    if isinstance(fit, Fit):
        return fit
    try:
        return Fit(**fit)
    except TypeError as error:
        raise ModelError(f"fit is not understood: {error}") from None


# STIMULUS
def register_writes(writes, cycles, reads=(), shift_cycle=None, shift=0.0, setup=None, idle_address=0):
    """d_source lines for reset, register writes and reads, each set up half a reference cycle early.

    writes holds (cycle, address, data) and the write is taken on rising edge number cycle. reads
    holds (cycle, address) and puts the address on the bus from that edge on. From shift_cycle on the
    reference is later by shift. setup(cycle), where given, is the set-up time of each access instead.
    """
    setup = setup or (lambda cycle: setup_time(cycle, shift_cycle, shift))
    idle = f"1s 0s {bits(idle_address, 6)} {bits(0, 16)}"
    events = {0: f"0s 0s {bits(0, 6)} {bits(0, 16)}", RESET_CYCLES: idle}
    last = RESET_CYCLES
    for cycle, address, data in sorted(writes):
        if cycle <= last:
            raise ModelError(f"register write at cycle {cycle} is not after cycle {last}")
        if not 0 <= data < 1 << 16 or not 0 <= address < 1 << 6:
            raise ModelError(f"register write {address:#x} = {data:#x} is out of range")
        events[cycle] = f"1s 1s {bits(address, 6)} {bits(data, 16)}"
        events.setdefault(cycle + 1, idle)
        last = cycle
    for cycle, address in sorted(reads):
        if cycle <= last:
            raise ModelError(f"register read at cycle {cycle} is not after the writes")
        events[cycle] = f"1s 0s {bits(address, 6)} {bits(0, 16)}"
        last = cycle
    if last >= cycles:
        raise ModelError("register accesses run past the end of the simulation")
    lines = [f"{0.0 if cycle == 0 else setup(cycle):.6e} {state}"
             for cycle, state in sorted(events.items())]
    return "\n".join(lines) + "\n"


def register_program(writes, cycles, idle_address=0):
    """d_source lines for register writes, with the bus reading idle_address between them.

    Each write is taken on rising edge number cycle and set up half a reference cycle early, as in
    register_writes. reg_rdata then shows idle_address from the second edge after each write on.
    """
    return register_writes(writes, cycles, idle_address=idle_address)


def setup_time(cycle, shift_cycle, shift):
    moved = shift if shift_cycle is not None and cycle > shift_cycle else 0.0
    return REF_DELAY + (cycle - 0.5) * T_REF + moved


def bits(value, width):
    return " ".join("1s" if value >> index & 1 else "0s" for index in reversed(range(width)))


# EVENT FILE
def read_vcd(path):
    """Signal histories from an ngspice eprvcd file: {name: (times, values)}, unknown states as NaN."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    scale, names, changes, now = None, {}, {}, None
    for line in path.read_text().splitlines():
        word = line.split()
        if not word:
            continue
        if word[0] == "$timescale":
            scale = unit_seconds(word[1], word[2])
        elif word[0] == "$var":
            names[word[3]] = word[4]
            changes[word[4]] = []
        elif line[0] == "#":
            now = int(line[1:]) * scale
        elif line[0] in "01xXzZ" and len(line) > 1 and line[1:] in names:
            if now is None:
                now = 0.0
            value = float(line[0]) if line[0] in "01" else np.nan
            changes[names[line[1:]]].append((now, value))
    if scale is None or not names:
        raise ModelError(f"{path} is not an event file")
    return {name: (np.array([c[0] for c in seq]), np.array([c[1] for c in seq])) for name, seq in changes.items()}


def unit_seconds(number, unit):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    if unit not in units:
        raise ModelError(f"unknown time unit {unit}")
    return float(number) * units[unit]


def rising_edges(history):
    times, values = history
    previous = np.concatenate(([0.0], values[:-1]))
    return times[(values == 1) & (previous == 0)]


def bus_at(events, prefix, width, instants):
    """Value of a bus (prefix0 is the LSB) just before each instant; NaN where a bit is unknown."""
    total = np.zeros(len(instants))
    for index in range(width):
        times, values = events[f"{prefix}{index}"]
        position = np.searchsorted(times, instants, side="left") - 1
        bit = np.where(position >= 0, values[np.clip(position, 0, None)], np.nan)
        total += bit * (1 << index)
    return total


# MEASUREMENTS
def phase_errors(reference, divider):
    """Divider edge minus the nearest reference edge for every reference edge (positive when div lags)."""
    reference, divider = np.asarray(reference), np.asarray(divider)
    if len(reference) == 0 or len(divider) == 0:
        raise ModelError("no reference or no divider edges")
    index = np.clip(np.searchsorted(divider, reference), 1, len(divider) - 1)
    before, after = divider[index - 1], divider[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    return nearest - reference


def line_frequency(edges, start, stop):
    """Mean frequency of the edges that fall in [start, stop], from the slope of a least-squares line through them."""
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite(edges)):
        raise ModelError("an edge time is not a finite number")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3 or np.any(np.diff(inside) <= 0):
        raise ModelError(f"{len(inside)} edges between {start:.3e} and {stop:.3e} s, three rising ones needed")
    return float(1 / np.polyfit(np.arange(inside.size), inside, 1)[0])


def lock_figures(reference, divider, dco, target, edges=LOCK_EDGES):
    """Lock over the last edges reference edges: each within the window and the mean frequency on target.

    The frequency is the slope of a line through the DCO edges. Read from the first and last edge alone, the bang-bang
    limit cycle moved it by up to 10 ps over the 124 ns window, 80 ppm of the 100 allowed, as the window's ends fell
    (113 ppm at ff with errors of +5 and -5 ps at the ends)."""
    reference = np.asarray(reference)
    if len(reference) < edges + 1:
        raise ModelError(f"{len(reference)} reference edges, {edges + 1} needed")
    last = reference[-edges - 1:-1]
    error = phase_errors(last, divider)
    frequency = line_frequency(dco, last[0], last[-1])
    ppm = (frequency / target - 1) * 1e6
    locked = bool(np.all(np.abs(error) <= LOCK_WINDOW) and abs(ppm) <= LOCK_PPM)
    return {"locked": int(locked), "frequency_hz": frequency, "frequency_ppm": ppm,
            "phase_error_ps": float(np.mean(error)) * 1e12, "phase_error_max_ps": float(np.max(np.abs(error))) * 1e12}


def settle_time(reference, divider, window=LOCK_WINDOW, edges=LOCK_EDGES):
    """Time of the first reference edge after which every later edge stays inside the window."""
    error = phase_errors(reference, divider)
    outside = np.nonzero(np.abs(error) > window)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if len(reference) - first < edges:
        return float("nan")
    return float(reference[first])


# RUN
def default_gains(k_fine):
    """Register values of the gains in Hz, scaled by the fine LSB k_fine."""
    return {"kp": min(round(KP_HZ / k_fine * 256), 0xFFFF), "ki": min(round(KI_HZ / k_fine * 65536), 0xFFFF),
            "kp_acq": min(round(KP_ACQ_HZ / k_fine * 256), 0xFFFF),
            "ki_acq": min(round(KI_ACQ_HZ / k_fine * 65536), 0xFFFF), "acq_cycles": ACQ_CYCLES_DEFAULT,
            "ff_gain": min(round(F_REF / DCO_PHASES / A_FULL / k_fine * 65536), 0xFFFF)}


GAIN_REGISTERS = {"kp": KP, "ki": KI, "kp_acq": KP_ACQ, "ki_acq": KI_ACQ, "acq_cycles": ACQ_CYCLES,
                  "ff_gain": FF_GAIN}


def loop_params(fit, stop, time_step=TIME_STEP, threshold=VDD / 2, frame=0.0):
    params = {"f_frame": f"{frame:.6e}", "vdd": VDD, "f_band": f"{fit.f_band:.9e}", "k_fine": f"{fit.k_fine:.6e}",
              "coarse_step": f"{fit.coarse_step:.6e}", "band": int(fit.band), "theta_rest": f"{THETA_REST:.6f}",
              "tstep": f"{time_step:.4e}", "tstop": f"{stop:.6e}", "tgrid": f"{ANALOG_GRID:.3e}",
              "ref_threshold": f"{threshold:.4f}"}
    weights = fit.fine_weights or (-1.0,) + (0.0,) * (FINE_BITS - 1)
    params.update({f"weight{bit}": f"{weight:.6e}" for bit, weight in enumerate(weights)})
    params.update({name: f"{value:.3e}" for name, value in DELAYS.items()})
    return params


def step_time(cycle, shift):
    """Middle of the time in cycle when the reference and its moved copy are both low."""
    low = REF_DELAY + cycle * T_REF + T_REF / 2 + 20e-12 + shift
    return (low + REF_DELAY + (cycle + 1) * T_REF) / 2


def moved_reference(shift_cycle, shift):
    """Reference of the warm start: 250 MHz pulses that move later by shift in the low half of shift_cycle."""
    return (f"vearly ref_early 0 pulse(0 {VDD} {REF_DELAY:.4e} 20p 20p {T_REF / 2 - 20e-12:.4e} {T_REF:.4e})\n"
            f"vlate ref_late 0 pulse(0 {VDD} {REF_DELAY + shift:.6e} 20p 20p {T_REF / 2 - 20e-12:.4e} {T_REF:.4e})\n"
            f"bref ref_source 0 v = time < {step_time(shift_cycle, shift):.6e} ? v(ref_early) : v(ref_late)\n")


# MONITOR COUNTER
# The deck includes one of these as monitor.spice. Both count p0 rising edges behind a two-flop synchroniser of
# mon_en and clear at once on mon_clr, as model/moncount.v does, with q mon_delay after p0. An XSPICE flop's
# output follows its clock by clk_delay plus rise_delay or fall_delay (1 ns unless set).
#
# d_cosim drops an input that comes later in the same analog step than an input that changed an output, when the
# step reaches further than the instance's delay past it: the queued input is discarded while d_cosim has already
# recorded its new value, so it never reaches the counter. At the model bench's 10 ps step and the counter's 8 ps
# delay, a mon_en fall in the same fs as a p0 edge was lost at ff, the counter ran on through the settle cycles and
# the logic read 4095 for 4034 edges. The XSPICE flops are rolled back with the analog step and lose no input.
MONITORS = {
    "cosim": (
        "amonitor [mon_clr mon_en p0] [mon_q3 mon_q2 mon_q1 mon_q0] monitor\n"
        ".model monitor d_cosim simulation=\"./moncount_cosim.so\" delay={mon_delay} irreversible=4\n"),
    "native": (
        "amon_sync1 mon_en p0 null mon_clr mon_en1 null mon_sync\n"
        "amon_sync2 mon_en1 p0 null mon_clr mon_en2 null mon_sync\n"
        ".model mon_sync d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12"
        " ic=0\n"
        "amon_t1 [mon_en2 mon_q0] mon_t1 mon_and\n"
        "amon_t2 [mon_t1 mon_q1] mon_t2 mon_and\n"
        "amon_t3 [mon_t2 mon_q2] mon_t3 mon_and\n"
        ".model mon_and d_and rise_delay=1e-12 fall_delay=1e-12\n"
        "amon_q0 mon_en2 p0 null mon_clr mon_q0 null mon_bit\n"
        "amon_q1 mon_t1 p0 null mon_clr mon_q1 null mon_bit\n"
        "amon_q2 mon_t2 p0 null mon_clr mon_q2 null mon_bit\n"
        "amon_q3 mon_t3 p0 null mon_clr mon_q3 null mon_bit\n"
        ".model mon_bit d_tff clk_delay={mon_delay-1e-12} set_delay={mon_delay-1e-12} reset_delay={mon_delay-1e-12}"
        " rise_delay=1e-12 fall_delay=1e-12 ic=0\n"),
}


# CALIBRATION STOP
# The deck stops the run once cal_fail rises, and ngspice reports the breakpoint with a "doAnalyses" line that the
# log check would take for a failure. The report goes to stderr while the cosim messages sit in the stdout buffer,
# so it can land in the middle of a line. The pattern is therefore not anchored to a line, and it takes its last
# newline so that the split line is joined again (less any digits of that line that run into the breakpoint's
# number).
CAL_FAIL_STOP = re.compile(r"\d+ ?: condition met: stop\s+when v\(cal_fail_stop\) > 0\.5[ \t]*\n"
                           r"doAnalyses: pause requested[ \t]*\n\s*run simulation interrupted[ \t]*(?:\n|\Z)")


def calibration_failure(events):
    """Time at which cal_fail was first asserted, or None if it never was."""
    if "cal_fail" not in events:
        raise ModelError("the events hold no cal_fail")
    times, values = events["cal_fail"]
    high = np.nonzero(values == 1)[0]
    return float(times[high[0]]) if high.size else None


def libraries():
    found = [MODEL_BUILD / name for name in BLOCK_LIBRARIES] + [LOGIC_LIBRARY, MODEL_BUILD / "dco.osdi"]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise ModelError("missing build products (make model cosim): " + ", ".join(missing))
    return found[:-1], found[-1]


def simulate(folder, fit, regwrites_text, reference_text, stop, time_step=TIME_STEP, threshold=VDD / 2, frame=0.0,
             monitor="cosim", deck=DECK):
    """One run of the model deck (or of a copy of it that writes more), which ends early if cal_fail is asserted.
    Returns the events and the CPU seconds of ngspice.

    frame, where given, is the frequency of the DCO model's rotating frame (f_frame), for long steps. monitor picks
    the counter of MONITORS; "native" is needed wherever the step is longer than mon_delay."""
    if monitor not in MONITORS:
        raise ModelError(f"unknown monitor counter {monitor!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cosim, osdi = libraries()
    (folder / "regwrites.txt").write_text(regwrites_text)
    (folder / "reference.spice").write_text(reference_text)
    (folder / "monitor.spice").write_text(MONITORS[monitor])
    began = child_cpu()
    text = spice.run_deck(deck, folder, name="loop", params=loop_params(fit, stop, time_step, threshold, frame),
                          osdi=[osdi], extra_files=cosim, expected=CAL_FAIL_STOP)
    cpu = child_cpu() - began
    if "model_done = 1" not in text:
        raise ModelError(f"the model deck did not finish (see {folder / 'loop.log'})")
    events = read_vcd(folder / "events.vcd")
    stopped = len(CAL_FAIL_STOP.findall(text))
    if stopped > 1 or stopped and calibration_failure(events) is None:
        raise ModelError(f"the model deck stopped without cal_fail in its events (see {folder / 'loop.log'})")
    return events, cpu


def run_replay(folder, fit, regwrites_text, reference_text, stop):
    """The model deck driven by a given register-write file and reference source, to time stop.

    reference_text is one PWL source on node ref_source, which the deck thresholds at half its high level.
    Returns (events, cpu_s).
    """
    fit = as_fit(fit)
    levels = re.findall(r"pwl\s*\(([^)]*)\)", reference_text, re.IGNORECASE)
    if len(levels) != 1 or not reference_text.lstrip().lower().startswith("vref ref_source 0"):
        raise ModelError("the reference must be one source 'vref ref_source 0 pwl(...)'")
    try:
        values = np.array(levels[0].split(), dtype=float)
    except ValueError:
        raise ModelError("the reference PWL holds a value that is not a number") from None
    if values.size < 4 or values.size % 2:
        raise ModelError("the reference PWL is not a list of time and value pairs")
    high = float(np.max(values[1::2]))
    if not high > 0:
        raise ModelError("the reference never rises")
    if not stop > 0:
        raise ModelError(f"stop time {stop} is not positive")
    return simulate(folder, fit, regwrites_text, reference_text, stop, threshold=high / 2)


def run_model(folder, fit, spread=False, lock_cycles=LOCK_CYCLES, spread_cycles=SPREAD_CYCLES,
              profile_cycles=0, kp=None, ki=None, error=START_ERROR, gains=None, time_step=TIME_STEP):
    """Warm start at 4.000 GHz with a phase error, lock, then with spread hold mode at full depth.

    With profile_cycles the triangle profile runs instead of hold mode. gains holds register values by name
    (kp, ki, kp_acq, ki_acq, acq_cycles, ff_gain), each scaled from its value in Hz where it is left out.
    Returns locked (0/1), the settled fine code and integrator, the DCO frequency and the phase error at the end.
    """
    fit = as_fit(fit)
    folder = Path(folder)
    target = F_REF * RATIO
    preset = fit.preset(target)
    if not 0 <= preset <= 127:
        raise ModelError(f"fine preset {preset:.1f} is outside the fine range")
    values = default_gains(fit.k_fine)
    unknown = set(gains or {}) - set(values)
    if unknown:
        raise ModelError(f"unknown gains: {', '.join(sorted(unknown))}")
    values.update(gains or {})
    values.update({name: value for name, value in (("kp", kp), ("ki", ki)) if value is not None})

    # register writes
    first = RESET_CYCLES + 1
    writes = [(first + index, GAIN_REGISTERS[name], int(values[name])) for index, name in enumerate(GAIN_REGISTERS)]
    first += len(writes)
    writes += [(first, COARSE, fit.band), (first + 1, FINE_PRESET, round(preset * 256)),
               (first + 2, MON_WIN, MONITOR_WINDOW), (first + 3, CTRL, DCO_EN | LOOP_EN | FF_EN)]
    shift_cycle = first + 3 + START_CYCLES
    shift = start_error(target) - error
    lock_end = shift_cycle + lock_cycles
    if lock_cycles < 2 * MONITOR_WINDOW:
        raise ModelError(f"{lock_cycles} lock cycles leave no room for the monitor window")
    monitor_go = lock_end - MONITOR_WINDOW - 24
    writes.append((monitor_go, CTRL, DCO_EN | LOOP_EN | FF_EN | MON_GO))
    cycles = lock_end

    # The warm start stands for a loop already in lock, so rotation may start before lock is asserted.
    spread_control = DCO_EN | LOOP_EN | SPREAD_EN | FF_EN | ROT_UNLOCKED
    if spread and profile_cycles:
        writes.append((cycles, CTRL, spread_control))
        cycles += profile_cycles
    elif spread:
        writes.append((cycles, CTRL, spread_control | HOLD))
        cycles += spread_cycles
    cycles += 8
    reads = [(cycles - 6, INTEG), (cycles - 3, MON_COUNT_LO)]
    regwrites = register_writes(writes, cycles, reads, shift_cycle, shift)

    # simulation
    stop = REF_DELAY + cycles * T_REF + shift
    events, cpu = simulate(folder, fit, regwrites, moved_reference(shift_cycle, shift), stop, time_step)

    # figures
    events = read_vcd(folder / "events.vcd")
    reference = rising_edges(events["clk_ref"])
    divider = rising_edges(events["div"])
    dco = rising_edges(events["p0"])
    if len(reference) < cycles - 1:
        raise ModelError(f"{len(reference)} reference edges in a run of {cycles} cycles")
    hold = spread and not profile_cycles
    expected = target * (1 - DENSITY_FULL / DCO_PHASES / RATIO) if hold else target
    result = lock_figures(reference, divider, dco, expected)
    if spread and profile_cycles:
        error_all = phase_errors(reference[lock_end:], divider)
        result["locked"] = int(np.all(np.abs(error_all) <= LOCK_WINDOW))
        result["phase_error_max_ps"] = float(np.max(np.abs(error_all))) * 1e12
    lock_edges = reference[lock_end - SETTLE_CYCLES:lock_end]
    end_edges = reference[-SETTLE_CYCLES - 8:-8]
    after = reference[reference > step_time(shift_cycle, shift)]
    read_time = REF_DELAY + shift + (np.array([cycles - 5, cycles - 2]) + 0.75) * T_REF
    integ, count = bus_at(events, "reg_rdata", 16, read_time)
    if np.any(np.isnan([integ, count])):
        raise ModelError("the register port reads unknown values")
    result.update({
        "settled_fine": mean_code(events, "fine", 7, end_edges + T_REF / 4),
        "settled_fine_lock": mean_code(events, "fine", 7, lock_edges + T_REF / 4),
        "settled_integ": integ / 256,
        "monitor_count": count,
        "monitor_expected": MONITOR_WINDOW * RATIO,
        "lock_time_ns": (settle_time(after, divider) - after[0]) * 1e9,
        "settle_time_ns": (settle_time(after, divider, SETTLE_WINDOW) - after[0]) * 1e9,
        "start_error_ps": float(phase_errors(after[:1], divider)[0]) * 1e12,
        "preset": preset, "kp": values["kp"], "ki": values["ki"], "ff_gain": values["ff_gain"], "cpu_s": cpu})
    return result


def mean_code(events, prefix, width, instants):
    code = bus_at(events, prefix, width, instants)
    if np.any(np.isnan(code)):
        raise ModelError(f"{prefix} is unknown at the end of the run")
    return float(np.mean(code))


def start_error(target, theta_rest=THETA_REST):
    """Lag of the first divider edge behind its reference edge after a warm start.

    ph0 first rises (2*pi - theta)/w after dco_en, div_rst_n follows dco_en by exactly 64 DCO cycles,
    and the mux takes ph0 from its first falling edge after the release.
    """
    period = 1 / target
    first_rise = np.mod((2 * np.pi - theta_rest) / (2 * np.pi) * period + START_RAMP, period)
    first_fall = np.mod(first_rise - period / 2, period)
    return DELAYS["logic_delay"] + first_fall + period / 2 + DELAYS["mux_delay"] + DELAYS["div_delay"]


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(spice.bench_folder() / "model"))
    parser.add_argument("--f-band", type=float, default=3.9424e9)
    parser.add_argument("--k-fine", type=float, default=0.9e6)
    parser.add_argument("--coarse-step", type=float, default=67e6)
    parser.add_argument("--band", type=int, default=32)
    parser.add_argument("--spread", action="store_true")
    parser.add_argument("--lock-cycles", type=int, default=LOCK_CYCLES)
    parser.add_argument("--spread-cycles", type=int, default=SPREAD_CYCLES)
    parser.add_argument("--error", type=float, default=START_ERROR)
    parser.add_argument("--profile-cycles", type=int, default=0)
    parser.add_argument("--kp", type=int, help="Q8 gain, scaled from KP_HZ by default")
    parser.add_argument("--ki", type=int, help="Q16 gain, scaled from KI_HZ by default")
    options = parser.parse_args(argv)
    fit = Fit(options.f_band, options.k_fine, options.coarse_step, options.band)
    try:
        result = run_model(options.folder, fit, spread=options.spread, lock_cycles=options.lock_cycles,
                           spread_cycles=options.spread_cycles, profile_cycles=options.profile_cycles,
                           kp=options.kp, ki=options.ki, error=options.error)
    except (ModelError, spice.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
