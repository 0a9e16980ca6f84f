"""Step-by-step model of the transistor loop window: bang-bang decisions, the window's PI gains and the delay
from a decision to the code that acts on it."""

import argparse

import numpy as np

from hubrotor import measure

T_REF = 4e-9
F_TARGET = 4e9


class StepError(ValueError):
    pass


def window(kp_hz, ki_hz, start_error, frequency_error_ppm, delay=2.0, cycles=12, substeps=40, lsb_hz=0.0,
           fraction=0.0, detector_offset=0.0):
    """Phase error at each reference edge of the window and the decisions taken there.

    The phase error is the divider edge less the reference edge, so a negative error is a divider ahead. The
    decision on edge n reaches the code delay - 1 cycles later (1 with today's logic, which takes the decision on
    edge n + 1 and updates the code there; 0.5 with the code register on the falling edge). The code then holds
    kp_hz * d[n] plus the integral ki_hz * sum(d) until the next decision reaches it, on top of the preset's error
    frequency_error_ppm. With lsb_hz the code is dithered to whole LSBs as the PI filter does, by first-order
    error feedback on the fraction, starting from the preset's fraction. Returns (errors, decisions), with
    cycles + 1 of each."""
    values = np.array([kp_hz, ki_hz, start_error, frequency_error_ppm, delay, lsb_hz, fraction], dtype=float)
    if not np.all(np.isfinite(values)):
        raise StepError(f"inputs must be finite numbers, not {values}")
    if not 1.0 <= delay <= 3.0:
        raise StepError(f"the delay must lie between 1 and 3 cycles, not {delay}")
    if lsb_hz < 0 or not 0 <= fraction < 1:
        raise StepError(f"the LSB must not be negative and the fraction must lie in [0, 1), not {lsb_hz}, {fraction}")
    if cycles < 1 or substeps < 2:
        raise StepError("the window needs at least one cycle and two steps a cycle")

    offset = frequency_error_ppm * 1e-6 * F_TARGET
    error, code, integral, residue = float(start_error), 0.0, 0.0, 0.0
    errors, decisions, arriving = [], [], []
    for edge in range(cycles + 1):
        errors.append(error)
        decision = 1 if error > detector_offset else -1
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
                    exact = fraction + target / lsb_hz + residue
                    whole = np.floor(exact)
                    residue = exact - whole
                    code = (whole - fraction) * lsb_hz
                else:
                    code = target
            error -= (offset + code) / F_TARGET * T_REF / substeps
    return np.array(errors), np.array(decisions)


def passes(errors, decisions):
    """The lock rule's phase conditions (measure.phase_checks) on a window. The decision on the last edge acts
    after the window, so the rule does not count it."""
    checks, _ = measure.phase_checks(errors, np.asarray(decisions)[:-1])
    return all(checks.values())


def pass_rate(kp_hz, ki_hz, delay, start_errors, frequency_errors, cycles=12, lsb_hz=0.0, fractions=(0.0,),
              detector_offset=0.0):
    """Share of the grid of start errors, preset errors (ppm) and preset fractions whose window passes."""
    results = [passes(*window(kp_hz, ki_hz, start, ppm, delay, cycles, lsb_hz=lsb_hz, fraction=fraction,
                              detector_offset=detector_offset))
               for start in start_errors for ppm in frequency_errors for fraction in fractions]
    if not results:
        raise StepError("the grid is empty")
    return float(np.mean(results))


def main(argv=None):
    parser = argparse.ArgumentParser(description="pass rate of the transistor window's lock rule")
    parser.add_argument("--kp", type=float, default=3e6, help="proportional step in Hz")
    parser.add_argument("--ki", type=float, default=0.15e6, help="integral step in Hz")
    parser.add_argument("--lsb", type=float, default=1.5e6, help="fine LSB in Hz for the dithered rows")
    parser.add_argument("--cycles", type=int, default=12)
    options = parser.parse_args(argv)

    # the transistor runs start 9.4 to 10.0 ps behind and their moved fit leaves tens of ppm
    starts = -np.linspace(8e-12, 12e-12, 9)
    ppms = np.linspace(-300, 300, 25)
    fractions = np.arange(10) / 10
    print("| delay, cycles | code | pass rate |")
    print("|---|---|---|")
    for delay in (2.0, 1.5):
        rate = pass_rate(options.kp, options.ki, delay, starts, ppms, options.cycles)
        print(f"| {delay:g} | exact | {rate * 100:.1f} % |")
        rate = pass_rate(options.kp, options.ki, delay, starts, ppms, options.cycles, options.lsb, fractions)
        print(f"| {delay:g} | dithered, {options.lsb / 1e6:g} MHz LSB | {rate * 100:.1f} % |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
