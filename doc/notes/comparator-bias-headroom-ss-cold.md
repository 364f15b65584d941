# Headroom of the comparator and the bias at ss_cold

At ss_cold (mos_ss, res_wcs, 1.08 V, -40 C) the NMOS threshold at constant current is 0.345 V
(0.23 V at tt) and the PMOS threshold 0.45 V (0.36 V at tt). The constant-gm reference lowers the
unit current to 14.8 uA at this corner, which helps the saturation voltages but not the
thresholds. Every analog device must stay at least 50 mV out of triode.

The check is an operating point with the comparator held at its trip point, the bias cell feeding
its tails, and the inputs at each end of the common-mode range (vdda - 0.40 V and vdda - 0.25 V).
Margin is |Vds| - |Vdsat| from the model's own vdss. Deck: headroom.sp, corner ss_cold.

| Device | Role | Vds (mV) | Vdsat (mV) | Margin at vdda - 0.40 (mV) | Margin at vdda - 0.25 (mV) |
|---|---|---|---|---|---|
| comparator XM1, XM2 | input pair | 669 | 116 | 554 | 395 |
| comparator XM9 | preamplifier tail | 178 | 113 | 65 | 188 |
| comparator XM3 | second stage, mirror side | 198 | 144 | 55 | 82 |
| comparator XM4 | second stage, output side | 247 | 141 | 106 | 131 |
| comparator XM5, XM6 | PMOS mirror | 536 | 139 | 397 | 398 |
| comparator XM10 | second-stage tail | 297 | 113 | 184 | 160 |
| bias XMN1, XMN2 | core NMOS | 426 | 113 | 313 | |
| bias XMP1, XMP2 | core PMOS | 551 | 134 | 417 | |
| bias XMN4 | opamp tail | 228 | 118 | 110 | |
| bias XMN5, XMN6 | opamp input pair | 262 | 95 | 167 | |
| bias XMP3, XMP4 | opamp load | 563 | 148 | 415 | |
| bias XMP5, XMP6 | DAC reference pass and copy | 423 | 163 | 259 | |
| bias XMN7 | DAC reference diode | 339 | 106 | 233 | |

XMS2 of the start-up circuit is a switch that holds `kick` at 9 mV and is meant to sit in triode.
The output inverters are digital and are not listed.

The first sizing failed this check. With an input pair of w=8u l=0.13u the preamplifier tail XM9
had 85 mV against 113 mV of Vdsat (28 mV in triode) at vdda - 0.40 V, because the 0.13u device
needed 0.60 V of gate-source voltage at this corner. XM3 was 26 mV in triode with a PMOS mirror of
w=16u l=0.3u, whose gate voltage of 0.63 V left the mirror node too low. The input pair is now
w=12u l=0.25u (a lower threshold than 0.13u in this kit) and the mirror w=32u, which gives the
margins above. The input capacitance rose from 14 fF to 27 fF per side at ss_cold as a result.

At ss_hot the two comparator tails sit at the edge of saturation (XM9 at -1 mV, XM10 at -48 mV at
vdda - 0.40 V, from the same deck), because the constant-gm reference keeps 25 uA per unit while
mobility falls, so Vdsat rises to 0.19 V. Gain and delay still meet at ss_hot. This corner is not
part of the headroom row but is recorded here as open.

The deck headroom.sp was not kept, so the figures above come from a run that cannot be repeated from the repository.
