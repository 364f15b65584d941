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

One range pin selects the fast range (300 ps pulses, 6 kOhm shunt resistors per side) or the slow range (3 ns pulses, 18 kOhm per side).

## Results

The table below is spec/table.md of one `make check` run in a clean clone of commit 686b0c8 on 2026-12-20 (`signoff run signoff/essrx.toml`). Every figure comes from the schematic, with estimated wire loads and no extracted layout. Worst is the worst value over the four locked corners (tt, ss_hot, ss_cold, ff_cold) and, for the threshold error, over five fixed-seed mismatch samples at each corner. Where names the corner of the worst value. The rows that are not measured belong to parts that are not built yet (the channel model, the cocotb bench and reset test of the logic, and the OpenROAD flow). They stand in signoff/pending. That run ended SIGNOFF FAIL on its planted-fault check alone, because the first form of the fault gave ngspice no operating point at ss_cold (doc/notes/fault-switch-phase.md). With the fault redrawn, `signoff run signoff/essrx.toml --only faults` passed its faults check on the same day. A run whose failures are all on the pending list ends SIGNOFF OPEN, which is not a sign-off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fast range -3 dB bandwidth at the post-amplifier output | at least 250 | 334.68 | MHz | ss_hot | 334.68 | 429.54 | met on the schematic |
| Fast range midband differential transimpedance at the post-amplifier output | at least 20 | 23.337 | kOhm | ss_hot | 23.337 | 25.135 | met on the schematic |
| Slow range midband differential transimpedance at the post-amplifier output | at least 60 | 69.938 | kOhm | ss_hot | 69.938 | 75.171 | met on the schematic |
| Fast range output noise to 1 GHz divided by midband transimpedance (.noise estimate) | at most 250 | 116.74 | nA | tt | 116.74 | 116.74 | met on the schematic |
| Lowest phase margin of the differential and common-mode loops in both ranges | at least 50 | 61.275 | deg | ff_cold | 61.275 | 70.951 | met on the schematic |
| Threshold error of both comparators after calibration, at the post-amplifier output | at most 3 | 2.4784 | mV | ss_hot sample 4 | 0.23247 | 2.4784 | met on the schematic |
| Fast range leading-edge walk from 20 uA to 250 uA peak at a 40 mV threshold | at most 1.5 | 0.37651 | ns | ss_hot | 0.27453 | 0.37651 | met on the schematic |
| Supply power of both supplies | at most 24 | 8.2924 | mW | tt | 8.2924 | 8.2924 | met on the schematic |
| Timing marks produced in both ranges at the typical corner (of 8) | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Timing marks produced in both ranges at every corner (of 8) | at least 8 | 8 |  | tt | 8 | 8 | met on the schematic |
| Settling after a supply ramp: bias, common-mode loops and both comparators | at most 5 | 0.92567 | us | ss_cold | 0.37254 | 0.92567 | met on the schematic |
| Verilog-A model against the transistors: midband transimpedance, both ranges | at most 10 |  | % |  |  |  | not measured |
| Self-checking bench of the calibration logic around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow of the calibration logic: routing and antenna violations | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Untrimmed threshold offset at the post-amplifier output, beside the trimmed error | no limit | -21 | mV | tt sample 1 | -21 | 27 | measured on the schematic (stretch) |
| Jitter at SNR 10, estimated from .noise and slew | at most 110 | 45.805 | ps | tt | 45.805 | 45.805 | met on the schematic (stretch) |
| Icarus bench of the search: offsets over the span, split votes near the first trial, unknown samples, threshold pins with the clock stopped | at most 0 | 0 |  | tt | 0 | 0 | met |
| Settling after a 1 ms supply ramp, with every bias line at its operating point | at most 5 | 0 | us | tt | 0 | 0 | met on the schematic |

Two more records come from make targets outside CI: doc/results/dac_step.md (the DAC step over every threshold code through the logic, at tt) and doc/results/cal_on_level.md (a search whose last trial sits on a comparator's trip point).

## Where the first cut departs from the plan

Every binding row above is met, but several of the plan's own aims are not yet. Each has a note in doc/notes.

| Item | Plan | First cut |
|---|---|---|
| Comparator output stage | one CMOS inverter | two inverters, because the short-channel second stage lacks gain for a full level at 0.75 mV of overdrive |
| TIA inner gmf loop | closes stage two | a light 25 uA pair that only trims the gain (loop gain below -5 dB at every corner), because a strong pair cut the fast bandwidth to 300 MHz. The stability bench prints its peak loop gain, since it has no crossover |
| Post-amplifier gain over corners | within 10% of tt | -14% to +15%, with resistively degenerated stages |
| Branch output resistance | above 100 times the load | 73 to 135 times, so make dac-step gives a step 1.49% short at tt |
| DAC capacitance at a branch output | under 15 fF per side | 19.5 fF on the side whose switches are on |
| Untrimmed offset at the post-amplifier output | sigma 10 mV | -21 to +27 mV over 20 mismatch samples, which leaves little of the high comparator's +34.5 mV trim range |
| Comparator tails at ss_hot | saturated | at the edge of saturation (gain and delay still met) |
| Logic in every bench | through d_cosim | only in the benches of one transient, because d_cosim cannot restart Icarus. The others hold the DAC inputs at the code that the logic gives out of reset |

## Using the project

You need the tools of the chip machine image: ngspice 45 with d_cosim and Icarus, Icarus Verilog 13, Yosys, the ihp-sg13g2 kit under $PDK_ROOT, and the sign-off command `signoff`. Python packages are listed in requirements.txt.

| Command | What it does |
|---|---|
| `make typical` | Builds the logic for d_cosim and runs every bench at the typical corner, printing its figures. |
| `make check` | The test command: pytest on the measurement code and the logic, then `signoff run` on each configuration in signoff/, with the wall time of each run, then the pending list. |
| `.ci/run` | Installs what CI needs and calls `make check`. |

`signoff` is the project's sign-off tool and the project needs it. It runs the benches at the four locked corners (tt, ss_hot, ss_cold, ff_cold), with fixed-seed mismatch where a row asks for it, and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not yet met with its best figure and every part of the specification not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block (bias, tia, postamp, dac, comparator) and the top level essrx.sp, which only wires them |
| rtl/ | The calibration logic in SystemVerilog |
| benches/ | The ngspice benches, the harness (supplies, APD source, TDC buffers), the logic fixture and the held-code fixture |
| measure/ | Python measurement code that the benches call after each run |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the Icarus bench of the logic and the planted faults |
| doc/ | The design review table and the notes on each design failure |
