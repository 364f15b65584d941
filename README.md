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

No whole CI run of this state finished yet. One clean-clone `.ci/run` of commit f4c7ea1 (2026-12-21, empty HOME) was stopped after 21 minutes, while its first configuration (crossings) still waited on a stability run at ss_cold_bcs whose operating points failed one after another, so it gives no wall time and no essrx or tia table. The figures below come from single runs, each named. "Drawn A" is the TIA core as layout/tia.py drew it at commit 276c75a, "drawn B" is the final, respaced drawing (commit a307127 of the script, in every later commit). Every figure is from the extracted core with every other block as a schematic, except where it says schematic.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| Fast bandwidth (at least 250 MHz) | 436.7 | 344.6 | 405.9 | 388.9 | ac_fast, drawn B, before the harness's node shunt |
| Fast transimpedance (at least 20 kOhm) | 32.0 | 29.6 | 31.6 | 33.5 | same run |
| Slow transimpedance (at least 60 kOhm) | 85.2 | 80.8 | 82.5 | 86.4 | ac_slow, schematic TIA of the final sizes |
| Phase margin (at least 50 deg) | 58.2 | 63.0 | 51.99 | 61.3 | stability, drawn A |
| Phase margin on drawn B | 52.6 | 58.2 | 46.5, missed | 61.3 | stability, clean clone of f4c7ea1 |
| Noise (at most 250 nA, tt) | 106.9 | | | | noise_fast, drawn A |
| Threshold error (at most 3 mV) | 2.20 (sample 1) | | 3.01 (sample 1), missed; 2.46 (sample 2) | 1.41 (samples 1, 2) | calibration, drawn A |
| Threshold error on drawn B | 2.33, worst of samples 1 to 5 | 2.26 (sample 1; samples 2 to 5 not finished) | 2.59, worst of samples 1 to 5 | not run | calibration, clean clone of f4c7ea1 |
| Walk (at most 1.5 ns) | 0.323 | 0.411 | | | walk, drawn A |
| Supply power (at most 24 mW, tt) | 9.19 | | | | function, drawn A |
| Marks (8) | 8 | | 8 | 8 | function, drawn A |
| Start-up settling (at most 5 us) | 0.523 | | 0.489 | 0.225 | startup, drawn A |
| Jitter, stretch (at most 110 ps) | 55.9 | | | | jitter, drawn A |

Crossed corners, from the clean-clone run of commit f4c7ea1 (drawn B), each bench's own figures read with the project's measurement code from the run folders:

| Corner | Fast bandwidth (MHz) | Fast Zt (kOhm) | Slow Zt (kOhm) | Lowest phase margin (deg) | Marks | Start-up (us) |
|---|---|---|---|---|---|---|
| ss_hot_bcs (ss, 105 C, 1.08 V, bcs) | 381.7 | 23.3 | 68.1 | 61.0 | | |
| ss_cold_bcs (ss, -40 C, 1.08 V, bcs) | 463.3 | 24.9 | no operating point | no operating point | | |
| ff_hot_low (ff, 105 C, 1.08 V, bcs) | 404.3 | 23.6 | 68.8 | 59.5 | | |
| ff_cold_wcs (ff, -40 C, 1.32 V, wcs) | 256.2 | 42.3 | 123.7 | 62.3 | | |
| sf_cold_low (sf, -40 C, 1.08 V, bcs) | 481.8 | 26.2 | 76.4 | 48.8, missed | | |
| vdda_low (vdda 1.08 V, vddd 1.32 V) | | | | | 8 | 0.362 |
| vddd_low (vdda 1.32 V, vddd 1.08 V) | | | | | 8 | 0.877 |

The drawn core alone (`signoff run signoff/tia.toml` on drawn B, 2026-12-21) passed: zero DRC errors, LVS match (42 devices, 17 ports), 1300 fF of wiring, 184.0 um by 272.8 um, and ac_tia of 550.6, 428.7, 489.2 and 514.0 MHz at tt, ss_hot, ss_cold and ff_cold, with the input-pair finger fault caught by LVS.

The records: doc/results/mismatch.md (`make mismatch`, 2026-12-20, on the schematic TIA before its resize and before the pad cells) gives an untrimmed offset sigma of 11.8 mV (low comparator) and 13.0 mV (high) at tt and 10.3 and 11.3 mV at ss_hot, over 100 seeds each, with the TIA 30 to 36% of the variance and post-amplifier stage one 20 to 25%. Its 30 calibration seeds were not run to completion. doc/results/crossings.md (`make crossings`) holds the crossings on the schematic TIA, before the core was drawn. The rows missed and the parts not built stand in signoff/pending.

## What changed in release 0.2

- The channel carries the spread of the kit's rppd as margin. The TIA's shunt sets went from 6 and 18 kOhm per side to 7 and 20.5 kOhm, stage two from 1.4 to 2 mA, and the gmf pair was set at 12 uA by a recorded sweep of its current (note "Strength of the gmf loop" in doc/notes).
- The harness puts the kit's analog pad cell on both inputs, as described above, and holds a nodeset of the two bias lines. At ss, -40 C, 1.08 V with bcs passives, ac_fast had found no operating point, which was a convergence trap and not a second state.
- The TIA core is drawn by layout/tia.py from the sizes in cells/tia.sp, around a common-centroid input pair, DRC and LVS clean. Its three loops leave the cell at pin pairs (outp and fbp, firstp and gmfp, cmout and cmgate). The top level cells/essrx.sp joins each pair, and the bench harness joins them through zero-volt probes, so the stability bench can break each loop while the drawn core holds no ideal element.
- The post-amplifier's stage-one pair was made longer and larger for offset, the DAC replica sink was cascoded, and the DAC drivers became one subcircuit.
- The calibration and function benches let the step grow where nothing switches and stop the clock after the search, the walk bench stops 5 ns after its pulse, and the startup bench starts its 1 ms ramp at 0.15 V, above a step in the pad cell's diode model.
- Two configurations are new. signoff/crossings.toml, the project's own, holds the corners that the locked set does not cross, and signoff/tia.toml holds the drawn core against its locked limits. Two records are new: `make crossings` writes doc/results/crossings.md and `make mismatch` writes doc/results/mismatch.md.

## Where the design departs from the plan

One locked row is missed now, the phase margin at ss_cold on the final drawing, and several of the plan's own aims are not met yet. Each stands in signoff/pending with its figure and has a note in doc/notes.

| Item | Plan | Now |
|---|---|---|
| Comparator output stage | one CMOS inverter | two inverters, because the short-channel second stage lacks gain for a full level at 0.75 mV of overdrive |
| TIA inner gmf loop | closes stage two | a light 12 uA pair, peaking near -15 dB of loop gain at the locked corners, chosen from the gmf sweep because any stronger pair cost fast bandwidth. The stability bench prints its peak loop gain, since it has no crossover |
| Untrimmed offset at the post-amplifier output | sigma 8.6 mV | 11.8 and 13.0 mV at tt over 100 seeds, from the TIA input pair and the post-amplifier pairs |
| Post-amplifier gain over corners | within 10% of tt | about -17% to +21% over the locked corners and crossings |
| Post-amplifier stage pole | above 1.3 GHz | 0.61 GHz for stage one at tt |
| DAC step | within 1% | -0.92% at tt to -1.96% at ss_hot |
| DAC capacitance at a branch output | under 15 fF per side | 19.5 fF on the side whose switches are on |
| TIA stage-one PMOS loads at ss_cold | 50 mV out of triode | 13 mV |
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
