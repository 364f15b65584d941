# Phase margin at the cold corners

On the respaced core (commit a307127) the outer fast loop had 46.52 deg at ss_cold, a locked
corner, and 48.79 deg at the crossing sf_cold_low, against the specification's 50 deg; the first
drawing had given 51.99 deg at ss_cold (signoff sim stability, 2026-12-21).

Cause: the first drawing ran the lower end of each fast shunt resistor on Metal3 over the resistor
body, which put 7.5 to 8.6 fF across the resistor (note "First TIA floorplan cost a fifth of the
bandwidth"). That capacitance made a zero near 2.8 GHz in the feedback factor, a phase lead at the
outer loop's crossover. The respacing removed it to win bandwidth at ff_cold_wcs, where stage two
was in triode (note "Stage two of the TIA in triode at ff, -40 C, 1.32 V"), and the cold margins
fell.

Fix: a drawn MIM capacitor across each fast shunt resistor, in series with its switch, so the slow
range does not see it, and placed beside the resistor in the layout. With stage two out of triode
there is room for it at ff_cold_wcs. Two sizes were simulated on the extracted core
(`signoff sim signoff/essrx.toml stability --corner ss_cold`, `signoff sim signoff/crossings.toml
stability --corner sf_cold_low`, `signoff sim signoff/crossings.toml ac_fast --corner ff_cold_wcs`,
`signoff sim signoff/essrx.toml ac_fast --corner ss_hot`, 2026-12-21):

| Capacitor | PM ss_cold (deg) | PM sf_cold_low (deg) | Bandwidth ff_cold_wcs (MHz) | Bandwidth ss_hot (MHz) |
|---|---|---|---|---|
| 2.5 x 1.6 um, 6.3 fF | 51.74 | 53.48 | 343.09 | 321.05 |
| 3 x 2 um, 9.4 fF | 53.47 | 54.88 | 328.43 | 309.68 |

The larger one was kept. The kit's MIM cell under 2.5 um wide has a TopMetal1 plate of 1.26 um, under
the 1.64 um minimum width of TopMetal1, so the first 2 x 2 um capacitor failed DRC.
