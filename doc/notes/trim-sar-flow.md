# Trim logic flow

We place and route trim_sar with the stock OpenROAD-flow-scripts flow on sky130hd. flow/run.sh runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` in a work folder that it is given (build/flow by default, $SIGNOFF_DIR/flow under signoff), and empties the flow's own folders there first. Yosys reads rtl/trim_sar.sv through its built-in read_slang. flow/read_reports.py reads the finished run and prints the three figures of the flow bench.

## Set-up

| Item | Setting |
|---|---|
| Clock | clk, 1000 ns (1 MHz), uncertainty 0.2 ns setup and 0.05 ns hold |
| Slow corner | sky130_fd_sc_hd__ss_n40C_1v60 |
| Fast corner | sky130_fd_sc_hd__ff_100C_1v95 |
| Derate | 0.95 early and 1.05 late, on cell and net delays |
| Drivers | sky130_fd_sc_hd__buf_2 on clk, en, cmp and gain_in |
| Output load | 5 fF (a buf_2 input and its wire) |
| cmp | input delay 0 ns min, 500 ns max |
| trim, cal, dec, half, done | output delay 0 ns min, 500 ns max |
| en | 5 ns max from the pin, no hold or removal check |
| gain_in to gain | 5 ns max from pin to pin, no hold check, no output delay on gain |
| clk to gain | 500 ns max from the clock (held code and its select) |
| Die and core | 70 x 70 um die, core 5.52 to 64.40 um by 5.44 to 64.60 um |
| Repair | HOLD_SLACK_MARGIN 0.1 ns, placement density 0.5 |
| Run | OR_SEED 7, NUM_CORES 2, TMPDIR=/tmp |

The slow and fast libraries pair supply and temperature as the project's ss_2v7_m40 and ff_3v6_105 corners do (VCCD 1.6 V at -40 C and 1.95 V at about 105 C). Synthesis maps with the platform's typical library (tt_025C_1v80), and the slow and fast libraries take over from the floorplan on, for timing and repair. The fast library at -40 C (ff_n40C_1v95) is not timed, so hold at a cold fast corner is not checked.

The port budgets count from the clock's mean arrival at the registers, through at_mean_arrival from /opt/signoff/sdc.tcl. Before clock tree synthesis that is the bare clock. CTS repair is therefore skipped (SKIP_CTS_REPAIR_TIMING = 1), and flow/post_cts.tcl sets ::clock_tree_built, reads the SDC again and then runs repair_timing and detailed placement, so the budgets follow the built tree. The flow unsets SDC_FILE before that step, so the SDC's path reaches the hook as TRIM_SAR_SDC.

cmp changes in answer to dec, which leaves a register on a clock edge, and it is sampled two cycles later, so half a period on each side of the logic is a loose but honest budget. en clears every flop directly and its release passes the two-flop synchroniser, so it is bounded from the pin with `set_max_delay -ignore_clock_latency` and excluded from hold. The 5 ns bound leaves room for clear to Q within the 10 ns in which the reset tests expect normal mode. Outside a calibration the gain code passes from gain_in to gain through a multiplexer and no flop, and neither end is clocked, so that path is bounded from pin to pin in the same way. The gain ports are left out of the output delays, because OpenSTA would subtract an output delay from the 5 ns bound. During a calibration gain comes from the held code's flops, so the paths from the clock to gain get the flop outputs' half period as a max delay from the clock instead. gain_in also reaches the held code's flops, and that path is not timed, because gain_in has no input delay and must be steady across the sampling edge. OpenSTA's check_setup reports en and gain_in as inputs without an input delay and the gain ports as outputs without an output delay, which is intended.

## Results

All figures come from the extracted layout of the flow's own final step (OpenRCX SPEF of 6_final), made by `bash flow/run.sh build/work_logic/flow && python3 flow/read_reports.py build/work_logic/flow` on the logic with the final follower, the per-mode DONE count and the held gain code. The flow bench (`signoff sim signoff/gastrimamp.toml flow --corner tt_3v3_27`) ran the same scripts with the same seed and printed the same three figures (setup 3.4725 ns, hold 0.1686 ns, 0 route violations).

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | 3.473 | 0.651 |
| fast | 4.567 | 0.169 |

- The worst setup slack at both corners is now the gain bound (gain_in[2] through its port buffer, the gain multiplexer and an output buffer to gain[2], 1.53 ns at slow against 5 ns). Synthesis puts a mux2_2 between each gain_in and gain pin, so the flow now buffers both ports (clkdlybuf4s15_1, about 0.4 ns each at slow). The en bound leaves 4.41 ns at slow (en to the SET_B pin of step[0], 0.77 ns).
- OpenSTA reading the final database, the SPEF and the final SDC with each library gives, at slow, 994.2 ns register to register, 497.4 ns on the cmp budget, 498.0 ns on the flop outputs and 497.1 ns from the clock to gain (the hold select through the multiplexer, 2.86 ns). That reading agrees with the flow's own slacks to within 10 ps.
- The worst hold slack is cmp to trim[5] at the fast corner (0.169 ns), with sync[0] to sync[1] next. Repair found no setup or hold violation after CTS or after global routing, so no hold buffer was added.
- The detailed router ended with 0 violations (31, 14 and 3 after its first three iterations), and the global and detailed routers found no antenna violation.
- The logic has 178 cells and 1,475 um2 without fill: 22 flops (20 dfrtp_1, 2 dfstp_1), 84 gates and tie cells, 22 port and placement buffers, 3 clock buffers, 1 clock inverter that CTS adds as a dummy load, and 46 tap cells. That is 44 % of the core, against 29 % before the final follower and the held gain code.

The kit's KLayout deck (sky130A_mr.drc with FEOL, BEOL and off-grid checks, one thread) was run by hand on the GDS of that run and reported no violation. Synthesis ties the first synchroniser flop's D input with a conb_1, which on sky130hd can break npc.2 beside some cells, so this check matters after any change to placement. It is not part of the flow bench, and LVS was not run (the flow's `make lvs` fails as installed on sky130hd).

## Reading the reports

The flow's metrics keep only the worst corner, so flow/corner_slack.tcl runs after the final report (POST_FINAL_REPORT_TCL) and writes each corner's worst setup and hold slack to reports/sky130hd/trim_sar/base/6_corner_slack.rpt. flow/read_reports.py takes the worst of the two corners, checks it against finish__timing__setup__ws and finish__timing__hold__ws in 6_report.json to within 1 ps, and reads detailedroute__route__drc_errors from 5_2_route.json. A missing or unreadable report, a missing corner or an untimed corner makes it exit with status 2 and print no figure.

## Traps

- Yosys's abc hangs when TMPDIR is long, so run.sh sets TMPDIR=/tmp.
- The platform's own DRC deck in ORFS checks only the back end and runs four threads, so it can't show npc.2. The kit deck was used instead, with `-rd thr=1`.
- write_sdc merges the cell and net derates into one `set_timing_derate` line per side in the flow's stage SDCs. That covers both delay kinds.
