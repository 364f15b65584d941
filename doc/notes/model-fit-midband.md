# Block fits pulled the model's midband transimpedance

## Symptom

The first model fits put the model's midband transimpedance 9% above the transistors' in the fast range at tt (35.3 against 32.4 kOhm, model bench of 2026-12-21, TIA core extracted), close to the specification's 10%. The post-amplifier's fitted gain was 5.18 while its response at 1 MHz was 4.745.

## Cause

Each fit weighted the log of the complex ratio of model to data equally at every point up to 5 GHz. Above its band the post-amplifier shows more phase than two real poles can give (-127 degrees at 1 GHz, where two coincident poles at 680 MHz give -111). The least-squares fit traded gain for phase, so the excess phase near the band edge moved the midband value. A wrong factor of two in the branch load (the test currents of the output-resistance run are half an ampere on each side) also halved the DAC's LSB current, but that does not reach the AC figure.

## Fix

- The gain of each fit is the response at its first frequency, which must lie a decade below the first pole, and only the shape (poles, natural frequency, Q) is fitted.
- The TIA fit stops where the response falls to 20% of midband, the post-amplifier's at 30% and the comparator preamplifier's at 50%.
- The branch load is the differential response to the two half-ampere test currents.

The model then agrees with the transistors within 0.33% in both ranges at every locked corner (model bench at tt, ss_hot, ss_cold and ff_cold, 2026-12-21). The largest residual of a fit, in log units, is still about 0.4 at the band edge, where the model is only a second-order approximation.
