# essrx

essrx is a fully differential receiver channel for pulsed time-of-flight lidar on IHP SG13G2, built from sg13_lv devices at 1.2 V. An avalanche photodiode current pulse enters a nested-feedback transimpedance amplifier (a Cherry-Hooper core with active gmf feedback, common-mode feedback and an input clamp), passes a two-stage post-amplifier, and is timed by two continuous-time comparators. Each comparator has its own 7-bit current-steering DAC at the post-amplifier output, which places its threshold in 1.5 mV steps. A successive-approximation search in the calibration logic nulls each comparator's offset. The rising edge of a comparator output is the leading-edge timing mark and the falling edge the trailing-edge mark. One range pin selects the fast range (300 ps pulses) or the slow range (3 ns pulses). A walk correction block applies a table of leading-edge delay against the width of mark_lo to the TDC's stamps, so that the leading edge no longer moves with the pulse's height.

```
            range                       thr_lo[6:0] thr_hi[6:0]  clk rst_n calibrate
              |                                  |                   |
 APD ->inp +--v---------+   +-----------+   +----v-------------------v---+
           |    TIA     |   | post-amp  |   |  calibration logic (SV)    |
 dummy->inn| CH core+gmf|==>| stage 1   |   |  search x2, votes, adder   |
           | CMFB, Rf x2|   | branch A  |=+ +--+---------------------+---+
           | clamp      |   | branch B  |=|=+  | dac_lo[6:0]         | dac_hi[6:0]
           +------------+   +-----------+ | |  v                     v
                 ^                 ^      | | DAC lo -> branch A     DAC hi -> branch B
            +----+----+            |      | |
 vref  ---->|  bias   |------------+      +-|-> comparator lo -> mark_lo -> TDC buffer
            +---------+  tails, DAC refs    +-> comparator hi -> mark_hi -> TDC buffer
```

The datasheet (doc/datasheet.md) is the user guide and holds every result, with the run that made it. The release history is in doc/changes.md, the design review table in doc/design_review.rst, and a note on each design failure, with its cause and fix, in doc/notes.

## Main results

The figures below come from one `.ci/run` in a clean clone of commit 6f002ab on 2026-12-21 (CI of 6f002ab), in which signoff/essrx.toml, signoff/crossings.toml and signoff/tia.toml each ended SIGNOFF PASS. Each figure is the worst over the four locked corners (tt, ss_hot, ss_cold, ff_cold), with the TIA core extracted from its layout and every other block as a schematic. The crossed corners and every other figure are in the datasheet.

| Figure | Result | Limit |
|---|---|---|
| Fast range bandwidth | 271.3 MHz (ss_hot) | at least 250 MHz |
| Fast range transimpedance | 28.36 kOhm (ss_hot) | at least 20 kOhm |
| Slow range transimpedance | 80.75 kOhm (ss_hot), 61.68 kOhm at the crossing ss_hot_bcs | at least 60 kOhm |
| Input noise to 1 GHz (.noise estimate, tt) | 107.4 nA | at most 250 nA |
| Lowest phase margin of every loop | 58.91 deg (ss_cold) | at least 50 deg |
| Threshold error after calibration in the fast range (5 mismatch samples a corner) | 1.69 mV | at most 3 mV |
| Leading-edge walk, 20 to 250 uA | 0.43 ns (ss_hot) | at most 1.5 ns |
| Supply power (tt) | 9.08 mW | at most 24 mW |
| Highest input under 20 mA (fast) and 5 mA (slow) | 1.249 V (ss_hot) | at most 1.25 V (own row) |
| Extra comparator edges after overload and range changes | 0 | 0 (own rows) |
| Self-biased loops started from no current | 3 of 3 | 3 (own row) |
| Walk after correction by the tt table, 11 uA to 18 mA (tt) | 13.0 ps | at most 30 ps (own row) |
| Model against transistors: bandwidths, delays at 20 and 250 uA | 3.34%, 41.7 ps | at most 10%, 100 ps (own rows) |

The run took 564 s of wall time and 3,126 s of CPU in `make check` on 8 cores.

## Using the project

You need the tools of the chip machine image: ngspice 45 with d_cosim and Icarus, Icarus Verilog 13, Yosys, KLayout, Magic and Netgen, OpenVAF, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, the ihp-sg13g2 kit under $PDK_ROOT, and the sign-off command `signoff`. The Python packages, cocotb among them, are listed in requirements.txt. `.ci/run` installs what CI needs and calls `make check`.

| Command | What it does |
|---|---|
| `make typical` | Builds the logic for d_cosim and the TIA layout, and runs every bench at the typical corner, printing its figures. |
| `make check` | The test command: pytest on the measurement code and the logic, then `signoff run` on each configuration in signoff/, side by side, printing each log with its wall time and the CPU time of the whole run, then the pending list. |

`signoff` is the project's sign-off tool, and the project needs it. It runs the benches at the four locked corners (tt, ss_hot, ss_cold, ff_cold), with fixed-seed mismatch where a row asks for it, holds every figure to the specification's limits and to the project's own rows, reruns each planted fault, and for the drawn TIA core also runs DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not yet met with its best figure and every part not built yet.

The longer records outside CI (`make walk-table`, `make walk-record`, `make crossings`, `make mismatch`, `make recovery`, `make model-record`, `make dac-step`, `make cal-on-level`, `make flow`, `make datasheet`) are described in the datasheet's section "Records outside CI".

## Folders

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block (bias, tia, postamp, dac, comparator) and the top level essrx.sp, which only wires them |
| rtl/ | The calibration logic and the walk correction block in SystemVerilog, with the walk table's include that `make walk-table` generates |
| model/ | The Verilog-A channel model, the subcircuit that wires its blocks, and its guide |
| layout/ | The klayout.db script that draws the TIA core, and the script of its picture |
| benches/ | The ngspice benches, the harness (supplies, APD source, pad cells, loop probes, TDC buffers), the logic fixture, the held-code fixture, block jigs in benches/jigs, the model bench's decks in benches/model, and the configurations of the long records (sweeps.toml, walk_sweeps.toml, mismatch.toml) |
| measure/ | Python measurement code that the benches and records call, and the walk table (measure/walk_table.csv, generated by `make walk-table`) |
| flow/ | The script, configuration, SDC, Tcl hooks and wrapper of the stock OpenROAD flow, which takes both logic blocks in one run |
| signoff/ | The sign-off configurations (essrx, crossings, tia), the locked limits and the pending list |
| tests/ | pytest tests, the Icarus bench of the search, the cocotb benches and reset tests of both logic blocks in tests/logic, own test inputs in tests/cases, and the planted faults |
| doc/ | The datasheet and its plots, the release history, the design review table, the records in doc/results, the layout picture and the design notes |
