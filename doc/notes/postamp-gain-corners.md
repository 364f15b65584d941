# Post-amplifier gain over corners

The gain from inp - inn to outap - outan at 10 MHz was measured in the AC jig (`ac_<corner>.sp`), with the real DAC on both branches, 20 fF per comparator input and a stand-in for the bias block: a four-unit beta multiplier with a 3.7 kOhm rppd and an ideal current mirror, the same structure as the bias cell.

| Corner | Gain | Change from tt |
|---|---|---|
| tt | 4.594 | |
| ss_hot | 4.065 | -11.5% |
| ss_cold | 3.794 | -17.4% |
| ff_cold | 4.994 | +8.7% |

ss_hot and ss_cold miss the 10% limit.

Two causes were measured (`gm_<corner>.sp`). The reference itself does not hold gm times R: the gm of its unit device times the rppd value changes by -5.7% at ss_hot, -1% at ss_cold and +4% at ff_cold per stage, which accounts for the ss_hot and ff_cold figures over two stages. At ss_cold the tails also carry 10% less than their share of the reference current, because they sit at 0.24 V (stage one) and 0.33 V (stage two) while the nbias diode sits at 0.44 V, and an l=0.5u unit changes its current by about 0.7% per 10 mV of drain voltage. The pairs lose the same fraction of gm.

Not fixed in this cut. Source degeneration with rppd between split tails would halve the sensitivity to the tail current, but it needs more gm from pairs whose width already sets the stage-one pole.
