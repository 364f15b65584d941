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
- The model comparator gets a stage that follows its input over 0.1 V, a sharp decision on the stage's sign that carries the whole DC gain, and three equal poles after it. The comparator block now runs two ramps through the trip point, at 0.25 and 0.5 mV/ps, about the slopes of the 20 and 250 uA pulses at branch A at tt. The stage's pole is fitted so that the model, stepped in Python on the same ramps, is as much faster on the steeper ramp as the block's TDC buffer output is (565.6 against 509.6 ps at tt), and the three poles so that it is as late (345 MHz and 114 ps at tt). A first form with only the three poles, fitted to one ramp of 0.35 mV/ps, gave a delay that hardly moved with the slope, so the model came out early at 20 uA and late at 250 uA, by -56 and +78 ps at ss_hot.

Model bench after the fix (the final bench of the third set of runs below, `signoff sim signoff/essrx.toml model --corner C`, 2026-12-21, extracted TIA core):

| Corner | Fast bandwidth, model and transistors | Slow bandwidth, model and transistors | Delay at 20 uA, model and transistors | Delay at 250 uA, model and transistors |
|---|---|---|---|---|
| tt | 342.0, 343.9 MHz (-0.54%) | 150.8, 146.6 MHz (+2.85%) | 0.956, 0.935 ns (+21 ps) | 0.634, 0.602 ns (+32 ps) |
| ss_hot | 271.7, 272.0 MHz (-0.12%) | 116.2, 113.2 MHz (+2.60%) | 1.343, 1.321 ns (+22 ps) | 0.932, 0.890 ns (+42 ps) |
| ss_cold | 329.9, 333.3 MHz (-1.02%) | 148.6, 145.9 MHz (+1.88%) | 1.280, 1.269 ns (+11 ps) | 0.915, 0.888 ns (+27 ps) |
| ff_cold | 374.0, 375.5 MHz (-0.42%) | 160.3, 155.1 MHz (+3.35%) | 0.726, 0.708 ns (+18 ps) | 0.447, 0.421 ns (+26 ps) |

No corner shows peaking in either response. The bench runs both pulses in one transient. Its transistor delays agree with the walk bench's separate runs in the CI run of commit bb18ffc within 0.1 ps at 20 uA and within 1.5 ps (tt) to 4.4 ps (ss_cold) at 250 uA, where the earlier pulse leaves a small tail.

## CPU time of the model bench

The delay transient costs 8 to 14 s of CPU per corner, and the comparator's two ramps and the Python fit of its stage about 3 s more. To pay for them, the noise deck (about 6 s), which only the calibration record reads, runs only when MODEL_NOISE=1 is set; the TIA's DC sweep has 21 points, over +-100 uA in the slow range, where the deep points beyond its limit cost seconds each; the comparator's DC sweep takes 0.04 mV steps; and the block AC sweeps stop at 3 GHz (TIA) and 5 GHz (post-amplifier, comparator), above every fit's last point. A larger time step of the delay transient (40 ps) saved nothing, since the truncation error sets the step.

The two versions of the bench ran side by side at each corner, one corner after another (`/usr/bin/time signoff sim signoff/essrx.toml model --corner C`, the version before from an export of commit 7cf7c05, 2026-12-21, user plus system time, on a machine shared with other simulations). Three such sets of runs, as the bench grew:

| Corner | First set, before and with the delay only (s) | Second set, before and with the savings (s) | Third set, before and the final bench (s) |
|---|---|---|---|
| tt | 40.1, 50.2 | 34.8, 41.0 | 43.4, 57.4 |
| ss_hot | 43.6, 51.1 | 48.5, 48.3 | 54.4, 62.8 |
| ss_cold | 49.0, 57.2 | 60.5, 57.8 | 63.8, 63.6 |
| ff_cold | 33.7, 41.9 | 52.0, 59.8 | 52.1, 65.3 |
| All four | 166, 200 | 196, 207 | 214, 249 |

The same deck moved by up to 18 s between sets with the machine's load, so each set compares only within itself. The final bench costs about 16% more than the bench before it in the last set, 35 s over the four locked corners, so the model rows do not yet keep CI's CPU from growing. The shorter noise-free search (100 cycles instead of 140) does not pay for it: one calibration run at tt with no mismatch took 34.0 s against 34.2 s before (`signoff sim signoff/essrx.toml calibration --corner tt --samples 0`, side by side, 2026-12-21).

## What is left

The model is late at both peaks by 11 to 42 ps. The comparator block, driven by ideal sources at the branch common mode, is slower than the comparator inside the channel (565.6 and 509.6 ps against about 553 and 478 ps from branch A's crossing to tdc_lo at tt, probe of the delay deck), and its delay falls less with the slope, so the model carries that difference. Driving the block from a source with the branch's output resistance and the DAC's current would bring the two closer.
