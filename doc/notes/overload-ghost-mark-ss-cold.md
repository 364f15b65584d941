# Ghost mark after 20 mA at ss_cold

With the input clamp in place, the overload bench gives one extra mark on the low comparator at
ss_cold in the fast range: after the 20 mA pulse's mark falls at 21.92 ns, mark_lo rises again at
23.84 ns and falls at 24.83 ns, so extra_marks is 2 (`signoff sim signoff/essrx.toml overload
--corner ss_cold`, extracted core, 2026-12-21). The input stays at 1.18 V at most and the small
pulse 10 ns later is timed within 8 ps of its time alone. The other locked corners give no extra
mark.

Cause: the core stays saturated after the pulse while the outer loop pulls inp back towards inn.
At ss_cold the TIA output is still +0.5 V when inp and inn meet and crosses zero 0.8 ns later, so
the shunt resistors carry that output into the inputs, and the output swings to -90 mV on recovery.
The outer loop's ringing then brings the output back to +23 mV about 0.9 ns after the mark falls,
above the low threshold as seen at the TIA output (40.5 mV at branch A, about 9 mV at the TIA), and
the comparator marks it 1.1 ns later.
The inputs are within 1 mV of each other by then, and the shunt gate is at 120 mV 1 ns after the
peak and below 20 mV 2 ns after, so the clamp is not conducting when the ghost appears (`signoff
sim benches/jigs/core_jigs.toml overload_nodes --corner ss_cold`, same date).

The negative swing grows with the charge that the clamp removes after the pulse. A wider detector
with the same gate resistor doubled it at tt, and a lower onset with a smaller gate resistor made
it smallest (note "TIA input clamp"). The lowest onset that keeps the noise aim is already in use,
since the detector's leakage at rest sets most of the added noise.

## Fix

The ringing comes from the outer loop, and the clamp is off when it peaks, so the fix is more
phase lead in the fast shunt set. The lead capacitors across the fast shunt resistors (XCfastp, XCfastn)
were raised from 9.4 fF (3 um by 2 um) to about 14 fF (3 um by 3 um), which moves their zero
from about 2.4 GHz to 1.6 GHz. With it the output swings only to -72 mV after the pulse and rings
back to +17.7 mV at the TIA, and branch A reaches +14.3 mV against +33.1 mV before, so the low
comparator gives no second mark (`signoff sim benches/jigs/core_jigs.toml overload_nodes
--corner ss_cold`, extracted core, 2026-12-21, before and after the change).

Each attempt was run with `signoff sim signoff/essrx.toml overload --corner ss_cold` on the
extracted core, 2026-12-21. The first three changed the clamp's release and left the ghost
mark in place, because the clamp is already off when the ringing peaks.

| Attempt | Highest input (V) | Extra marks |
|---|---|---|
| None (release 0.4 core) | 1.182 | 2 |
| Gate resistors XRcp, XRcn from 1.25 to 0.9 kOhm, so the shunt lets go sooner | 1.191 | 2 |
| XRq from 14 to 13 kOhm, a lower clamp onset | 1.169 | 2 |
| Both of the above | 1.178 | 2 |
| Lead capacitors from 9.4 to about 14 fF | 1.182 | 0 |
| Lead capacitors at about 18 fF (4 um by 3 um) | 1.182 | 0 |
| Lead capacitors at about 23 fF (5 um by 3 um) | 1.182 | 0 |

The smallest capacitor that removed the mark was kept, because a larger one lowers the fast
bandwidth further. At about 18 fF the fast bandwidth fell to 260.8 MHz at ss_hot and 265.8 MHz at
ff_cold_wcs. The drawn core with 14 fF passes DRC, LVS and its fault and gives 362.5 MHz in
ac_tia against 382.6 MHz before (`signoff run signoff/tia.toml`, 2026-12-21).

## Figures of the changed core

Each figure is from the extracted core with 14 fF lead capacitors, 2026-12-21. The locked
corners come from `signoff sim signoff/essrx.toml overload ac_fast ac_slow stability walk
--corner tt,ss_hot,ss_cold,ff_cold`, noise and supply from `signoff sim signoff/essrx.toml
noise_fast function --corner tt`.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Extra marks, overload | 0 | 0 | 0 | 0 |
| Highest input, fast (V) | 1.198 | 1.229 | 1.182 | 1.149 |
| Highest input, slow (V) | 0.986 | 0.989 | 0.966 | 0.957 |
| Recovery shift, larger range (ps) | 16.0 | 10.0 | 9.0 | 21.1 |
| Fast bandwidth (MHz) | 354.6 | 280.4 | no operating point | 385.4 |
| Fast transimpedance (kOhm) | 31.63 | 28.38 | no operating point | 33.72 |
| Slow transimpedance (kOhm) | 90.76 | 80.76 | 91.80 | 97.11 |
| Lowest phase margin (deg) | 64.82 | 68.90 | no operating point | 61.29 |
| Walk (ns) | 0.330 | 0.428 | 0.374 | 0.285 |

At tt the fast input noise is 109.08 nA against 112.97 nA with 9.4 fF, and the supply 9.07 mW.

At ss_cold the KLU solver now finds no operating point in the fast range of ac_fast and
stability, while the slow range converges, which is the reverse of the core before. With the
default solver (a scratch copy of signoff/essrx.toml with options "reltol=1e-4", `signoff sim
... ac_fast stability --corner ss_cold`, same date) the fast bandwidth at ss_cold is 341.9 MHz,
the fast transimpedance 31.92 kOhm and the lowest phase margin 57.83 deg. The core with about
18 fF converges with KLU in both ranges there (320.3 MHz, 91.80 kOhm, 60.84 deg).

The crossings (`signoff sim signoff/crossings.toml ac_fast ac_slow stability --corner
ss_hot_bcs,ss_cold_bcs,ff_hot_low,ff_cold_wcs,sf_cold_low`, same date) give:

| Figure | ss_hot_bcs | ss_cold_bcs | ff_hot_low | ff_cold_wcs | sf_cold_low |
|---|---|---|---|---|---|
| Fast bandwidth (MHz) | 331.9 | 406.7 | 335.6 | 288.6 | 408.3 |
| Fast transimpedance (kOhm) | 21.87 | 25.01 | 22.14 | 43.03 | 25.27 |
| Slow transimpedance (kOhm) | 61.70 | 71.62 | 62.93 | 124.34 | 71.96 |
| Lowest phase margin (deg) | 71.46 | 58.01 | 68.01 | 62.28 | 62.34 |

## On the core with mirrored twins

Once the layout drew each right-hand twin as the mirror image of its left one (note "Range change fired both comparators", section "Range coupling with the input clamp drawn"), the ghost mark came back at ss_cold with 14 fF: extra_marks 2 in the fast range (`signoff sim signoff/essrx.toml overload --corner ss_cold` on the merged tree of commit 3e9f9b4, 2026-12-21, extracted core). The lead capacitors were then tried at two more sizes on copies of that tree (`signoff sim signoff/essrx.toml overload --corner ss_cold,tt`, `signoff sim signoff/essrx.toml ac_fast stability --corner ss_hot,ss_cold` and `signoff sim signoff/crossings.toml ac_fast --corner ff_cold_wcs,ff_hot_low,ss_hot_bcs`, 2026-12-21, extracted core):

| Lead capacitors | Extra marks at ss_cold | Fast bandwidth at ss_hot (MHz) | Fast bandwidth at ff_cold_wcs (MHz) | Lowest phase margin at ss_cold (deg) |
|---|---|---|---|---|
| about 14 fF (3 um by 3 um) | 2 | 280.9 | 289.7 | 57.5 |
| about 16 fF (3 um by 3.5 um), kept | 0 | 272.0 | 279.4 | 58.9 |
| about 18 fF (4 um by 3 um) | 0 | 263.6 | 269.2 | 60.2 |

The 16 fF size was kept, as the smallest that removes the mark on this drawing. The ghost mark rests on the outer loop's ringing after the core leaves saturation, and each change of the drawing moves it, so it was not shown for other drawings of the core.
