"""Timing bench: the loop logic synthesised by the stock ORFS asap7 flow and timed as a netlist."""

import argparse
from pathlib import Path

from hubrotor import flow_report, spice
from hubrotor.benches.flow import print_timing, run_script

RUN_SCRIPT = spice.ROOT / "flow" / "synth.sh"
WORK = spice.ROOT / "build" / "timing"


def main():
    parser = argparse.ArgumentParser(prog="python3 -m hubrotor.benches.timing")
    parser.add_argument("--run", type=Path, help="read the reports of a finished run in this folder instead of "
                        "running synthesis")
    args = parser.parse_args()

    folder = spice.bench_folder()
    if args.run is None:
        run_script(RUN_SCRIPT, folder)
    figures = flow_report.read_netlist_run(args.run or WORK)

    print_timing(figures)
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    print(f"wall_s = {figures['wall_s']:.1f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "timing", (flow_report.FlowReportError,))
