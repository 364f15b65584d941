# DAC output capacitance

The capacitance that the DAC adds at one output was taken from an AC run at 100 MHz with the output held at vdda - 0.40 V at ss_cold (`dachr_ss_cold_127.sp`, `dachr_ss_cold_0.sp`). It is 19.5 fF when every switch on that side is on and 11.9 fF when every one is off, against the 15 fF allowed.

The switches total 19.2u of width per side, because each cell switch is built from unit fingers of 0.15u so that all switches run at the same current density as the replica. A wider unit switch would add capacitance in proportion, and fewer, wider fingers in the large cells would move their drain voltage by the narrow-width shift of the threshold. The post-amplifier AC runs include the DAC, so the stage-two pole figures already carry the extra load. Not fixed.

The decks dachr_ss_cold_127.sp and dachr_ss_cold_0.sp were not kept, so these figures come from runs that cannot be repeated from the repository.

## Current cells

The jig benches/jigs/dac_output_cap.sp holds one DAC with both outputs at vdda - 0.3 V, near the branch output level of the channel, feeds its reference from 20 uA into a copy of the ndac diode, and drives outp alone at 100 MHz (`signoff sim benches/sweeps.toml jig_dac_output_cap --corner CORNER`, commit 17ea10f, 2026-12-21, schematic). The DAC cells have not changed since release 0.2.

| Corner | Every outp switch on (fF) | Every outp switch off (fF) |
|---|---|---|
| tt | 18.3 | 11.2 |
| ss_hot | 19.0 | 11.7 |
| ss_cold | 18.8 | 11.6 |
| ff_cold | 18.4 | 10.8 |

The capacitance is still above the 15 fF allowed on the side whose switches are on.
