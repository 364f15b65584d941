# Walk table

The walk table gives, for each range, the width of mark_lo and the delay of its leading edge at
pulses three to an octave from the smallest pulse to the overload rating. The delay is counted
from two FWHM before the input peak, where the window in which a mark counts opens. `make
walk-table` runs benches/walk_table.sp at tt with the TIA core extracted, one transient per peak,
and writes measure/walk_table.csv. The run named in the table's first line (commit 8289e5e,
2026-12-21) took 7.6 minutes of wall time for the fast range and 15.6 minutes for the slow range,
side by side with `-j 2` on a shared machine. Its points equal those of the run at commit 8b7b06f
before it to the last digit. On the core of release 0.4 the table took 1149 CPU seconds.

## Smallest pulse

The fast series starts at 10 uA (300 ps FWHM) and the slow series at 1 uA (3 ns FWHM), because both
cross the low threshold at every locked corner. The jig benches/jigs/walk_smallest.sp prints the
rise of branch A above its rest and the width of mark_lo for each (`signoff sim
benches/walk_sweeps.toml jig_walk_smallest --corner tt,ss_hot,ss_cold,ff_cold -j 2`, extracted core,
2026-12-21).

| Corner | 10 uA fast: branch A rise (mV) | Width (ns) | 1 uA slow: branch A rise (mV) | Width (ns) |
|---|---|---|---|---|
| tt | 92.2 | 1.24 | 73.4 | 3.38 |
| ss_hot | 69.3 | 1.09 | 60.6 | 2.78 |
| ss_cold | 85.8 | 1.30 | 74.0 | 3.33 |
| ff_cold | 106.6 | 1.26 | 80.3 | 3.66 |

## Record length and time step

The jig benches/jigs/walk_largest.sp times the largest pulse of each range in a long record
(`signoff sim benches/walk_sweeps.toml jig_walk_largest --corner tt,ss_hot,ss_cold,ff_cold
--at slow=0,1 -j 2`, extracted core, 2026-12-21). Its trailing
edges come latest at ss_hot, 4.25 ns after the peak at 20 mA (fast) and 13.9 ns at 5 mA (slow).
The walk record later showed that in the fast range a 1.28 mA mark ends later still, 4.45 ns
after the peak at ss_hot, because the widths stop growing above it. With the peaks at 3 ns and
9 ns, the fast records stop at 8 ns, 0.55 ns after that edge, and the slow ones at 25 ns. The
slow sweep ran at tt only, where its largest pulse ends last.

The step is at most 20 ps, as in the walk bench. The jig benches/jigs/walk_step.sp runs a few
peaks at three step limits (`signoff sim benches/walk_sweeps.toml jig_walk_step --corner tt
--at slow=0,1 -j 2`, extracted core, 2026-12-21).

| Range and peak | Leading edge at 10 ps (ps) | At 20 ps | At 50 ps | At 100 ps |
|---|---|---|---|---|
| fast, 20 uA | 935.53 | 935.31 | 934.26 | |
| fast, 1 mA | 506.96 | 505.17 | 502.66 | |
| slow, 2 uA | | 28.56 | 26.74 | 27.03 |
| slow, 100 uA | | -2364.0 | -2368.0 | -2371.4 |

The edges are given after the input peak. The fast 20 uA edge at 935.31 ps equals the walk
bench's delay_20ua_ns, whose peak is at 10 ns, so starting the pulse at 3 ns changes nothing.

## Width above 1.6 mA in the fast range

With the input clamp of release 0.4 the width stopped growing at 1.61 mA (3197 ps at tt), fell
to 3132 ps at 2.56 mA and came back to only 3252 ps at 20 mA, while the leading edge still moved
130 ps earlier (table of commit 4213c84). The width of mark_hi and the delay from the low to the
high leading edge (19 to 21 ps) were just as flat there, so no measure that the marks carry
ordered those pulses. The table then ended at 1.61 mA, and the compensated walk at tt was
125.3 ps. The clamp's shunt gates now discharge through 800 Ohm instead of 1.25 kOhm, and the
width keeps growing up to 20 mA (note "Width of mark_lo above the clamp's onset").

| Peak (mA) | 1.28 | 1.61 | 2.03 | 2.56 | 3.23 | 5.12 | 10.2 | 20 |
|---|---|---|---|---|---|---|---|---|
| Width, 1.25 kOhm (ps) | 3170 | 3197 | 3150 | 3132 | 3164 | 3228 | 3237 | 3252 |
| Width, 800 Ohm (ps) | 3170 | 3258 | 3275 | 3272 | 3294 | 3339 | 3378 | 3415 |
| Delay, 800 Ohm (ps) | 1090 | 1076 | 1062 | 1049 | 1036 | 1012 | 977 | 946 |

Only the 2.56 mA point falls back, by 2.7 ps. The generator keeps every point whose width in TDC
steps exceeds that of every point kept before it and prints those it leaves out, so the fast
table holds 33 of the 34 points and the slow table all 38. A mark from 2 to 2.6 mA then lies
within a step or two of its neighbours and is corrected to within about 16 ps.

## Compensated walk

With the table of commit 8289e5e, walk_compensated corrects the eight peaks from 11.2 uA to
18.1 mA at tt to within 13.0 ps of each other (15 ps as the block computes it from 5 ps stamps),
against the aim of 30 ps. The largest miss is the 2.88 mA pulse, 12.6 ps early, next to the point
that the table leaves out. At the other locked corners the tt table leaves much more, because
the walk and the widths move with the corner (CI of 6f002ab, 2026-12-21, extracted core).

| Corner | spread_ps | block_spread_ps | Uncorrected walk_ps | Widths off the table |
|---|---|---|---|---|
| tt | 13.0 | 15 | 740.8 | 0 |
| ss_hot | 195.7 | 195 | 943.2 | 4 |
| ss_cold | 150.4 | 145 | 857.5 | 2 |
| ff_cold | 184.3 | 190 | 648.5 | 3 |

With the clamp of release 0.4 and the table ending at 1.61 mA, the same bench gave 125.3 ps at
tt, 327.1 ps at ss_hot, 281.3 ps at ss_cold and 153.7 ps at ff_cold (`signoff sim
signoff/essrx.toml walk_compensated --corner tt,ss_hot,ss_cold,ff_cold -j 2`, 2026-12-21).

The bench's pulses peak at 1 ns and each record ends 5 ns after the peak, since the trailing
edges at ss_hot come up to about 4.5 ns after it. It took 255 s for the four corners in CI, and a
20 ps step limit keeps each edge within about 2 ps of a 10 ps limit.

## Walk record

`make walk-record` repeats the fast sweep at the four locked corners and at 27 C and 1.2 V for ss
and ff, and writes doc/results/walk_record.md (run at commit 8639062, 2026-12-21, extracted core,
on the cells of the final core). No process's 27 C table meets the aim of 50 ps over its own
corners: the ss table leaves 285.4 ps at ss_hot and 188.1 ps at ss_cold, and the ff table
187.0 ps at ff_cold. At its own corner each table, with every second point kept, interpolates
the points left out within 16.3 ps (tt), 26.5 ps (ss) and 30.4 ps (ff). At ss_hot the leading
edges come 200 to 400 ps later than at 27 C and the marks are wider, so a 27 C table reads every
pulse as a larger one, and 9 to 16 widths per corner fall off the table.

Below 250 uA the delay from the low to the high leading edge lowers the residual only at ff_cold
(from 99.6 to 17.2 ps with the ff table). At ss_hot and ss_cold it raises it (204.7 to 251.3 ps
and 134.8 to 192.3 ps), and at tt it raises the interpolation error from 8.7 to 37.0 ps, so the
block keeps the width alone. The slow range's tt table, with every second point left out, leaves
9.2 ps at the points left out.

With the clamp of release 0.4 the same record gave 287 ps at ss_hot, 182 ps at ss_cold and
116 ps at ff_cold within the span of each table, which then ended at 1.61 mA (tt, ss) or 1.28 mA
(ff), and 135 to 143 ps above it at each process's own 27 C corner.
