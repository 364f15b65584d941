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

The decks `dacsweep_<corner>_0.sp` of this first table were not kept, so its figures come from runs that cannot be repeated from the repository. The DAC step jig below replaces them.

## Third cut

The threshold residuals of release 0.1 had a mean that moved with the corner (-1.17 mV at ss_hot, +0.27 mV at ff_cold over the locked samples). The residual of threshold code c is c times the error of the LSB, plus the rounding, so the DAC step jig (benches/jigs/dac_step.sp, `signoff sim --schematic benches/sweeps.toml jig_dac_step --corner C`, 2026-12-20, schematic) was run on the release 0.1 netlist with the DAC reference chain printed at code 63.

| Corner | LSB | Error | 30 kOhm and load ratio | Bias copy XMP6 / XMP5 | DAC unit / ndac diode unit | Branch output resistance |
|---|---|---|---|---|---|---|
| tt | 1.4789 mV | -1.41% | -0.44% | -0.09% | +0.47% | -1.34% |
| ss_hot | 1.4598 mV | -2.68% | -1.0% | -0.08% | -0.05% | -1.47% |
| ss_cold | 1.4579 mV | -2.81% | -0.8% | -0.72% | -0.70% | -0.64% |
| ff_cold | 1.4989 mV | -0.07% | +0.1% | -0.06% | +1.07% | -1.04% |

The ratio column compares the load rppd with the 30 kOhm reference, whose current the jig prints, against the nominal 1/25. The reference is drawn at w=1u and the loads at w=2u, so the contact resistance, which has its own temperature coefficient and does not follow the sheet corner, takes a different share of each. The branch output resistance column is what is left once the other columns are taken from the measured step.

Two of the causes lie in the DAC and the post-amplifier:

- The replica sink XMr1 ran at a drain voltage set by XR1 from the PMOS mirror, which follows vddd, so it copied 11% too much at ff_cold and 7% too little at ss_cold. The replica then set the cells 19 mV above the ndac diode at ff_cold and 11 mV below it at ss_cold. XMr1 is now cascoded by four unit switches on von, like every cell, and XR1 is gone. The sink copies the diode within 0.5% at every corner, and the DAC unit sits within +0.5% and -0.4% of the diode unit. The PMOS mirror and the drain voltage of the replica switch, which differs from that of a cell switch, still move the cells by 1.5 to 8 mV.
- The branch output resistance takes 0.6 to 1.5% of the DAC current. Cascodes of l=0.5u instead of l=0.3u (w=60u) raised the step by only 0.13% at tt, because the pair and the cascode run within 60 to 130 mV of saturation and have little headroom to give at ss_hot, so they were not kept. The branch load is now 0.75% longer (l=9.07u) to make up part of the mean loss. A trim of 1.3% left the ff_cold residuals 0.7 mV high on average, and 0.75% puts the worst residuals of the locked samples at ss_cold and ff_cold about level.

The jig then gives, with the 0.75% trim:

| Corner | LSB | Error | Half-cell step |
|---|---|---|---|
| tt | 1.4862 mV | -0.92% | 0.723 mV |
| ss_hot | 1.4706 mV | -1.96% | 0.722 mV |
| ss_cold | 1.4732 mV | -1.79% | 0.696 mV |
| ff_cold | 1.5022 mV | +0.15% | 0.726 mV |

The corner spread that remains (1.9%) is mostly the reference chain of the bias block, the resistor ratio (1.1%) and the copy of XMP6 at ss_cold (0.7%). A reference resistor made of 25 branch load units in series, and a copy device held at the drain voltage of XMP5, would remove both. The half cell steps by 0.47 to 0.49 of an LSB.

## Threshold residuals

The locked samples were run with these changes and with the stage-one pair of the note on the offset of the shared path (`signoff sim -j 2 signoff/essrx.toml calibration --corner tt,ss_hot,ss_cold,ff_cold`, 2026-12-20, schematic, samples 1 to 5 at each corner). ss_cold was run again with the `.nodeset` of the note on the replica start-up, after its sample 5 found no operating point, and its samples 1 to 4 gave the same residuals.

| Corner | Mean of both comparators (mV) | Mean, low (mV) | Mean, high (mV) | Worst (mV) |
|---|---|---|---|---|
| tt | +0.06 | -0.11 | +0.22 | -1.80 (low, sample 1) |
| ss_hot | -0.65 | -0.40 | -0.91 | -1.56 (low, sample 2) |
| ss_cold | -0.48 | -1.12 | +0.17 | -2.37 (low, sample 2) |
| ff_cold | +0.41 | +0.32 | +0.50 | +2.38 (low, sample 5) |

The means of release 0.1 were -0.37, -1.17, -0.98 and +0.27 mV. The worst residual is 2.38 mV, against 2.48 mV before. The two worst samples have calibration codes of -2 and -3, so their search and their use sit on either side of mid-scale, where the 64-unit cell replaces the 63 units below it. That step carries the random error of the unit sources (w=1u l=2u in weak inversion), which no corner change removes.

## With the final TIA core (release 0.2)

On the final core, with the feedback capacitors and 300u stage-one loads, the locked samples gave a
worst threshold error of 2.57 mV at ss_hot, sample 4 (high comparator), and the ss_hot residuals
still had a mean near -0.9 mV (`signoff run signoff/essrx.toml` of commit 5a782ea, 2026-12-21,
extracted core). The DAC step jig (`signoff sim --schematic benches/sweeps.toml jig_dac_step`,
2026-12-21, with the KLU solver of the harness) gave the LSB of branch A for three forms of the
reference chain and the branch loads:

| Form | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Reference w=1u l=116.5u, loads l=9.07u (commit 5a782ea) | -0.97% | -2.01% | -1.82% | |
| Reference as 25 units w=2u l=9u in series, loads l=9.14u | -0.09% | -0.70% | four of seven points without an operating point | +0.47% |
| Reference w=1u l=116.5u, loads l=9.14u (kept) | -0.25% | -1.29% | one of seven points without an operating point | +0.81% |

The 25-unit reference took the ratio error of the two resistor shapes out of the spread (1.17%
against 2.1%), but the jig found no operating point at ss_cold for four of its seven points with the
KLU solver, while the default solver converged on all of them (a copy of the run folder without
`.options klu`). A single reference resistor of the
load's width (w=2u l=231.5u) still lost one point. It was not kept, because the essrx benches at
ss_cold then had no shown operating point. The branch loads were lengthened from l=9.07u to
l=9.14u instead, which centres the tt step and moves every corner up by 0.75%. In the jig at ss_cold
the operating point of one of its seven codes is still not found with this form; the transient
fallback stops on a singular matrix at an internal node of the fast shunt resistor, next to the
55 mOhm series resistor of the kit's MIM model in the new feedback capacitor. The jig is outside CI;
the calibration bench of the locked corners ran at ss_cold (see the README).
