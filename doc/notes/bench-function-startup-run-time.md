# CPU time of the function and start-up runs

## Symptom

With the kit's pad cells in the harness and the extracted TIA, one function run took about 19.5 CPU minutes at tt (`signoff sim -j 1 signoff/essrx.toml function --corner tt`, 2026-12-21, read from the process's CPU time), against about 5 in release 0.1. The 100 ns supply ramp of the startup bench alone ran for more than 10 CPU minutes at tt. The CI runs each bench at the four locked corners and at the two crossed supplies, on 8 cores in 30 minutes.

## Cause

Both decks held the step to their print step: `tran 50p 1.99u` in the function bench gave at least 39,800 time points of the whole channel, and `tran 1n 6u` in the startup bench at least 6,000. The function bench also ran its clock for 300 cycles whether the search needed them or not, and with its digital bridges ngspice cuts the truncation tolerance to 1. This is the cause found for the calibration bench, and the fix is the same.

The pad cells add 120 sg13_hv devices and 12 antenna diodes to about 410 sg13_lv devices, but few time points. Over the first 0.2 us of the new function deck at tt (`stat` after `tran 2n 0.2u 0 2n`, ngspice on the deck that signoff wrote, 2026-12-21), the deck with the pad cells took 1835 accepted and 346 rejected time points and 5567 iterations in 50.0 s, and the same deck with 0.26 pF in place of each pad cell took 1838 accepted and 345 rejected time points and 5577 iterations in 40.7 s. The pad cells therefore cost about 23% in device evaluation at each point and nothing in step control. The cost of the old decks lay in the step limit.

## Fix

| Bench | Before | After |
|---|---|---|
| function | `tran 50p 1.99u`, free-running clock | `tran 2n 1.99u 0 2n`, `.options xtrtol=7`, clock stopped when cal_busy falls |
| startup, 100 ns ramp | `tran 1n 6u` | `tran 10n 6u 0 10n` |
| startup, 1 ms ramp | `tran 100n 1.006m` | `tran 500n 1.006m 0 500n` |

The pulse samples, range switch, clock edges and supply ramp corners are breakpoints of their sources, so they still get short steps, and the comparator edges are caught by the truncation error. Each deck saves only the vectors that it writes.

## Results

Each figure below is from `signoff sim -j 1 signoff/CONFIG.toml BENCH --corner CORNER` on 2026-12-21 with the extracted TIA, and each CPU time is the user time of that command.

| Bench | Corner | CPU before (min) | CPU after (min) |
|---|---|---|---|
| function | tt | 19.5 | 4.4 |
| function | ss_cold | | 4.7 |
| function | ff_cold | | 4.8 |
| function | vddd_low (crossings) | | 5.2 |
| function | vdda_low (crossings) | | 4.4 |
| startup | tt | more than 10 (100 ns ramp alone) | 1.5 |
| startup | ff_cold | | 1.5 |
| startup | ss_cold | | 7.0 with no operating point, 2.3 with the nodeset, both stopped in the slow ramp at 884 us |

At tt the marks and power are unchanged (8 marks, 9.19 mW), and the edge times agree within 6.1 ps.

| Edge (ns from the pulse peak) | Before | After |
|---|---|---|
| fast, low comparator, leading | 0.91885 | 0.91908 |
| fast, low comparator, trailing | 2.5056 | 2.5087 |
| fast, high comparator, leading | 0.98449 | 0.9858 |
| fast, high comparator, trailing | 2.3895 | 2.3935 |
| slow, low comparator, leading | -0.55069 | -0.5568 |
| slow, low comparator, trailing | 6.0963 | 6.0923 |
| slow, high comparator, leading | -0.28089 | -0.28153 |
| slow, high comparator, trailing | 5.5586 | 5.5551 |

The marks and power at the other corners after the change are below.

| Corner | Marks | supply_mw | Fast leading edges, low and high (ns) | Slow leading edges, low and high (ns) |
|---|---|---|---|---|
| ss_cold | 8 | 4.88 | 1.2371, 1.3203 | -0.15353, 0.12178 |
| ff_cold | 8 | 11.10 | 0.72667, 0.78999 | -0.76857, -0.4913 |
| vddd_low | 8 | 11.08 | 0.92395, 0.98737 | -0.61314, -0.33826 |
| vdda_low | 8 | 7.43 | 0.95447, 1.0299 | -0.44082, -0.15669 |

## Pulses after the longest search (release 0.3)

The function bench ran its clock for 300 cycles from 30 ns and placed its first pulse at 1.70 us,
so a search in which two bits split their 16 votes (367 cycles with synchronisation) would have been
busy when that pulse came, and the bench would have failed. With the clock from two sources (note
"CPU time of the calibration run", section on the clock from two sources) the idle time after a
search costs few steps, so the clock may run for 380 cycles and the pulses moved to 2.00 us (fast)
and 2.25 us (slow), with the range switch at 2.05 us. The deck also writes both branch outputs,
for the datasheet's pulse plot.

At tt (`signoff sim signoff/essrx.toml function --corner tt`, 2026-12-21, a clone of commit 791ea3a
with the change) the run took 123 CPU seconds against about 250 s in the CI run of commit bb170e1,
with 8 marks, 9.081 mW, and every edge time within 0.7 ps of that run.
