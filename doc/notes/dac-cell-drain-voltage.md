# DAC unit current set by the cell drain voltage

## Symptom

The first DAC drove its steering switches from inverters on vddd, so the switch gates sat at the full supply and the switches ran in triode. The operating point of the branch jig at tt (`hr_tt.sp`, code 64) put the current sources at a drain voltage of 0.52 to 0.64 V, while the ndac diode sits at its own gate voltage of 0.30 V. Cell 0 carried 0.733 uA instead of 0.625 uA, and the 64-unit source had an output resistance of 54 kOhm (gds 18.5 uS at 45 uA), which loads the branch directly.

## Cause

A DC sweep of one w=1u l=2u unit against a diode-connected unit (`unit.sp`, all four corners) showed that its current rises by about 5 percent per 100 mV of drain voltage. The cells therefore carried 10 to 17 percent more than the reference, and the error changed with the output level and the corner.

## Fix

The switch gates now swing between vssd and a level von, set by a replica of one cell: four unit sources as a diode and four unit switches as a diode, fed with 2.5 uA by a PMOS mirror from vddd. Every switch has the same current density as the replica switch, so each current source sits at the drain voltage of the ndac diode, and the switches work in saturation as cascodes. The DAC sweep into branch A (`dacsweep_tt_0.sp`) then gave a mean LSB of 1.5104 mV at tt, monotonic, with every step within 0.7 percent of 1.5 mV.

The replica must match the bias block's ndac diode, which must therefore be built from 32 fingers of w=1u l=2u. The kit's model has a strong narrow-width effect at l=2u: with 20 uA in a w=32u diode of 4 fingers, a w=1u unit at a drain of 0.37 V carries 0.397 uA at tt and 0.276 uA at ss_cold, against 0.649 uA and 0.622 uA from a diode of 32 fingers (`finger.sp`). Every cell of the DAC is built from w=1u fingers for the same reason.

The decks hr_tt.sp, unit.sp, dacsweep_tt_0.sp and finger.sp were not kept, so these figures come from runs that cannot be repeated from the repository. The DAC step jig (benches/jigs/dac_step.sp) prints the cell drain voltage against the ndac diode and the unit current at any corner.
