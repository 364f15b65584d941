# Threshold voltage at the corners

Before the blocks were sized, the threshold voltage of sg13_lv devices was measured at a constant drain current of 200 nA for W/L = 2 (1 um by 0.5 um), with 0.6 V across the device, in a DC sweep of the gate with the kit's corner libraries. That sweep deck is not kept in the repository, so the table cannot be rerun as it stands.

| Corner | NMOS (V) | PMOS (V) |
|---|---|---|
| tt, 27 C | 0.231 | 0.363 |
| ss, -40 C | 0.345 | 0.450 |
| ss, 105 C | 0.212 | 0.352 |
| ff, -40 C | 0.237 | 0.352 |

The slow, cold corner (ss_cold, 1.08 V) has the least headroom. Each block's note checks every stacked device there, at its operating point, against the saturation voltage of the model: "TIA headroom at ss_cold", "Post-amplifier headroom at ss_cold", "DAC headroom at ss_cold" and "Headroom of the comparator and the bias at ss_cold". Every device is at least 50 mV out of triode at ss_cold, except the devices that are meant to run in triode (the start-up switch of the bias and the lower half of the DAC's half-unit source). The comparator tails are at the edge of saturation at ss_hot instead, which the comparator note records.
