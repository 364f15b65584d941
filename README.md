# essrx

essrx is a fully differential receiver channel for pulsed time-of-flight lidar on IHP SG13G2, built from sg13_lv devices at 1.2 V. An avalanche photodiode current pulse enters a nested-feedback transimpedance amplifier (a Cherry-Hooper core with active gmf feedback and common-mode feedback), passes a two-stage post-amplifier, and is timed by two continuous-time comparators. Each comparator has its own 7-bit current-steering DAC at the post-amplifier output, which places its threshold in 1.5 mV steps. A successive-approximation search in the calibration logic nulls each comparator's offset. The rising edge of a comparator output is the leading-edge timing mark and the falling edge the trailing-edge mark.

```
            range                       thr_lo[6:0] thr_hi[6:0]  clk rst_n calibrate
              |                                  |                   |
 APD ->inp +--v---------+   +-----------+   +----v-------------------v---+
           |    TIA     |   | post-amp  |   |  calibration logic (SV)    |
 dummy->inn| CH core+gmf|==>| stage 1   |   |  search x2, votes, adder   |
           | CMFB, Rf x2|   | branch A  |=+ +--+---------------------+---+
           +------------+   | branch B  |=|=+  | dac_lo[6:0]         | dac_hi[6:0]
                 ^          +-----------+ | |  v                     v
                 |                 ^      | | DAC lo -> branch A     DAC hi -> branch B
            +----+----+            |      | |
 vref  ---->|  bias   |------------+      +-|-> comparator lo -> mark_lo -> TDC buffer
            +---------+  tails, DAC refs    +-> comparator hi -> mark_hi -> TDC buffer
```

One range pin selects the fast range (300 ps pulses, 7 kOhm shunt resistors per side) or the slow range (3 ns pulses, 20.5 kOhm per side).

Each input (inp, inn) carries the kit's analog pad cell sg13g2_IOPadAnalog in every bench, with its ESD clamps on a 3.3 V iovdd and about 0.25 pF at its pad node (253 fF at tt and 0.72 V, from the pad-capacitance jig of 2026-12-20, note "Kit pad cell at the TIA inputs"), plus a 31 fF estimate for the bond pad metal, because the kit's bond pad model carries no capacitance. The TIA connects to the cell's pad node, not to padres. The TIA core is drawn (layout/tia.py) and every bench of signoff/essrx.toml and signoff/crossings.toml simulates its extracted netlist. The other blocks are simulated as schematics with estimated wire loads.

## Results

The figures below come from one `.ci/run` (`make check`) in a clean clone of commit f0839cc on 2026-12-21, with an empty HOME; the whole run took 1552 s of wall time on 8 cores (25.9 minutes), with the three configurations side by side: essrx 1496 s, crossings 508 s, tia 74 s. All three ended SIGNOFF PASS. The TIA core is simulated from its extracted layout (capacitance only) in every transistor row, every other block as a schematic with estimated wire loads, although signoff's status column says "on the schematic" for every row (a 'tool:' row in signoff/pending). The model rows compare the Verilog-A model with that same channel; the logic and flow rows run at no corner of the channel. doc/datasheet.md presents the same run as a user guide.

### Locked corners (signoff/essrx.toml, SIGNOFF PASS)

Each figure at each corner, read from build/signoff/essrx/spec/values.csv of that run; the threshold error is the worst of the five fixed-seed mismatch samples at the corner.

| Row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Fast bandwidth (MHz, at least 250) | 392.8 | 309.4 | 375.8 | 430.2 |
| Fast Zt (kOhm, at least 20) | 32.43 | 30.03 | 32.18 | 34.27 |
| Slow Zt (kOhm, at least 60) | 94.6 | 87.75 | 93.22 | 100 |
| Lowest phase margin (deg, at least 50) | 59.38 | 64.36 | 53.47 | 60 |
| Threshold error, worst of 5 samples (mV, at most 3) | 1.664 | 2.167 | 1.499 | 1.411 |
| Walk (ns, at most 1.5) | 0.3161 | 0.4015 | 0.3552 | 0.2742 |
| Marks (of 8) | 8 | 8 | 8 | 8 |
| Start-up settling (us, at most 5) | 0.5216 | 0.347 | 0.4892 | 0.2263 |
| Model against transistors, midband Zt of both ranges (%, at most 10) | 0.3127 | 0.3349 | 0.3259 | 0.2829 |
| Noise (nA, at most 250) | 104.2 |  |  |  |
| Supply power (mW, at most 24) | 9.081 |  |  |  |
| Jitter (ps, at most 110, stretch) | 54.58 |  |  |  |

The cocotb bench of the logic reported 0 failed checks and the reset test 0 unknown outputs; the stock OpenROAD flow gave 0 violations, 0.6116 ns of setup slack and 0.0925 ns of hold slack. The four planted faults of essrx (the drawn fast-switch phase, the slow shunt length against the transistors and against the refitted model, and the search polarity) were each caught, and the tia configuration's input-pair finger fault too.

signoff's table of the same run, with the worst value of each row:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast range -3 dB bandwidth at the post-amplifier output | at least 250 | 309.41 | MHz | ss_hot | 309.41 | 430.17 | met on the schematic |
| Fast range midband differential transimpedance at the post-amplifier output | at least 20 | 30.033 | kOhm | ss_hot | 30.033 | 34.271 | met on the schematic |
| Slow range midband differential transimpedance at the post-amplifier output | at least 60 | 87.747 | kOhm | ss_hot | 87.747 | 100.02 | met on the schematic |
| Fast range output noise to 1 GHz divided by midband transimpedance (.noise estimate) | at most 250 | 104.17 | nA | tt | 104.17 | 104.17 | met on the schematic |
| Lowest phase margin of the differential and common-mode loops in both ranges | at least 50 | 53.47 | deg | ss_cold | 53.47 | 64.356 | met on the schematic |
| Threshold error of both comparators after calibration, at the post-amplifier output | at most 3 | 2.1669 | mV | ss_hot sample 4 | 0.42028 | 2.1669 | met on the schematic |
| Fast range leading-edge walk from 20 uA to 250 uA peak at a 40 mV threshold | at most 1.5 | 0.40146 | ns | ss_hot | 0.27424 | 0.40146 | met on the schematic |
| Supply power of both supplies | at most 24 | 9.081 | mW | tt | 9.081 | 9.081 | met on the schematic |
| Timing marks produced in both ranges at the typical corner (of 8) | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Timing marks produced in both ranges at every corner (of 8) | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Settling after a supply ramp: bias, common-mode loops and both comparators | at most 5 | 0.52158 | us | tt | 0.22634 | 0.52158 | met on the schematic |
| Verilog-A model against the transistors: midband transimpedance, both ranges | at most 10 | 0.33494 | % | ss_hot | 0.2829 | 0.33494 | met on the schematic |
| Self-checking bench of the calibration logic around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow of the calibration logic: routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 0.6116 | ns | tt | 0.6116 | 0.6116 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.0925 | ns | tt | 0.0925 | 0.0925 | met |
| Untrimmed threshold offset at the post-amplifier output, beside the trimmed error | no limit | -16.5 | mV | tt sample 1 | -24 | 16.5 | measured on the schematic (stretch) |
| Jitter at SNR 10, estimated from .noise and slew | at most 110 | 54.576 | ps | tt | 54.576 | 54.576 | met on the schematic (stretch) |
| Icarus bench of the search: offsets over the span, split votes near the first trial, unknown samples, threshold pins with the clock stopped | at most 0 | 0 |  | tt | 0 | 0 | met |
| Settling after a 1 ms supply ramp, with every bias line at its operating point | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |
| Slow range midband transimpedance of the model refitted from the block simulations | at least 60 | 94.788 | kOhm | tt | 94.788 | 94.788 | met on the schematic |

### Crossed corners (signoff/crossings.toml, SIGNOFF PASS)

ss with bcs passives at 105 C and -40 C (ss_hot_bcs, ss_cold_bcs), ff at 105 C and 1.08 V with bcs passives (ff_hot_low), ff at -40 C and 1.32 V with wcs passives (ff_cold_wcs), sf at -40 C and 1.08 V with bcs passives (sf_cold_low), and each supply at 1.08 V with the other at 1.32 V (vdda_low, vddd_low).

| Row | ss_hot_bcs | ss_cold_bcs | ff_hot_low | ff_cold_wcs | sf_cold_low | vdda_low | vddd_low |
|---|---|---|---|---|---|---|---|
| Fast bandwidth (MHz, at least 250) | 362 | 442.7 | 360.8 | 328.1 | 448.7 |  |  |
| Fast Zt (kOhm, at least 20) | 23.69 | 25.32 | 23.85 | 43.62 | 26.56 |  |  |
| Slow Zt (kOhm, at least 60) | 69.13 | 73.31 | 69.7 | 127.6 | 77.35 |  |  |
| Lowest phase margin (deg, at least 50) | 64.73 | 53.74 | 65.28 | 62.28 | 54.88 |  |  |
| Marks (of 8) |  |  |  |  |  | 8 | 8 |
| Start-up settling (us, at most 5) |  |  |  |  |  | 0.3608 | 0.8767 |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast range -3 dB bandwidth at the post-amplifier output | at least 250 | 328.09 | MHz | ff_cold_wcs | 328.09 | 448.71 | met on the schematic |
| Fast range midband differential transimpedance at the post-amplifier output | at least 20 | 23.692 | kOhm | ss_hot_bcs | 23.692 | 43.622 | met on the schematic |
| Slow range midband differential transimpedance at the post-amplifier output | at least 60 | 69.129 | kOhm | ss_hot_bcs | 69.129 | 127.56 | met on the schematic |
| Lowest phase margin of the differential and common-mode loops in both ranges | at least 50 | 53.74 | deg | ss_cold_bcs | 53.74 | 65.278 | met on the schematic |
| Settling after a supply ramp: bias, common-mode loops and both comparators | at most 5 | 0.87674 | us | vddd_low | 0.36084 | 0.87674 | met on the schematic |
| Timing marks produced in both ranges at every corner (of 8) | at least 8 | 8 |  | vdda_low | 8 | 8 | met on the schematic |

### Drawn TIA core (signoff/tia.toml, SIGNOFF PASS)

DRC (zero errors in the kit's deck), LVS (a match), extraction, the fast bandwidth of the core alone with the post-amplifier's input as its load, and the input-pair finger fault, which LVS catches.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast range -3 dB bandwidth of the drawn and extracted TIA core alone, loaded by the post-amplifier input | at least 250 | 400.01 | MHz | ss_hot | 400.01 | 589.97 | met |

![TIA core layout](doc/tia_layout.png)

### Records outside CI

- doc/results/model_record.md (`make model-record` of commit 3cd34be, 2026-12-21, a model estimate): 1000 searches per comparator at each locked corner through the logic in Icarus around the Verilog-A model, with the branch noise of .noise at that corner (2.90 to 3.38 mV rms) drawn each clock cycle and half of the offsets within 0.5 mV of a decision boundary of bits 6 to 2. The 3-sigma threshold error is 1.78 to 1.89 mV and the worst of 2000 searches 2.09 mV (ff_cold); searches took 622 to 650 cycles on average and 812 at most, and the Python search of the same offsets and noise gave the same code in every search.
- doc/results/mismatch.md (the runs and measurement step of `make mismatch`, 2026-12-21, on the cells of the final run, TIA core extracted; the make was stopped after its two offset runs to free the cores, and the calibration run and the measurement step were then started by hand with the recipe's commands): untrimmed offset sigma 9.50 mV (low comparator) and 9.82 mV (high) at tt, 8.29 and 8.58 mV at ss_hot, over 100 seeds each, with the TIA, post-amplifier stage one and the branches and DAC each 25 to 35% of the variance. Over 30 calibration seeds at tt the worst threshold error is 2.14 mV, with residual means of +0.10 and +0.02 mV.
- doc/results/crossings.md (`make crossings`, 2026-12-21, commit 5a782ea, TIA core extracted): the crossings before the branch loads were lengthened; the table above is the final run's.

## What changed in release 0.3

- The Verilog-A channel model (model/essrx.va, guide in model/README.md) describes the TIA as a second-order transimpedance with an output limit in each range, the post-amplifier as a gain with two poles, each DAC as a code-controlled current into its branch and each comparator as a tanh gain stage with one pole and an input offset. The command bench model fits every parameter at the corner of its run from block simulations through signoff's header and netlist (TIA core extracted), then compiles the model with OpenVAF and compares its midband transimpedance in both ranges with the transistor channel's, as the row model_agreement. It also makes the channel's branch noise with .noise for the model record, from a nodeset of the operating point that KLU finds (note "No operating point for the noise run at ss_cold").
- `make model-record` runs 1000 searches per comparator at each locked corner through the calibration logic in Icarus around the compiled model, with noise drawn each clock cycle and half of the offsets near the decision boundaries of bits 6 to 2, and writes doc/results/model_record.md, a model estimate.
- The calibration logic has a reset synchroniser: rst_n clears two flops asynchronously, and the second one resets every other flop and is released on the clock (note "Reset synchroniser of the calibration logic").
- tests/logic holds a self-checking cocotb bench of the logic around behavioural comparators with offset and noise and a DAC with the model's LSB, and a reset test in Icarus. Both run as the command bench logic (rows logic_bench and logic_reset; note "Testbench and reset test of the calibration logic").
- flow/ runs the kit's stock OpenROAD flow on rtl/calibration.sv with the 200 MHz clock, the slow and fast corners and a 5% derate, as the command bench flow (rows flow_violations, flow_setup_slack and flow_hold_slack; note "OpenROAD flow of the calibration logic").
- Two planted faults are new in signoff/essrx.toml: the slow-range shunt resistors drawn at a third of their length, which must fail slow_transimpedance on the transistors and, as a second entry, the project's row model_slow_transimpedance of the refitted model at tt; and a trial bit kept on the wrong comparator polarity, which must fail logic_bench.
- doc/datasheet.md is the user guide of the IP, with plots in doc/plots made by measure/datasheet.py (`make datasheet`) from a run's records.
- The logic clock of the calibration and function benches comes from a pulse source for its first 150 cycles and a smooth behavioural source after them, which roughly halved the calibration bench's CPU time (note "CPU time of the calibration run").
- Each tree's KLayout gets a temporary folder of its own, because the kit's PCell library preprocesses into fixed file names there and three faults now rebuild the layout side by side (note "Layout builds side by side").

## What changed in release 0.2

- The channel carries the spread of the kit's rppd as margin. The TIA's shunt sets went from 6 and 18 kOhm per side to 7 and 20.5 kOhm, stage two from 1.4 to 2 mA, and the gmf pair was set at 12 uA by a recorded sweep of its current (note "Strength of the gmf loop" in doc/notes).
- The harness puts the kit's analog pad cell on both inputs, as described above, and holds nodesets of the two bias lines and of each DAC's switch level. The operating points at the cold slow corners are traps of Newton's path, not second states, and each solver lost some of them, so each configuration names its solver: KLU for essrx, tia and the records, the default sparse solver for the crossings (note "No operating point at ss, -40 C, 1.08 V with bcs passives").
- The TIA core is drawn by layout/tia.py from the sizes in cells/tia.sp, around a common-centroid input pair, DRC and LVS clean. Its three loops leave the cell at pin pairs (outp and fbp, firstp and gmfp, cmout and cmgate). The top level cells/essrx.sp joins each pair, and the bench harness joins them through zero-volt probes, so the stability bench can break each loop while the drawn core holds no ideal element.
- A drawn 9.4 fF MIM capacitor across each fast shunt resistor holds the outer loop's phase margin at the cold corners, and the stage-one loads went from 360u to 300u, which keeps stage two out of triode at ff, -40 C, 1.32 V (notes "Phase margin at the cold corners" and "Stage two of the TIA in triode at ff, -40 C, 1.32 V").
- The post-amplifier's stage-one pair was made longer and larger for offset, the DAC replica sink was cascoded, the branch loads were lengthened to centre the DAC step at tt, and the DAC drivers became one subcircuit.
- The calibration and function benches let the step grow where nothing switches and stop the clock after the search, the walk bench stops 5 ns after its pulse, and the startup bench starts its 1 ms ramp at 0.15 V, above a step in the pad cell's diode model.
- Two configurations are new. signoff/crossings.toml, the project's own, holds the corners that the locked set does not cross, and signoff/tia.toml holds the drawn core against its locked limits. make check runs the three side by side. Two records are new: `make crossings` writes doc/results/crossings.md and `make mismatch` writes doc/results/mismatch.md.

## Where the design departs from the plan

Every row of the specification is built and met at every locked corner and every crossing in the run above. Several of the plan's own aims are not met yet; each stands in signoff/pending with its figure and has a note in doc/notes.

| Item | Plan | Now |
|---|---|---|
| Comparator output stage | one CMOS inverter | two inverters, because the short-channel second stage lacks gain for a full level at 0.75 mV of overdrive |
| TIA inner gmf loop | closes stage two | a light 12 uA pair, peaking near -15 to -17 dB of loop gain at the locked corners, chosen from the gmf sweep because any stronger pair cost fast bandwidth. The stability bench prints its peak loop gain, since it has no crossover |
| Untrimmed offset at the post-amplifier output | sigma 8.6 mV | 9.5 and 9.8 mV at tt, 8.3 and 8.6 mV at ss_hot, over 100 seeds on the extracted core (doc/results/mismatch.md), with the TIA, stage one and the branches each about a third of the variance |
| Post-amplifier gain over corners | within 10% of tt | 3.54 at ss_hot_bcs to 5.18 at ff_cold_wcs against 4.28 at tt, about -17% to +21% (crossing runs of 2026-12-21 before the post-amplifier's stage-one change, as listed in signoff/pending; not rerun since) |
| Post-amplifier stage pole | above 1.3 GHz | 0.61 GHz for stage one at tt and 0.58 GHz at ss_hot (post-amplifier pole jig, 2026-12-20, as listed in signoff/pending; not rerun since) |
| DAC step | within 1% | -0.25% at tt to -1.29% at ss_hot and +0.81% at ff_cold (DAC step jig on the final cells, 2026-12-21, schematic TIA; note "DAC step over corners") |
| DAC capacitance at a branch output | under 15 fF per side | 19.5 fF on the side whose switches are on (DAC block run of release 0.1 at ss_cold, whose deck was not kept; note "DAC output capacitance") |
| Logic in every bench | through d_cosim | only in the benches of one transient, because d_cosim cannot restart Icarus. The others hold the DAC inputs at the code that the logic gives out of reset |

## Using the project

You need the tools of the chip machine image: ngspice 45 with d_cosim and Icarus, Icarus Verilog 13, Yosys, KLayout, Magic and Netgen, OpenVAF for the Verilog-A model, OpenROAD with the stock OpenROAD flow under $FLOW_HOME, the ihp-sg13g2 kit under $PDK_ROOT, and the sign-off command `signoff`. Python packages, cocotb among them, are listed in requirements.txt.

| Command | What it does |
|---|---|
| `make typical` | Builds the logic for d_cosim and the TIA layout, and runs every bench at the typical corner, printing its figures. |
| `make check` | The test command: pytest on the measurement code and the logic, then `signoff run` on each configuration in signoff/, side by side, printing each log and its wall time when it ends, then the pending list. |
| `make layout` | Draws the TIA core into build/gds/tia.gds. `make layout-png` renders doc/tia_layout.png from it. |
| `make crossings` | Runs the short benches at the crossed corners and writes doc/results/crossings.md. |
| `make mismatch` | Runs the offset bench over 100 seeds at tt and ss_hot and the calibration bench over 30 seeds at tt, and writes doc/results/mismatch.md. |
| `make dac-step`, `make cal-on-level` | Long records of release 0.1, outside CI, in doc/results. |
| `make model-record` | Fits the model at each locked corner and runs 1000 searches per comparator through the logic around it, writing doc/results/model_record.md (about an hour of CPU per corner, four corners side by side). |
| `make flow` | Runs the stock OpenROAD flow on the calibration logic in build/flow and prints its figures. |
| `make datasheet RUN=build/signoff/essrx RUN_NAME="..."` | Renders the datasheet's plots into doc/plots from a sign-off run and prints its tables. |
| `.ci/run` | Installs what CI needs and calls `make check`. |

`signoff` is the project's sign-off tool and the project needs it. It runs the benches at the four locked corners (tt, ss_hot, ss_cold, ff_cold), with fixed-seed mismatch where a row asks for it, and holds every figure to the specification. For the drawn TIA it also runs DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not yet met with its best figure and every part of the specification not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block (bias, tia, postamp, dac, comparator) and the top level essrx.sp, which only wires them |
| model/ | The Verilog-A channel model, the subcircuit that wires its blocks, and its guide |
| flow/ | The script, configuration, SDC and Tcl hooks of the stock OpenROAD flow for the calibration logic |
| layout/ | The klayout.db script that draws the TIA core, and the script of its picture |
| rtl/ | The calibration logic in SystemVerilog |
| benches/ | The ngspice benches, the harness (supplies, APD source, pad cells, loop probes, TDC buffers), the logic fixture, the held-code fixture, block jigs in benches/jigs, and the model bench's block and record decks in benches/model |
| measure/ | Python measurement code that the benches and records call |
| signoff/ | The sign-off configurations (essrx, crossings, tia), the locked limits and the pending list |
| tests/ | pytest tests, the Icarus bench of the logic, the cocotb bench and reset test in tests/logic, and the planted faults |
| doc/ | The datasheet and its plots, the design review table, the records in doc/results, the layout picture and the notes on each design failure |
