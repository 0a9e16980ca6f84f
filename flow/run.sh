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

# TIMING AT ONE CORNER AT A TIME
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$($orfs -s "print-$key" | sed -n "s/^$key: //p")
  test -n "$libs" || { echo "no $key from the flow"; exit 1; }
  TIMING_LIBS="$libs" TIMING_ODB="$results/6_final.odb" TIMING_SPEF="$results/6_final.spef" \
  TIMING_SDC="$root/flow/constraint.sdc" TIMING_APPLIED_SDC="$work/timing_$corner.sdc" \
    /usr/bin/time -f "%e %U %S" -o "$work/timing_$corner.time" \
    nice -n 10 openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.rpt" 2>&1 \
    || { tail -n 40 "$work/timing_$corner.rpt"; exit 1; }
done
