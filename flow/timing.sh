#!/bin/sh
set -eu

# Usage: timing.sh routed|netlist WORK_HOME
root=$(cd "$(dirname "$0")/.." && pwd)
view=$1
work=$2
results="$work/results/asap7/hubrotor_logic/base"
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work"
case "$view" in
  routed) odb="$results/6_final.odb" ;;
  netlist) odb="$results/1_synth.odb" ;;
  *) echo "timing.sh: view must be routed or netlist, not $view"; exit 1 ;;
esac

# ONE LIBRARY CORNER AT A TIME
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$($orfs -s "print-$key" | sed -n "s/^$key: //p")
  test -n "$libs" || { echo "no $key from the flow"; exit 1; }
  TIMING_VIEW="$view" TIMING_LIBS="$libs" TIMING_ODB="$odb" TIMING_SPEF="$results/6_final.spef" \
  TIMING_SDC="$root/flow/constraint.sdc" TIMING_APPLIED_SDC="$work/timing_$corner.sdc" \
    /usr/bin/time -f "%e %U %S" -o "$work/timing_$corner.time" \
    nice -n 10 openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.rpt" 2>&1 \
    || { tail -n 40 "$work/timing_$corner.rpt"; exit 1; }
done
