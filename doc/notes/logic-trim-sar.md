# Trim search logic

trim_sar runs the successive-approximation trim search on the 1.8 V core supply. EN is its only reset. While EN is low every flop is cleared asynchronously and the amplifier sits in normal mode at the reset code. The rise of EN passes two synchroniser flops, and the search then runs six bits, a final follower phase at the final code and the restore of normal mode. DONE rises a fixed count of cycles after the restore, one as a buffer and eight in PGA mode, and the logic holds its result until EN falls again.

The gain code GAIN[2:0] also passes through trim_sar on its way to the gain shifters. Outside a calibration it is plain wiring with no flop and no clock. From the edge where cal rises until DONE, the logic presents the code that it sampled on that edge instead (see Gain code).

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
| done | out | 1 | search finished, OUT settled, code held |
| gain | out | 3 | code held from the calibration start until DONE, gain_in otherwise |

## Sequence

Cycles are counted from EN's rise, and cycle n ends at the n-th rising clock edge.

| Cycles | Phase | cal | dec | half | trim |
|---|---|---|---|---|---|
| 1 to 2 | synchroniser | 0 | 0 | 0 | 32 |
| 3 to 5 | entry reset | 1 | 0 | 1 | 32 |
| 6 + 4k, 7 + 4k | reset of bit 5 - k | 1 | 0 | 1 | trial |
| 8 + 4k, 9 + 4k | decide of bit 5 - k | 1 | 1 | 1 | trial |
| 30 to 31 | final follower | 1 | 0 | 0 | final |
| 32 | restore | 0 | 0 | 0 | final |
| 33 on (op-amp) or 40 on (PGA) | done = 1 | 0 | 0 | 0 | final |

In PGA mode cycles 33 to 39 repeat the restore row with DONE low, while the G = 64 loop settles (time constant 4.8 us to 6.3 us).

| Mode (held gain code) | cal falls | DONE rises | EN to DONE, edges on whole microseconds and EN 0.3 us after one |
|---|---|---|---|
| op-amp (0) | edge 31 | edge 32 | 31.7 us |
| PGA (1 to 7) | edge 31 | edge 39 | 38.7 us |

The trial code has the decided bits, the bit under test set and the lower bits clear. cmp is sampled on the edge that ends the second decide cycle, and a high cmp clears the bit under test. The final follower runs with cal high and dec low, so SW_F, SW_C and SW_Z are closed and SW_SH holds inp_i at the calibration level. half is low there, because the half-step unit belongs to the trials and the follower must show the final code's own offset. cal falls on edge 31, which restores normal mode (in PGA mode the tap switches follow SW_IN's closed line, so the ladder closes there). DONE rises on edge 39 at the latest, so EN to DONE is at most 39 us at any phase of EN against the clock, against 40 us.

Code c corrects by (c - 31.5) steps and the half unit by -0.5 step, so with a pre-trim offset of x steps the comparator sees x + (c - 31.5) - 0.5 and the search ends on round(31.5 - x), clamped to 0 to 63.

Every output of the search comes straight from a flop, so none can glitch when EN falls. The step counter has six bits and stops at the DONE step of the held mode. cal and half sample the first synchroniser flop beside the second one, so the entry reset starts on the synchroniser's own edge, after the first flop has had a whole cycle to settle. half is its own flop, because it falls two cycles before cal.

## Gain code

The mode of a calibration must not change while it runs, because the gain lines choose SW_SH's level in the analog block (vcm_cal at code 0, PGA_REF at codes 1 to 7) and the held code also chooses the DONE count. So the logic samples gain_in into three flops on every edge until the synchroniser releases, which leaves the code of the edge where cal rises (edge 2). A select flop rises on that edge and falls on the edge where DONE rises, and while it is high gain presents the sampled code. Outside that window gain is gain_in through one multiplexer, with no clock, and EN low clears the select flop at once.

| Register | Reset | Loads | Used |
|---|---|---|---|
| gain_held[2:0] | 0 | gain_in on every edge before the synchroniser releases | gain and the DONE count, while holding is high |
| holding | 0 | high on edge 2, low on the DONE edge | selects gain_held or gain_in |

gain_in is not synchronised, so it must be steady across edge 2 after EN. A change that meets that edge can leave each bit of the held code from either value, and so a wrong mode (a change from 4 to 3 can hold 0 or 7). The code is expected to be set before EN rises. No test checks these three flops' clear, because nothing reads gain_held while holding is low (a mutant that clears them synchronously passes every case).

## Testbench

tests/logic/run.sh builds tests/logic/trim_sar_tb.sv with Icarus Verilog (iverilog -g2012) into build/logic and prints one line per failing case and a final count. The behavioural comparator gives the right decision only in the second decide cycle and the inverted one in every other cycle, so a search that samples cmp on any other edge ends on a wrong code. The comparator adds the half step whenever half is high. Each search case checks cal, dec, half, done, trim and gain after every edge up to edge 42, gain equal to gain_in after edge 1 and on edge 2 and held from then until DONE, DONE on edge 32 or 39 as the held code gives, DONE no later than edge 39 and less than 40 us after EN, and the final code against round(31.5 - x).

| Cases | Offsets x (steps) and gain codes |
|---|---|
| case file (tests/cases/logic_model.txt, 120 lines) | every line at gain code 0 and at a PGA code cycling through 1 to 7 |
| code boundaries near mid code | every integer from -4 to 4, plus and minus 0.01 |
| ends of the span | -31, -30, 30 and 31, plus and minus 0.01 |
| beyond the span | -40 (code 63) and 40 (code 0) |
| EN low | a quarter cycle after edges 3, 11, 20, 29 and 30 (final follower), 31 (restore, both modes), 32 (done, op-amp), 33, 37 and 38 (settle wait) and 40 (done, PGA), the gain code changed an eighth of a cycle earlier and held if the search holds it, normal mode, code 32 and gain at gain_in within 10 ns |
| EN low with the clock stopped | clock stopped after edges 3, 14, 19, 29 and 30 (final follower), 31 (restore, both modes), 33 (done, op-amp), 34 and 38 (settle wait) and 39 (done, PGA), high or low, the gain code changed 1 us later, EN low 2 us later, normal mode, code 32 and gain at gain_in within 10 ns, held for 5 us with no edge and after the clock runs again |
| search after an abort | 0.49, gain codes 0 and 7 |
| EN low and high again with the clock stopped | after edge 20 (gain code 0) and 35 (gain code 7), then a whole search from edge 1 |
| mode kept from the calibration start | gain code 0 then 7, 7 then 0 and 3 then 6, the change a quarter cycle after edge 5, with DONE at the count of the first code |
| phase of EN | EN 1 ns and 999 ns after an edge, gain codes 0 and 7 |
| gain code with EN low | each of the 8 codes a quarter cycle after an edge, gain equal to it 1 ns and two edges later, normal mode held |
| gain code after DONE | the same, after a search to code 39 at gain code 7, the code and DONE held |
| gain code during a search | a step of 3 every 375 ns from two edges before EN rises to edge 42, which meets every code at eight phases of the clock (both edges among them), five searches with EN at four phases that hold codes 0, 6, 0, 3 and 0, gain at its expected code 2 ns after each step, and a check that the held codes include both modes |
| gain code with the clock stopped | clock stopped low with EN low, and after edges 14, 19, 30 and 35 of a search, all 8 codes 500 ns apart with gain following (EN low) or held (search) and every other output held, then normal mode or the search finishing on its code once the clock runs, with gain back at gain_in |
| gain never unknown | gain unknown at any time with gain_in known (Icarus only, Verilator has two states) |

`make logic` gives `303 passed, 0 failed`. The same testbench runs in Verilator 5.046 as the logic bench, built with `--binary --timing --timescale 1ns/1ps --x-assign unique --x-initial unique` and run with `+verilator+rand+reset+2 +verilator+seed+7`, so every flop wakes at a random value and only the asynchronous reset brings the outputs to normal mode before the first clock. `signoff sim signoff/gastrimamp.toml logic reset --corner tt_3v3_27` gave the same count there (failures = 0).

Mutants of the present logic, run in Icarus, fail it as follows.

| Mutant | Failed cases |
|---|---|
| the logic before the final follower (DONE on edge 30) | 280 |
| half high in the final follower, the restore one cycle late, or a final follower of one cycle | 257 |
| half tied low (the planted fault) | 267 |
| one DONE count for both modes, or DONE one cycle early or late in either mode | 130 to 135 |
| gain not held | 32 |
| hold released at the restore, or the mode taken from gain bits 2 and 1 only | 19 |
| DONE count from gain_in instead of the held code, hold starting a cycle late, or the code sampled on edge 1 or edge 3 | 6 |
| every EN reset synchronous | 26 |
| synchronous EN reset of the hold select alone, or of the step counter alone | 18 and 2 |

The earlier mutants (cmp sampled on the first decide edge, a start shifted by one cycle, cal a cycle late, cmp inverted, a gain code through a flop or a latch, tied to 0, gated with EN, DONE or cal, swapped or steering the search) were not run again on this logic.

## Reset test

tests/logic/trim_sar_reset_tb.sv runs in Icarus, whose flops start unknown. EN goes from unknown to low with the clock unknown, then low, then running, and a search of 42 cycles follows with cmp unknown outside the decide cycles and a random gain code in every cycle, so DONE rises on edge 32 or 39. After DONE, EN falls, and a second calibration then stops with the clock high in bit 3 before EN falls. Eight more calibrations are cut short, with the clock running by EN low a quarter cycle after edges 29 and 30 (final follower) and 34 and 38 (settle wait), and with the clock stopped after edges 29, 30, 33 and 36, the gain code stepping through all 8 codes before and after EN falls. Each abort is followed by three clock cycles with EN low. gain_in is unknown until EN goes low and steps through all 8 codes with EN low before the first clock. The test prints unknown_outputs (output bits, gain included, not 0 or 1 at each of 436 checks) and abort_wrong_outputs (output bits not at normal mode, code 32 and gain equal to gain_in after each EN fall). Both are 0, in that signoff sim run and in tests/logic/reset.sh alone. With every EN reset synchronous they are 130 and 45, and with only the hold select's reset synchronous 16 and 23.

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

The simulation path is relative to the folder ngspice runs in. `make build/cosim/trim_sar_cosim.so` builds the library with `ngspice vlnggen` (rule in rtl/cosim.mk).

The library of the present logic was built with the same commands into a folder of its own and run in a plain ngspice deck with the bridges above, rising clock edges on whole microseconds, EN rising at 5.3 us and a scripted cmp that clears bits 4 and 1. The search ended on code 45 in each run. cal rose on edge 2, half fell on edge 29 and cal on edge 31. DONE rose on edge 32 at gain code 0 (31.7 us after EN) and on edge 39 at gain code 7 (38.7 us). With the gain code changed from 7 to 0 at 15 us, gain read 7 until DONE rose on edge 39 and 0 afterwards. With the gain code changed from 7 to 4 at 30 us and EN falling at 40.3 us, in the settle wait, gain read 7 and the code 45 at 40.2 us, gain 4 and the code 32 at 40.4 us, and DONE never rose.

On the logic before the final follower, a scripted cmp that clears bits 4 and 1 ended on code 45 with DONE 29.7 us after EN, and EN low returned the code to 32. The kit-cell wiring of benches/trim_logic.inc at tt with EN low returned each of the 8 codes on gain0_l to gain2_l, and with EN high and cmp low the search ended on code 63 with DONE high. These were not run again on the present logic.
