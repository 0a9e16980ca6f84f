"""Flow bench: the loop logic through the stock ORFS asap7 flow, timed one library corner at a time."""

import argparse
import subprocess
from pathlib import Path

from hubrotor import flow_report, spice

RUN_SCRIPT = spice.ROOT / "flow" / "run.sh"
WORK = spice.ROOT / "build" / "flow"


def run_script(script, folder):
    """Run one of the flow's shell scripts from the project's root, its output kept beside the bench's figures."""
    done = subprocess.run([str(script)], cwd=spice.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL)
    text = done.stdout.decode(errors="replace")
    (folder / f"{script.name}.log").write_text(text)
    if done.returncode != 0:
        raise flow_report.FlowReportError(f"{script} exited {done.returncode}:\n{text}")


def print_timing(figures):
    for corner, timing in figures["corners"].items():
        print(f"setup_slack_{corner}_ns = {timing['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing['hold_slack_ns']:.4f}")
    for duty, timing in figures["duties"].items():
        print(f"setup_slack_duty{duty}_ns = {timing['setup_slack_ns']:.4f}")
        print(f"hold_slack_duty{duty}_ns = {timing['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:g}")
    for check in ("setup", "hold"):
        path = figures[f"{check}_path"]
        corner, duty = figures[f"{check}_session"]
        print(f"# worst {check} path at {corner}, {duty} % duty: {path['start']} to {path['end']}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m hubrotor.benches.flow")
    parser.add_argument("--run", type=Path, help="read the reports of a finished run in this folder, "
                        "the flow's WORK_HOME, instead of running the flow")
    args = parser.parse_args()

    folder = spice.bench_folder()
    if args.run is None:
        run_script(RUN_SCRIPT, folder)
    figures = flow_report.read_run(args.run or WORK)

    print_timing(figures)
    print(f"route_violations = {figures['route_violations']}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"utilisation_pct = {figures['utilisation_pct']:g}")
    for corner, power in figures["power_corners_mw"].items():
        print(f"power_{corner}_mw = {power:.3f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    print(f"wall_s = {figures['wall_s']:.1f}")
    return 0


if __name__ == "__main__":
    spice.run_bench(main, "flow", (flow_report.FlowReportError,))
