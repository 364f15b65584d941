# DAC replica mirror out of saturation at ss_cold

## Symptom

With unit switches of 0.15/0.13 um, the replica set von to 0.985 V at ss_cold, only 95 mV below vddd (1.08 V). The operating point of the DAC headroom jig (`dachr_ss_cold_127.sp`) showed the PMOS mirror output (XMr3, then w=2u l=1u) in triode, 55 mV short of saturation. The replica current fell from 2.48 to 1.99 uA and the current sources sat at 0.353 V instead of the 0.374 V of the diode. The DAC sweep at ss_cold (`dacsweep_ss_cold.sp`) gave a mean LSB of 1.4829 mV, 1.14 percent low.

## Cause

At l=0.13u the switch threshold is raised by the short-channel effect, and at -40 C and the ss corner the switch gate-source voltage in the replica reached 0.62 V.

## Fix

The switches were lengthened to l=0.25u (von 0.934 V at ss_cold) and the PMOS mirror widened to w=8u so that it runs in weak inversion. XMr3 is now 38 mV above its PSP saturation voltage at ss_cold (106 mV by the constant-current threshold rule), the current sources sit at 0.370 V against 0.374 V for the diode, and the DAC sweep at ss_cold (`dacsweep_ss_cold_0.sp`) gives a mean LSB of 1.4970 mV (-0.20 percent).

## Replica current at ff_cold

The DAC sweep at ff_cold (`dacsweep_ff_cold_0.sp`) then gave a mean LSB of 1.5307 mV, 2.05 percent high. The replica sink XMr1 sat at 0.905 V, below the PMOS diode, and carried 3.65 uA instead of 2.83 uA, so the replica set the cell drains 35 mV above the ndac diode.

A cascode of four unit switches with its gate on von was tried first to hold XMr1 at the cell drain voltage. It closes a loop through von that also has a state with no current, and the code sweeps at ss_cold and ff_cold (`dacsweep_ss_cold_0.sp`, `dacsweep_ff_cold_0.sp`) fell into it at some codes (steps of up to 91 mV, not monotonic). It was removed.

XR1 (150 kOhm of rppd) now drops the sink's drain to within 0.12 V of the cell drain voltage at every corner, and the PMOS mirror moved to w=16u l=2u to reduce its own copy error. The operating points (`dachr_<corner>_127.sp`) put the cell drains 18 mV above the diode at ff_cold, 8 mV above at tt and 16 mV below at ss_cold, where XMr3 is 57 mV out of triode.

The decks dachr_<corner>_127.sp, dacsweep_ss_cold.sp, dacsweep_ss_cold_0.sp and dacsweep_ff_cold_0.sp were not kept, so these figures come from runs that cannot be repeated from the repository. The DAC step jig (benches/jigs/dac_step.sp) now prints the replica and sink currents and the cell drain voltage at any corner. XR1 was later replaced by the cascode XMr6 (see the notes on the DAC step over corners and on the start-up of the replica loop).
