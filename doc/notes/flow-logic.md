# OpenROAD flow of the calibration logic

The calibration logic goes through the stock OpenROAD flow for ihp-sg13g2 by one script:

```
bash flow/run.sh        # or: make flow
```

The script runs the flow's synth, floorplan, place, cts, route and finish stages with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, then times and checks the final database itself (flow/final_checks.tcl) and prints the figures through flow/report.py. It works in $SIGNOFF_DIR, or in build/flow when you run it by hand, so the ODB and GDS stay under build/. It is the command bench `flow` of signoff/essrx.toml. Any failed stage, a failed check script or a report that cannot be read ends it with a non-zero exit and no figure.

## Set-up

| Setting | Value | Reason |
|---|---|---|
| Synthesis | the flow's Yosys with read_slang (SYNTH_HDL_FRONTEND = slang) | SystemVerilog source |
| CORNERS | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), the platform's Liberty files | repair and timing at both ends |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow repairs one set of corners, so hold is left some margin |
| Die and core | 160 by 160 um die, core 119.52 by 117.18 um after snapping to rows | the power ring needs a core of 100 um or more |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8 and 100 um | Liberty's fanout limit of 8 binds the clock tree |
| MAKE_TRACKS | flow/make_tracks.tcl, 0.48 um across and 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl, layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, placed before detailed routing (flow/fill.tcl) | no decap cells, and the router's final check covers the fill |
| NUM_CORES | 2 | |

The flow's `make lvs` fails as installed and is not called.

## Constraints

flow/calibration.sdc holds the 200 MHz clock on clk with 0.1 ns of uncertainty and a 5% derate (`set_timing_derate -early 0.95` and `-late 1.05`), which both the flow and the final checks apply.

| Port | Constraint | Reason |
|---|---|---|
| clk | 5.0 ns period | bench clock |
| rst_n | false path | released through the two-flop reset synchroniser. The release of the synchronised reset to every other flop is timed (recovery and removal) |
| calibrate, cmp_lo, cmp_hi | false path | asynchronous, each enters through two flops |
| thr_lo, thr_hi | false path | static pins, set while the logic is idle and held through a calibration, that reach the DAC codes through the adder alone |
| every output | 1.0 ns output delay, 10 fF load | the DAC codes and cal_busy must settle within a cycle, and the codes are read after a search |

## Checks of the final design

flow/final_checks.tcl loads 6_final.odb with the SPEF that the flow extracted at its finish, both corners' Liberty and the SDC with the derate, propagates the clock and reports the worst setup and hold slack at each corner and the nets with antenna violations (`check_antennas`). The routing violations are those of the detailed router's final report (5_route_drc.rpt), whose count must agree with the last count in the router's log. The one SPEF is used at both corners, because the platform's extraction rules have one corner.

## Results

From `HOME=$(mktemp -d) signoff sim signoff/essrx.toml flow --out build/logic/flow_sim` on 2026-12-21, on the RTL with the reset synchroniser:

| Figure | slow | fast | Reported |
|---|---|---|---|
| Worst setup slack (ns) | 0.6116 | 2.5959 | setup_slack_ns = 0.6116 |
| Worst hold slack (ns) | 0.3684 | 0.0925 | hold_slack_ns = 0.0925 |
| Routing violations | | | 0 |
| Nets with antenna violations | | | 0 |

The design has 661 cells besides fill (72 flops, 422 multi-input gates, 107 timing repair buffers, 25 clock buffers and inverters, 35 inverters) and 9,056 um2 of cell area. The worst setup path runs from cal_hi through the saturating adder to cal_sat at the slow corner, and the worst hold path is a vote counter's own feedback at the fast corner. The run took 246 s of CPU.

## What the figures leave out

The kit's minimal KLayout deck is not part of the figures. Run once by hand on the final GDS of the run above (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk drc` in build/flow, 2026-12-21, 10 s of CPU), it reported 15 items, each a density or coverage rule over the whole 160 um block: Activ, GatPoly and Metal1 to Metal5 density, the 800 um coverage windows and TopMetal1 and TopMetal2. The block has no metal or active fill (USE_FILL is not set), so those rules are left to the fill of the chip around it. The deck reported no width, spacing or via item. Hold and setup are timed with the one SPEF at both corners, and the flow's LVS is not run.
