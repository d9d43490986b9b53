#!/usr/bin/env bash
set -euo pipefail

export VMPS_ROOT=$PWD
work=${SIGNOFF_DIR:?run this bench through signoff, or set SIGNOFF_DIR}
orfs=$work/orfs
results=$orfs/results/sky130hd/vmps_ctrl/base
logs=$orfs/logs/sky130hd/vmps_ctrl/base

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$VMPS_ROOT/benches/flow/config.mk" WORK_HOME="$orfs" \
     NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ROUTING VIOLATIONS
violations=$(sed -n 's/.*Number of violations = \([0-9]\+\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [ -z "$violations" ]; then
  echo "error: no violation count in $logs/5_2_route.log" >&2
  exit 1
fi

# SLACK, ONE CORNER AT A TIME
# Every figure is the worst over both corners, read with the 5% derate on the final database.
slacks=()
for corner in slow fast; do
  case $corner in
    slow) lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  cat > "$work/slack_$corner.tcl" <<TCL
read_db $results/6_final.odb
read_liberty $lib
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $VMPS_ROOT/benches/flow/vmps_ctrl.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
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
