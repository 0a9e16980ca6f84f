#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/timing"
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1"

rm -rf "$work"
mkdir -p "$work"
cd "$root"

# SYNTHESIS
/usr/bin/time -f "%e %U %S" -o "$work/synth.time" nice -n 10 $orfs synth > "$work/synth.log" 2>&1 \
  || { tail -n 40 "$work/synth.log"; exit 1; }

# NETLIST TIMING
# Ideal clocks and no wires: this catches constraint slips and logic depth in a few minutes, while the
# routed timing stays with the flow bench.
"$root/flow/timing.sh" netlist "$work"
