# CPU time of CI in release 0.4

## Where the CPU went

The baseline is one `.ci/run` of commit 92aa9d1 in a clean clone on 2026-12-21, under `/usr/bin/time`. It took 20 min 29 s of wall time and 6,189 s of CPU (6,108 s user, 81 s system), 103 CPU minutes, with other simulations sharing the machine. The three configurations ran side by side: essrx for 1,175 s of wall time, crossings for 411 s and tia for 39 s.

The CPU of each simulation was read from /proc every 3 s while the run went on. Sampling began about 3 minutes into the run, so the AC, noise and stability benches of essrx, the AC benches of the crossings and the tia configuration finished unseen. The table gives what was seen, 5,238 s in all.

| Bench | Runs | CPU (s) | CPU per run (s) |
|---|---|---|---|
| calibration (essrx, 5 samples at 4 corners) | 20 | 2,709 | 120 to 145 |
| startup (essrx) | 4 | 521 | 124 to 141 |
| function (essrx) | 4 | 513 | 123 to 131 |
| startup (crossings vdda_low, vddd_low) | 2 | 338 | 160 and 178 |
| function (crossings vdda_low, vddd_low) | 2 | 321 | 156 and 165 |
| walk (essrx) | 4 | 281 | 67 to 72 |
| model (essrx, block fits and channel) | 4 | 139 | 30 to 39 |
| flow (OpenROAD) | 1 | 133 | |
| stability (crossings ss_cold_bcs) | 1 | 105 | |
| jitter (essrx) | 1 | 72 | |
| planted faults (each row rerun at every corner) | 4 | 73 | |
| logic (cocotb and reset test) | 1 | 15 | |

The unseen benches took about 950 s together. Their run folders give wall times of 114 to 171 s for each stability run of essrx and 73 to 205 s for each of the crossings, and under 30 s for each AC and noise run.

## Calibration runs

A calibration run wrote 8,080 to 8,410 time points, and every search ended at 0.770 us. About 7,100 of the points fell in the search, 750 between the search and the ramps and 490 on the ramps. The search took about 47 points a clock period. The clock's pulse source sets a breakpoint at each corner of its 100 ps edges, and after each one ngspice restarts the step at a tenth of the last one, which gave steps of 0.1 to 0.3 ps after every edge, each followed by about 15 doublings.

The tt runs took 142 to 145 CPU seconds and the ss_cold runs 126 to 132 s, with 3% more points at tt (8,360 to 8,407 against 8,133 to 8,189). The CPU per point was 17 ms at tt and ff_cold and 15.5 to 16 ms at ss_hot and ss_cold. The same tt deck (sample 1) run alone took 111 CPU seconds for 9,781 points, with four other simulations on the machine. The 210 to 220 s against 80 to 100 s of release 0.3 is therefore not a property of the corner. The records of that run were not read, but in this one the corners differ by 10% and the tt samples, which start first beside the crossings and the drawn core, ran at half of a core each (290 to 306 s of wall time). The spread most likely comes from the load on the machine.

## What was saved

The logic's clock now comes from an XSPICE oscillator (d_osc, 200 MHz) gated by a window of clk_cycles periods and by cal_busy, and reaches the logic as a digital signal. The clk pin drove nothing but the logic's input bridge, and a digital edge that drives no analog node sets no breakpoint. The calibration deck also lets the step grow to 10 ns, which the idle time before the ramps and the ramps between trips take. The record, the ramps (35 to 65 mV) and the samples are unchanged.

| Run (2026-12-21) | Points | CPU per run (s) |
|---|---|---|
| Baseline tt sample 1, CI run of 92aa9d1 | 8,407 | 143 |
| Baseline tt sample 1 deck run alone | 9,781 with rejected | 111 |
| Digital clock, tt (`signoff sim -j 2 signoff/essrx.toml calibration --corner tt --samples 5`) | 2,135 to 2,190 | about 40 |
| Digital clock and 10 ns steps, tt (same command) | 1,152 to 1,215 | about 26 |
| Digital clock and 10 ns steps, ss_hot, ss_cold, ff_cold (`--corner ss_hot,ss_cold,ff_cold --samples 5`) | 1,079 to 1,321 | about 29 |

Every one of the 20 samples found the same two codes as the baseline. The largest change of a residual was 3.1 uV (ss_cold sample 4, high comparator, -1.4990 to -1.5018 mV), and the threshold error of each sample moved by at most 3 uV (worst 2.1669 against 2.1666 mV at ss_hot sample 4). Both runs simulate the TIA extracted and the other blocks as schematics.

The function bench includes the same logic. `signoff sim signoff/essrx.toml function --corner tt` took 36.7 CPU seconds against 131 s in the baseline, with 8 marks, every edge time within 0.1 ps and 9.081 mW as before.

## Balance

`signoff run signoff/essrx.toml -j 2 --only faults` (2026-12-21, commit 08bbe2d) ran every essrx row once without a fault and then the six faults, and took 2,532 CPU seconds (42 minutes, user and system time of the command) beside other simulations. That covers the whole essrx configuration with the new bench and its faults, against about 4,800 s for essrx in the baseline (4,456 s seen). Every row except startup_zero met its limit with the baseline's figures within the spread of the extraction (fast bandwidth 309.38 against 309.41 MHz and walk 0.4015 ns at ss_hot, function edges within 1.1 ps at every corner). The crossings and tia configurations were not run. The parts, estimated from the runs above: the calibration runs came down from 2,709 s to about 560 s, and the six function runs from 834 s to about 230 s, a saving of about 2,750 CPU seconds (46 minutes). The start-up bench from the zero state adds four runs of 20 to 40 s and its two faults eight more, about 5 CPU minutes in all. That leaves about 40 CPU minutes for the overload bench and the longer function bench of this release.

Further savings that were seen but not made: the supply-ramp bench's slow ramp spends about 10,000 time points of 100 ns on its 1 ms (859 s over six runs), and the stability bench solves a fresh operating point for each of its 13 AC analyses.

## Whole run of the release

One `.ci/run` of commit bb18ffc in a clean clone with an empty HOME on 2026-12-21, under `/usr/bin/time` and with nothing else on the machine, took 10 min 54 s of wall time and 4,312 s of CPU (4,239 s user, 74 s system), against 6,189 s for the baseline on the same machine. `make check` printed 4,307 s of CPU in all: essrx 3,324 s over 595 s of wall time, crossings 879 s over 302 s, tia 49 s over 43 s. All three configurations ended SIGNOFF PASS, with the overload and startup_zero benches at every locked corner, the two start-up faults and the longer function bench included. Note that the baseline shared the machine with other simulations for most of its run and this run did not, so part of the difference in CPU may come from the load on the machine. The saving is mostly the calibration and function runs above.
