import os
import shutil
import subprocess
from pathlib import Path

import pytest

SDC = Path(__file__).parents[1] / "flow" / "constraint.sdc"

# Every SDC command is recorded by Tcl's unknown handler, one line each, and an object query returns its pattern.
RECORDER = """
proc unknown {args} {
  set name [lindex $args 0]
  if {[string match get_* $name]} { return [lindex $args end] }
  puts [list {*}$args]
}
source [lindex $argv 0]
"""


def commands(duty=None, sdc=SDC):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is needed to read the constraints")
    environment = {key: value for key, value in os.environ.items() if key != "TIMING_REF_DUTY"}
    if duty is not None:
        environment["TIMING_REF_DUTY"] = str(duty)
    done = subprocess.run(["tclsh", "/dev/stdin", str(sdc)], input=RECORDER, env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stderr)
    return [[word.strip("{}") for word in line.split()] for line in done.stdout.splitlines()]


def option(command, name):
    return float(command[command.index(name) + 1])


def ref_clock(lines):
    clocks = [line for line in lines if line[0] == "create_clock" and line[-1] == "clk_ref"]
    assert len(clocks) == 1
    clock = clocks[0]
    start = clock.index("-waveform") + 1
    return option(clock, "-period"), float(clock[start]), float(clock[start + 1])


def setup_uncertainty(lines, launch, capture):
    """Setup uncertainty of a transfer from the launch edge to the capture edge of clk_ref (rise or fall)."""
    for line in lines:
        if line[0] == "set_clock_uncertainty" and "-setup" in line and f"-{launch}_from" in line:
            if f"-{capture}_to" in line:
                return option(line, "-setup")
    plain = [line for line in lines if line[0] == "set_clock_uncertainty" and "-setup" in line
             and not any(word.endswith(("_from", "_to")) for word in line)]
    assert len(plain) == 1
    return option(plain[0], "-setup")


def early_delay(lines, bound):
    delays = [line for line in lines if line[0] == "set_input_delay" and line[-1] == "early" and bound in line]
    assert len(delays) == 1
    return option(delays[0], bound)


# REFERENCE WAVEFORM
@pytest.mark.parametrize("duty, fall", [(None, 2000), (40, 1600), (60, 2400)])
def test_ref_waveform(duty, fall):
    assert ref_clock(commands(duty)) == (4000, 0, fall)


def test_sessions_keep_jitter_alone():
    for duty in (40, 60):
        lines = commands(duty)
        for launch, capture in (("rise", "fall"), ("fall", "rise"), ("rise", "rise")):
            assert setup_uncertainty(lines, launch, capture) == 20


# The flow's 50 % clock with its added uncertainty must leave each half-cycle path no more time than the
# tighter duty limit does, and exactly as much, so it neither hides a miss nor asks for more than needed.
def test_flow_clock_covers_both_duty_limits():
    flow = commands()
    period, _, fall = ref_clock(flow)
    flow_rise_to_fall = fall - setup_uncertainty(flow, "rise", "fall")
    flow_fall_to_rise = period - fall - setup_uncertainty(flow, "fall", "rise")
    limits_rise_to_fall, limits_fall_to_rise = [], []
    for duty in (40, 60):
        lines = commands(duty)
        period, _, fall = ref_clock(lines)
        limits_rise_to_fall.append(fall - setup_uncertainty(lines, "rise", "fall"))
        limits_fall_to_rise.append(period - fall - setup_uncertainty(lines, "fall", "rise"))
    assert flow_rise_to_fall == min(limits_rise_to_fall) == 1580
    assert flow_fall_to_rise == min(limits_fall_to_rise) == 1580


# DETECTOR INPUT
def test_early_window_with_skew():
    lines = commands(40)
    assert early_delay(lines, "-max") == 1350
    assert early_delay(lines, "-min") == 450
    _, _, fall = ref_clock(lines)
    assert early_delay(lines, "-max") < fall - setup_uncertainty(lines, "rise", "fall")


def test_loads_from_fins():
    loads = {line[-1]: float(line[1]) for line in commands() if line[0] == "set_load"}
    assert loads["coarse[5]"] == pytest.approx(160 * 0.11 + 1.0)
    assert loads["fine[0]"] == pytest.approx(4 * 0.11 + 1.0)
    assert loads["coarse[5]"] > loads["coarse[4]"] > loads["coarse[0]"]


# GARBLED SETTINGS
def test_garbled_duty_fails():
    with pytest.raises(RuntimeError):
        commands("forty")


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(RuntimeError):
        commands(40, tmp_path / "constraint.sdc")
