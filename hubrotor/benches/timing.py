"""Timing bench: the loop logic synthesised by the stock ORFS asap7 flow and timed as a netlist."""

import argparse
import subprocess
from pathlib import Path

from hubrotor import flow_report, spice

RUN_SCRIPT = spice.ROOT / "flow" / "synth.sh"
WORK = spice.ROOT / "build" / "timing"


def run_synthesis(folder):
    done = subprocess.run([str(RUN_SCRIPT)], cwd=spice.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL)
    text = done.stdout.decode(errors="replace")
    (folder / "synth.sh.log").write_text(text)
    if done.returncode != 0:
        raise flow_report.FlowReportError(f"{RUN_SCRIPT} exited {done.returncode}:\n{text}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m hubrotor.benches.timing")
    parser.add_argument("--run", type=Path, help="read the reports of a finished run in this folder instead of "
                        "running synthesis")
    args = parser.parse_args()

    folder = spice.bench_folder()
    if args.run is None:
        run_synthesis(folder)
    figures = flow_report.read_netlist_run(args.run or WORK)

    for corner, timing in figures["corners"].items():
        print(f"setup_slack_{corner}_ns = {timing['setup']['slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing['hold']['slack_ns']:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:g}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    print(f"wall_s = {figures['wall_s']:.1f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "timing", (flow_report.FlowReportError,))
