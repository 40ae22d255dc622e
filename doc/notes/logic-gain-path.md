# Gain path in the logic tests

Adding gain_in and gain to trim_sar and its tests broke two things on the way, and the planted half-step fault no longer matched the new file exactly.

## Verilator build of the logic bench

The first Verilator build of the extended testbench stopped with BADVLTPRAGMA at a comment line that began with the word Verilator. Verilator reads any comment whose text starts with "verilator", in either case, as a metacomment, and an unknown one is an error even with -Wno-fatal. Icarus ignored the line, so tests/logic/run.sh passed while tests/logic/verilator.sh exited with status 2. The comment was reworded so that its first word is not the tool's name. A comment in the RTL or the testbenches must not start with that word.

## Padded case names

The first names of the gain cases read "EN             low". A conditional between two string literals, such as `level ? "high after DONE" : "low"`, is a packed vector as wide as the longer literal, and %s prints the shorter one with leading spaces. The names are now built in separate branches of an if.

## Half-step fault

tests/faults/trim_sar_half_low.patch still applied to the new rtl/trim_sar.sv, but only with fuzz 2 and an offset of 2 lines, because the gain assignment follows `assign half = cal;`. It was made again from the new file with the same change (half tied low) and now applies with no fuzz or offset. With it applied, the logic bench gives 21 passed and 133 failed in both Icarus and Verilator, against 10 passed and 121 failed before, because 12 of the 13 gain cases that run a search fail as well.
