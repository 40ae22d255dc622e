#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/logic/verilator
rm -rf "$out"
mkdir -p "$out"

# Compiler flags are cleared so that no -march=native reaches the C++ build. Flops start
# from random values (fixed seed), as they wake at power-up.
if ! (cd "$out" && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u MAKEFLAGS \
      verilator --binary --timing -Wno-fatal --x-assign unique --x-initial unique --timescale 1ns/1ps --top-module trim_sar_tb \
      -Mdir obj "$root/rtl/trim_sar.sv" "$root/tests/logic/trim_sar_tb.sv" > build.log 2>&1); then
  echo "Verilator build of the logic bench failed, see $out/build.log" >&2
  exit 2
fi

"$out/obj/Vtrim_sar_tb" +verilator+rand+reset+2 +verilator+seed+7 +cases="$root/tests/cases/logic_model.txt" > "$out/run.log" 2>&1
status=$?
grep -E '^FAIL' "$out/run.log" >&2
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/run.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$summary" ]; then
  echo "logic bench did not finish, see $out/run.log" >&2
  exit 2
fi
echo "$summary" >&2
echo "failures = $(echo "$summary" | awk '{print $3}')"
