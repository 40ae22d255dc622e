# Testbench faults met with the calibration exit

Three faults of the testbench showed up while the final follower, the per-mode DONE count and the held gain code were added to trim_sar. None was in the logic.

## Idle check on a step of the gain code

The first run failed one search with the gain code walk, "not idle with EN low", with gain one step behind gain_in. The free-running walk stepped at the same time step as the idle check before EN rose, and the check read gain before the continuous assignment had followed. The idle check now falls 1 ns after a falling edge, which no step of the walk can meet.

## Held code of the walk

The check that the walk searches held both modes failed in Verilator: all five held a PGA code. The walk ran from time 0, so the code on edge 2 of each search depended on how long every earlier case had taken. The walk now starts on the rising edge two edges before the one that EN follows, so edge 2 after EN samples the code after ten steps, and each walk search names its starting code (held codes 0, 6, 0, 3 and 0).

## Conditional between strings in Icarus

The same check passed in Icarus with no op-amp search, because Icarus Verilog 13.0 returns an empty string from `cond ? "" : $sformatf(...)` whichever way the condition goes. The check "gain known whenever gain_in is", which can only count anything in Icarus, and the reset check before the first clock were written the same way, so neither could fail there. All three are now functions with an if, which returns the message in both simulators. A string built from a conditional must not be used as a pass or fail message in the testbenches.
