"""Logic bench: the Verilator loop bench and the Icarus reset test, run in the bench's own folder."""

import os
import re
import resource
import subprocess
from pathlib import Path

from hubrotor import spice

RTL = sorted((spice.ROOT / "rtl").glob("*.sv"))
RESET_BENCH = spice.ROOT / "tests" / "logic" / "reset_tb.sv"
LOOP_BENCH = Path(os.environ.get("HUBROTOR_LOGIC_BENCH",
                                 spice.ROOT / "build" / "logic_bench" / "hubrotor_logic_bench"))
LOOP_FIGURES = ("failures", "cases", "cal_fail_flagged", "hop_lock_losses")
LOOP_MEASURES = ("hop_phase_error_max_ps", "hop_run_phase_error_max_ps")
CASES = spice.ROOT / "tests" / "cases" / "logic"

FIGURE = re.compile(r"^(\w+) = (.*)$", re.MULTILINE)
CASE = re.compile(r"^case (.+): (pass|fail)$", re.MULTILINE)


class LogicBenchError(RuntimeError):
    pass


def run(command, folder, failed_checks=False):
    """Output of command. With failed_checks, exit status 1 is taken as the bench's own report of failed
    checks, whose counts the output must then show."""
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL)
    text = done.stdout.decode(errors="replace")
    (folder / f"{Path(command[0]).name}.log").write_text(text)
    if done.returncode != 0 and not (failed_checks and done.returncode == 1):
        raise LogicBenchError(f"{' '.join(map(str, command))} exited {done.returncode}:\n{text}")
    return text, done.returncode


def printed(text, names, value_pattern, convert, kind):
    """The figures `name = value` of names, each printed exactly once with a value that value_pattern matches."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise LogicBenchError(f"{name} is printed twice")
        if not re.fullmatch(value_pattern, value.strip()):
            raise LogicBenchError(f"{name} = {value} is not {kind}")
        found[name] = convert(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicBenchError("missing figures: " + ", ".join(missing))
    return found


def figures(text, names):
    """The integer figures `name = N` of names, each printed exactly once."""
    return printed(text, names, r"\d+", int, "a count")


def measures(text, names):
    """The figures `name = X` of names, each printed exactly once as a finite number that is not negative."""
    return printed(text, names, r"\d+(\.\d+)?", float, "a number")


def loop_results(text, status=0):
    """Figures of the loop bench, checked against its own case lines and its exit status, which is 1 exactly
    when a case failed."""
    result = figures(text, LOOP_FIGURES)
    if (status != 0) != (result["failures"] > 0):
        raise LogicBenchError(f"exit status {status} against failures = {result['failures']}")
    cases = CASE.findall(text)
    if len(cases) != result["cases"]:
        raise LogicBenchError(f"{len(cases)} case lines against cases = {result['cases']}")
    failed = [name for name, verdict in cases if verdict == "fail"]
    if bool(failed) != (result["failures"] > 0):
        raise LogicBenchError(f"failed cases {failed} against failures = {result['failures']}")
    if result["cal_fail_flagged"] > 1:
        raise LogicBenchError(f"cal_fail_flagged = {result['cal_fail_flagged']} is not 0 or 1")
    result.update(measures(text, LOOP_MEASURES))
    return result


def loop_bench(folder):
    if not LOOP_BENCH.is_file():
        raise LogicBenchError(f"{LOOP_BENCH} is missing (make build)")
    return loop_results(*run([str(LOOP_BENCH), "--cases", str(CASES)], folder, failed_checks=True))


def reset_unknown_outputs(folder):
    if not RTL or not RESET_BENCH.is_file():
        raise LogicBenchError("the RTL or the reset bench is missing")
    image = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", "reset_tb",
         str(RESET_BENCH), *map(str, RTL)], folder)
    text, _ = run(["vvp", "-n", str(image)], folder)
    return figures(text, ("reset_unknown_outputs",))["reset_unknown_outputs"]


def main():
    folder = spice.bench_folder()
    result = loop_bench(folder)
    result["reset_unknown_outputs"] = reset_unknown_outputs(folder)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in result.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "logic", (LogicBenchError,))
