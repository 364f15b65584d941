# Width of mark_lo above the clamp's onset

The walk table orders pulses by the width of mark_lo, so the width must grow with the peak up
to the overload rating. With the input clamp of release 0.4 (1.25 kOhm from each shunt gate to
vssa) it stopped growing at 1.61 mA in the fast range at tt. It fell from 3197 ps to 3132 ps at
2.56 mA and came back to only 3252 ps at 20 mA, while the leading edge moved 130 ps earlier over
the same span (`make walk-table` at commit 4213c84, extracted core, 2026-12-21, note "Walk table").
A table that ended at 1.61 mA left 125.3 ps of compensated walk at tt. One that kept every point
whose width grew past all before it left 51.9 ps, taken from the records of the same sweep and of
the compensated bench at tt, both against the aim of 30 ps.

## Cause

The shunt gate discharges through its resistor for about 0.3 ns after the detector lets go, so
the shunt keeps drawing charge from the input after the pulse has passed its peak. The gate
peaks higher for a larger pulse (about 0.37 V at 1.28 mA, 0.55 V at 2.03 mA and 0.75 V at
5.12 mA on the schematic at tt), so a larger pulse loses more of its charge after the peak. The
core's recovery from saturation, which sets the trailing edge, then shortens by about as much as
the longer tail of the pulse adds.

## Fix

The gate resistors are 800 Ohm (rppd, 4 um by 12.36 um). The shunt lets go as the pulse ends,
and the width grows with the peak through the clamp's onset. The clamp jig (benches/jigs/walk_clamp.sp
with the waveforms written as well, in a scratch tree, `--schematic`, tt, 2026-12-21) gave these
widths in ps:

| Gate resistor | 0.81 mA | 1.28 mA | 1.61 mA | 2.03 mA | 2.56 mA | 3.23 mA | 5.12 mA | 10.2 mA | 20 mA | Input at 20 mA |
|---|---|---|---|---|---|---|---|---|---|---|
| 1.25 kOhm | 2750 | 2951 | 2955 | 2948 | 2967 | 2996 | 3011 | 3044 | 3072 | 1.161 V |
| 800 Ohm | 2747 | 2953 | 3016 | 3029 | 3044 | 3065 | 3093 | 3133 | 3171 | 1.179 V |
| 625 Ohm | 2745 | 2948 | 3022 | 3056 | 3071 | 3092 | 3123 | 3166 | 3206 | 1.192 V |

A weaker gate drive lets the input rise further under 20 mA. On the extracted core with 800 Ohm
the overload bench gave 1.216 V at tt, 1.2491 V at ss_hot and 1.164 V at ff_cold (`signoff sim
signoff/essrx.toml overload --corner ss_hot,ss_cold,tt,ff_cold -j 2`, 2026-12-21), against 1.199,
1.232 and 1.150 V with 1.25 kOhm in CI of 4568441. 625 Ohm was not run on the extracted core. On
the schematic it lifts the input at tt 13 mV above 800 Ohm, far more than the 0.9 mV that 800 Ohm
leaves at ss_hot, so 800 Ohm was kept.

On the extracted core at tt the width now grows from 3170 ps at 1.28 mA to 3415 ps at 20 mA.
Only 2.56 mA falls back, by 2.7 ps (3271.8 against 3274.5 ps at 2.03 mA), and the table leaves
that point out (`make walk-table`, 2026-12-21). The compensated walk at tt is 13.0 ps over the
eight peaks from 11.2 uA to 18.1 mA (`signoff sim signoff/essrx.toml walk_compensated --corner
tt`, table of commit 8b7b06f, 2026-12-21).

## Operating point at the cold corners

The redrawn resistors moved the operating point search again (note "Operating point of the
redrawn core"). With the stage-one nodeset at 0.9 V the slow range found no point at ss_cold
(gmin and source stepping failed). At 0.85 V it was found at ss_cold but lost at ss_cold_bcs,
and 0.8 V, 0.88 V and no stage-one nodeset also lost it there. Starting the shunt gates at 0 V
beside the stage-one nodes at 0.9 V found both ranges at both corners (each tried by rerunning
the signoff decks of the slow-range AC bench at ss_cold_bcs and of the overload bench at ss_cold
by hand, 2026-12-21). Every essrx bench at ss_cold and the crossings' AC and stability benches
at their five process corners then ran with that nodeset (`signoff sim signoff/essrx.toml ...
--corner ss_cold` and `signoff sim signoff/crossings.toml ac_fast ac_slow stability`, 2026-12-21),
and every row held.
