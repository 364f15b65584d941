# DAC step over corners

The DAC sweep steps branch A through codes 0 to 127 at DC (`dacsweep_<corner>_0.sp`), with busy low, branch B at code 64 and the post-amplifier inputs at 0.7 V. ndac comes from 0.6 V across 30 kOhm of rppd (w=2u) into a diode of 32 unit fingers.

| Corner | Mean LSB (mV) | Error | Worst step error | Monotonic | Branch B moves |
|---|---|---|---|---|---|
| tt | 1.4979 | -0.14% | 0.16% | yes | under 0.01 uV |
| ss_hot | 1.4798 | -1.35% | 1.38% | yes | under 0.01 uV |
| ss_cold | 1.4863 | -0.91% | 0.92% | yes | under 0.01 uV |
| ff_cold | 1.5181 | +1.20% | 1.21% | yes | under 0.01 uV |

ss_hot and ff_cold miss the 1% limit. With the previous replica (no XR1), stepping branch B through all codes with branch A at code 64 gave the same steps as branch A at tt and ss_hot and left branch A unmoved.

At ss_hot the branch resistance is only 62 times the load (see the post-amplifier output resistance note), which alone takes 1.6% from the step. At ff_cold the replica sets the cell drains 18 mV above the ndac diode (+0.9%), and the load resistor, whose contact resistance does not follow the sheet-resistance corner, is 0.7% high against the 30 kOhm reference. Not fixed. Raising the branch resistance would cover ss_hot, and a replica sink held at the cell drain voltage without a second stable state would cover ff_cold.
