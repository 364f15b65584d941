# No operating point at ss, -40 C, 1.08 V with bcs passives

At ss, -40 C, 1.08 V with bcs passives, ac_fast found no operating point. Gmin stepping, source
stepping and ngspice's transient operating point all failed, and every node ended as nan, while
ac_slow at the same corner ran.

The circuit has a single state there, so the failure is a trap of the solver and not a second
state of a loop or of the bias. Three runs show it, each at that corner on the release 0.1 sizes
with the kit's pad (2026-12-20, schematic):
- benches/jigs/tia_range_switch.sp starts from the slow-range operating point and switches the
  range to fast. The channel stays at the slow-range point (input and output common mode 0.703 V,
  stage one 0.927 V), because no DC current flows in the shunt sets.
- The operating point of benches/jigs/tia_op.sp converges to the same voltages, to 1 uV, with a
  nodeset of the two bias lines alone, with a nodeset of the four input and output nodes alone,
  with `rshunt=1e12` or with reltol 1e-3.
- benches/jigs/tia_power_up.sp ramps the supplies from zero with no operating point first and ends
  at the same point.

The harness now holds a nodeset of nbias and pbias, which guides only the first Newton iterations.
With it the fast range converges at every locked corner and every crossing of the crossings
configuration, which keeps this corner.

The trap is sensitive to sizes that have nothing to do with it. With stage two at 2.8 mA, no
operating point was found at ss_cold or at this corner, with or without nodesets, while the power-up
jig reached a normal point (stage one 0.93 V, stage-two tail 0.356 V). The same deck converged with
both comparators and the TDC buffers taken out, so the comparators take part in the trap. Stage two
was kept at 2 mA, where every corner converges.

## Final drawing

On the respaced core the slow-range point at this corner was lost again (crossings run of commit
f4c7ea1, 2026-12-21): gmin stepping, source stepping and the transient operating point failed, and
the stability run spent about 18 minutes of a CI run on it. A start-up transient from zero supply
(a copy of `tia_small_signal` with `tran 1n 3u`, 2026-12-21) settled in the usual state: stage one
at 0.883 V, stage-two tail at 0.309 V, common mode 0.700 V. Started with `.ic` at that state or at a
degraded one (stage one 0.62 V, tail 0.09 V), the transient ends at the same point, so there is one
state. With the stage-one loads at 300u, the default solver still failed with a nodeset of eleven
nodes, without the pad cells, or with more gmin and source steps, while `.options klu` converged
at once to stage one 0.882 V. The harness was then set to solve with KLU; the stability run at this corner
then gave 52.43 deg and took about 100 s (`signoff sim signoff/crossings.toml stability --corner
ss_cold_bcs`, 2026-12-21, with a 6.3 fF feedback capacitor).

## One solver does not find every point

With KLU in the harness, the essrx benches and the crossings converged at commit 5a782ea. Two later
changes each cost an operating point somewhere else, although neither moves the circuit's state:

- Lengthening the post-amplifier's branch loads by 0.75% (commit be0bab7) lost the point of
  ac_fast at ss_cold and of the function bench at ss_cold (`signoff run signoff/essrx.toml`,
  2026-12-21). The DAC switch-level nodeset, until then held only by the calibration and offset
  benches, brought both back, and moved into the harness.
- With that nodeset, KLU lost the fast-range point at ss_cold_bcs (ac_fast and stability in the
  CI run of commit b34b76d, 2026-12-21: gmin and source stepping failed and the transient fallback
  stopped on a singular matrix at the pad cell's padres node). In copies of those run folders,
  the default sparse solver with the nodeset converged for both (stability in both ranges),
  and so did KLU without it or with the nodeset at 0.94 V; but KLU with 0.94 V lost ac_fast at
  ss_cold. ngspice's `optran 1 1 1 1n 3u 1u` did not help either.

The converged points are the same state each time (switch level 0.945 V at ss_cold_bcs and 0.926 V
at ss_cold, inputs at 0.700 and 0.680 V), so these are traps of Newton's path and not of the
circuit. The solver is now chosen by configuration: signoff/essrx.toml, signoff/tia.toml and the
record configurations use KLU, and signoff/crossings.toml the default solver. A change of sizes can
move a trap again; the crossings and every locked corner are rerun by CI.
