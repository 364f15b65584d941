# TIA headroom at ss_cold

The operating point of cells/tia.sp was run at ss_cold (mos_ss, res_wcs, cap_wcs, 1.08 V, -40 C) in the
block's AC jig, with ideal 25 uA references feeding the nbias and pbias diodes. Both ranges give the
same point, because no DC current flows in the shunt sets. The output and input common mode sit at
0.815 V, since the reference is an input-pair replica over 0.25 V and follows the higher threshold.

The margin below is Vds minus the model's saturation voltage (vdss), in magnitude for the PMOS.

| Device | Role | Vds (V) | Vdsat (V) | Margin (mV) |
|---|---|---|---|---|
| XM1p, XM1n | input pair | 0.577 | 0.127 | 450 |
| XM1t | input tail | 0.259 | 0.136 | 123 |
| XP1p, XP1n | first stage pmos sources | 0.240 | 0.157 | 83 |
| XM2p, XM2n | second stage pair | 0.557 | 0.140 | 417 |
| XM2t | second stage tail | 0.256 | 0.136 | 121 |
| XMfp, XMfn | gmf pair | 0.545 | 0.097 | 447 |
| XMft | gmf tail | 0.291 | 0.127 | 164 |
| XMrp | reference pmos source | 0.260 | 0.157 | 103 |
| XM3a | common-mode amplifier, sense side | 0.264 | 0.166 | 98 |
| XM3b | common-mode amplifier, reference side | 0.234 | 0.168 | 66 |
| XM3t | common-mode amplifier tail | 0.243 | 0.127 | 116 |
| XM4b | common-mode amplifier mirror | 0.599 | 0.131 | 468 |
| XM5p, XM5n | common-mode current sources | 0.263 | 0.145 | 117 |

Every stacked device is at least 50 mV out of triode, and the least margin is XM3b at 66 mV. The range
switches work in triode by design and are left out.

At tt the least margin is the first stage pmos sources at 36 mV (Vsd 0.221 V, Vdsat 0.185 V), because
their stage one node sits at 0.977 V there. This does not fail the ss_cold check but is the first
device to watch when the bias block's real currents replace the ideal references. The constant-gm
bias lowers the current at -40 C, which helps, and raises it at 105 C, which lowers the first stage
node. The ss_hot operating point was not checked for headroom.

The block jig of this run, with its ideal references, is not kept, and the figures above are for the release 0.1 sizes. The committed jig benches/jigs/tia_small_signal.sp prints the same margins on the whole channel (`signoff sim benches/jigs/tia_jigs.toml tia_small_signal --corner ss_cold`).
