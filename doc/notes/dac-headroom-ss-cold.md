# DAC headroom at ss_cold

The operating point of cells/dac.sp was run at ss_cold (mos_ss, res_wcs, cap_wcs, 1.08 V, -40 C) with outp and outn held at vdda - 0.40 V (0.68 V) and all codes at 127 and at 0 (`dachr_ss_cold_127.sp`, `dachr_ss_cold_0.sp`). ndac comes from 20 uA (0.6 V across 30 kOhm of rppd) in a diode of 32 unit fingers. von settles at 0.919 V.

The margin is Vds less the larger of the model's saturation voltage (vdss) and Vgs less the model's threshold. The last column uses the constant-current thresholds of 0.345 V (NMOS) and 0.45 V (PMOS) instead.

| Device | Role | Vds (V) | vdss (V) | Margin (mV) | Margin by threshold rule (mV) |
|---|---|---|---|---|---|
| XM0s to XM6s | current sources | 0.358 | 0.107 | 251 | 328 |
| XM0p to XM6p, XM0n to XM6n | switches, on side | 0.322 | 0.115 | 207 | 106 |
| XMh2 | half cell, upper device | 0.392 | 0.096 | 297 | 391 |
| XMhn, XMhp | half-cell switches | 0.259 | 0.110 | 149 | 106 |
| XMr1 | replica sink | 0.256 | 0.107 | 150 | 227 |
| XMr2 | PMOS mirror input | 0.476 | 0.103 | 373 | 450 |
| XMr3 | PMOS mirror output | 0.161 | 0.103 | 57 | 134 |
| XMr4 | replica switch | 0.550 | 0.109 | 441 | 345 |
| XMr5 | replica source | 0.369 | 0.105 | 265 | 345 |

Every device is at least 50 mV out of triode by both measures, and the least margin is XMr3 at 57 mV. Its current is 2.06 uA against 2.15 uA in XMr2, which puts the cell drains 16 mV below the ndac diode (about 0.8% of the unit current). XMh1 is the lower half of the stacked half-unit source and runs in triode by design.

The decks dachr_ss_cold_127.sp and dachr_ss_cold_0.sp were not kept, so the table comes from runs that cannot be repeated from the repository. XR1 has since been removed and the replica sink is cascoded by XMr6 (see the note on the DAC step over corners), so the replica rows no longer describe the circuit.
