"""Step-by-step model of the transistor loop window: bang-bang decisions, the window's PI gains and the delay
from a decision to the code that acts on it."""

import argparse

import numpy as np

from hubrotor import measure

T_REF = 4e-9
F_TARGET = 4e9

# DETECTOR OFFSETS
# bbpd bench on the retiming chain of stacked 20 nm gates (schematic, commit 2f224c4), in seconds
DETECTOR_OFFSETS = {"tt": 0.611e-12, "ss": -0.793e-12, "ff": 1.516e-12}


class StepError(ValueError):
    pass


def window(kp_hz, ki_hz, start_error, frequency_error_ppm, delay=1.5, cycles=12, substeps=40, lsb_hz=0.0,
           fraction=0.0, detector_offset=0.0, residue=None):
    """Phase error at each reference edge of the window and the decisions taken there.

    The phase error is the divider edge less the reference edge, so a negative error is a divider ahead. The
    decision on edge n first moves the error on edge n + delay - 1 (1.5 with the code register on the falling
    edge, 2 with a code register on the next rising edge). The code then holds kp_hz * d[n] plus the integral
    ki_hz * sum(d) until the next decision reaches it, on top of the preset's error frequency_error_ppm. With
    lsb_hz the code is dithered to whole LSBs as the PI filter does, by first-order error feedback on the
    fraction, starting from the preset's fraction. The detector calls the divider late once the error exceeds
    detector_offset. residue, where given, is the rotation residue at each edge, which moves the divider edge
    and so the error that the detector sees. Returns (errors, decisions), with cycles + 1 of each, the errors
    including the residue."""
    values = np.array([kp_hz, ki_hz, start_error, frequency_error_ppm, delay, lsb_hz, fraction, detector_offset],
                      dtype=float)
    if not np.all(np.isfinite(values)):
        raise StepError(f"inputs must be finite numbers, not {values}")
    if not 1.0 <= delay <= 3.0:
        raise StepError(f"the delay must lie between 1 and 3 cycles, not {delay}")
    if lsb_hz < 0 or not 0 <= fraction < 1:
        raise StepError(f"the LSB must not be negative and the fraction must lie in [0, 1), not {lsb_hz}, {fraction}")
    if cycles < 1 or substeps < 2:
        raise StepError("the window needs at least one cycle and two steps a cycle")
    residue = np.zeros(cycles + 1) if residue is None else np.asarray(residue, dtype=float)
    if residue.shape != (cycles + 1,) or not np.all(np.isfinite(residue)):
        raise StepError(f"the residue needs {cycles + 1} finite values")

    offset = frequency_error_ppm * 1e-6 * F_TARGET
    error, code, integral, dither = float(start_error), 0.0, 0.0, 0.0
    errors, decisions, arriving = [], [], []
    for edge in range(cycles + 1):
        seen = error + residue[edge]
        errors.append(seen)
        decision = 1 if seen > detector_offset else -1
        decisions.append(decision)
        integral += ki_hz * decision
        arriving.append((edge + delay - 1, kp_hz * decision + integral))
        if edge == cycles:
            break
        for step in range(substeps):
            now = edge + (step + 0.5) / substeps
            while arriving and arriving[0][0] <= now:
                target = arriving.pop(0)[1]
                if lsb_hz:
                    # the code in LSBs around the preset, its fraction carried to the next update
                    exact = fraction + target / lsb_hz + dither
                    whole = np.floor(exact)
                    dither = exact - whole
                    code = (whole - fraction) * lsb_hz
                else:
                    code = target
            error -= (offset + code) / F_TARGET * T_REF / substeps
    return np.array(errors), np.array(decisions)


def passes(errors, decisions, residue=None):
    """The lock rule's phase conditions (measure.phase_checks) on a window, net of the rotation residue where
    given. The decision on the last edge acts after the window, so the rule does not count it."""
    checks, _ = measure.phase_checks(errors, np.asarray(decisions)[:-1], residue=residue)
    return all(checks.values())


# loop_spread writes hold two cycles after closing, and the residue that its bench rebuilds from the rotations
# stands from edge 6 on (register write, profile to A_max, first carry)
HOLD_RESIDUE_AFTER = 5


def rotation_residue(state, cycles, hold_after=HOLD_RESIDUE_AFTER, density=0.8):
    """Rotation residue at each edge of a window that enters hold after hold_after cycles, with the modulator's
    accumulator at state (a share of one rotation) there, centred on its mean over the edges in hold."""
    if not 0 <= state < 1 or not 0 < density < 1 or not 0 <= hold_after < cycles - 3:
        raise StepError(f"state {state}, density {density} or hold entry {hold_after} out of range")
    accumulator = np.mod(state + density * np.arange(cycles - hold_after), 1.0)
    residue = np.zeros(cycles + 1)
    residue[hold_after + 1:] = (accumulator - accumulator.mean()) * T_REF / 16 / 10
    return residue


def pass_rate(kp_hz, ki_hz, delay, start_errors, frequency_errors, cycles=12, lsb_hz=0.0, fractions=(0.0,),
              detector_offset=0.0, states=None):
    """Share of the grid of start errors, preset errors (ppm), preset fractions and, at full depth, modulator
    states whose window passes."""
    residues = [None] if states is None else [rotation_residue(state, cycles) for state in states]
    results = [passes(*window(kp_hz, ki_hz, start, ppm, delay, cycles, lsb_hz=lsb_hz, fraction=fraction,
                              detector_offset=detector_offset, residue=residue), residue)
               for start in start_errors for ppm in frequency_errors for fraction in fractions
               for residue in residues]
    if not results:
        raise StepError("the grid is empty")
    return float(np.mean(results))


def main(argv=None):
    parser = argparse.ArgumentParser(description="pass rate of the transistor window's lock rule")
    parser.add_argument("--kp", type=float, default=2e6, help="proportional step in Hz, spread off")
    parser.add_argument("--ki", type=float, default=0.1e6, help="integral step in Hz, spread off")
    parser.add_argument("--kp-spread", type=float, default=1e6, help="proportional step in Hz at full depth")
    parser.add_argument("--ki-spread", type=float, default=0.0125e6, help="integral step in Hz at full depth")
    parser.add_argument("--lsb", type=float, default=1.5e6, help="fine LSB in Hz for the dithered rows")
    parser.add_argument("--cycles", type=int, default=12)
    parser.add_argument("--spread-cycles", type=int, default=11)
    options = parser.parse_args(argv)

    # a settled start: within 50 ppm, ten preset fractions, and in loop_spread within 2 ps and ten modulator states
    ppms = np.linspace(-50, 50, 11)
    fractions = np.arange(10) / 10
    starts = -np.linspace(8e-12, 12e-12, 9)
    in_phase = np.linspace(-2e-12, 2e-12, 5)
    states = np.arange(10) / 10
    print("| corner | detector offset | loop, exact code | loop, dithered | loop_spread, dithered |")
    print("|---|---|---|---|---|")
    for corner, detector in DETECTOR_OFFSETS.items():
        exact = pass_rate(options.kp, options.ki, 1.5, starts, ppms, options.cycles, detector_offset=detector)
        dithered = pass_rate(options.kp, options.ki, 1.5, starts, ppms, options.cycles, options.lsb, fractions,
                             detector)
        spread = pass_rate(options.kp_spread, options.ki_spread, 1.5, in_phase, ppms, options.spread_cycles,
                           options.lsb, fractions, detector, states)
        print(f"| {corner} | {detector * 1e12:+.2f} ps | {exact * 100:.1f} % | {dithered * 100:.1f} % "
              f"| {spread * 100:.1f} % |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
