#!/usr/bin/env bash
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Start clean so that no report from an earlier run can be read as this one's.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp
export TRIM_SAR_ROOT=$root
export TRIM_SAR_SDC=$root/flow/trim_sar.sdc

if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" finish > "$work/flow.log" 2>&1); then
  tail -n 20 "$work/flow.log" >&2
  echo "the trim_sar flow failed, see $work/flow.log" >&2
  exit 2
fi
