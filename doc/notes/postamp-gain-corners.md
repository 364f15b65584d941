# Post-amplifier gain over corners

Superseded by the note "Post-amplifier gain spread beyond 10%", whose last section gives the gain of the current cells over every corner. This note keeps the change to degenerated stages of release 0.1.

## Symptom

In the whole channel the post-amplifier gain at 10 MHz (branch A output over TIA output) was 4.16 at tt, 3.40 at ss_hot, 2.98 at ss_cold and 4.96 at ff_cold. The ac_fast bench gave 19.1 kOhm and ac_slow 56.8 kOhm at ss_cold, below the specification's 20 and 60 kOhm.

## Cause

The pairs ran in weak inversion, where gm follows the tail current over the thermal voltage instead of the reference's gm. The bias cell's unit current is 24.9 uA at tt, 24.8 at ss_hot, 14.8 at ss_cold and 25.6 at ff_cold. At ss_cold the stage-one tail also sat 0.2 V below the nbias diode and carried about 10% less than its share.

The reference itself does not hold gm times the load either. In the channel's operating point at ss_hot, ss_cold and ff_cold, the gm of the bias cell's XMN1 times one load unit (rppd w=2u l=9u) changes by -10.6%, -7.6% and +10.7% from tt. So pairs at the unit's current density cannot do better than about 11% per stage. A trial with density-matched l=0.2u pairs (no degeneration) gave a gain 31% low at ss_cold, because its stronger inversion raised the stage-one pair's Vgs and pushed the stage-one tail to within 31 mV of triode.

## Fix

Both stages are now source-degenerated between split tails, so no tail current flows in the degeneration and the headroom is unchanged. The degeneration resistors are copies of the branch load unit (three in parallel in stage one, two in parallel in each branch), so the load-to-degeneration ratio holds at every resistor corner. The pairs are wide (56u and 48u at l=0.2u) and near weak inversion, which keeps their Vgs low for the tails at ss_cold. Stage one carries 2 x 7 units and each branch 2 x 9 units, which also puts the branch output common mode back inside vdda - 0.19 to 0.40 V at ss_cold. The whole post-amplifier takes 1.22 mA at tt (1.13 at ss_hot, 0.67 at ss_cold, 1.35 at ff_cold) without the DACs.

The gain, operating point and output resistance come from copies of the ac_fast deck with an operating point and a 1 kHz differential current into outap and outan added (DAC at code 0). The last three columns are the output of `signoff sim signoff/essrx.toml <bench> --corner <corner>`.

| Corner | Gain | Change from tt | Stage one | Output common mode | Branch resistance / load | ac_fast zt (kOhm) | ac_fast bw (MHz) | ac_slow zt (kOhm) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.28 | | 2.35 | vdda - 0.314 V | 87 | 24.71 | 430 | 73.89 |
| ss_hot | 3.68 | -14.2% | 2.15 | vdda - 0.314 V | 73 | 23.34 | 335 | 69.94 |
| ss_cold | 3.75 | -12.4% | 2.23 | vdda - 0.209 V | 135 | 24.09 | 411 | 71.60 |
| ff_cold | 4.92 | +14.9% | 2.54 | vdda - 0.319 V | 105 | 25.13 | 413 | 75.17 |

Over the four corners ac_fast gives at least 23.3 kOhm and 335 MHz and ac_slow at least 69.9 kOhm, and the stability bench still gives pm_min_deg of 61.3 degrees or more. At ss_cold every stacked device is at least 76 mV out of triode by the model's saturation voltage (the stage-two pairs are the least), with the TIA's output common mode of 0.68 V and the DAC at code 0. Other input common modes and DAC codes were not run for this cut. The gain still spreads by more than 10% from tt, which the note postamp-gain-spread explains.

The copies of the ac_fast deck were not kept, so the gain and resistance columns come from runs that cannot be repeated from the repository. The pole jig (benches/jigs/postamp_poles.sp) prints the gain of each stage at any corner.
