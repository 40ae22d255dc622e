#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/logic
mkdir -p "$out"

if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/trim_sar_tb.vvp" -s trim_sar_tb \
    "$root/rtl/trim_sar.sv" "$root/tests/logic/trim_sar_tb.sv"; then
  echo "trim_sar testbench did not compile" >&2
  exit 2
fi

vvp -n "$out/trim_sar_tb.vvp" +cases="$root/tests/cases/logic_model.txt" > "$out/trim_sar_tb.log" 2>&1
status=$?
grep -E '^FAIL|^[0-9]+ passed, [0-9]+ failed$' "$out/trim_sar_tb.log"

summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/trim_sar_tb.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$summary" ]; then
  echo "trim_sar testbench did not finish, see $out/trim_sar_tb.log" >&2
  exit 2
fi

failed=$(echo "$summary" | awk '{print $3}')
[ "$failed" -eq 0 ]
