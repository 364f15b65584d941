# Search with a bounded length

## Symptom

The model record of commit 3cd34be (`make model-record`, 2026-12-21, a model estimate at threshold code 0) gave 1.78 to 1.89 mV at 3 sigma for rounding and noise together, against the plan's 1.6 mV. With the channel's noise of 2.9 to 3.4 mV rms at the comparator inputs, its searches took 622 to 650 cycles on average and 812 at most, while the function and calibration benches give the logic 380 clock cycles. A search could take up to 924 cycles.

## Cause

The noise is about two LSBs rms, so every trial within a few LSBs of the trip point splits its first 16 votes. In most searches bits 2, 1 and 0 each went to 128 votes, and a search whose offset lay near a higher bit's boundary took that bit to 128 votes as well, so the length had no bound below 924 cycles. Yet each decision rested on the 128 votes of its own level alone, so the decision next to the trip point had about 0.33 to 0.38 mV rms of decision noise, which added to the 0.43 mV rms of the rounding.

## Fix

rtl/calibration.sv now gives each part of the search a fixed allowance, and uses the votes of the last two trials together.

| Part | Votes | Decision |
|---|---|---|
| Bit 6 | 24 allowed | once the ones lead the zeros by 8 either way, otherwise by majority when the allowance runs out, a tie clearing the bit |
| Bits 5 and 4 | 16 allowed each, plus what the bits before left | as bit 6 |
| Bits 3 and 2 | 12 allowed each, plus what the bits before left | as bit 6 |
| Bit 1 | 16, or 128 when they split | as before |
| Bit 0 | 16, or 128 when they split | as before |
| Code | | when bits 1 and 0 both agreed on their first 16 votes, the trial code; otherwise the lower of their two adjacent levels, moved by one code when the summed count of both trials (a trial that agreed counts as 0 or 128) lies 24 or more from 128, and by two codes at 72 or more |

The two last levels lie one code apart and the noise spreads the votes over both, so their summed count places the offset about the midpoint between them, with the decision noise of 256 votes. The step of 24 votes in 256 corresponds to half a code at a noise of 3.2 mV rms. A noise-free search agrees on every first vote and ends exactly as a plain binary search does, with the trial code. The move of up to two codes also takes back a coarse bit decided wrongly near its boundary.

Every search takes 5 x 4 + 80 votes for bits 6 to 2 at most and 2 x (4 + 128) for bits 1 and 0, 364 cycles in all, which fits the 380 cycles of the function and calibration benches after their 6 cycles before the calibrate edge and 3 of synchronisation. A noise-free search takes 5 x (4 + 8) + 2 x (4 + 16) = 100 cycles instead of 140.

The algorithm was chosen by a Python study with static comparator margins (a script outside the project, not kept), which compared, at 2.9 and 3.4 mV rms of noise over uniform offsets, the search before this change (0.54 and 0.58 mV sigma, 550 to 575 cycles on average), binary searches with redundant trials within 364 cycles (0.55 to 0.65 mV) and the form above (0.50 and 0.53 mV, 364 cycles at most). The logic bench and the model record below are the runs that show it.

## Runs

- Logic bench (`python3 tests/logic/run_bench.py`, 2026-12-21): 0 failures, 0 unknown outputs. Its 160 noisy searches at 3 mV rms ended within 1.722 mV, with a 3-sigma residual of 1.473 mV over the 150 drawn offsets, and took 364 cycles at most. With the planted polarity fault applied to a copy, `signoff sim signoff/essrx.toml logic --corner tt` gave 493 failures.
- Search bench (`signoff sim signoff/essrx.toml search --corner tt`, 2026-12-21): 0 failures, with 1 of 400 ends more than 1.5 mV off for an offset 1.5 mV beyond the first trial at 3 mV rms.
- Calibration bench (`signoff sim signoff/essrx.toml calibration --corner tt --samples 2 -j 1` and `--corner ss_cold --samples 2 -j 1`, commit 47cdf4e, 2026-12-21, extracted TIA core): every search ended after 100 cycles, on the same codes as the CI run of commit bb18ffc, with threshold errors of 0.774 and 0.948 mV at tt and 0.468 and 1.165 mV at ss_cold.
- Model record (`make model-record` of commit 18372da, 2026-12-21, a model estimate, doc/results/model_record.md): at threshold codes 27 and 40 with the DAC step jig's error, the 3-sigma threshold error over the parts' offsets is 1.75 mV at tt, 2.22 at ss_hot, 2.25 at ss_cold and 2.11 at ff_cold, the high comparator's each time, since the step error times code 40 adds -0.76 to -0.81 mV at the ss corners. Rounding and noise alone come to 1.63, 1.50, 1.44 and 1.60 mV. Every search ended within 364 cycles (356 on average), and the 100 searches per comparator and corner that ran through Icarus gave the same codes as the Python search. The record of commit 3cd34be had judged the searches at code 0 over offsets half of which lay near decision boundaries, so its 1.78 to 1.89 mV is not on the same basis.
- Function bench (`signoff sim signoff/essrx.toml function --corner tt`, commit 47cdf4e, 2026-12-21, extracted TIA core): 8 marks, no extra mark, 9.08 mW, the search ending after 100 cycles at 573 ns, well inside the clock's 380 cycles.

## Size of the logic

The search needs more logic than the one it replaces: a count of 9 bits per comparator that runs from bit 1 into bit 0, a cycle counter for the coarse deadlines, the flags of the quick decisions and the move of the last code. A yosys and abc mapping of rtl/calibration.sv onto the slow sg13g2 library gives 10,840 um2 with 89 flops against 6,807 um2 with 72 flops for the search of release 0.4. The first form, with a second count per comparator and the sums of the lead and the allowance in full width, gave 11,845 um2.

The stock flow with the floorplan that flow/config.mk held for the calibration logic alone (a core of 120 by 120 um, placement density 0.5) no longer places it: after synthesis the design takes 14,818 um2, and global placement stops at 122.7% utilization (`signoff sim signoff/essrx.toml flow --corner tt`, 2026-12-21). Release 0.4 took 8,448 um2, 60% of that core. The core must grow to about 160 by 160 um for the same density. Both logic blocks now go through one flow run on a 300 um die, where the design places and routes and meets setup and hold (note "OpenROAD flow of the logic", section on the die for the bounded search).
