# Post-amplifier headroom at ss_cold

The operating point of cells/postamp.sp was run at ss_cold (mos_ss, res_wcs, cap_wcs, 1.08 V, -40 C) in the block jig (`hr_ss_cold.sp`), with both DACs attached, branch A at code 127 and branch B at code 0 and the reverse, and the input common mode at 0.65 V and 0.815 V (the TIA's output common mode at ss_cold). The tails mirror a four-unit beta multiplier with an rppd resistor, the same structure as the bias cell.

The margin is Vds less the larger of the model's saturation voltage (vdss) and Vgs less the model's threshold at the operating point. The last column applies the constant-current threshold of 0.345 V instead, which ignores the body effect.

| Device | Role | Vds (V) | vdss (V) | Margin (mV) | Margin with 0.345 V (mV) |
|---|---|---|---|---|---|
| XM1, XM2 | stage-one pair | 0.579 | 0.095 | 484 | 443 |
| XM3 | stage-one tail, input at 0.65 V | 0.194 | 0.118 | 77 | 103 |
| XM3 | stage-one tail, input at 0.815 V | 0.334 | 0.118 | 217 | 243 |
| XMa1, XMa2 | stage-two pair | 0.187 | 0.135 | 52 | -65 |
| XMa3, XMa4 | cascode, side carrying the full DAC current | 0.320 | 0.114 | 207 | 153 |
| XMa5 | stage-two tail | 0.319 | 0.118 | 202 | 228 |

Branch B gives the same figures. The outputs sit at 0.843 V on the side with the full DAC current and 0.938 V on the other.

Every device is at least 50 mV out of triode by the model, and the least margin is the stage-two pair at 52 mV with a 0.65 V input. By the constant-current threshold the stage-two pair is 65 mV short. Its source sits 0.33 V above vssa, and the model's threshold there is about 0.45 V, so that rule overstates its saturation voltage.

## Second cut

The degenerated second cut was checked at the operating point of the whole channel at ss_cold, where the TIA sets the input common mode to 0.68 V. Every stacked device is at least 76 mV out of triode, and the stage-two pairs have the least. At ss_hot the stage-two tails have 40 mV, which the ss_cold rule does not cover.

The deck hr_ss_cold.sp was not kept, so the table comes from runs that cannot be repeated from the repository. The pole jig (benches/jigs/postamp_poles.sp, with --schematic) prints the margin of each stacked device of the post-amplifier in the whole channel at any corner.
