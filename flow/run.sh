#!/usr/bin/env bash
# rx_cal through OpenROAD-flow-scripts
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run every stage on two cores, printing one line a stage
echo "flow: running ORFS in $work, log in $work/flow.log"
if ! make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    synth floorplan place cts route finish 2>&1 \
    | tee "$work/flow.log" \
    | sed -E -n -u 's#^\S*/scripts/flow\.sh (\S+) .*#flow: stage \1#p; s#^\S*/scripts/synth\.sh .*/(\S+)\.log$#flow: stage \1#p'
then
  echo "flow: a stage failed; the end of $work/flow.log follows" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi
echo "flow: all stages finished"
