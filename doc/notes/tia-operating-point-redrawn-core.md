# Operating point of the redrawn core

## Symptom

On the core drawn with shielded range tracks, ac_slow and the slow-range half of the stability bench found no operating point at ss_cold with the KLU solver of signoff/essrx.toml (note "Range change fired both comparators", section on the slow-range operating point). Once the input clamp was drawn into the same core, the slow range converged again and the fast range failed instead: ac_fast and the fast-range half of stability at ss_cold stopped with "Transient op failed, timestep too small" after dynamic and true gmin stepping, and the model bench's operating-point deck stopped the same way (`signoff sim signoff/essrx.toml ac_fast stability model --corner ss_cold` on the merged tree of commit 4f169ba, 2026-12-21, extracted core).

## Cause

A trap of Newton's path, as before. The circuit has one operating point there, which the slow range found on the same netlist and the default solver found on the core without the clamp. Which half of the benches loses it moves with capacitors that carry no current at the operating point.

## Fix

The harness now holds a nodeset of 0.9 V on the TIA's stage-one nodes (firstp, firstn), beside the nodesets of the bias lines and the DAC switch levels. Each choice below was tried on two decks that signoff wrote on the same tree: the failing ac_fast deck at ss_cold with KLU (A), and the slow-range operating point of the stability deck at ss_cold_bcs of signoff/crossings.toml with the default solver (B), 2026-12-21.

| Nodesets added | A | B |
|---|---|---|
| none | not found | found |
| common-mode gate 0.68 V | not found | found |
| inputs 0.68 V and outputs 0.72 V | not found | found |
| inputs, outputs, stage-one nodes 0.91 V and common-mode gate 0.68 V | found | not found |
| stage-one nodes 0.85, 0.91 or 0.95 V | found | found |
| stage-one nodes 0.91 V and common-mode gate 0.6 V | found | found |

The stage-one nodes lie at 0.80 V (ss_hot) to 1.02 V (ff_cold) over the locked corners, from `op` on copies of the ac_slow decks. Nodesets on these two nodes find the point from a range of starting values, while those on the inputs and outputs, although within 20 mV of the solution at ss_cold_bcs, lost it there, so only the stage-one nodes are set.
