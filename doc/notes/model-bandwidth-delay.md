# Model bandwidth and leading-edge delay against the transistors

## Symptom

The model's midband transimpedance agrees with the transistors by construction, because each fit takes its gain at its first frequency. The shapes did not agree. In the records of the model bench in the CI run of commit bb18ffc (2026-12-21, TIA core extracted), the slow bandwidth of the model was 7.0% to 10.3% above the transistors' (160.8 against 146.6 MHz at tt, 171.0 against 155.1 MHz at ff_cold), and the fast response of the model peaked by 0.22 dB at ss_cold where the transistors' did not.

The first run of the model bench with the delay figures (`signoff sim signoff/essrx.toml model --corner tt`, 2026-12-21, extracted TIA core) put the model's leading edge of the low comparator 559 ps early at 20 uA (0.376 against 0.935 ns) and 506 ps early at 250 uA (0.097 against 0.603 ns).

## Cause

Both shapes come from what the fits leave out.

- Each block has more phase near its band edge than its fitted poles can give. The second-order TIA fit and the two-pole post-amplifier fit traded magnitude for phase, with residuals of 0.16 to 0.39 in log units, so the slow range came out too wide and the group delay too short. The product of the measured block responses of the same run matched the channel's bandwidth within 1.5%, so the blocks' loading was not the cause.
- The model comparator had one pole, at the preamplifier's 1.2 GHz, and nothing for its second stage, its output inverter or the TDC buffer. Its output rose 94 ps after branch A crossed the threshold, where the transistors took 350 ps to mark_lo and another 203 ps to tdc_lo (probe of the delay deck at tt with branch A, mark_lo and tdc_lo saved, 2026-12-21).

## Fix

- The TIA fit and the post-amplifier fit each gain a delay, a second-order Pade all-pass with its own fitted tau, over the same points as before. The fit residuals fall to 0.04 to 0.05 (TIA) and 0.02 (post-amplifier) at tt, and the fitted delays are 87 to 108 ps per block.
- The model comparator gets three equal poles after its tanh stage. Their time constant is fitted so that the model, stepped in Python on the comparator block's own input, rises through half of vddd as late as the block's TDC buffer output does for a ramp of 0.35 mV/ps through the trip point (537 ps at tt).

Model bench after the fix (`signoff sim signoff/essrx.toml model --corner C`, one corner at a time beside the version before, 2026-12-21, extracted TIA core):

| Corner | Fast bandwidth, model and transistors | Slow bandwidth, model and transistors | Delay at 20 uA, model and transistors | Delay at 250 uA, model and transistors |
|---|---|---|---|---|
| tt | 342.0, 343.9 MHz (-0.54%) | 150.8, 146.6 MHz (+2.85%) | 0.925, 0.935 ns (-11 ps) | 0.674, 0.602 ns (+72 ps) |
| ss_hot | 271.7, 272.0 MHz (-0.12%) | 116.2, 113.2 MHz (+2.60%) | 1.265, 1.321 ns (-56 ps) | 0.968, 0.890 ns (+78 ps) |
| ss_cold | 329.9, 333.3 MHz (-1.02%) | 148.6, 145.9 MHz (+1.88%) | 1.228, 1.269 ns (-41 ps) | 0.948, 0.888 ns (+60 ps) |
| ff_cold | 374.0, 375.5 MHz (-0.42%) | 160.3, 155.1 MHz (+3.35%) | 0.712, 0.708 ns (+4 ps) | 0.483, 0.421 ns (+62 ps) |

No corner shows peaking in either response. The bench runs both pulses in one transient. Its transistor delays agree with the walk bench's separate runs in the CI run of commit bb18ffc within 0.1 ps at 20 uA and within 1.5 ps (tt) to 4.4 ps (ss_cold) at 250 uA, where the earlier pulse leaves a small tail.

## CPU time of the model bench

The delay transient costs 8 to 12 s of CPU per corner. To pay for it, the noise deck (about 6 s), which only the calibration record reads, runs only when MODEL_NOISE=1 is set; the TIA's DC sweep has 21 points, over +-100 uA in the slow range, where the deep points beyond its limit cost seconds each; and the block AC sweeps stop at 3 GHz (TIA) and 5 GHz (post-amplifier, comparator), above every fit's last point. The two versions of the bench ran side by side at each corner (`/usr/bin/time signoff sim signoff/essrx.toml model --corner C`, the version before from an export of commit 7cf7c05, 2026-12-21, user plus system time, on a machine shared with other simulations):

| Corner | Before (s) | With the delay only (s) | After the savings (s) |
|---|---|---|---|
| tt | 34.8 | 50.2 | 41.0 |
| ss_hot | 48.5 | 51.1 | 48.3 |
| ss_cold | 60.5 | 57.2 | 57.8 |
| ff_cold | 52.0 | 41.9 | 59.8 |
| All four | 195.8 | 200.3 | 206.9 |

The column "With the delay only" ran in an earlier pair of runs, whose versions before took 40.1, 43.6, 49.0 and 33.7 s (166 s in all), so the same deck moved by up to 18 s between the two pairs with the machine's load. Within that spread the bench now costs about as much as before, about 11 s more over the four corners in the last pair. The shorter noise-free search (100 cycles instead of 140) does not pay for it: one calibration run at tt with no mismatch took 34.0 s against 34.2 s before (`signoff sim signoff/essrx.toml calibration --corner tt --samples 0`, side by side, 2026-12-21).

## What is left

The model comparator's delay hardly depends on the input slope, while the transistors' falls from 553 to 478 ps between the slopes of the 20 and 250 uA pulses at tt (0.25 and 0.49 mV/ps at branch A), and by more at ss_hot. The model is therefore early at 20 uA and late at 250 uA, which leaves 22 ps of the 100 ps limit at ss_hot. A comparator stage whose delay falls with overdrive, fitted on ramps of both slopes, would close most of it.
