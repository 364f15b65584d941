# Finger width changes a mirror's ratio

The extracted TIA core has one MOS instance per finger (322 of about 690 in the channel), and the
time of every bench goes mostly to device evaluation (a calibration run at tt: 127 s of 147 s in
matrix load, `rusage` in a copy of the run folder, 2026-12-21). To halve the count, the tails of
both stages and the stage-one PMOS loads were drawn with 20 um fingers instead of 10 um.

The first operating-point run on that netlist at ss_cold put stage one at 0.62 V and the stage-two
tail at 0.09 V, deep in triode
(`signoff sim benches/jigs/tia_jigs.toml tia_small_signal`, 2026-12-21).

Cause: the kit's model does not scale current with width alone. At tt, an NMOS with 20 um fingers carries 16% more per um
than one with 10 um fingers (0.5 V gate to source, 0.3 V drain to source), and a PMOS 26% less
(0.6 V and 0.6 V), in a six-transistor deck of both widths at equal bias (2026-12-21). The nbias and pbias units are 5 um
and 10 um devices, so wider fingers move every mirrored current.

Fix: the mirrored devices keep the finger width they had (10 um tails and loads). Only devices whose
current a loop sets, or that carry no bias current, took wider fingers: the CMFB current sources
(8 um to 16 um) and the PMOS shunt switches (8 um to 16 um). The input pair and stage two keep
8 um fingers for their gate resistance. The note "DAC reference finger width" met the same effect
in the DAC.
