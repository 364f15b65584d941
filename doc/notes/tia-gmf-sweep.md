# Strength of the gmf loop

The gmf pair closes an inner loop around stage two, from the TIA output back into the stage-one
node. It lowers the core gain and moves the core's poles out. In this core the outer loop through
the shunt resistors is limited by the core gain rather than by the core's poles, so every
microampere of gmf current costs fast bandwidth, and the phase margin of the outer loop is what
the inner loop buys.

The table is a sweep of the gmf tail current at tt, run on 2026-12-20 on the schematic with the
kit's pad at the inputs, the 7 and 20.5 kOhm shunt sets and stage two at 1.4 mA. Each point is
`signoff sim benches/jigs/tia_jigs.toml ac_fast ac_slow stability noise_fast tia_ac --corner tt`
with the tail device XMft resized. Core gain is the DC gain of the outer loop from the stability
bench, and the inner loop gain is that loop's peak.

| gmf tail (uA) | Inner loop peak (dB) | Core gain (dB) | Fast bandwidth (MHz) | Fast Zt (kOhm) | Slow Zt (kOhm) | Noise (nA) | Outer loop margin, fast (deg) | Lowest margin (deg) |
|---|---|---|---|---|---|---|---|---|
| off (1 um by 5 um tail) | -31.2 | 28.4 | 475.1 | 29.26 | 85.44 | 127.6 | 58.4 | 58.4 |
| 6 | -20.3 | 27.6 | 445.6 | 29.15 | 85.13 | 121.7 | 61.8 | 61.8 |
| 12 | -14.2 | 26.7 | 410.8 | 29.02 | 84.76 | 115.4 | 65.5 | 65.5 |
| 25 (release 0.1) | -8.0 | 25.1 | 349.4 | 28.76 | 84.03 | 105.0 | 71.6 | 69.9 |
| 50 | -3.6 | 23.5 | 290.8 | 28.45 | 83.11 | 94.8 | 77.6 | 69.9 |
| 100 | above 0 in a band | not measured | 235.2 | 28.00 | 81.83 | 84.0 | not measured | not measured |

At 100 uA the inner loop gain rises above unity only in a band and stays below it at low
frequency, which the stability measurement does not judge, so that point has no margin figure.

The binding margin is the fast bandwidth at ff, -40 C, 1.32 V with wcs passives, which keeps about
60% of its tt value, and extraction may take another 8%. With stage two at 1.4 mA that corner gave
286.1 MHz with the gmf pair off, 274.4 MHz at 6 uA and 239.6 MHz at 25 uA. Stage two was then raised
to 2 mA, which gave 277.5 MHz at that corner with a 12 uA gmf tail, and 12 uA was kept. It is the
point with the most margin that still leaves the inner loop acting, with a peak of -12.5 dB and a
core gain of 27.8 dB at tt (stability bench on the final sizes). The noise and phase margins stay
well inside their limits at every point.
