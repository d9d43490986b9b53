#!/usr/bin/env bash
set -euo pipefail

export VMPS_ROOT=$PWD
work=${SIGNOFF_DIR:?run this bench through signoff, or set SIGNOFF_DIR}
orfs=$work/orfs
results=$orfs/results/sky130hd/vmps_ctrl/base
logs=$orfs/logs/sky130hd/vmps_ctrl/base
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$VMPS_ROOT/benches/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2)

# FLOW
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ROUTING VIOLATIONS
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": \([0-9]\+\).*/\1/p' "$logs/5_2_route.json")
if [ -z "$violations" ]; then
  echo "error: no violation count in $logs/5_2_route.json" >&2
  exit 1
fi

# SLACK, ONE CORNER AT A TIME
# Every figure is the worst over both corners, read with the 5% derate on the final database.
slacks=()
for corner in slow fast; do
  lib=$("${flow[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z]*_LIB_FILES: //p')
  if [ ! -f "$lib" ]; then
    echo "error: the flow's $corner corner names no single Liberty file ($lib)" >&2
    exit 1
  fi
  cat > "$work/slack_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $VMPS_ROOT/benches/flow/vmps_ctrl.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL
  openroad -no_init -no_splash -exit "$work/slack_$corner.tcl" > "$work/slack_$corner.log" 2>&1 || {
    tail -n 20 "$work/slack_$corner.log" >&2
    echo "error: timing at the $corner corner failed, see $work/slack_$corner.log" >&2
    exit 1
  }
  unchecked=$(sed -n '/^check_setup begin$/,/^check_setup end$/p' "$work/slack_$corner.log" | sed '1d;$d')
  if [ -n "$unchecked" ] || ! grep -q '^check_setup end$' "$work/slack_$corner.log"; then
    echo "error: the constraints leave paths unchecked at the $corner corner: $unchecked" >&2
    exit 1
  fi
  setup=$(sed -n 's/^setup \(-\?[0-9.]\+\)$/\1/p' "$work/slack_$corner.log")
  hold=$(sed -n 's/^hold \(-\?[0-9.]\+\)$/\1/p' "$work/slack_$corner.log")
  if [ -z "$setup" ] || [ -z "$hold" ]; then
    echo "error: no slack in $work/slack_$corner.log" >&2
    exit 1
  fi
  echo "$corner corner: setup slack $setup ns, hold slack $hold ns"
  slacks+=("$setup $hold")
done

echo "route_violations = $violations"
printf '%s\n' "${slacks[@]}" | awk '
  NR == 1 || $1 < setup { setup = $1 }
  NR == 1 || $2 < hold { hold = $2 }
  END { printf "setup_slack_ns = %s\nhold_slack_ns = %s\n", setup, hold }'
