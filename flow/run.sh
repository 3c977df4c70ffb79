#!/usr/bin/env bash
# ============================================================================
# run.sh     unamux_cal through the ORFS flow, then its figures
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow}
threads=${FLOW_THREADS:-2}

# Results of an earlier run are never reused.
rm -rf "$work"
mkdir -p "$work"

flow=(make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="$threads")

start=$(date +%s)
for target in finish drc; do
    if ! "${flow[@]}" "$target" >> "$work/flow.log" 2>&1; then
        tail -n 40 "$work/flow.log" >&2
        echo "run.sh: flow target '$target' failed, log in $work/flow.log" >&2
        exit 1
    fi
done
echo "run.sh: flow took $(( $(date +%s) - start )) s, log in $work/flow.log" >&2

base=$work/reports/ihp-sg13g2/unamux_cal/base
logs=$work/logs/ihp-sg13g2/unamux_cal/base
python3 "$root/tools/flow_report.py" --reports "$base" --logs "$logs"
