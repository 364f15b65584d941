# TIA fast-range bandwidth short

Superseded by the note "Strength of the gmf loop", which sets the gmf pair of the current core from a recorded sweep. This note keeps the first cut of release 0.1.

With a strong gmf pair (100 uA tail, 0.89 mS per side), the AC jig at tt in the fast range gave
5.55 kOhm but only 300 MHz of bandwidth, against a target of 480 MHz. The Tian deck showed the outer
loop with a DC gain of 20.3 dB (about 10), a first pole near 21 MHz and a crossover at 222 MHz.

Two causes were found. The gmf pair set the amplifier gain near gm1/gmf, about 10, so the outer loop
had little gain to spread over the input pole. The input capacitance per side, taken from the input
admittance of the Tian run, was 1.21 pF rather than the 0.7 pF of the source. The rest is the input
pair's gate and its Miller capacitance, with a gain of about 2 to the stage one node, and the pmos
range switch.

The gmf tail was cut to one nbias unit (25 uA). The amplifier gain rose to 17.8 (25.0 dB outer loop
gain), the crossover moved to 334 MHz with 69 degrees of margin, and the bandwidth rose to 591 MHz at
tt and 436 MHz at ss_hot with no peaking. The inner gmf loop now only trims the gain. Its loop gain,
measured with the outer loop closed, stays below -5 dB at every corner.

The AC jig and the Tian deck of these figures are not kept. The figures can be repeated in part with benches/jigs/tia_ac.sp and the stability bench, on the current sizes.
