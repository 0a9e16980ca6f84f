"""Logic bench: the Icarus reset test of the loop logic, built and run in the bench's own folder."""

import re
import subprocess

from hubrotor import spice

RTL = sorted((spice.ROOT / "rtl").glob("*.sv"))
RESET_BENCH = spice.ROOT / "tests" / "logic" / "reset_tb.sv"


def run(command, folder):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, timeout=600)
    text = done.stdout.decode(errors="replace")
    (folder / f"{command[0]}.log").write_text(text)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command))} exited {done.returncode}:\n{text}")
    return text


def reset_unknown_outputs(folder):
    if not RTL or not RESET_BENCH.is_file():
        raise RuntimeError("the RTL or the reset bench is missing")
    image = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", "reset_tb",
         str(RESET_BENCH), *map(str, RTL)], folder)
    text = run(["vvp", "-n", str(image)], folder)
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the reset bench printed {len(found)} results:\n{text}")
    return int(found[0])


def main():
    folder = spice.bench_folder()
    print(f"reset_unknown_outputs = {reset_unknown_outputs(folder)}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "logic", (RuntimeError, subprocess.TimeoutExpired))
