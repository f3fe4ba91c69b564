#!/bin/bash
# Trim engine through the stock flow, then its slack at the slow and fast Liberty corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/trim_engine/base
# the stock flow does not remake a step when only the SDC changed, so start clean
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" BOWLATCH_ROOT="$root" \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "the flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow_minutes = $(( ($(date +%s) - start + 59) / 60 ))"

for file in 6_final.odb 6_final.spef; do
  test -s "$results/$file" || { echo "the flow wrote no $file" >&2; exit 1; }
done
BOWLATCH_ROOT=$root RESULTS=$results openroad -threads 2 -no_init -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 \
  || { cat "$work/slack.log"; exit 1; }
python3 "$root/flow/flow_report.py" "$work"
