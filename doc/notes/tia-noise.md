# TIA input noise above the aim

Superseded by the release 0.2 sizing (note "Strength of the gmf loop"), after which noise_fast gives about 104 nA at tt. This note keeps the first cut of release 0.1.

The noise jig (.noise with .options sparse, fast range, output noise from 10 kHz to 1 GHz divided by
the 10 MHz transimpedance) gave 162 nA rms at tt and 154 nA rms at ss_hot, against an aim of 80 nA.
This is still well within the channel limit of 250 nA, but the post-amplifier's share is not in
this figure.

The cause was not broken down by device, because the per-device noise summary was not obtained from
the run. A hand estimate puts the shunt resistors near 60 nA over the 590 MHz bandwidth. Most of the
rest is the input pair's voltage noise across the 1.2 pF per side of input capacitance, raised by
the noise of the first stage pmos sources (gm of 8.4 mS beside 14.7 mS for the input device), and
integrated up to 1 GHz above a bandwidth of 590 MHz.

Remedies not yet tried are more input-pair current within the 7 mA budget (the TIA draws 4.2 mA),
a smaller share of stage one current in the pmos sources, and less input capacitance from the input
pair's Miller term.

The noise jig of these figures is not kept. The noise_fast bench gives the same figure on the whole channel.
