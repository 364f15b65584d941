# No operating point for the noise run at ss_cold

## Symptom

The first `make model-record` ran the noise_fast bench at each locked corner for the comparator noise of the record. At ss_cold that bench found no operating point ("Transient op failed, timestep too small", then "trouble with darea-instance" of a pad cell diode at frequency 0), so the record stopped (signoff sim of noise_fast at ss_cold, 2026-12-21). CI never runs noise_fast there, because its row is at the typical corner only.

## Cause

ngspice 45 runs .noise only with its own sparse solver: with `option klu` it stops with "Noise simulation is not (yet) supported with 'option KLU'". The sparse solver loses the operating point at the cold slow corners, which is why the configuration names KLU (note "No operating point at ss, -40 C, 1.08 V with bcs passives").

## Fix

The model bench makes the noise figure itself at each corner: benches/model/operating_point.sp finds the channel's operating point with the configuration's solver, and its 271 node voltages become nodesets of the noise_fast deck, which then converges with the sparse solver (about 14 s and 4 s at ss_cold). The figure goes to model_parameters.json as the branch noise, and the record reads it from there, so the record no longer runs noise_fast. With the nodesets, the noise at ss_cold is 2.89 mV rms at branch A (model bench at ss_cold, 2026-12-21).
