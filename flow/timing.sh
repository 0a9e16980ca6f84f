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
  netlist) odb="$results/2_1_floorplan.odb" ;;
  *) echo "timing.sh: view must be routed or netlist, not $view"; exit 1 ;;
esac

# ONE LIBRARY CORNER AND ONE REFERENCE DUTY AT A TIME
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$($orfs -s "print-$key" | sed -n "s/^$key: //p")
  test -n "$libs" || { echo "no $key from the flow"; exit 1; }
  for duty in 40 60; do
    session="$work/timing_${corner}_$duty"
    TIMING_VIEW="$view" TIMING_LIBS="$libs" TIMING_ODB="$odb" TIMING_SPEF="$results/6_final.spef" \
    TIMING_SDC="$root/flow/constraint.sdc" TIMING_REF_DUTY="$duty" TIMING_APPLIED_SDC="$session.sdc" \
      /usr/bin/time -f "%e %U %S" -o "$session.time" \
      nice -n 10 openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$session.rpt" 2>&1 \
      || { tail -n 40 "$session.rpt"; exit 1; }
  done
done
