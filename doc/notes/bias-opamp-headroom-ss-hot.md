# Bias opamp out of headroom at ss_hot

With DAC reference pass devices of w=8u l=2u, the operating point at ss_hot (bias_op.sp) put the
opamp output at 0.363 V, only 70 mV above the opamp tail at 0.29 V. XMN6 was in triode, the opamp
lost its gain, and `force` settled at 0.5908 V instead of 0.600 V. The DAC reference current was
about 1.4% low as a result (17.65 uA against 17.90 uA after the fix).

At 105 C and 1.08 V the PMOS pass device needs 0.72 V of gate-source voltage for 18 uA at that
size. The pass and copy devices are now w=24u l=2u, so the opamp output sits at 0.529 V at ss_hot
and `force` is 0.5991 V. The opamp loads XMP3 and XMP4 were resized to the same current density as
the pass device (w=3u l=2u), which removes the systematic offset at the opamp output.

The deck bias_op.sp of these figures is not kept, so they come from a run that cannot be repeated as it was.
