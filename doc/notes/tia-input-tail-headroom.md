# TIA input tail in triode

The first cut of cells/tia.sp had a 64 um by 0.15 um input pair at 1 mA per side and a common-mode
reference made by a resistor divider (0.583 vdda). The operating point in the AC jig at tt showed the
input tail at Vds 0.155 V against a Vdsat of 0.164 V, so it was in triode already at tt. The pair
needed 0.54 V of Vgs (strong inversion, with body effect), and a divider reference falls with the
supply while the threshold rises at ss_cold.

The input pair was widened to 128 um at 0.2 um length (Vgs 0.46 V at tt), and the reference became a
replica of one input device at the same current density, stacked on 10 kOhm of rppd that carries one
pbias unit. The input tail then sits at about 0.25 V at every corner, and the output common mode is
0.73 V at tt and 0.815 V at ss_cold.

The same first cut loaded stage one with 390 Ohm of rppd alone to vdda, a 0.4 V drop. At tt its
second-stage tail had only 23 mV of margin, and with 0.12 V less supply and a higher threshold at
ss_cold it could not stay in saturation. Cutting the drop to 0.25 V restored the margin but left a
stage one gain (gm times load) of only about 3.6. Stage one now takes most of its current from pmos sources mirrored from
pbias, and the resistors drop about 0.2 V. The check at ss_cold is in tia-headroom-ss-cold.md.

The AC jig of these figures is not kept. benches/jigs/tia_small_signal.sp prints the input tail margin on the current sizes.
