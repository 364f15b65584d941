# TIA output offset above its aim

The TIA's differential output at zero input is its input-referred offset, because the DC noise
gain is one. The post-amplifier multiplies it by about 4.3, so the aim for its sigma is 1.1 mV.
`signoff sim benches/jigs/tia_jigs.toml tia_offset --corner tt --samples 12 --seed 1` on
2026-12-20 (schematic, final sizes) gave a sigma of 1.75 mV over 12 samples, from -4.85 to
+1.00 mV, and 9.37 mV at branch A of the post-amplifier.

The kit's mismatch model draws the length of each instance with a sigma of 2 nm, whatever its
width, beside a threshold sigma of 3.9 mV um over the root of the area. On the 128 um by 0.2 um input
pair at 1.15 mA each, the length term alone gives about 0.8 mV per device and the threshold term
about 0.8 mV, which together account for most of the 1.75 mV. The stage-one pmos loads, stage two
and the common-mode sources add about 0.5 mV by hand estimate.

A 160 um by 0.3 um pair was tried for the offset. At the typical corner it kept its bandwidth, but
together with a larger stage two no operating point was found at ss_cold
(tia-operating-point-ss-cold-bcs.md), and it would need the common-mode replica resized to the same
length. The input pair is unchanged and the aim is not met.
