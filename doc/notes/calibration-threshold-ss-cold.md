# Threshold error at ss_cold after the TIA resize

Superseded by the section "With the final TIA core (release 0.2)" of the note "DAC step over corners", after which the worst of the 20 locked samples is 2.17 mV.

## Symptom

With the resized TIA drawn by layout/tia.py of commit 276c75a (before its tracks were respaced) and extracted and the kit's pad cells in the harness, the calibration bench gave a threshold error of 3.014 mV at ss_cold, sample 1, against the specification's 3 mV (`signoff sim signoff/essrx.toml calibration --corner ss_cold --samples 2 -j 2`, 2026-12-21). Sample 2 gave 2.457 mV. Both are the high comparator's residuals: its rising trip lay at 57.95 mV and its falling trip at 56.02 mV above the zero-input level, against 60 mV for code 40. The low comparator's residuals were -0.72 and -1.74 mV. At tt, sample 1 gave 2.20 mV (high comparator, -2.20 mV), and at ff_cold samples 1 and 2 gave at most 1.41 mV.

Before the TIA resize and the pad cells, the worst of the 20 locked samples was 2.38 mV, and ss_cold gave 2.37 mV (note "DAC step over corners").

## Cause

Not yet found. The high comparator's residual sits about 1 mV lower than before at tt and ss_cold, and the DAC step jig gave a step 1.8% short at ss_cold before the resize, which accounts for about 1.1 mV at code 40. The rising and falling trips differ by 1.9 mV at a ramp of 0.25 mV/ns, which is 30% steeper than before because the fast transimpedance rose from 25 to 32 kOhm, so an asymmetry of the comparator's rising and falling delays now weighs more. Neither part has been measured on its own since the resize.

## Fix

None was made. On the final, respaced drawing of the core, the five locked samples at ss_cold gave 2.59, 2.53, 2.41, 0.62 and 1.38 mV (`signoff sim signoff/essrx.toml calibration --corner ss_cold --samples 5` in a clean clone of commit f4c7ea1, 2026-12-21), so the row is met there with 0.41 mV to spare, and the R-4 aim of 2.4 mV is not. The other three corners were not run on that drawing.
