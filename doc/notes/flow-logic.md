# OpenROAD flow of the logic

Both logic blocks, the calibration logic (rtl/calibration.sv) and the walk correction (rtl/walk_correction.sv), go through the stock OpenROAD flow for ihp-sg13g2 in one run, under the wrapper flow/essrx_logic.sv, which only instantiates both. They share clk and rst_n, and every other port of each block is a port of the wrapper. The flow is run by one script:

```
bash flow/run.sh        # or: make flow
```

The script runs the flow's synth, floorplan, place, cts, route and finish stages with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, then times and checks the final database itself (flow/final_checks.tcl) and prints the figures through flow/report.py. It works in $SIGNOFF_DIR, or in build/flow when you run it by hand, so the ODB and GDS stay under build/. It is the command bench `flow` of signoff/essrx.toml. Any failed stage, a failed check script or a report that cannot be read ends it with a non-zero exit and no figure.

## Set-up

| Setting | Value | Reason |
|---|---|---|
| Synthesis | the flow's Yosys with read_slang (SYNTH_HDL_FRONTEND = slang), rtl/ as VERILOG_INCLUDE_DIRS | SystemVerilog source, and the walk table's include |
| ABC_AREA, SYNTH_OPERATIONS_ARGS | 1, and Booth multipliers (-booth) beside the flow's own Kogge-Stone adders | fewer cells to place and route, which is most of the run's CPU |
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), the platform's Liberty files | repair and timing at both ends |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow repairs one set of corners, so hold is left some margin |
| Die and core, PLACE_DENSITY | 300 by 300 um die, core of 20 to 280 um before snapping to rows, 0.62 | room for the bounded search and the table of 33 fast points (section "Die for the bounded search"); the power ring needs a core of 100 um or more |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8 and 100 um | Liberty's fanout limit of 8 binds the clock tree |
| MAKE_TRACKS | flow/make_tracks.tcl, 0.48 um across and 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl, layer adjustment 0.7 on Metal2 and 0.3 on Metal3 to Metal5 | the detailed router needs Metal2 for the cells' pin access |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing (flow/fill.tcl) | no decap cells, and the router's final check covers the fill |
| NUM_CORES | 2 | |
| SKIP_REPORT_METRICS | 1 | the final checks give the figures |

The flow's `make lvs` fails as installed and is not called.

## Constraints

flow/logic.sdc holds the 200 MHz clock on clk with 0.1 ns of uncertainty and a 5% derate (`set_timing_derate -early 0.95` and `-late 1.05`), which both the flow and the final checks apply.

| Port | Constraint | Reason |
|---|---|---|
| clk | 5.0 ns period | bench clock |
| rst_n | false path | released through the two-flop reset synchroniser. The release of the synchronised reset to every other flop is timed (recovery and removal) |
| calibrate, cmp_lo, cmp_hi | false path | asynchronous, each enters through two flops |
| thr_lo, thr_hi | false path | static pins, set while the logic is idle and held through a calibration, that reach the DAC codes through the adder alone |
| range, stamp_valid, lead_stamp, trail_stamp | 1.0 ns input delay | the TDC's stamps, their strobe and the range come from flops on clk |
| every output | 1.0 ns output delay, 10 fF load | the DAC codes and cal_busy must settle within a cycle, the codes are read after a search, and the corrected stamps are taken on the next edge |

## Checks of the final design

flow/final_checks.tcl loads 6_final.odb with the SPEF that the flow extracted at its finish, both corners' Liberty and the SDC with the derate, propagates the clock and reports the worst setup and hold slack at each corner and the nets with antenna violations (`check_antennas`). The routing violations are those of the detailed router's final report (5_route_drc.rpt), whose count must agree with the last count in the router's log. The one SPEF is used at both corners, because the platform's extraction rules have one corner.

## Results

From `HOME=$(mktemp -d) signoff sim signoff/essrx.toml flow --out build/logic/flow_sim` on 2026-12-21, with the simulated walk table:

| Figure | slow | fast | Reported |
|---|---|---|---|
| Worst setup slack (ns) | 0.3008 | 2.4449 | setup_slack_ns = 0.3008 |
| Worst hold slack (ns) | 0.2862 | 0.0927 | hold_slack_ns = 0.0927 |
| Routing violations | | | 0 |
| Nets with antenna violations | | | 0 |

The design has 2,632 cells besides fill (233 flops, 1,740 multi-input gates, 345 buffers, 313 inverters and a tie cell) and 34,671 um2 of cell area. The worst setup path runs from cal_lo through the saturating adder to the output dac_lo at the slow corner, where the clock tree's insertion delay of about 1.06 ns counts against the output delay. The walk correction's own stages keep 0.73 to 1.35 ns (note "Walk correction setup at the slow corner"). Yosys merges the two blocks' reset synchronisers, which are alike, into one.

## Die for the bounded search

The bounded search of the calibration logic (note "Search with a bounded length") and a walk table that runs to 20 mA (33 fast points and slopes of 10 bits, note "Width of mark_lo above the clamp's onset") made the design larger than the results above. On the 270 um die the final design missed setup at the slow corner by 1.266 ns, on a path inside the calibration logic's vote counter into which the repair had put a chain of about 30 buffers (`signoff sim signoff/essrx.toml flow --out build/sim/flow2` at commit 8b7b06f, 2026-12-21, 964 s of CPU on a loaded machine). Three settings were then run side by side on copies of rtl/ and flow/ (`SIGNOFF_DIR=... bash flow/run.sh`, same table, 2026-12-21):

| Setting | Worst setup slack at the slow corner | CPU |
|---|---|---|
| 300 um die, core of 20 to 280 um | 0.1657 ns in the final checks, hold 0.0915 ns, 0 routing and antenna violations | 555 s |
| 270 um die, HOLD_SLACK_MARGIN 0.05 ns | -0.0939 ns in the final checks | 764 s |
| 270 um die, PLACE_DENSITY 0.72 | -0.379 ns after the repair at global routing, stopped there | |

The 300 um die is used.

## CPU time

The flow prints its CPU time at its end. The detailed router takes most of it, and its passes are set by the Metal2 violations of its first pass.

| Run | Design | First-pass violations | CPU |
|---|---|---|---|
| flow bench of `make check` at commit 4568441, 2026-12-21 | calibration logic alone, 661 cells | 194 | 231 s |
| `SIGNOFF_DIR=build/flow_f bash flow/run.sh`, 300 um die, Metal2 adjustment 0.3 | both blocks | 677 | 605 s |
| `SIGNOFF_DIR=build/flow_g bash flow/run.sh`, Metal2 adjustment 0.5 | both blocks | 602 | 489 s |
| the same with Metal2 adjustment 0.7 (build/flow_i) | both blocks | 363 | 374 s |
| the same with Metal2 adjustment 0.85 (build/flow_k) | both blocks | 59 | 378 s |
| the same with 0.7 on a 270 um die (build/flow_m) | both blocks | 382 | 358 s |
| the results above (build/logic/flow_sim) | both blocks | 382 | 361 s |

So one run of both blocks costs about 130 s of CPU more than the calibration logic alone did. Leaving out the incremental repair after global routing (SKIP_INCREMENTAL_REPAIR=1) saved another 46 s at a Metal2 adjustment of 0.5 (build/flow_j) but lowered the setup slack from 0.37 to 0.16 ns, so it is not used. Routing through Metal1 pins (VIA_IN_PIN_MIN_LAYER and VIA_IN_PIN_MAX_LAYER set to Metal1) stopped the global router with no access point for two cells (build/flow_h). One thread (NUM_CORES = 1 and the final checks on one thread) gave the same design and figures for 419 s of CPU (build/flow_n), so two are kept.

## What the figures leave out

The kit's minimal KLayout deck is not part of the figures. Run once by hand on the final GDS of the results above (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=$PWD drc` in build/logic/flow_sim/spec/flow/tt, 2026-12-21, 17 s of CPU), it reported 14 items, each a density or coverage rule over the whole block: Activ and GatPoly fill, Metal1 to Metal5 density and fill, TopMetal1 and TopMetal2. The calibration logic alone had given 15 such items on its 160 um block. The block has no metal or active fill (USE_FILL is not set), so those rules are left to the fill of the chip around it. The deck reported no width, spacing or via item. Hold and setup are timed with the one SPEF at both corners, and the flow's LVS is not run.
