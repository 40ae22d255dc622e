#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/logic
mkdir -p "$out"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/trim_sar_reset_tb.vvp" -s trim_sar_reset_tb \
    "$root/rtl/trim_sar.sv" "$root/tests/logic/trim_sar_reset_tb.sv" >&2; then
  echo "reset test did not compile" >&2
  exit 2
fi

vvp -n "$out/trim_sar_reset_tb.vvp" > "$out/trim_sar_reset_tb.log" 2>&1
status=$?
grep -E '^UNKNOWN|^WRONG|checks$' "$out/trim_sar_reset_tb.log" >&2
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$out/trim_sar_reset_tb.log" | tail -n 1)
wrong=$(grep -E '^abort_wrong_outputs = [0-9]+$' "$out/trim_sar_reset_tb.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$unknown" ] || [ -z "$wrong" ]; then
  echo "reset test did not finish, see $out/trim_sar_reset_tb.log" >&2
  exit 2
fi
echo "$unknown"
echo "$wrong"
