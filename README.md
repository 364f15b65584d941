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

Each input (inp, inn) carries the kit's analog pad cell sg13g2_IOPadAnalog in every bench, with its ESD clamps on a 3.3 V iovdd and about 0.25 pF at its pad node, plus a 31 fF estimate for the bond pad metal, because the kit's bond pad model carries no capacitance. The TIA connects to the cell's pad node, not to padres. The TIA core is drawn (layout/tia.py) and every bench of signoff/essrx.toml and signoff/crossings.toml simulates its extracted netlist. The other blocks are simulated as schematics with estimated wire loads.

## Results

RESULTS_PLACEHOLDER

### Records outside CI

- doc/results/mismatch.md (the runs and measurement step of `make mismatch`, 2026-12-21, on the cells of the final run, TIA core extracted; the make was stopped after its two offset runs to free the cores, and the calibration run and the measurement step were then started by hand with the recipe's commands): untrimmed offset sigma 9.50 mV (low comparator) and 9.82 mV (high) at tt, 8.29 and 8.58 mV at ss_hot, over 100 seeds each, with the TIA, post-amplifier stage one and the branches and DAC each 25 to 35% of the variance. Over 30 calibration seeds at tt the worst threshold error is 2.14 mV, with residual means of +0.10 and +0.02 mV.
- doc/results/crossings.md (`make crossings`, 2026-12-21, commit 5a782ea, TIA core extracted): the crossings before the branch loads were lengthened; the table above is the final run's.

## What changed in release 0.2

- The channel carries the spread of the kit's rppd as margin. The TIA's shunt sets went from 6 and 18 kOhm per side to 7 and 20.5 kOhm, stage two from 1.4 to 2 mA, and the gmf pair was set at 12 uA by a recorded sweep of its current (note "Strength of the gmf loop" in doc/notes).
- The harness puts the kit's analog pad cell on both inputs, as described above, solves with KLU and holds nodesets of the two bias lines and of each DAC's switch level. At ss, -40 C, 1.08 V with bcs passives, the default solver found no operating point, a convergence trap and not a second state.
- The TIA core is drawn by layout/tia.py from the sizes in cells/tia.sp, around a common-centroid input pair, DRC and LVS clean. Its three loops leave the cell at pin pairs (outp and fbp, firstp and gmfp, cmout and cmgate). The top level cells/essrx.sp joins each pair, and the bench harness joins them through zero-volt probes, so the stability bench can break each loop while the drawn core holds no ideal element.
- A drawn 9.4 fF MIM capacitor across each fast shunt resistor holds the outer loop's phase margin at the cold corners, and the stage-one loads went from 360u to 300u, which keeps stage two out of triode at ff, -40 C, 1.32 V (notes "Phase margin at the cold corners" and "Stage two of the TIA in triode at ff, -40 C, 1.32 V").
- The post-amplifier's stage-one pair was made longer and larger for offset, the DAC replica sink was cascoded, the branch loads were lengthened to centre the DAC step at tt, and the DAC drivers became one subcircuit.
- The calibration and function benches let the step grow where nothing switches and stop the clock after the search, the walk bench stops 5 ns after its pulse, and the startup bench starts its 1 ms ramp at 0.15 V, above a step in the pad cell's diode model.
- Two configurations are new. signoff/crossings.toml, the project's own, holds the corners that the locked set does not cross, and signoff/tia.toml holds the drawn core against its locked limits. make check runs the three side by side. Two records are new: `make crossings` writes doc/results/crossings.md and `make mismatch` writes doc/results/mismatch.md.

## Where the design departs from the plan

Every row of the specification that is built is met at every locked corner and every crossing in the run above. Several of the plan's own aims are not met yet; each stands in signoff/pending with its figure and has a note in doc/notes.

| Item | Plan | Now |
|---|---|---|
| Comparator output stage | one CMOS inverter | two inverters, because the short-channel second stage lacks gain for a full level at 0.75 mV of overdrive |
| TIA inner gmf loop | closes stage two | a light 12 uA pair, peaking near -15 to -17 dB of loop gain at the locked corners, chosen from the gmf sweep because any stronger pair cost fast bandwidth. The stability bench prints its peak loop gain, since it has no crossover |
| Untrimmed offset at the post-amplifier output | sigma 8.6 mV | 9.5 and 9.8 mV at tt, 8.3 and 8.6 mV at ss_hot, over 100 seeds on the extracted core (doc/results/mismatch.md), with the TIA, stage one and the branches each about a third of the variance |
| Post-amplifier gain over corners | within 10% of tt | about -17% to +21% over the locked corners and crossings |
| Post-amplifier stage pole | above 1.3 GHz | 0.61 GHz for stage one at tt |
| DAC step | within 1% | -0.25% at tt to -1.29% at ss_hot and +0.81% at ff_cold (DAC step jig) |
| DAC capacitance at a branch output | under 15 fF per side | 19.5 fF on the side whose switches are on |
| Logic in every bench | through d_cosim | only in the benches of one transient, because d_cosim cannot restart Icarus. The others hold the DAC inputs at the code that the logic gives out of reset |

## Using the project

You need the tools of the chip machine image: ngspice 45 with d_cosim and Icarus, Icarus Verilog 13, Yosys, KLayout, Magic and Netgen, the ihp-sg13g2 kit under $PDK_ROOT, and the sign-off command `signoff`. Python packages are listed in requirements.txt.

| Command | What it does |
|---|---|
| `make typical` | Builds the logic for d_cosim and the TIA layout, and runs every bench at the typical corner, printing its figures. |
| `make check` | The test command: pytest on the measurement code and the logic, then `signoff run` on each configuration in signoff/, with the wall time of each run, then the pending list. |
| `make layout` | Draws the TIA core into build/gds/tia.gds. `make layout-png` renders doc/tia_layout.png from it. |
| `make crossings` | Runs the short benches at the crossed corners and writes doc/results/crossings.md. |
| `make mismatch` | Runs the offset bench over 100 seeds at tt and ss_hot and the calibration bench over 30 seeds at tt, and writes doc/results/mismatch.md. |
| `make dac-step`, `make cal-on-level` | Long records of release 0.1, outside CI, in doc/results. |
| `.ci/run` | Installs what CI needs and calls `make check`. |

`signoff` is the project's sign-off tool and the project needs it. It runs the benches at the four locked corners (tt, ss_hot, ss_cold, ff_cold), with fixed-seed mismatch where a row asks for it, and holds every figure to the specification. For the drawn TIA it also runs DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not yet met with its best figure and every part of the specification not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block (bias, tia, postamp, dac, comparator) and the top level essrx.sp, which only wires them |
| layout/ | The klayout.db script that draws the TIA core, and the script of its picture |
| rtl/ | The calibration logic in SystemVerilog |
| benches/ | The ngspice benches, the harness (supplies, APD source, pad cells, loop probes, TDC buffers), the logic fixture, the held-code fixture, and block jigs in benches/jigs |
| measure/ | Python measurement code that the benches and records call |
| signoff/ | The sign-off configurations (essrx, crossings, tia), the locked limits and the pending list |
| tests/ | pytest tests, the Icarus bench of the logic and the planted faults |
| doc/ | The design review table, the records in doc/results, the layout picture and the notes on each design failure |
