# Post-amplifier branch output resistance

The output resistance of branch A was measured with a differential 1 A AC current into outap and outan at 1 kHz, the inputs held at 0.7 V and the DAC at code 64 attached (`rout_<corner>.sp`). The resistance of the cascoded branch in parallel with the DAC is given as a multiple of one load resistor.

| Corner | Load (Ohm) | Side resistance (Ohm) | Branch resistance / load |
|---|---|---|---|
| tt | 1198.0 | 1181.5 | 71 |
| ss_hot | 1331.8 | 1310.7 | 62 |
| ss_cold | 1304.3 | 1292.8 | 113 |
| ff_cold | 1073.9 | 1061.3 | 84 |

Only ss_cold meets the 100 times target. The first cut, with l=0.13u pairs and cascodes, gave 44 at tt. The operating point at tt shows the pair and the cascode each with an output conductance near 0.18 mS at 180 uA, because both run within 70 to 130 mV of their saturation voltage. Longer devices were tried at tt: cascode l=0.5u and pair l=0.3u or l=0.4u raised the ratio only to 77 to 80 and cut the stage-one pole to 1.0 GHz or less, so they were not kept.

The DAC steps still hold within 1% at tt, ss_hot and ss_cold (see the DAC notes), because the unit current is 1.4% above its nominal value at tt and 0.5% above at ss_hot, which partly offsets the loss. The margin is small, and the branch resistance is an open item.

## Second cut

With the degenerated second cut, the same measurement on the whole channel's netlist (DAC at code 64) gives 87 at tt, 73 at ss_hot, 135 at ss_cold and 105 at ff_cold. tt and ss_hot are still below 100 times the load, which leaves the DAC step short at those corners: make dac-step at tt gives 1.478 mV per code on branch A, 1.49% short of 1.5 mV (doc/results/dac_step.md). This stays open.

The decks `rout_<corner>.sp` were not kept, so the figures of the first table come from runs that cannot be repeated from the repository. The DAC step jig (benches/jigs/dac_step.sp) now gives the effect on the step at each corner, which the note on the DAC step over corners lists. A cascode of l=0.5u raised the step by only 0.13% at tt. The branch loads carry a trim of 0.75% for part of the mean loss instead, a value chosen so that the worst threshold residuals of the locked samples at ss_cold and ff_cold come out about equal.
