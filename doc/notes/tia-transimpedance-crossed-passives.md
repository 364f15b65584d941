# TIA transimpedance low with bcs passives

The differential transimpedance of the TIA cannot exceed its shunt resistance per side, and the
post-amplifier gain falls at slow and hot corners, so the least channel transimpedance comes with
slow transistors and bcs rppd. No locked corner has that pair, because the locked ss corners carry
wcs passives. With the release 0.1 sets (6 and 18 kOhm) and the kit's pad at the inputs,
`signoff sim signoff/crossings.toml ac_fast ac_slow` on 2026-12-20 (schematic) gave these figures.

| Corner | Fast (kOhm) | Slow (kOhm) |
|---|---|---|
| ss, 105 C, 1.08 V, bcs | 18.3 | 54.8 |
| ss, -40 C, 1.08 V, bcs | no operating point | 55.9 |
| ff, 105 C, 1.08 V, bcs | 19.6 | 58.6 |

The TIA alone gave 6.02 kOhm at ss, 105 C, 1.08 V with bcs passives, where the post-amplifier gain
was 3.54 against 4.28 at tt (benches/jigs/tia_ac.sp). The sets were raised to 7.0 and 20.5 kOhm
(rppd 1 um wide, 26.96 um and 79.49 um long). This costs bandwidth, which the stage-two current
and the lighter gmf pair win back (tia-gmf-sweep.md). The least figures over the crossings are in
the crossings results page.
