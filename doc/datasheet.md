# essrx datasheet

essrx is a fully differential receiver channel for pulsed time-of-flight lidar on IHP SG13G2, built from sg13_lv devices at 1.2 V. You connect an avalanche photodiode (APD) to its input, and it gives you two timing marks per pulse. The rising edge of each mark is the leading-edge time and the falling edge the trailing-edge time. The photocurrent enters a nested-feedback transimpedance amplifier (TIA), which is a Cherry-Hooper core with an inner gmf loop, common-mode feedback and two switched sets of rppd shunt resistors. A two-stage post-amplifier follows, and its second stage splits into two branches. Each branch feeds one continuous-time comparator, whose threshold is placed by its own 7-bit current-steering DAC in 1.5 mV steps at the post-amplifier output. A successive-approximation search in the calibration logic nulls the offset of both comparators while the input is quiet.

A walk correction block takes the TDC's stamps of mark_lo and removes the walk of its leading edge, using a table of leading-edge delay against the width of the mark.

You select one of two ranges with the range pin. The fast range is meant for 300 ps pulses (7 kOhm shunt resistors per side) and the slow range for 3 ns pulses (20.5 kOhm per side). An active clamp on each TIA input keeps inp and inn between 0 V and 1.25 V up to 20 mA in the fast range and 5 mA in the slow range, so that a strong return gives exactly one mark per comparator at the locked corners.

## Block diagram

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

The analog channel is the subcircuit essrx in cells/essrx.sp. The calibration logic is the SystemVerilog module calibration in rtl/calibration.sv, a separate block that you place beside the channel and wire to it as the second pin table shows. The walk correction is the module walk_correction in rtl/walk_correction.sv, which sits beside your TDC and takes its stamps of mark_lo.

## Pins

### Analog channel (subcircuit essrx)

| Pin | Direction | Description |
|---|---|---|
| inp | analog in | TIA input for the APD. Connect it to the pad node of the kit's analog pad cell (sg13g2_IOPadAnalog, clamps on a 3.3 V iovdd, about 0.25 pF at 0.72 V), never to padres, whose series rppd puts a pole near 230 MHz with the TIA's input capacitance. The pad cell is not part of the subcircuit. |
| inn | analog in | Second TIA input, through its own pad cell. Load it with a dummy capacitance equal to the APD's (0.5 pF). |
| vref | analog in | Reference voltage, 0.60 V through 1 kOhm. It sets the DAC unit current across an rppd resistor of 30 kOhm. |
| range | digital in | 0 selects the fast range, 1 the slow range. vdda levels. |
| dlo0 to dlo6 | digital in | Code of the low comparator's DAC, offset binary, dlo0 the least significant bit. Driven by dac_lo of the calibration logic. vddd levels. |
| dhi0 to dhi6 | digital in | Code of the high comparator's DAC, as dlo. Driven by dac_hi. |
| busy | digital in | Steers the half-unit cell of both DACs. Driven by cal_busy of the calibration logic. |
| mark_lo | digital out | Low comparator output, rail to rail on vddd. The benches load it with the kit's sg13g2_buf_1 and 50 fF as a TDC input. |
| mark_hi | digital out | High comparator output, as mark_lo. |
| vdda, vssa | supply | Analog supply and ground (TIA, post-amplifier, comparator front ends, bias). |
| vddd, vssd | supply | Digital supply and ground (DAC drivers and switches, comparator output inverters). |

The inputs sit at the TIA's output common mode, about 0.72 V at tt, because no DC current flows in the shunt resistors.

### Calibration logic (module calibration)

| Port | Direction | Description |
|---|---|---|
| clk | in | Calibration clock, 200 MHz. It may stop once cal_busy has fallen. |
| rst_n | in | Asynchronous reset, active low. It clears both calibration codes. |
| calibrate | in | A rising edge starts the search of both comparators. Synchronised by two flops. |
| cmp_lo, cmp_hi | in | Connect to mark_lo and mark_hi. Synchronised by two flops. |
| thr_lo[6:0], thr_hi[6:0] | in | Threshold codes in two's complement, 1.5 mV per step at the post-amplifier output. |
| dac_lo[6:0], dac_hi[6:0] | out | DAC codes in offset binary, to dlo0..6 and dhi0..6. |
| cal_busy | out | High while the search runs, to busy. |
| cal_lo[6:0], cal_hi[6:0] | out | Calibration codes found by the search, two's complement. |
| cal_sat | out | High when a threshold code plus its calibration code left -64 to +63 and was clamped. |

### Walk correction (module walk_correction)

| Port | Direction | Description |
|---|---|---|
| clk | in | 200 MHz, the TDC's clock |
| rst_n | in | Asynchronous reset, active low, released on the clock through two flops |
| range | in | The range pin's level for the pulse (0 fast, 1 slow), which selects the table |
| stamp_valid | in | High for one cycle with each pair of stamps |
| lead_stamp[15:0], trail_stamp[15:0] | in | The TDC's stamps of the rising and falling edge of mark_lo, 5 ps per step |
| result_valid | out | High for one cycle with each result, five clock cycles after the cycle in which stamp_valid takes its stamps |
| corrected[15:0] | out | Leading stamp less the table's delay at the measured width, 5 ps per step |
| borrow | out | The correction took the time below zero, so it belongs to the coarse count before the stamp's |
| off_table | out | The width lay below the table's first point or above its last, and the end entry was used |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda | 1.08 | 1.2 | 1.32 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| vref (through 1 kOhm) | | 0.60 | | V |
| APD capacitance on inp, dummy on inn | | 0.5 | | pF |
| Pad iovdd | | 3.3 | | V |
| Calibration clock | | 200 | | MHz |
| Input pulse width (Gaussian FWHM), fast range | | 0.3 | | ns |
| Input pulse width (Gaussian FWHM), slow range | | 3 | | ns |
| Peak input current, fast range (walk characterised) | 20 | | 250 | uA |
| Peak input current covered by the walk table, fast range | 10 | | 20000 | uA |
| Peak input current covered by the walk table, slow range | 1 | | 5000 | uA |
| Peak input current, fast range, with the inputs held within 0 to 1.25 V by the clamp | | | 20 | mA |
| Peak input current, slow range, with the inputs held within 0 to 1.25 V by the clamp | | | 5 | mA |

vddd equals vdda at the locked corners. The crossings also run each supply at 1.08 V with the other at 1.32 V.

The characteristics below hold at these corners of the kit:

| Corner | Devices | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_hot | ss | 1.08 | 105 | wcs |
| ss_cold | ss | 1.08 | -40 | wcs |
| ff_cold | ff | 1.32 | -40 | bcs |
| ss_hot_bcs (crossing) | ss | 1.08 | 105 | bcs |
| ss_cold_bcs (crossing) | ss | 1.08 | -40 | bcs |
| ff_hot_low (crossing) | ff | 1.08 | 105 | bcs |
| ff_cold_wcs (crossing) | ff | 1.32 | -40 | wcs |
| sf_cold_low (crossing) | sf | 1.08 | -40 | bcs |
| vdda_low (crossing) | tt | vdda 1.08, vddd 1.32 | 27 | typical |
| vddd_low (crossing) | tt | vdda 1.32, vddd 1.08 | 27 | typical |

## Electrical characteristics

Every figure in this section comes from one `.ci/run` in a clean clone of commit 6f002ab on 2026-12-21 (CI of 6f002ab, 2026-12-21), in which every bench simulates the TIA core from its extracted layout (capacitance only) and every other block as a schematic with estimated wire loads. signoff's own results table words these rows "on the schematic" although the TIA is extracted, which stands as a 'tool:' row in the pending list. The benches drive the inputs through the pad cells and a 31 fF estimate of each bond pad, with a 0.5 pF APD and a 0.5 pF dummy, and load each mark with the kit's buffer and 50 fF.

The table below was generated by measure/datasheet.py (`make datasheet RUN=build/signoff/essrx`) from spec/table.md and spec/values.csv of that run and from the post-processing log of each bench. The last column says what made each figure: the transistor benches, the Verilog-A model, the logic simulations or the OpenROAD flow, which run at no process corner of the channel. Typ is the figure at tt, or for the rows with mismatch samples the median of the five samples at tt. A row measured at tt alone has no minimum or maximum. The threshold codes are 27 (40.5 mV) for the low comparator and 40 (60 mV) for the high one.

| Parameter | Conditions | Over | Min | Typ | Max | Unit | Limit | Simulated |
|---|---|---|---|---|---|---|---|---|
| -3 dB bandwidth | fast range | 4 corners | 271.3 | 343.2 | 374.7 | MHz | at least 250 | TIA extracted, rest schematic |
| Midband transimpedance | fast range, 10 MHz | 4 corners | 28.36 | 31.62 | 33.71 | kOhm | at least 20 | TIA extracted, rest schematic |
| Peaking | fast range | 4 corners | 0 | 3.857e-15 | 5.786e-15 | dB |  | TIA extracted, rest schematic |
| -3 dB bandwidth | slow range | 4 corners | 113.1 | 146.5 | 155 | MHz |  | TIA extracted, rest schematic |
| Midband transimpedance | slow range, 1 MHz | 4 corners | 80.75 | 90.75 | 97.1 | kOhm | at least 60 | TIA extracted, rest schematic |
| Input-referred noise, 10 kHz to 1 GHz (.noise estimate) | fast range | tt |  | 107.4 |  | nA | at most 250 | TIA extracted, rest schematic |
| Output noise at branch A, 10 kHz to 1 GHz (.noise estimate) | fast range | tt |  | 3395 |  | uV |  | TIA extracted, rest schematic |
| Jitter at SNR 10 (estimate from .noise and slew) | fast range | tt |  | 55.31 |  | ps | at most 110 | TIA extracted, rest schematic |
| Lowest phase margin | every loop, both ranges | 4 corners | 58.91 | 65.87 | 69.44 | deg | at least 50 | TIA extracted, rest schematic |
| Peak loop gain of the inner gmf loop | fast range | 4 corners | -18.03 | -15.7 | -15.52 | dB |  | TIA extracted, rest schematic |
| Peak loop gain of the inner gmf loop | slow range | 4 corners | -16.87 | -14.18 | -14.18 | dB |  | TIA extracted, rest schematic |
| Threshold error after calibration | both comparators | 4 corners, 5 samples each | 0.2102 | 0.7743 | 1.694 | mV | at most 3 | TIA extracted, rest schematic |
| Untrimmed offset (larger of the two comparators) | calibration code times 1.5 mV | 4 corners, 5 samples each | -13.5 | 12 | 24 | mV | no limit | TIA extracted, rest schematic |
| Leading-edge delay | 20 uA peak, code 27 | 4 corners | 0.7082 | 0.9356 | 1.322 | ns |  | TIA extracted, rest schematic |
| Leading-edge delay | 250 uA peak, code 27 | 4 corners | 0.4224 | 0.6038 | 0.8928 | ns |  | TIA extracted, rest schematic |
| Leading-edge walk | 20 to 250 uA peak, code 27 | 4 corners | 0.2858 | 0.3318 | 0.4308 | ns | at most 1.5 | TIA extracted, rest schematic |
| Timing marks (of 8) | both ranges, codes 27 and 40 | 4 corners | 8 | 8 | 8 |  | at least 8 | TIA extracted, rest schematic |
| Supply power | both supplies, pulse windows | tt |  | 9.076 |  | mW | at most 24 | TIA extracted, rest schematic |
| Settling after a 100 ns supply ramp | bias, common-mode loops, comparators | 4 corners | 0.1697 | 0.2245 | 0.4819 | us | at most 5 | TIA extracted, rest schematic |
| Model against transistors, midband transimpedance | both ranges | 4 corners | 0.3607 | 0.402 | 0.4756 | % | at most 10 | Verilog-A model against TIA extracted, rest schematic |
| Timing marks produced in both ranges at the typical corner (of 8) |  | tt |  | 8 |  |  | at least 8 | TIA extracted, rest schematic |
| Self-checking bench of the calibration logic around the model: failed checks |  | no corner |  | 0 |  |  | at most 0 | logic simulation in Icarus |
| Reset test in Icarus: outputs unknown after reset |  | no corner |  | 0 |  |  | at most 0 | logic simulation in Icarus |
| Stock OpenROAD flow of the calibration logic: routing and antenna violations |  | slow and fast Liberty |  | 0 |  |  | at most 0 | stock OpenROAD flow |
| Worst setup slack at the slow and fast corners with a 5% derate |  | slow and fast Liberty |  | 0.1657 |  | ns | at least 0 | stock OpenROAD flow |
| Worst hold slack at the slow and fast corners with a 5% derate |  | slow and fast Liberty |  | 0.0915 |  | ns | at least 0 | stock OpenROAD flow |
| Highest voltage of inp and inn under a 20 mA 300 ps pulse (fast range) and a 5 mA 3 ns pulse (slow range) |  | 4 corners | 1.164 | 1.216 | 1.249 | V | at most 1.25 | TIA extracted, rest schematic |
| Comparator edges beyond one leading and one trailing edge per comparator per pulse, in the overload bench of both ranges |  | 4 corners | 0 | 0 | 0 |  | at most 0 | TIA extracted, rest schematic |
| Shift of the low comparator's leading edge of a small pulse 10 ns (fast) or 30 ns (slow) after a large one, against the same pulse alone, larger range |  | 4 corners | 9.977 | 9.977 | 16.68 | ps | at most 50 | TIA extracted, rest schematic |
| Icarus bench of the search: offsets over the span, split votes near the first trial, unknown samples, threshold pins with the clock stopped |  | no corner |  | 0 |  |  | at most 0 | logic simulation in Icarus |
| Settling after a 1 ms supply ramp, with every bias line at its operating point |  | 4 corners | 0 | 0 | 0 | us | at most 5 | TIA extracted, rest schematic |
| Self-checking bench of the walk correction against the reference arithmetic on the committed table: stamps near the 16-bit wrap, widths off both ends of each table, range changes, results every clock and resets in a stream |  | tt |  | 0 |  |  | at most 0 | logic simulation |
| Reset test of the walk correction in Icarus: outputs unknown after reset, at power-up and in a stream |  | tt |  | 0 |  |  | at most 0 | logic simulation |
| Verilog-A model against the transistors: fast range -3 dB bandwidth at branch A, magnitude of the error |  | 4 corners | 0.07044 | 0.504 | 0.9823 | % | at most 10 | TIA extracted, rest schematic |
| Verilog-A model against the transistors: slow range -3 dB bandwidth at branch A, magnitude of the error |  | 4 corners | 1.723 | 2.847 | 3.34 | % | at most 10 | TIA extracted, rest schematic |
| Verilog-A model against the transistors: leading-edge delay of the low comparator at 20 and 250 uA (fast range, 300 ps FWHM, threshold code 27, calibration code 0), larger difference |  | 4 corners | 25.84 | 31.74 | 41.74 | ps | at most 100 | TIA extracted, rest schematic |
| Slow range midband transimpedance of the model refitted from the block simulations |  | tt |  | 90.89 |  | kOhm | at least 60 | Verilog-A model fitted to TIA extracted, rest schematic |
| Comparator edges after calibration other than the marks of both pulses, range changes with no input included |  | 4 corners | 0 | 0 | 0 |  | at most 0 | TIA extracted, rest schematic |
| Self-biased loops started from their state with no current: the constant-gm reference and both DAC replicas (of 3) |  | 4 corners | 3 | 3 | 3 |  | at least 3 | TIA extracted, rest schematic |
| Spread of the fast range's leading edges from 11 uA to 18 mA after correction by the committed tt walk table at the width of mark_lo |  | tt |  | 13.03 |  | ps | at most 30 | TIA extracted, rest schematic |
| The same spread at every locked corner with the tt table, printed without a limit, because the walk and the widths move with the corner while the table does not |  | 4 corners | 13.03 | 13.03 | 195.7 | ps | no limit | TIA extracted, rest schematic |

The noise and jitter rows are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The supply power is the mean of both supplies over the two pulse windows of the function bench, with the clock stopped after calibration. The settling time counts from the end of the supply ramp until the bias lines, the common modes and both comparator outputs stay within their bands. With the 1 ms ramp every line is already settled when the ramp ends.

### Crossed corners

The corners that the locked set does not cross ran in the same CI of 6f002ab, 2026-12-21 (signoff/crossings.toml, TIA extracted, rest schematic). The table was generated by measure/datasheet.py (`make datasheet`) from that run's spec/values.csv. The lowest transimpedance of both ranges falls at ss transistors with bcs passives, and the lowest fast bandwidth at ff transistors with wcs passives.

| Row | Unit | ss_hot_bcs | ss_cold_bcs | ff_hot_low | ff_cold_wcs | sf_cold_low | vdda_low | vddd_low |
|---|---|---|---|---|---|---|---|---|
| -3 dB bandwidth, fast range | MHz | 323.5 | 398.8 | 326.4 | 278.9 | 398.7 |  |  |
| Midband transimpedance, fast range, 10 MHz | kOhm | 21.86 | 25 | 22.13 | 43.01 | 25.26 |  |  |
| Midband transimpedance, slow range, 1 MHz | kOhm | 61.68 | 71.62 | 62.92 | 124.3 | 71.94 |  |  |
| Lowest phase margin, every loop, both ranges | deg | 71.97 | 58.85 | 68.52 | 62.28 | 63.29 |  |  |
| Settling after a 100 ns supply ramp, bias, common-mode loops, comparators | us |  |  |  |  |  | 0.2604 | 0.1962 |
| Timing marks (of 8), both ranges, codes 27 and 40 |  |  |  |  |  |  | 8 | 8 |
| function_extra_marks |  |  |  |  |  |  | 0 | 0 |

### TIA core alone

The drawn core, extracted and loaded by the post-amplifier's input, ran in the same CI of 6f002ab, 2026-12-21 (signoff/tia.toml, which also runs DRC and LVS). Generated by measure/datasheet.py (`make datasheet`) from that run's spec/values.csv.

| Row | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| -3 dB bandwidth, fast range | MHz | 461.5 | 351.9 | 425.9 | 518.2 |

### Loops

You cannot reach the loops from the pins, but their margins set how the channel rings. The stability bench breaks each loop at a pin pair of the drawn core and measures its loop gain by double injection. The table was generated by measure/datasheet.py (`make datasheet`) from the stability bench's post-processing log at each corner of CI of 6f002ab, 2026-12-21 (TIA extracted, rest schematic).

| Loop figure | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Outer loop phase margin, fast range | deg | 65.87 | 73.02 | 58.91 | 65.74 |
| Outer loop phase margin, slow range | deg | 81.4 | 87.61 | 75.52 | 81.91 |
| Common-mode loop phase margin, fast range | deg | 66.62 | 69.86 | 70.01 | 64.84 |
| Common-mode loop phase margin, slow range | deg | 65.95 | 69.44 | 69.22 | 63.94 |
| Bias opamp loop phase margin | deg | 69.9 | 76.54 | 69.15 | 61.29 |
| Outer loop gain at DC (core gain) | dB | 23.88 | 19.15 | 26.72 | 25.63 |
| Inner gmf loop, peak loop gain, fast range | dB | -15.7 | -16.95 | -18.03 | -15.52 |
| Inner gmf loop, peak loop gain, slow range | dB | -14.18 | -15.39 | -16.87 | -14.32 |
| Inner gmf loop gain at DC | dB | -37.61 | -34.48 | -42.82 | -39.03 |

The inner gmf loop is a light one. Its pair runs at 12 uA, and its loop gain peaks between -18.0 and -14.2 dB over the locked corners and both ranges, so it never reaches unity gain and has no phase margin to state. The current was chosen from a recorded sweep at tt (design note "Strength of the gmf loop"). In this core the outer loop is limited by the core gain, so every step of gmf current lowers the core gain and costs fast bandwidth while it adds outer-loop margin. 12 uA is the point that leaves the most bandwidth margin at ff, -40 C, 1.32 V with wcs passives while the inner loop still acts.

The outer loop's gain at DC is 19.2 to 26.7 dB over the locked corners, against 27.1 to 29.2 dB in release 0.3, since the input clamp's detector current at rest lowers the input common mode and with it the input pair's tail (design note "TIA input clamp").

## Large signals and events

At the locked corners, a strong return, a range change and a power-up each give exactly the marks of the pulses that came in. At ss, 1.32 V and -40 C, which the overload bench does not run, a 20 mA return in the fast range gives a second mark of the low comparator shortly after its first. The table below was generated by measure/datasheet.py (`make datasheet`) from the post-processing logs of the overload, function and startup_zero benches at each corner of CI of 6f002ab, 2026-12-21 (TIA extracted, rest schematic).

| Figure | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Highest input, 20 mA in 300 ps, fast range | V | 1.216 | 1.249 | 1.194 | 1.164 |
| Highest input, 5 mA in 3 ns, slow range | V | 1.027 | 1.033 | 1.004 | 0.995 |
| Edges beyond one mark per comparator per pulse, overload bench |  | 0 | 0 | 0 | 0 |
| Leading-edge shift of 20 uA, 10 ns after 20 mA | ps | -8.633 | -12.22 | -11.08 | -8.992 |
| Leading-edge shift of 4 uA, 30 ns after 5 mA | ps | -9.977 | -5.745 | 4.511 | -16.68 |
| Edges that are no mark, after calibration and both range changes |  | 0 | 0 | 0 | 0 |
| Blanking after a change to the slow range | ns | 2.34 | 3.05 | 3.622 | 2.039 |
| Blanking after a change to the fast range | ns | 3.343 | 2.302 | 0 | 3.158 |
| Start of the constant-gm reference from no current | us | 0.171 | 0.1169 | 0.1819 | 0.145 |
| Start of a DAC replica loop from no current | us | 0.04166 | 0.3859 | 0.3419 | 0.155 |

### Input clamp and recovery

Each TIA input carries an active clamp. An 80 um nmos shunt from the input to vssa is turned on by a 48 um pmos detector, whose source is the input and whose gate sits on a shared reference, once the input rises about 0.25 V above its rest level. The shunt's gate returns to vssa through 800 Ohm, so that the shunt lets go as the pulse ends and the width of mark_lo keeps growing with the pulse (design note "Width of mark_lo above the clamp's onset"). The clamp keeps inp and inn between 0 V and 1.25 V for peaks up to 20 mA in 300 ps in the fast range and 5 mA in 3 ns in the slow range, so that no terminal pair of an sg13_lv device at the input sees more than 1.32 V. It adds 72 fF to each input before wiring. At rest the detector carries about 6 uA per input at tt and 14 uA at 105 C, which returns through the shunt resistors. Its mismatch between the two inputs adds to the untrimmed offset, which a search removes in the range and at the temperature at which it runs (design notes "TIA input clamp" and "Untrimmed offset with the input clamp").

The overload bench sends, in each range, a small pulse alone, the large pulse and the same small pulse after it (20 uA, 20 mA and 20 uA 10 ns later in the fast range, 4 uA, 5 mA and 4 uA 30 ns later in the slow range). It counts every comparator edge beyond one leading and one trailing edge per comparator per pulse, and it gives the shift of the small pulse's leading edge after the large one against its time alone.

The recovery record (`make recovery` on the cells of commit 6f002ab, 2026-12-21, doc/results/recovery.md) sweeps the delay of a 20 uA pulse after a 20 mA one at tt, ss_hot and ff_cold, in 1 ns steps from 2 to 8 ns and then at 10 and 12 ns, and raises the large pulse in steps of about 1.4 times to find the largest peak that keeps the inputs within 0 to 1.25 V. The recovery time is the shortest delay after which the small pulse is timed within 50 ps of its time alone. The record simulates the TIA as a schematic, which keeps the input lower than the extracted core does, so its reach is a few mA higher than the drawn core's. At ss_hot the drawn core holds 20 mA at 1.249 V, within 1 mV of the 1.25 V limit.

| Corner | Recovery after 20 mA (ns) | Largest fast peak within 1.25 V (mA) | Largest slow peak within 1.25 V (mA) |
|---|---|---|---|
| tt | 4 | 28 | 20 or more (the top of the sweep) |
| ss_hot | 5 | 20 | 20 or more |
| ff_cold | 3 | 40 | 20 or more |

Treat 20 mA in 300 ps (fast range) and 5 mA in 3 ns (slow range) as the absolute maximum input, the peaks that the overload bench holds at every locked corner. At ss, 1.32 V and -40 C a 20 mA return in the fast range gives a second mark of the low comparator shortly after its first. A pulse closer behind a 20 mA one is timed late (245 ps at 3 ns at tt, 127 ps at 4 ns at ss_hot), and at 2 ns, or at 3 ns at ss_hot, it gives no leading edge of its own.

### Range change

The function bench changes from the fast to the slow range and back with no input. No comparator edge follows either change at any locked corner or split supply. The blanking time is the time from the change until branch A stays within 5 mV of its rest level in the new range. Do not time pulses during it.

### Start-up

The constant-gm reference and the replica loop of each DAC have a second state with no current. The startup_zero bench starts each of them from that state at the corner's supply and temperature and reports the time until every line is within its band of the operating point. With the start-up device of the reference or of the DAC replicas held off (two planted faults), the loop stays dead at every locked corner. The supply-ramp bench of the characteristics table shows that every line tracks the supply, not that the start-up devices work.

## Plots

Each plot was made by measure/datasheet.py (`make datasheet RUN=build/signoff/essrx RUN_NAME="CI of 6f002ab, 2026-12-21"`) from the records of CI of 6f002ab, 2026-12-21, with the TIA extracted and the other blocks as schematics, and names its run in its title.

![Differential transimpedance of both ranges at the four locked corners](plots/ac_response.png)

The transimpedance is taken differentially at branch A of the post-amplifier, the input of the low comparator. The dots mark each -3 dB frequency. Neither range peaks.

![Marks of the fast and the slow pulse at tt](plots/pulses.png)

The function bench calibrates, then sends a 20 uA, 300 ps pulse in the fast range and a 4 uA, 3 ns pulse in the slow range. The traces are the two TDC buffer outputs, and the numbers are the edge times in ns from the input peak. The grey area shows the input pulse's shape, not its scale. In the slow range the leading edges come before the input peak, because the output crosses 40.5 mV and 60 mV early on the pulse's slow rise. A mark counts when its edge falls between two FWHM before the input peak and 10 ns after it (30 ns in the slow range).

![Leading-edge delay against peak current at the four locked corners](plots/walk.png)

The walk bench sends one fast-range pulse per peak current with the low threshold at code 27 and the calibration code held at zero. The walk is the spread of the leading-edge delay from 20 to 250 uA. The section "Walk compensation" removes it from the width of the mark.

![Output and input-referred noise density at tt](plots/noise.png)

The noise is the .noise output density at branch A in the fast range. The input-referred density divides it by the transimpedance at each frequency, and the integral from 10 kHz to 1 GHz is referred to the input by the midband transimpedance.

## Walk compensation

The leading edge of mark_lo comes earlier as the pulse grows, by 0.74 ns from 11 uA to 18 mA in the fast range at tt. The width of mark_lo grows with the pulse's charge, so your TDC's two stamps of the mark tell the walk, and the walk correction block subtracts it.

### Walk table

`make walk-table` runs the transistor channel at tt (TIA extracted, threshold code 27, calibration code 0) at peaks three to an octave, from 10 uA to 20 mA in the fast range (300 ps FWHM) and from 1 uA to 5 mA in the slow range (3 ns FWHM). Both smallest pulses cross the low threshold at every locked corner. It writes measure/walk_table.csv, with the width of mark_lo and the leading-edge delay of each peak in ps and in 5 ps steps, and the include rtl/walk_table.svh that the block reads. The delay counts from two FWHM before the input peak. A point whose width does not grow past every point before it is left out, so that a width finds one interval. The table of commit 8289e5e (2026-12-21) holds 33 fast points, where the 2.56 mA point is left out because its width is 2.7 ps shorter than at 2.03 mA, and all 38 slow points.

| Range | First point | Last point | Width | Delay |
|---|---|---|---|---|
| fast | 10 uA | 20 mA | 1242 to 3415 ps | 1734 to 946 ps |
| slow | 1 uA | 5 mA | 3378 to 14814 ps | 6849 to 2158 ps |

Make a table at the corner of your part, or at least at its process, since the widths and delays move with the corner (below).

### Walk correction block

The block takes a pair of stamps with stamp_valid and gives the corrected leading time five clock cycles after its stamps (after the fourth rising edge that follows the edge that takes them), with result_valid, and it takes a new pair every cycle at 200 MHz. The width is the trailing stamp less the leading stamp modulo 2^16, so a mark across the TDC's wrap is measured correctly. The block finds the table interval of the width for the range given, interpolates the delay linearly in fixed point (slopes of 10 bits with 8 fraction bits) and subtracts it from the leading stamp. When the result falls below zero it wraps and borrow is set, so that you take the coarse count before the stamp's. A width below the first point or above the last uses that end's delay and sets off_table.

In CI of 6f002ab, 2026-12-21, the block's cocotb bench checked it against a Python reference that reads the committed table (stamps near the wrap at 0 to 300 and 65,300 to 65,535, widths across the wrap and off both ends of each table, range changes, a result every clock and a reset mid-stream) with 0 failures, and its Icarus reset test found 0 unknown outputs. With the table read one entry off (a planted fault) the bench fails. The flow results in the section "Model and calibration logic" include this block.

### Residual walk

The compensated-walk bench sends eight fast-range pulses that lie between the table's points (11.2, 28.3, 89.9, 285 and 907 uA, 2.88, 7.24 and 18.1 mA), measures each mark's leading edge and width and corrects the leading edge with the committed tt table. The spread is the largest corrected time less the smallest. It is given as the table's interpolation in ps and as the block computes it from stamps taken at 5 ps from the start of the record.

| Corner | Walk before (ps) | Spread after, table (ps) | Spread after, block (ps) | Widths off the table |
|---|---|---|---|---|
| tt | 740.8 | 13.03 | 15 | 0 |
| ss_hot | 943.2 | 195.7 | 195 | 4 |
| ss_cold | 857.5 | 150.4 | 145 | 2 |
| ff_cold | 648.5 | 184.3 | 190 | 3 |

The figures come from CI of 6f002ab, 2026-12-21 (TIA extracted, rest schematic). The row at tt holds the spread to 30 ps; the other corners are printed without a limit.

![Leading edge against peak before and after the tt table at the four locked corners](plots/walk_compensated.png)

A table made at tt leaves 150 to 200 ps at the other locked corners, because the walk grows by up to 27% at ss_hot and the widths move with the bandwidth, so a tt table reads every ss_hot pulse as a larger one. A table made at 27 C for each process, as a ranging chip that calibrates each part once at room temperature would hold, leaves 285 ps at ss_hot, 188 ps at ss_cold and 187 ps at ff_cold, against the plan's aim of 50 ps (`make walk-record` at commit 8639062, 2026-12-21, TIA extracted, doc/results/walk_record.md). Below 250 uA the delay from the low to the high leading edge helps only at ff_cold, so the block uses the width alone.

## Offset and calibration

### Untrimmed offset beside the trimmed error

The calibration bench of CI of 6f002ab, 2026-12-21 draws five fixed-seed mismatch samples at each locked corner, runs the search in the fast range, stops the clock and then trips each comparator in the fast range on a slow rising and falling ramp (TIA extracted, rest schematic, with the logic acting in Icarus). The untrimmed offset is the calibration code times 1.5 mV, with the sign of the code that nulls it. The trimmed error is the trip level less the zero-input level less the threshold code times 1.5 mV, with rising and falling trips averaged. The search time is the length of cal_busy. Generated by measure/datasheet.py (`make datasheet`) from each sample's records.

| Corner | Sample | Low code | Low offset (mV) | High code | High offset (mV) | Low error (mV) | High error (mV) | Search (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | -8 | -12 | -3 | -4.5 | 0.7743 | -0.03513 | 0.500 (100 cycles) |
| tt | 2 | 12 | 18 | 9 | 13.5 | -0.962 | -0.6899 | 0.500 (100 cycles) |
| tt | 3 | 13 | 19.5 | 6 | 9 | -0.4737 | -0.3705 | 0.500 (100 cycles) |
| tt | 4 | 8 | 12 | 3 | 4.5 | -1.137 | -1.496 | 0.500 (100 cycles) |
| tt | 5 | 5 | 7.5 | 5 | 7.5 | -0.3427 | -0.4767 | 0.500 (100 cycles) |
| ss_hot | 1 | -8 | -12 | -3 | -4.5 | -0.7796 | -1.157 | 0.500 (100 cycles) |
| ss_hot | 2 | 12 | 18 | 9 | 13.5 | -1.604 | -1.651 | 0.500 (100 cycles) |
| ss_hot | 3 | 12 | 18 | 4 | 6 | 0.2444 | -1.602 | 0.500 (100 cycles) |
| ss_hot | 4 | 4 | 6 | 0 | 0 | -1.217 | -1.624 | 0.500 (100 cycles) |
| ss_hot | 5 | 6 | 9 | 6 | 9 | 0.2307 | 0.1469 | 0.500 (100 cycles) |
| ss_cold | 1 | -9 | -13.5 | -2 | -3 | -0.3098 | 0.4659 | 0.500 (100 cycles) |
| ss_cold | 2 | 9 | 13.5 | 7 | 10.5 | -0.8866 | -1.173 | 0.500 (100 cycles) |
| ss_cold | 3 | 8 | 12 | 1 | 1.5 | 0.3397 | -1.296 | 0.500 (100 cycles) |
| ss_cold | 4 | 0 | 0 | -3 | -4.5 | -0.2991 | -0.3558 | 0.500 (100 cycles) |
| ss_cold | 5 | 3 | 4.5 | 5 | 7.5 | 0.2102 | 0.1636 | 0.500 (100 cycles) |
| ff_cold | 1 | -9 | -13.5 | -3 | -4.5 | 0.5284 | 0.7528 | 0.500 (100 cycles) |
| ff_cold | 2 | 14 | 21 | 10 | 15 | 0.05176 | -1.031 | 0.500 (100 cycles) |
| ff_cold | 3 | 16 | 24 | 8 | 12 | 1.694 | 0.3089 | 0.500 (100 cycles) |
| ff_cold | 4 | 9 | 13.5 | 5 | 7.5 | -1.273 | 0.2365 | 0.500 (100 cycles) |
| ff_cold | 5 | 7 | 10.5 | 7 | 10.5 | 1.45 | 1.518 | 0.500 (100 cycles) |

The transient is free of noise, so every trial was unanimous and every search took the shortest path.

### Offset spread over 100 seeds

The mismatch record (`make mismatch`, 2026-12-21, on the cells of the CI run above, TIA extracted, rest schematic) gives the spread that five samples cannot. The offset bench sweeps a DC input current to find each trip point with the DAC at code 0.

| Corner | Comparator | Seeds | Untrimmed offset mean (mV) | Sigma (mV) | Worst (mV) |
|---|---|---|---|---|---|
| tt | low | 100 | -1.16 | 9.50 | -22.59 |
| tt | high | 100 | -1.86 | 9.82 | -27.94 |
| ss_hot | low | 100 | -2.44 | 8.29 | -22.19 |
| ss_hot | high | 100 | -3.09 | 8.58 | -24.60 |

The TIA, the post-amplifier's first stage and each branch with its DAC each carry 25 to 35% of the variance, and the comparator about 11 to 16%. Over 30 calibration seeds at tt the worst threshold error is 2.14 mV, with residual means of +0.10 mV (low comparator) and +0.02 mV (high) and sigmas of 0.72 and 0.96 mV.

### Calibration sequence

1. Hold rst_n low while the supplies come up, then release it. The calibration codes are then zero and each DAC holds its threshold code.
2. Keep the input quiet (no APD pulses) and run the clock at 200 MHz.
3. Raise calibrate. Once the edge has passed the two synchronising flops, cal_busy rises and the search starts, two to three clock cycles after the edge.
4. The search runs both comparators in parallel from bit 6 down to bit 0, in offset binary, so the first trial is mid-scale. The threshold pins are ignored while it runs.
5. Each trial waits 4 settling cycles and then takes votes from the synchronised comparator output. Bits 6 to 2 are decided as soon as the ones lead the zeros by 8 either way, or by majority when the trial's allowance of votes runs out (24 for bit 6, 16 for bits 5 and 4, 12 for bits 3 and 2, each with what the bits before it left unused), a tie clearing the bit. Bits 1 and 0 are decided after 16 votes when they agree and otherwise after 128 by majority. A vote counts only on a sample of 1, so an unknown sample can never reach a code.
6. When bit 0 is decided, the code is the trial code if bits 1 and 0 both agreed on their first 16 votes. Otherwise it comes from the summed votes of those two trials, which place the offset between their two levels and may move the code by one or two steps. cal_busy then falls and the codes appear on cal_lo and cal_hi. The half-unit DAC cell moves to its other side and shifts each trip point by half a step from where the search left it, so the search rounds instead of truncating.
7. You may stop the clock now. Each DAC code is the sum of the threshold code and the calibration code, clamped to -64 and +63 (cal_sat is raised when it clamps), and this path is combinational, so new threshold codes act with the clock stopped.

The codes hold only in the range, and at the supply and temperature, at which the search ran, because the clamp detectors' current at rest moves each comparator's offset with the shunt resistors and with temperature. Run the search again, with the input quiet and the clock running, after every range change and whenever the supply or the temperature has moved since the last search.

### Timing

| Quantity | Cycles | Time at 200 MHz |
|---|---|---|
| Settling per trial | 4 | 20 ns |
| Votes of bits 6 to 2, unanimous | 8 each | 40 ns each |
| Votes of bits 6 to 2, at most in all | 80 | 400 ns |
| Votes of bits 1 and 0, unanimous | 16 each | 80 ns each |
| Votes of bits 1 and 0, split | 128 each | 640 ns each |
| Whole search, every trial unanimous | 100 | 0.50 us |
| Whole search, longest | 364 | 1.82 us |

Every search of the CI run took 100 cycles, because its transient has no noise. With noise at the comparator the trials near the trip point split their votes and a search takes up to 364 cycles (356 on average in the model record). Keep the clock running until cal_busy falls, which takes at most 364 cycles after the search starts (design note "Search with a bounded length").

### Threshold

The threshold of each comparator, referred to the differential post-amplifier output, is its threshold code times 1.5 mV above the zero found by the last search. The code range of -64 to +63 spans -96 to +94.5 mV, less the calibration code, which shares it. The benches use code 27 (40.5 mV) and code 40 (60 mV), so the high comparator keeps 23 codes (+34.5 mV) of trim above its threshold. To refer a threshold to a DC input current, divide it by the midband transimpedance (at tt, 40.5 mV is 1.25 uA in the fast range). A short pulse must peak higher, because the channel's bandwidth lowers its peak at the output.

## Model and calibration logic

The Verilog-A channel model (model/essrx.va) is fitted at each corner from block simulations with the TIA extracted, so use it at the corner you need. Its midband transimpedance follows from the fits themselves, so the model bench also compares figures that no fit sets: both -3 dB bandwidths and the low comparator's leading-edge delay at 20 and 250 uA, model against transistors. In CI of 6f002ab, 2026-12-21:

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Midband transimpedance, larger error of both ranges (%) | 0.40 | 0.43 | 0.48 | 0.36 | at most 10 |
| Fast-range bandwidth error (%) | 0.50 | 0.07 | 0.98 | 0.35 | at most 10 (own row) |
| Slow-range bandwidth error (%) | 2.85 | 2.59 | 1.72 | 3.34 | at most 10 (own row) |
| Leading-edge delay at 20 and 250 uA, larger difference (ps) | 31.7 | 41.7 | 26.4 | 25.8 | at most 100 (own row) |

The model's TIA and post-amplifier each carry a delay fitted with their poles, and its comparator has a second stage and delay poles fitted to the comparator block's delay on two ramps (design note "Model bandwidth and leading-edge delay against the transistors"). With the slow-range shunt resistors drawn at a third of their length (a planted fault), the refitted model's slow transimpedance falls below 60 kOhm, so the model follows the circuit it was fitted to.

In the same run the self-checking cocotb bench of the calibration logic reported 0 failed checks and its Icarus reset test 0 unknown outputs. The stock OpenROAD flow took both logic blocks in one run on a 300 um die and routed them with 0 routing and antenna violations, a worst setup slack of 0.1657 ns and a worst hold slack of 0.0915 ns at the slow and fast Liberty corners with a 5% derate. The specification's row words the flow's violations as those of the calibration logic, since the flow took only that block when the row was written.

### Calibration with noise, a model estimate

The model record (`make model-record` of commit 18372da, 2026-12-21, doc/results/model_record.md) ran 1000 searches per comparator at each locked corner through the calibration logic in Icarus around the Verilog-A model fitted at that corner with the TIA extracted, at threshold codes 27 and 40 with the DAC step error that the DAC step jig gives at that corner (the ss_hot figure at ss_cold). Each clock cycle drew a new sample of the branch noise that .noise gives. Half of the offsets are parts drawn with a 12 mV sigma and half lie within 0.5 mV of a decision boundary of bits 6 to 2. The 3-sigma figures are taken over the parts. These figures are model estimates, not transistor simulations, and they came before the clamp's gate resistors were lowered.

| Corner | 3 sigma of the threshold error, codes 27 and 40 (mV) | Rounding and noise alone (mV) |
|---|---|---|
| tt | 1.75 | 1.63 |
| ss_hot | 2.22 | 1.50 |
| ss_cold | 2.25 | 1.44 |
| ff_cold | 2.11 | 1.60 |

The error at codes 27 and 40 stays within the plan's 2.4 mV at every corner. Rounding and noise alone reach 1.63 mV at tt, just above the plan's 1.6 mV. Every search ended within 364 cycles.

## Layout of the TIA core

The TIA core is drawn by a klayout.db script around a common-centroid input pair, with its common-mode feedback and both shunt sets. In CI of 6f002ab, 2026-12-21 (signoff/tia.toml) it had no DRC error in the kit's deck and matched its schematic in LVS. Its three loops leave the cell at pin pairs (outp and fbp, firstp and gmfp, cmout and cmgate), which the top level joins.

![Drawn TIA core](tia_layout.png)

The picture was rendered by layout/picture.py (`make layout-png`) from build/gds/tia.gds.

## Records outside CI

Each of these make targets runs longer than CI allows and writes its record in doc/results, whose first lines name the command and the run.

| Command | Record |
|---|---|
| `make walk-table` | The walk table at tt in both ranges (measure/walk_table.csv and rtl/walk_table.svh, about 25 minutes on two cores). |
| `make walk-record` | The fast sweep of the walk table at every locked corner and at 27 C for ss and ff, and the residual of each process's 27 C table over its corners (doc/results/walk_record.md). |
| `make crossings` | The short benches at the crossed corners (doc/results/crossings.md). |
| `make mismatch` | The offset bench over 100 seeds at tt and ss_hot and the calibration bench over 30 seeds at tt (doc/results/mismatch.md). |
| `make recovery` | The delay of a 20 uA pulse after a 20 mA one swept at tt, ss_hot and ff_cold, with the recovery time (doc/results/recovery.md). |
| `make model-record` | The model fitted at each locked corner and 1000 searches per comparator through the logic around it (doc/results/model_record.md, about an hour of CPU per corner). |
| `make dac-step`, `make cal-on-level` | The DAC step over every threshold code and a search with the offset on a DAC level, at tt (doc/results/dac_step.md, doc/results/cal_on_level.md). |
| `make flow` | The stock OpenROAD flow on both logic blocks in build/flow. |
| `make datasheet RUN=build/signoff/essrx RUN_NAME="..."` | This datasheet's plots in doc/plots from a sign-off run, and its tables on standard output. |

- doc/results/model_record.md (`make model-record` of commit 18372da, 2026-12-21, a model estimate) is summarised in the section "Calibration with noise, a model estimate".
- doc/results/mismatch.md (the runs and measurement step of `make mismatch` on the cells of commit be0bab7, 2026-12-21, TIA core extracted; the make was stopped after its two offset runs, and the calibration run and the measurement step were then started by hand with the recipe's commands) is summarised in the section "Offset spread over 100 seeds". The TIA's input clamp of release 0.4 came after it.
- doc/results/crossings.md (`make crossings`, 2026-12-21, commit 5a782ea, TIA core extracted) holds the crossings before the branch loads were lengthened. The section "Crossed corners" gives the CI run's.

## Departures from the design plan

Several aims of the design plan, which go beyond the specification, are not met. Each stands in signoff/pending with its figure and run, and has a note in doc/notes.

| Item | Plan | Now |
|---|---|---|
| Comparator output stage | one CMOS inverter | two inverters, because the short-channel second stage lacks gain for a full level at 0.75 mV of overdrive |
| TIA inner gmf loop | closes stage two | a light 12 uA pair whose loop gain peaks near -15 to -17 dB at the locked corners, chosen from the gmf sweep because any stronger pair cost fast bandwidth |
| Untrimmed offset at the post-amplifier output | sigma 8.6 mV | 9.5 and 9.8 mV at tt, 8.3 and 8.6 mV at ss_hot, over 100 seeds (doc/results/mismatch.md) |
| Post-amplifier gain over corners | within 10% of tt | -19.1% (ss_hot_bcs) to +24.2% (ff_cold_wcs) about 4.73 at tt (pole jig at every corner, commit 17ea10f, 2026-12-21, schematic) |
| Post-amplifier stage pole | above 1.3 GHz | 0.53 to 0.69 GHz for stage one (same jig runs) |
| DAC step | within 1% | -0.25% at tt, -1.29% at ss_hot and +0.81% at ff_cold (DAC step jig, commit 17ea10f, 2026-12-21, schematic TIA) |
| DAC capacitance at a branch output | under 15 fF per side | 18.3 to 19.0 fF on the side whose switches are on (DAC output capacitance jig, commit 17ea10f, 2026-12-21, schematic) |
| Clock of the logic in the benches | a 50 Ohm source with 100 ps edges at the clk pin | a digital oscillator into the logic, because the pin's only load is the logic, which Icarus simulates, and an analog clock cost about 45 time points a period (note "CPU time of CI in release 0.4") |
| Compensated walk with a 27 C table of each process, over its corners | at most 50 ps | 285 ps at ss_hot, 188 ps at ss_cold, 187 ps at ff_cold (make walk-record at commit 8639062) |
| Rounding and noise of the calibration at 3 sigma | at most 1.6 mV | 1.63 mV at tt, 1.44 to 1.60 mV at the other locked corners (model record of commit 18372da, a model estimate) |
| Logic in every bench | through d_cosim | only in the benches of one transient, because d_cosim cannot restart Icarus. The others hold the DAC inputs at the code that the logic gives out of reset |

## Limitations

- Every block but the TIA core is simulated as a schematic with estimated wire loads.
- The DAC step moves with the corner (-0.25% at tt, -1.29% at ss_hot and +0.81% at ff_cold in the DAC step jig of 2026-12-21 with the schematic TIA, design note "DAC step over corners"), so a 60 mV threshold can sit up to 0.8 mV from its nominal level.
- The untrimmed offset sigma was 9.5 to 9.8 mV at tt over 100 seeds before the input clamp, and 11.8 mV (low comparator) and 13.6 mV (high) over 20 seeds with it (offset bench, 2026-12-21, design note "Untrimmed offset with the input clamp"), because the two clamp detectors' currents at rest mismatch. An offset beyond +34.5 mV on the high comparator at code 40 clamps its DAC and raises cal_sat.
- The clamp detectors' current at rest (about 6 uA per input at tt, 14 uA at 105 C) lowers the input common mode, so the slow-range transimpedance at ss with bcs passives and 105 C is 61.7 kOhm, within 3% of the specification's 60 kOhm (crossing ss_hot_bcs above).
- The calibration figures of the transistor benches come from a noise-free transient. The channel's noise at the comparator input (3.4 mV rms at branch A by .noise at tt, in the table above) adds to the trimmed error; its effect is given only as a model estimate, in the section "Calibration with noise, a model estimate".
- The walk table is made at tt. At the other locked corners it leaves 150 to 200 ps of walk, and a table of each process at 27 C does not reach the plan's 50 ps over temperature and supply (section "Walk compensation").
- Under 20 mA at ss_hot the drawn core holds the inputs at 1.249 V, within 1 mV of the 1.25 V limit.
- The recovery record and the clamp's reach (doc/results/recovery.md) simulate the TIA as a schematic, because the configuration of the long records holds no layout.
