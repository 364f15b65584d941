# Walk table

The walk table gives, for each range, the width of mark_lo and the delay of its leading edge at
pulses three to an octave from the smallest pulse to the overload rating. The delay is counted
from two FWHM before the input peak, where the window in which a mark counts opens. `make
walk-table` runs benches/walk_table.sp at tt with the TIA core extracted, one transient per peak,
and writes measure/walk_table.csv. The run named in the table's first line took 1149 CPU seconds
for both ranges (13.6 minutes of wall time with `-j 2`, 2026-12-21), and an earlier run of the same
decks gave the same table to the last digit.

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

At tt the width grows from 1241 ps at 10 uA to 3197 ps at 1.61 mA, by 22 ps per point at the
least (127 uA). Above 1.61 mA it stops growing. It falls to 3132 ps at 2.56 mA and ends at
3252 ps at 20 mA, while the leading edge still moves 130 ps earlier over the same span. The
width of mark_hi and the delay from the low to the high leading edge (19 to 21 ps) are just as
flat there, so no measure that the marks carry orders these pulses.

| Peak (mA) | 1.28 | 1.61 | 2.03 | 2.56 | 3.23 | 5.12 | 10.2 | 20 |
|---|---|---|---|---|---|---|---|---|
| Width (ps) | 3170 | 3197 | 3150 | 3132 | 3164 | 3228 | 3237 | 3252 |
| Delay (ps) | 1090 | 1076 | 1062 | 1049 | 1036 | 1012 | 978 | 946 |

The input clamp sets where this happens. The jig benches/jigs/walk_clamp.sp records the highest
input voltage beside the width (`signoff sim benches/walk_sweeps.toml jig_walk_clamp --corner tt`,
extracted core, 2026-12-21). The input rises 126 mV above its rest of about 0.72 V at 0.81 mA and
242 mV at 1.61 mA, but only 387 mV at 5.12 mA and 480 mV at 20 mA, so above about 1.5 mA most of the
charge leaves through the clamp instead of holding the core in saturation, and the core's recovery,
which sets the trailing edge, stops growing with the pulse. Without the clamp, in release 0.3, a 20
mA mark lasted 9.6 ns (note "TIA input clamp").

| Peak (mA) | 0.40 | 0.81 | 1.28 | 1.61 | 2.03 | 2.56 | 5.12 | 20 |
|---|---|---|---|---|---|---|---|---|
| Highest input (V) | 0.775 | 0.846 | 0.919 | 0.962 | 1.001 | 1.035 | 1.107 | 1.200 |
| Width (ps) | 2443 | 2916 | 3170 | 3197 | 3150 | 3132 | 3228 | 3252 |

The fast table ends at 1.61 mA, the last point whose width grows in TDC steps. A point beyond it
would lie inside the table's width span and send a measured width to the wrong interval, by up to
the 130 ps that the widths cannot tell apart. Ending the table there makes every mark wider than
3197 ps hold the end entry and raise the flag, so the ranging chip knows that the mark is
saturated. Marks from 2 to 3.2 mA are narrower than the end point and are corrected as if they
were 1.1 to 1.5 mA pulses, about 30 ps too early at 2.03 mA. The generator applies this rule to
both ranges and prints the points it leaves out. The slow range grows by 190 ps or more per point
up to 5 mA and keeps all 38 points.

## Compensated walk

With this table, walk_compensated at tt corrects the five peaks from 11.2 uA to 907 uA to within
1.7 ps of each other, and the three from 2.88 mA to 18.1 mA come 51, 81 and 125 ps early, so
spread_ps is 125.3 ps against the aim of 30 ps. Two of the eight widths lie beyond the table.
The row walk_compensated_typical stands in signoff/pending with that figure. Meeting it needs a
mark whose width keeps growing up to 20 mA, which is a change to the clamp or the comparators and
not to the table.

At the other locked corners the tt table leaves more, and most of it lies inside the table's
span, because the walk and the widths move with the corner (`signoff sim signoff/essrx.toml
walk_compensated --corner tt,ss_hot,ss_cold,ff_cold -j 2`, extracted core, 2026-12-21).

| Corner | spread_ps | Spread from 11.2 to 907 uA (ps) | Uncorrected walk_ps | Widths off the table |
|---|---|---|---|---|
| tt | 125.3 | 1.7 | 741.2 | 2 |
| ss_hot | 327.1 | 167.6 | 943.0 | 4 |
| ss_cold | 281.3 | 132.9 | 857.8 | 3 |
| ff_cold | 153.7 | 119.3 | 649.1 | 4 |

The bench took 89 CPU seconds at tt alone and 385 CPU seconds for the four corners, within the
plan's 3 CPU minutes per corner. Its eight records stop at 8 ns like the table's, since the trailing
edges at ss_hot come 2.75 to 4.45 ns after the peak, and a 20 ps step limit keeps each edge within
about 2 ps of a 10 ps limit.

## Walk record

`make walk-record` repeats the fast sweep at the four locked corners and at 27 C and 1.2 V for ss
and ff, and writes doc/results/walk_record.md (run of 2026-12-21, extracted core, 2471 CPU seconds
for the six corners). No process's 27 C table meets the aim of 50 ps over its own corners. Within
the span that each table covers (up to 1.61 mA for tt and ss, 1.28 mA for ff, where the width
stops growing at 27 C), the ss table leaves 287 ps at ss_hot and 182 ps at ss_cold, and the ff
table 116 ps at ff_cold. At ss_hot the leading edges come 200 to 400 ps later than at 27 C and the
marks are wider, so a 27 C table reads every pulse as a larger one. Above the table's end the
widths no longer order the pulses at any corner, and that alone leaves 135 to 143 ps at each
process's own 27 C corner.

Below 250 uA the delay from the low to the high leading edge lowers the residual only at ff_cold
(from 100 to 20 ps with the ff table). At ss_hot and ss_cold it raises it (205 to 251 ps and 135
to 192 ps), and at tt with every second point of the tt table it raises the interpolation error
from 9 to 37 ps. At ss_hot a 10 uA pulse gives no high edge. The second measure is therefore not
a way to the 50 ps aim either. The slow range's tt table, with every second point left out, leaves
9.2 ps at the points left out.
