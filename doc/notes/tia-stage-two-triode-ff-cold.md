# Stage two of the TIA in triode at ff, -40 C, 1.32 V

The crossing ff_cold_wcs gave 256.17 MHz of fast bandwidth, 60% of the 436.68 MHz at tt, and the
TIA alone gave 349 MHz against 581 MHz at tt (`signoff sim benches/jigs/tia_jigs.toml tia_ac`,
schematic core, 2026-12-21). The operating-point jig (`tia_small_signal`, same date) showed why:
the stage-two pair sat 46 mV into triode at ff_cold_wcs and 19 mV into triode at the locked corner
ff_cold, with its output conductance three times the tt value.

Cause: the stage-one outputs hang from vdda through the load resistors, so their common mode, and
with it the stage-two sources, follow vdda (1.084 V at 1.32 V supply). The stage-two drains sit at
the output common mode, which the CMFB holds near 0.66 V whatever the supply. At 1.32 V the pair
has only 0.12 V from drain to source.

Fix: the stage-one PMOS loads went from 36 to 30 units of the pbias device (360u to 300u, still
10 um fingers), which leaves about 0.13 mA more to each load resistor and lowers stage one by
76 mV at tt. The same jig then gave these margins out of triode (mV):

| Corner | stage-two pair | stage-two tail | stage-one PMOS load |
|---|---|---|---|
| ff_cold_wcs | 10 | 367 | 155 |
| ff_cold | 40 | 347 | 144 |
| tt | 178 | 209 | 118 |
| ss_cold | 229 | 202 | 59 |
| ss_hot | 308 | 63 | 91 |
| ff_hot_low | 259 | 49 | 138 |
| ss_hot_bcs | 342 | 36 | 74 |

The balance point between the stage-two pair at the high supply and the stage-two tail at the low
supply and high temperature is near this size; only crossings sit under 50 mV. With the feedback
capacitor of the note "Phase margin at the cold corners" the channel gave 328.43 MHz at
ff_cold_wcs on the extracted core (`signoff sim signoff/crossings.toml ac_fast --corner
ff_cold_wcs`, 2026-12-21).
