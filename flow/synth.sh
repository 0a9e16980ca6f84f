#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/timing"
results="$work/results/asap7/hubrotor_logic/base"
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1"

rm -rf "$work"
mkdir -p "$work"
cd "$root"

# SYNTHESIS AND THE FLOW'S FIRST REPAIR
# The floorplan step sizes the gates against the SDC, with no placement and no wires. Timed straight from
# synthesis, the reset net and other high-fanout nets are left on single small drivers, and their paths
# miss by nanoseconds that say nothing about the routed block.
/usr/bin/time -f "%e %U %S" -o "$work/synth.time" nice -n 10 $orfs "$results/2_1_floorplan.odb" > "$work/synth.log" 2>&1 \
  || { tail -n 40 "$work/synth.log"; exit 1; }

# NETLIST TIMING
# Ideal clocks and no wires: this catches constraint slips and logic depth in about a minute, while the
# routed timing stays with the flow bench.
"$root/flow/timing.sh" netlist "$work"
