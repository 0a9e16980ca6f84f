#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
results="$work/results/asap7/hubrotor_logic/base"
# The detailed router takes four fifths of the run and scales with threads: on one it took 43 minutes.
threads=${FLOW_THREADS:-4}
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=$threads"

# A run always starts from an empty folder, so that no stage of an earlier run is reused
rm -rf "$work"
mkdir -p "$work"
cd "$root"

# LAYOUT
# The flow shares the machine with the benches, so it runs at a low priority.
/usr/bin/time -f "%e %U %S" -o "$work/flow.time" nice -n 10 $orfs finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log"; exit 1; }

# TIMING OF THE ROUTED DESIGN
"$root/flow/timing.sh" routed "$work"
