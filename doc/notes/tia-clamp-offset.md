# Untrimmed offset with the input clamp

With the input clamp in place, the offset bench gives an untrimmed offset sigma of 15.3 mV (low
comparator) and 15.1 mV (high) over 20 samples at tt, against 9.50 and 9.82 mV over 100 samples
for release 0.3. The TIA output offset sigma rose from 1.18 to 2.14 mV (`signoff sim
benches/mismatch.toml offset --corner tt --samples 20 --seed 1`, extracted core, 2026-12-21,
against the mismatch record of release 0.3). The worst samples were -31.6 mV (low) and -33.0 mV
(high), and the largest positive one +30.0 mV (high), which the high comparator can still trim
within its +34.5 mV at code 40.

Cause: each input's detector leaks about 6 uA at tt (note "TIA input clamp"), and that current
reaches the input as an input current. The two detectors are separate devices of 48 um by
0.13 um in weak inversion at rest, so their leakage differs by a few percent from sample to
sample, and the difference flows through the TIA's transimpedance. Half a microampere of
difference gives about 15 mV at the post-amplifier output.

A detector with a quarter of the width and four times the gate resistor (12 um, 5 kOhm) leaks a
quarter as much, but it lifted the input to 1.44 V at tt and removed so much charge after the
pulse that the output swung to -0.9 V, with an nmos on the shunt gate driven from stage one to end
the clamp (`signoff sim benches/jigs/core_jigs.toml overload_nodes --corner tt`, same date). It
was not kept.

A detector whose input terminal is a gate removes the cause. One was sized and drawn, with an
nmos pair on each input pulling the detector's gate down, and it took 27 nA from each input at tt
and 0.38 uA at ss_hot on the schematic. It was not kept, because the extracted core let the input
rise to 1.280 V at ss_hot under 20 mA against the 1.25 V limit (note "TIA input clamp", section
on a detector with its gate on the input). Its offset was not run.

A rerun of the same offset command on the core as merged, and on the core with 14 fF lead
capacitors, gives 11.8 mV (low) and 13.6 mV (high), with a TIA output offset sigma of 1.66 mV and
samples from -32.96 to +29.39 mV (`signoff sim benches/mismatch.toml offset --corner tt --samples
20 --seed 1`, extracted core, 2026-12-21, both runs the same). The earlier 15.3 and 15.1 mV were
not reproduced, and the difference was not traced.

Not fixed yet. The calibration row still holds at ss_hot: its five samples gave threshold errors
of 0.54 to 1.65 mV against 3 mV, with untrimmed offsets from -16.5 to +15 mV and no code near the
end of its range (`signoff sim signoff/essrx.toml calibration --corner ss_hot`, extracted core,
same date). The other corners' calibration rows were not run with the clamp. A detector whose
leakage does not reach the input, or two detectors matched well enough to cancel, would remove
the cause.
