# DAC output capacitance

The capacitance that the DAC adds at one output was taken from an AC run at 100 MHz with the output held at vdda - 0.40 V at ss_cold (`dachr_ss_cold_127.sp`, `dachr_ss_cold_0.sp`). It is 19.5 fF when every switch on that side is on and 11.9 fF when every one is off, against the 15 fF allowed.

The switches total 19.2u of width per side, because each cell switch is built from unit fingers of 0.15u so that all switches run at the same current density as the replica. A wider unit switch would add capacitance in proportion, and fewer, wider fingers in the large cells would move their drain voltage by the narrow-width shift of the threshold. The post-amplifier AC runs include the DAC, so the stage-two pole figures already carry the extra load. Not fixed.

The decks dachr_ss_cold_127.sp and dachr_ss_cold_0.sp were not kept, so these figures come from runs that cannot be repeated from the repository.
