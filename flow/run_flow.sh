#!/usr/bin/env bash
# column_seq through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2), then sign-off
# timing at the slow and fast Liberty corners, then the three figures (column/flow.py):
#   route_violations, setup_slack_ns, hold_slack_ns, and its CPU time (column/cpu.py)
# Usage: flow/run_flow.sh [WORK]   (default: $SIGNOFF_DIR/orfs, else build/flow/orfs)
# Everything is written under WORK, which is emptied first. One thread throughout (NUM_CORES=1).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}/orfs}")
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts/flow}"
for tool in yosys openroad sta klayout; do
  command -v "$tool" > /dev/null || { echo "run_flow.sh: $tool is not on PATH" >&2; exit 1; }
done
case "$work" in "$root"/build/*|/tmp/*|"${SIGNOFF_DIR:-/nonexistent}"/*) ;;
  *) echo "run_flow.sh: WORK must lie in build/, /tmp or \$SIGNOFF_DIR: $work" >&2; exit 1 ;; esac
rm -rf "$work" && mkdir -p "$work" && cd "$work"

# This ORFS has no tools/install: the tools on PATH stand in. `finish` ends at 6_final.*.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/column_seq/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 YOSYS_EXE="$(command -v yosys)" \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" finish > flow.log 2>&1; then
  tail -n 30 flow.log; echo "run_flow.sh: the flow failed (log: $work/flow.log)" >&2; exit 1
fi
grep -A22 '^Log  *Elapsed' flow.log || true

lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/column_seq/base
for corner in slow fast; do
  case $corner in slow) l=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
                  fast) l=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;; esac
  RESULTS=$results CORNER=$corner LIB=$l openroad -exit -no_init -threads 1 \
    "$root/flow/sta_corner.tcl" > "sta_$corner.rpt" 2>&1 \
    || { tail -n 20 "sta_$corner.rpt"; echo "run_flow.sh: STA at $corner failed" >&2; exit 1; }
done
# exec keeps this process: cpu_seconds counts the flow and STA too
cd "$root" && exec python3 -m column.cpu python3 -m column.flow "$work"
