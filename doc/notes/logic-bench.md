# Testbench and reset test of the calibration logic

The calibration logic (rtl/calibration.sv) is checked in Icarus by a self-checking cocotb testbench and by a reset test written in SystemVerilog. One command runs both and prints the two figures that the specification's rows judge:

```
python3 tests/logic/run_bench.py
```

It works in $SIGNOFF_DIR, or in build/logic/bench when you run it by hand, and it is the command bench `logic` of signoff/essrx.toml. It exits non-zero, with no figure, when Icarus or cocotb fails to run, when a case stops with an error, or when a record is missing or garbled. Failed checks do not stop it: they are counted in `failures`.

## Reset

rst_n clears two flops asynchronously, and the second one's output is the reset of every other flop. The reset therefore reaches the search, the input synchronisers and the codes at once, and is released two rising clock edges after rst_n rises, so no flop sees rst_n rise close to a clock edge. With the clock stopped the logic stays in reset after rst_n rises, and the DAC codes follow the threshold pins through the adder with a calibration code of zero.

## Channel model

Each comparator trips when its input offset plus noise exceeds the threshold of its DAC code. The bench sets each comparator output on the falling clock edge, half a cycle after the code changes. The constants are the typical values of the channel model at the post-amplifier output, named once at the top of tests/logic/search_bench.py.

| Constant | Value | Meaning |
|---|---|---|
| LSB_MV | 1.5 mV | threshold step of one DAC code |
| HALF_CELL_MV | 0.75 mV | rise of every threshold when cal_busy falls, set by the half-unit cell |
| COMPARATOR_NOISE_MV | 3.0 mV rms | comparator noise, drawn each clock from a seeded generator |
| SPAN_MV | 96 mV | half span of the DAC |

The threshold of code U is (U - 63.5) x 1.5 mV, less 0.375 mV during a search and plus 0.375 mV after it. A search without noise therefore ends within half an LSB (0.75 mV) of the offset. With noise, a bit that goes to the majority of 128 votes is decided with about 3 mV x sqrt(pi/2) / sqrt(128) = 0.33 mV rms of decision noise, and a wrong bit moves the residual by its margin. The allowance for noisy searches is four times that, so their residual limit is 0.75 + 1.33 = 2.08 mV. The search places its last code from the 256 votes of its last two trials (note "Search with a bounded length"), and must stay within the same limit. The 3-sigma residual of the noisy searches over drawn offsets must stay within 1.6 mV, the plan's budget for rounding and noise.

## Cases

Every limit is counted in clock cycles or searches. A noise-free search takes exactly 5 x (4 + 8) + 2 x (4 + 16) = 100 cycles, and any search must end within 364 cycles and start within 6 cycles of a calibrate edge.

| Case | What is driven | What is checked |
|---|---|---|
| reset_values | power-up reset | every output at its reset value, and still there 40 cycles later |
| offset_sweep | 259 noise-free searches, offsets from -94.4 to +94.4 mV in 0.73 mV steps, the two comparators swept in opposite directions, then both beyond the span | residual within 0.75 mV, 100 cycles, DAC codes and cal_sat from the adder, codes at +63 and -64 beyond the span |
| decision_boundaries | 32 searches with each offset 0.02 mV either side of a trip point, 16 codes from 1 to 127 | residual within 0.75 mV and the code on the expected side |
| noisy_searches | 160 searches with 3 mV rms of noise, 150 offsets drawn over +-90 mV and 10 near the first trial and the trip points of the last bits | residual within 2.08 mV, 3-sigma residual of the 150 drawn offsets within 1.6 mV, search within 364 cycles |
| threshold_pins_clock_stopped | 20 settings of both threshold pins, including both ends of the span, with the clock stopped after a search | DAC codes, cal_sat, held codes and cal_busy 1 ns after each change |
| calibrate_during_search | calibrate pulses 1 to 90 cycles into a search, and calibrate held high from cycle 50 past the end | same length and codes as an undisturbed search, no second search within 40 cycles, and a later edge starts one |
| reset_mid_search | rst_n asserted between edges 2 to 90 cycles into a search with threshold codes 27 and 40, and once with the clock stopped | reset values 1 ns after rst_n falls, still there 40 cycles after the release, and a following search that ends within 0.75 mV in 100 cycles |

A calibrate edge that the logic sees while a search runs is ignored. The search ends as it would have, on the same codes and in the same cycle, and no second search follows. Only a new rising edge on calibrate, seen once the logic is idle again, starts another search.

## Reset test

tests/logic/tb_reset.sv drives rst_n at power-up with the clock not yet running and the comparators unknown, between clock edges at five points of a search, with the clock stopped low and high, on a clock edge, as a pulse shorter than a cycle, and with calibrate held high. After each reset it checks every output (dac_lo, dac_hi, cal_busy, cal_lo, cal_hi, cal_sat) for x or z, at once and over the following cycles, and counts each unknown output in `unknown_outputs`. A run that passes its limit of 20,000 cycles stops with an error.

## Results

From `signoff sim signoff/essrx.toml logic --corner tt --out build/sim/logic` on 2026-12-21, with the search of the note "Search with a bounded length":

| Figure | Value | Limit |
|---|---|---|
| failures | 0 | at most 0 |
| unknown_outputs | 0 in 92 checks of the six outputs | at most 0 |
| worst residual without noise | 0.745 mV | 0.75 mV |
| worst residual with 3 mV rms of noise | 1.722 mV | 2.08 mV |
| 3-sigma residual with 3 mV rms of noise, 150 drawn offsets | 1.473 mV | 1.6 mV |
| longest noisy search | 364 cycles | 364 cycles |

The whole command took about 15 s of CPU. With the planted polarity fault applied to a copy, the same command gave 493 failures.
