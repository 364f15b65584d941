# Untrimmed offset of the shared path

## Symptom

The calibration codes of the two comparators moved together over the mismatch samples of release 0.1, and the untrimmed offset spread over 13 to 17 mV sigma at the post-amplifier output. The high comparator can trim only +34.5 mV at threshold code 40, so that spread leaves about 2.3 sigma.

The offset bench (benches/offset.sp) finds each comparator's trip point by a DC sweep of the input current with the DAC at code 0, and splits the offset into the TIA's output offset times the post-amplifier gain, stage one's own offset times the branch gain, the branch's own offset and the comparator's trip point. Ten seeds at tt (`signoff sim -j 1 benches/mismatch.toml offset --corner tt --samples 10`, 2026-12-20, schematic) gave:

| Part (sigma at the post-amplifier output) | Release 0.1 | Stage-one pair of l=0.4u |
|---|---|---|
| TIA | 8.2 mV | 8.9 mV |
| Stage one | 11.3 mV | 5.1 mV |
| Branch A / branch B | 5.1 / 3.4 mV | 5.1 / 3.7 mV |
| Comparator low / high | 3.5 / 3.0 mV | 3.2 / 1.8 mV |
| Offset low / high | 18.6 / 15.0 mV | 13.8 / 11.5 mV |

The TIA part rises with the post-amplifier gain (4.28 to 4.67 at tt), while the TIA's own output offset is unchanged (1.9 mV sigma over these seeds).

## Cause

The offset jig (benches/jigs/postamp_offset.sp, `signoff sim --schematic benches/sweeps.toml jig_postamp_offset --corner tt`) moves each device in turn by one standard deviation of each of the kit's mismatch terms and prints the change of the branch A output at zero input. The kit draws the length of every device with 2 nm sigma whatever its size, and at l=0.2u that moves the threshold as much as the area term does.

| Device | Threshold (mV) | Length (mV) | Mobility (mV) | Pair, root sum of squares (mV) |
|---|---|---|---|---|
| Stage-one pair XM1, XM2 (56u by 0.2u) | 4.99 | 4.38 | 0.35 | 9.40 |
| TIA input pair XM1p, XM1n (128u by 0.2u) | 3.13 | 3.74 | 0.31 | 6.91 |
| Branch A pair XMa1, XMa2 (48u by 0.2u) | 2.30 | 1.95 | 0.18 | 4.27 |
| Stage-one tails XM3, XM4 | 1.97 | 0.05 | 0.19 | 2.80 |
| Branch A tails XMa5, XMa6 | 1.48 | 0.06 | 0.15 | 2.11 |
| Stage-one loads XR1, XR2 | | | | 1.93 |
| Branch A loads XRa1, XRa2 | | | | 1.71 |
| TIA stage two XM2p, XM2n | 0.79 | 0.68 | 0.09 | 1.48 |
| TIA load sources XP1p, XP1n | 0.38 | 0.61 | 0.06 | 1.01 |

Every other device of the TIA and the post-amplifier gives less than 0.5 mV a pair, and the TIA's tails and common-mode loop give none. The rppd step is 1.7% um over the root of the area, a fit to a draw of 60 resistors of each size in the kit's mismatch corner (0.37% for 2u by 9u).

## Fix

The stage-one pair is now 112u by 0.4u (28 fingers of 4u), the same current density with four times the area. The jig gives 2.72 mV for its threshold and 0.59 mV for its length, 3.94 mV for the pair. Its longer channel also raised the stage-one gain from 2.35 to 2.56 at tt. The stage-one pole, from the AC ratio of the stage-one output to the TIA output in benches/jigs/postamp_poles.sp, fell from 722 to 610 MHz at tt and from 695 to 581 MHz at ss_hot. ac_fast gave 26.9 kOhm and 424 MHz at tt (24.7 kOhm and 430 MHz before) and 24.8 kOhm and 333 MHz at ss_hot (23.3 kOhm and 335 MHz before).

The branch pairs were tried at 72u by 0.3u as well. That halved the stage-one pole (387 MHz at tt) and left the branch pair 41 mV out of saturation at ss_cold, so they were kept at 48u by 0.2u.

The TIA input pair is the largest part left. At 192u by 0.3u, the same current density with 2.25 times the area, its share at the TIA output would fall from about 1.6 to about 0.8 mV sigma, which brings the TIA's output offset to about 0.9 mV. This estimate scales the jig's threshold term by the area and its length term by the fall that stage one showed, and has not been run.

Over 100 seeds (10001 to 10100) of the final netlist, with the branch loads trimmed as the note on the DAC step describes, the offset bench gives a sigma of 11.8 mV (low) and 13.0 mV (high) at tt and 10.3 and 11.3 mV at ss_hot, against the aim of 8.6 mV. At tt the TIA gives 7.1 mV of it (1.52 mV at the TIA output), stage one 5.9 mV, the branches 4.8 and 5.1 mV and the comparators 3.1 and 3.5 mV. The mismatch record that `make mismatch` writes holds these figures. With the TIA at 1.1 mV at its output the offset would still be near 10 mV sigma, so the branch pairs and the stage-one tails, which the stage-one pole and the headroom at ss_cold hold at their size, stay open.
