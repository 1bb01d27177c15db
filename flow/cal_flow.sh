#!/bin/sh
# ----------------------------------------------------------------------------
# cal_flow.sh  Calibration logic through ORFS, timed at two corners
# ----------------------------------------------------------------------------

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a folder or set SIGNOFF_DIR}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow=${FLOW_HOME:-/opt/orfs/flow}
orfs="make -C $flow DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2"

fail() {
  echo "cal_flow: $1" >&2
  exit 1
}

# Flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
$orfs > "$work/flow.log" 2>&1 || fail "ORFS stopped, see $work/flow.log"

# Timing, one corner loaded at a time
for corner in slow fast; do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$($orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$liberty" ] || fail "no $variable in the flow settings"
  CAL_LIBERTY=$liberty CAL_RESULTS=$work/results/ihp-sg13g2/cal/base CAL_SDC=$root/flow/cal.sdc \
    sta -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 ||
    fail "OpenSTA stopped at the $corner corner, see $work/timing_$corner.log"
done

# Figures
python3 "$root/tools/cal_flow.py" "$work"
