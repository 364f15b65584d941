# Post-amplifier stage two out of saturation

## Symptom

The first cut used l=0.13u pairs, and the cascode gates sat at the top of the stage-one load resistors. Its operating point at ss_cold (`hr_ss_cold.sp`, input common mode 0.7 V, branch A at code 127) put the stage-one tail 51 mV inside triode (Vds 0.066 V) and the stage-two pairs 17 to 21 mV inside triode (Vds 0.13 V against a saturation voltage of 0.15 V). The pairs needed 0.63 V and 0.68 V of gate-source voltage there.

## Cause

At l=0.13u the kit's NMOS threshold rises by about 60 mV over l=0.2u (reverse short-channel effect), so the short pairs took the headroom of the tails. With the cascode gates on the load top, the stage-two pair drain-source voltage is half the stage-one load drop plus the difference of the pair and cascode gate voltages. That drop scales with the constant-gm current times rppd, which is 0.68 times its tt value at ss_cold and 1.2 times at ss_hot, so no single resistor served both corners.

## Fix

The pairs moved to l=0.2u, stage one to weak inversion (36u at 90 uA per side), and the stage-one load is now a string of XR4 (vdda to the cascode gate), XR3 (cascode gate to the load top) and XR1/XR2. XR3 sets the stage-two pair drain voltage apart from the stage-one gain. The margins were balanced over the four corners with the input common mode at 0.65 and 0.75 V (`hr_*.sp`). ss_hot is the tightest corner: the stage-two tail keeps 43 mV and the cascode 49 mV at an input common mode of 0.75 V with code 127, while every device at tt, ss_cold and ff_cold keeps at least 52 mV.

The decks hr_ss_cold.sp and hr_<corner>.sp were not kept, so these figures come from runs that cannot be repeated from the repository. The pole jig (benches/jigs/postamp_poles.sp, with --schematic) prints the same margins in the whole channel at any corner.
