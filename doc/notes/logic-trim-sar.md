# Trim search logic

trim_sar runs the successive-approximation trim search on the 1.8 V core supply. EN is its only reset. While EN is low every flop is cleared asynchronously and the amplifier sits in normal mode at the reset code. The rise of EN passes two synchroniser flops, and the search then runs to completion in 30 clock cycles and holds its result until EN falls again.

The gain code GAIN[2:0] also passes through trim_sar on its way to the gain shifters, as plain wiring with no flop and no clock. It is routed through the logic so that the power-down mode can later present code 0 to the shifters.

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock |
| en | in | 1 | low resets asynchronously, rise starts a search |
| cmp | in | 1 | high when the output rose during the decide phase, so the trial code over-corrects |
| gain_in | in | 3 | gain code, 0 for the op-amp, 1 to 7 for the PGA gains 1 to 64 |
| trim | out | 6 | trim code, 32 (100000) at reset |
| cal | out | 1 | calibration mode |
| dec | out | 1 | decide phase (SW_SH closed, SW_C open) |
| half | out | 1 | half-step unit on |
| done | out | 1 | search finished, code held |
| gain | out | 3 | gain_in, combinationally |

## Sequence

Cycles are counted from EN's rise, and cycle n ends at the n-th rising clock edge.

| Cycles | Phase | cal | dec | half | trim |
|---|---|---|---|---|---|
| 1 to 2 | synchroniser | 0 | 0 | 0 | 32 |
| 3 to 5 | entry reset | 1 | 0 | 1 | 32 |
| 6 + 4k, 7 + 4k | reset of bit 5 - k | 1 | 0 | 1 | trial |
| 8 + 4k, 9 + 4k | decide of bit 5 - k | 1 | 1 | 1 | trial |
| 30 | restore | 0 | 0 | 0 | final |
| 31 on | done = 1 | 0 | 0 | 0 | final |

The trial code has the decided bits, the bit under test set and the lower bits clear. cmp is sampled on the edge that ends the second decide cycle, and a high cmp clears the bit under test. DONE rises on the 30th edge, 29 us to 30 us after EN at 1 MHz.

Code c corrects by (c - 31.5) steps and the half unit by -0.5 step, so with a pre-trim offset of x steps the comparator sees x + (c - 31.5) - 0.5 and the search ends on round(31.5 - x), clamped to 0 to 63.

Every output of the search comes straight from a flop, so none can glitch when EN falls. gain depends on gain_in alone. The cal flop samples the first synchroniser flop beside the second one, so the entry reset starts on the synchroniser's own edge, after the first flop has had a whole cycle to settle. half is the same flop as cal, because the half unit is on for exactly the calibration cycles.

## Testbench

tests/logic/run.sh builds tests/logic/trim_sar_tb.sv with Icarus Verilog (iverilog -g2012) into build/logic and prints one line per failing case and a final count. The behavioural comparator gives the right decision only in the second decide cycle and the inverted one in every other cycle, so a search that samples cmp on any other edge ends on a wrong code. Each search case checks cal, dec, half, done and trim after every edge up to edge 34, DONE on edge 30, and the final code against round(31.5 - x).

| Cases | Offsets x (steps) |
|---|---|
| code boundaries near mid code | every integer from -4 to 4, plus and minus 0.01 |
| ends of the span | -31, -30, 30 and 31, plus and minus 0.01 |
| beyond the span | -40 (code 63) and 40 (code 0) |
| EN low | a quarter cycle after edges 3, 11, 20, 29 and 32, normal mode and code 32 within 10 ns |
| EN low with the clock stopped | clock stopped high after edges 3 and 19 and low after edges 14 and 31, EN low 2 us later, normal mode and code 32 within 10 ns, held for 5 us with no edge and after the clock runs again |
| search after an abort | 0.49 |
| gain code with EN low | each of the 8 codes a quarter cycle after an edge, gain equal to it 1 ns and two edges later, normal mode held |
| gain code after DONE | the same, after a search to code 39, the code and DONE held |
| gain code during a search | a step of 3 every 375 ns from before EN rises to edge 34, which meets every code at eight phases of the clock (both edges among them), at 0.49, -6.51 and 14.01 (codes 32, 39 and 18), gain equal to gain_in 1 ns after each step and the search checked as above |
| gain code with the clock stopped | clock stopped low with EN low, and low after edge 14 and high after edge 19 of a search, all 8 codes 500 ns apart with gain following and every other output held, then normal mode or the search finishing on its code (29 and 34) once the clock runs |
| gain never unknown | gain unknown at any time with gain_in known (Icarus only, Verilator has two states) |

The result is `154 passed, 0 failed`. The same testbench runs in Verilator 5.046 as the logic bench, built with `--binary --timing --timescale 1ns/1ps --x-assign unique --x-initial unique` and run with `+verilator+rand+reset+2 +verilator+seed+7`, so every flop wakes at a random value and only the asynchronous reset brings the outputs to normal mode before the first clock. Mutants that sample cmp on the first decide edge, drop the half unit, shift the start by one cycle, start cal a cycle late, invert cmp or make the EN reset synchronous all fail it. With a synchronous EN reset, 9 cases fail, the four with the clock stopped among them. Mutants that pass the gain code through a flop or a latch, tie it to 0, gate it with EN, DONE or cal, swap its bits or let it steer the search fail too (between 5 and 21 cases each).

## Reset test

tests/logic/trim_sar_reset_tb.sv runs in Icarus, whose flops start unknown. EN goes from unknown to low with the clock unknown, then low, then running, and a search follows with cmp unknown outside the decide cycles. After DONE, EN falls, and a second calibration then stops with the clock high in bit 3 before EN falls. gain_in is unknown until EN goes low, takes a random code in every cycle of the search and steps through all 8 codes with EN low before the first clock and twice with the clock stopped. It prints unknown_outputs (output bits, gain included, not 0 or 1 at each of 67 checks) and abort_wrong_outputs (output bits not at normal mode, code 32 and gain equal to gain_in after each EN fall, with no clock edge after the second one). Both are 0. A synchronous EN reset gives 20 and 12.

## Co-simulation

rtl/trim_sar_cosim.sv wraps trim_sar in one input vector and one output vector, because vlnggen reorders ports. The d_cosim shim maps each vector MSB first, so the instance lists the bits in this order:

```
.model sar d_cosim simulation="../../cosim/trim_sar_cosim.so"
.model logic_in adc_bridge (in_low=0.8 in_high=1.0 rise_delay=1n fall_delay=1n)
.model logic_out dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=1n t_fall=1n)
abridge_in [g2 g1 g0 cmp en clk] [d_gi2 d_gi1 d_gi0 d_cmp d_en d_clk] logic_in
asar [d_gi2 d_gi1 d_gi0 d_cmp d_en d_clk]
+ [d_g2 d_g1 d_g0 d_done d_half d_dec d_cal d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] sar
abridge_out [d_g2 d_g1 d_g0 d_done d_half d_dec d_cal d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [gain2 gain1 gain0 done half dec cal t5 t4 t3 t2 t1 t0] logic_out
```

The simulation path is relative to the folder ngspice runs in. `make build/cosim/trim_sar_cosim.so` builds the library with `ngspice vlnggen` (rule in rtl/cosim.mk). With a scripted cmp that clears bits 4 and 1, the search ends on code 45, DONE rises 29.7 us after EN, and EN low returns the code to 32. With the gain vector added, the kit-cell wiring of benches/trim_logic.inc at tt with EN low returned each of the 8 codes on gain0_l to gain2_l, and with EN high and cmp low the search still ended on code 63 with DONE high.
