#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:?}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
results=$work/results/sky130hd/readout/base
reports=$work/reports/sky130hd/readout/base

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# PLACE AND ROUTE
# The flow runs from the run folder, so nothing is written under FLOW_HOME.
cd "$out"
if ! orfs finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: ORFS stopped, see $out/flow.log" >&2
  exit 1
fi

# ROUTER VIOLATIONS
drc=$reports/5_route_drc.rpt
if [ ! -f "$drc" ]; then
  echo "flow: no detailed-route DRC report at $drc" >&2
  exit 1
fi
violations=$(grep -c '^ *violation type:' "$drc" || true)
if [ "$violations" -eq 0 ] && [ -s "$drc" ]; then
  echo "flow: $drc holds no violation that this script can read" >&2
  exit 1
fi

# TIMING AT EACH CORNER
# Every session reads the flow's own Liberty for its corner and the SPEF that
# the final step extracted with the platform's RCX rules.
for corner in slow fast; do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$(orfs --no-print-directory "print-$variable" | sed -n "s/^$variable: //p")
  if [ -z "$liberty" ]; then
    echo "flow: the flow names no $variable" >&2
    exit 1
  fi
  if ! TIMING_CORNER=$corner TIMING_LIBERTY=$liberty \
      TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
      TIMING_SDC=$out/timing_$corner.sdc DECIMATOR_SDC=$root/flow/decimator.sdc \
      openroad -exit -no_init -no_splash -threads 2 "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1; then
    tail -n 30 "timing_$corner.log" >&2
    echo "flow: timing at the $corner corner stopped, see $out/timing_$corner.log" >&2
    exit 1
  fi
done

# FIGURES
figure() {
  sed -n "s/^$1 = \([-+0-9.eE]*\)$/\1/p" "$2" | grep . || { echo "flow: no $1 in $2" >&2; return 1; }
}

for corner in slow fast; do
  for check in setup hold; do
    name=${check}_slack_${corner}_ns
    value=$(figure "$name" "timing_$corner.log")
    echo "$name = $value"
  done
done
echo "route_violations = $violations"

slow=$(figure derate_pct timing_slow.log)
fast=$(figure derate_pct timing_fast.log)
echo "derate_pct = $(echo "$slow $fast" | awk '{print ($1 < $2) ? $1 : $2}')"
