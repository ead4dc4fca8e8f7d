#!/bin/bash
# Sequencer through the stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/seq_flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${SEQ_FLOW_CORES:-1}

for tool in yosys openroad klayout python3; do
  command -v $tool > /dev/null || { echo "seq_flow: $tool is not on the path" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "seq_flow: no flow at $flow_home" >&2; exit 1; }

# Run the flow from a clean work folder
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"
echo "seq_flow: running the flow in $work on $cores core(s)"
make_args=(-C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" SEQ_ROOT="$root"
  WORK_HOME="$work" NUM_CORES="$cores" FLOW_VARIANT=base)
if ! make "${make_args[@]}" finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "seq_flow: the flow failed, see $out/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

# Time the routed block at each library alone
platform=$flow_home/platforms/ihp-sg13g2
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "seq_flow: timing at the $corner library"
  if ! SEQ_LIB=$lib SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef \
      SEQ_SDC=$root/flow/constraint.sdc \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1; then
    tail -n 20 "$out/sta_$corner.log" >&2
    echo "seq_flow: timing at $corner failed" >&2
    exit 1
  fi
done

# Print the figures from the reports
python3 "$root/flow/seq_report.py" --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
  --slow "$out/sta_slow.log" --fast "$out/sta_fast.log"
