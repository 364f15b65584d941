# Range change fired both comparators

## Symptom

The function bench changes from the fast to the slow range at 2.05 us, between its two pulses and with no input. On the core drawn for release 0.3, branch A swung 227 mV above its rest level within 1.7 ns of the change, and both comparators gave a pulse of 2.4 to 2.9 ns (edges of the low comparator at 2051.47 and 2054.34 ns, of the high one at 2051.53 and 2053.98 ns). The change back to the fast range swung branch A 147 mV below rest, which fires neither comparator. The bench still reported 8 of 8 marks, because it looked for edges only inside its pulse windows.

The figures come from `signoff sim signoff/essrx.toml function --corner tt --out build/sim/function_before_tt` on 2026-12-21, TIA core extracted from the layout of commit 92aa9d1, with the counting and the change back described below: extra_marks 4, swing_fast_to_slow_mv 226.9, blank_fast_to_slow_ns 5.78, swing_slow_to_fast_mv -147.2, blank_slow_to_fast_ns 3.61.

## What the function bench prints

The bench now also changes back from the slow to the fast range at 2.285 us, after the window of the slow pulse closes, and runs on to 2.31 us. It reads both change times from the range pin.

| Figure | Meaning |
|---|---|
| marks | Marks of both pulses, as before (of 8) |
| extra_marks | Edges of either comparator after cal_busy falls that are not one of those marks |
| rest_fast_mv, rest_slow_mv | Rest level of branch A in each range: its mean over the 20 ns before the window of that range's pulse opens |
| swing_fast_to_slow_mv, swing_slow_to_fast_mv | Largest excursion of branch A from the new range's rest level after each change |
| blank_fast_to_slow_ns, blank_slow_to_fast_ns | Time from each change until branch A stays within 5 mV of the new range's rest level |

A comparator that is still high from the last trial of the search when cal_busy falls drops about 1 ns later, once its threshold code reaches its DAC. That single falling edge ends the search and starts no mark, so it is not counted. Both comparators did so at ss_hot. The change back adds about 70 time points to the 8,500 of a run at tt.

## Cause

The range and rangeb tracks sat among the other quiet nets of their bands, placed between signal stages by name. Each one therefore ran for tens of um beside the track of one half of a differential pair and not the other. In the band over the stage-two row, range lay between gmfp and outn and rangeb between fastn and fastp. Their trunks stood on the left among inn, fastp and slowp, whose tracks crossed them. The supply tracks of a band ended at the ring, so a control track beyond that point also saw the tracks above the supply.

Coupling capacitance from the extracted core (fF), summed over every capacitor between the two nets in the netlist of each run below. "Before" is the core of commit 92aa9d1 (build/sim/function_before_tt), "after" the redrawn one (build/sim/function_after2_tt). The extraction holds wiring only, and the gate overlaps of the switches are in their device models.

| Net | range before | range after | rangeb before | rangeb after |
|---|---|---|---|---|
| inp | 4.71 | 4.03 | 2.17 | 1.83 |
| inn | 6.32 | 3.86 | 7.10 | 1.53 |
| outp | 1.20 | 0.48 | 0.48 | 0.41 |
| outn | 4.98 | 0.47 | 0.38 | 0.40 |
| fbp | 0.00 | 0.00 | 0.00 | 0.00 |
| fbn | 0.00 | 0.00 | 0.00 | 0.00 |
| firstp | 0.64 | 0.45 | 0.28 | 0.38 |
| firstn | 0.06 | 0.45 | 0.27 | 0.38 |
| gmfp | 0.52 | 0.09 | 0.09 | 0.08 |
| gmfn | 0.00 | 0.09 | 0.09 | 0.08 |
| fastp | 5.22 | 0.86 | 4.78 | 0.61 |
| fastn | 1.00 | 0.86 | 0.73 | 0.61 |
| slowp | 2.36 | 0.96 | 1.77 | 0.61 |
| slown | 1.90 | 0.96 | 0.68 | 0.62 |

Before, range and rangeb moved in opposite directions and their differences partly cancelled on the shunt nodes, but not on the inputs (range 1.6 fF and rangeb 4.9 fF more on inn than on inp) nor on the outputs (range 3.8 fF more on outn).

## Fix

layout/tia.py now treats range, and every net that an inverter on the supplies drives from it (rangeb), as control nets. It finds them from the schematic, so a device added later that takes range on its gate is wired the same way.

- In each band the control tracks lie at the bottom, under the band's supply track, so no signal track runs beside them. The supply track is run as far as the control tracks. A first redraw left it ending at the ring, and over the 48 um where the fastn track passed its end toward the trunk, rangeb still coupled 0.9 fF more into fastn than into fastp.
- Each control net has a Metal5 trunk on both sides of the cell, outside all other trunks, at the same distance from the axis, and its tracks run across the whole cell to both. Every other trunk is crossed once by each control track, and no other track crosses a control trunk.

The control nets carry more wire than before (range 68 fF against 48 fF, rangeb 78 fF against 41 fF, 30 fF of it between the two), which slows the edge of rangeb but loads no signal node.

The residual differences are 0.17 fF (range) and 0.30 fF (rangeb) on the inputs, both more on inp, so they largely cancel during a change. They come from the Metal3 connectors of the switch gates, which stand next to the source connector of the neighbouring unit on one side of the axis and not the other.

The supplies of a band were placed in the order of a Python set, so bands that hold both supplies could swap them from one build to the next and the extracted netlist changed slightly between two builds of the same script. They are now placed in a fixed order.

The slower gate edges that the range complement could give were not needed, since no comparator fires after the redraw. cells/tia.sp is unchanged.

## Results

Every figure below is from the extracted redrawn core. The function runs are `signoff sim signoff/essrx.toml function --corner tt --out build/sim/function_after2_tt`, the same with `--corner ss_hot,ss_cold,ff_cold --out build/sim/function_after2_locked`, and `signoff sim signoff/crossings.toml function --corner vdda_low,vddd_low --out build/sim/function_after2_split`, all on 2026-12-21 at the layout of commit f7808ea.

| Figure | tt | ss_hot | ss_cold | ff_cold | vdda_low | vddd_low |
|---|---|---|---|---|---|---|
| marks (of 8) | 8 | 8 | 8 | 8 | 8 | 8 |
| extra_marks | 0 | 0 | 0 | 0 | 0 | 0 |
| swing_fast_to_slow_mv | -17.85 | -11.11 | -14.01 | -20.81 | -13.98 | -21.79 |
| blank_fast_to_slow_ns | 2.68 | 2.54 | 2.52 | 3.04 | 2.33 | 3.24 |
| swing_slow_to_fast_mv | 10.85 | 6.64 | 7.55 | 15.87 | 8.09 | 13.93 |
| blank_slow_to_fast_ns | 1.93 | 2.19 | 2.15 | 2.89 | 1.97 | 3.04 |
| supply_mw | 9.081 | 7.512 | 4.830 | 10.98 | 7.340 | 10.96 |

The swing that is left is at most 22 mV, with its sign opposite to the swing before the redraw. The low comparator trips 40.5 mV above rest, and the largest swing toward it (15.9 mV at ff_cold, slow to fast) leaves 24.6 mV of margin. The blanking time is at most 3.3 ns after either change.

The redraw moved the small-signal figures little. Each is from the extracted core, on 2026-12-21, against the CI run of commit f0839cc:

| Figure | Corner | Before | After | Run |
|---|---|---|---|---|
| Fast bandwidth, whole channel (MHz) | tt | 392.8 | 392.35 | `signoff sim signoff/essrx.toml ac_fast stability --corner tt,ss_cold` |
| Fast bandwidth, whole channel (MHz) | ss_cold | 375.8 | 375.26 | the same |
| Lowest phase margin (deg) | tt | 59.38 | 59.05 | the same |
| Lowest phase margin (deg) | ss_cold | 53.47 | no operating point in the slow range | the same, see below |
| Fast bandwidth (MHz) | ss_cold_bcs | 442.7 | 442.08 | `signoff sim signoff/crossings.toml ac_fast ac_slow stability --corner ss_cold_bcs,sf_cold_low` |
| Lowest phase margin (deg) | ss_cold_bcs | 53.74 | 53.41 | the same |
| Fast bandwidth (MHz) | sf_cold_low | 448.7 | 448.25 | the same |
| Lowest phase margin (deg) | sf_cold_low | 54.88 | 54.53 | the same |
| Fast bandwidth of the core alone (MHz) | tt, ss_hot, ss_cold, ff_cold | worst 400.01 (ss_hot) | 521.78, 400.04, 472.54, 589.14 | `signoff run signoff/tia.toml` |

The clean pass of every row that `signoff run signoff/essrx.toml --only faults -j 2` starts with was stopped after its walk runs and the function run at tt (2026-12-21, at commit 7922f1c). Up to there it gave a worst threshold error of 1.89 mV over the 20 calibration samples (ss_cold), 104.17 nA of noise at tt and a walk of 0.275 to 0.403 ns, all met, and the same ac_fast, ac_slow and stability figures as above, with no slow-range operating point at ss_cold. The planted faults of signoff/essrx.toml were not reached.

`signoff run signoff/tia.toml` passed with zero DRC errors, matching LVS and the input-pair finger fault caught by lvs. The cell grew to 199.7 um x 291.6 um (58,220 um2) for the two pairs of outer trunks.

## Slow-range operating point at ss_cold

On the redrawn core, ac_slow and the slow-range half of stability at ss_cold found no operating point with the KLU solver of signoff/essrx.toml (dynamic and true gmin stepping and source stepping failed, and the transient operating point stopped at a singular matrix on padres_n). The old core converges on the same decks. This is a trap of Newton's path with that solver, not a change of the circuit's state, as the runs below show. Each is an `op` at ss_cold in the slow range on a copy of the ac_slow deck that signoff wrote (build/opdbg, 2026-12-21), with only the tia subcircuit exchanged.

| Extracted tia subcircuit | Operating point |
|---|---|
| Redrawn core, as extracted | not found |
| Redrawn core, default sparse solver in place of KLU | found |
| Core of release 0.3 | found |
| Redrawn core's devices with the old core's capacitors, and the reverse | found |
| Redrawn core's devices and capacitors, without range to tailf (0.26 fF) or without tail2 to vdda (0.014 fF) | found |
| Redrawn core with the control trunks in the other order, closer to the other trunks, or further apart, or with the other trunks in their old places | not found |

The whole ac_slow and stability runs at ss_cold with the default solver (a scratch copy of signoff/essrx.toml whose options are "reltol=1e-4", `signoff sim build/scratch_sparse.toml ac_slow stability --corner ss_cold`, 2026-12-21) gave 93.22 kOhm of slow transimpedance and 53.15 deg of lowest phase margin, against 93.22 kOhm and 53.47 deg on the old core. The model bench's slow-range channel run fails the same way at ss_cold (`signoff sim signoff/essrx.toml model startup walk --corner ss_cold`, 2026-12-21), while walk and startup converged there. The three rows slow_transimpedance, phase_margin and model_agreement have no figure at ss_cold with KLU and stand in signoff/pending.

A capacitor carries no current at the operating point, so these elements change only the structure of the matrix that KLU orders and pivots. The crossed cold corners, which use the default solver, converged (ss_cold_bcs and sf_cold_low above).

## Range coupling with the input clamp drawn

### Symptom

Once the input clamp was added to the floorplan, range and rangeb again coupled more into inn than into inp, and the function bench counted extra marks at every corner it was run at. Branch A swung 82 to 129 mV away from rest after the change from the fast to the slow range and 62 to 99 mV after the change back, against at most 22 mV before the clamp.

### Cause

Each unit of a row was drawn in one orientation, with its source connector on the left and its gate connector on the right, also on the right-hand half of the row, where the twins are placed in reverse order. A gate connector therefore faced the source connector of a different neighbour on each side of the axis. The clamp's detectors, added at both ends of the pmos switch row, put the source connector of XMdn (inn) 0.6 um beside the rangeb gate connector of XSslownp, while XMdp at the left end had no gate connector beside it. In the nmos switch row, the inverter's nmos XMin stood at the left end with no twin, and its range gate connector ran 0.6 um beside the inn source connector of XSslowpn up to the band.

Variants of layout/tia.py were drawn and extracted with `signoff extract signoff/tia.toml tia` on 2026-12-21 to find each share. Coupling in fF, summed over every capacitor between the two nets:

| Drawing | range to inp | range to inn | rangeb to inp | rangeb to inn |
|---|---|---|---|---|
| Core with the clamp, commit 0d44403 | 1.53 | 3.90 | 1.75 | 2.25 |
| Right-hand twins drawn as mirror images | 2.09 | 3.90 | 1.48 | 1.57 |
| The same, with XMin in the top row | 2.09 | 2.10 | 1.48 | 1.48 |
| The same, with XMin at the left end of the input-pair row and a shorted spare at the right end | 2.51 | 2.51 | 1.82 | 1.83 |

### Fix

layout/tia.py now draws every unit that mirrored() places for a twin, and the right half that halves() gives, as the mirror image of its left-hand counterpart about the unit's own centre. Connectors, straps, the lower end of a resistor and the bottom-plate lead of a capacitor are mirrored with the PCell, so both halves of a row have the same neighbours. The units in the middle of a row keep their orientation.

XMin has no twin, so it is placed in the top row, where no differential pair runs. The range and rangeb trunks now reach that row, and the control tracks of its band lie under its supply tracks like those of the other bands. The spare-device variant in the bottom row was not kept, because its control tracks cross the inputs' connectors and gave more coupling into both inputs.

The cost is wire on the control nets. Range now carries 116.6 fF of wiring and rangeb 136.6 fF, 53.0 fF of it between the two, against 70.7, 81.9 and 30.9 fF before. The edge of rangeb is slower for it, which was not measured on its own. The cell grew from 209.3 um x 302.0 um to 209.3 um x 304.4 um.

### Results

Coupling from the extracted core (fF), before at commit 0d44403 and after at commit e7729d7, both from `signoff extract signoff/tia.toml tia` on 2026-12-21:

| Net | range before | range after | rangeb before | rangeb after |
|---|---|---|---|---|
| inp | 1.53 | 2.09 | 1.75 | 1.48 |
| inn | 3.90 | 2.10 | 2.25 | 1.48 |
| outp | 0.48 | 0.48 | 0.41 | 0.41 |
| outn | 0.47 | 0.47 | 0.40 | 0.40 |
| firstp | 0.45 | 0.45 | 0.38 | 0.38 |
| firstn | 0.45 | 0.44 | 0.38 | 0.37 |
| fastp | 0.86 | 0.86 | 0.61 | 0.61 |
| fastn | 0.86 | 0.86 | 0.61 | 0.61 |
| slowp | 0.96 | 0.96 | 0.61 | 0.61 |
| slown | 0.96 | 0.96 | 0.61 | 0.61 |
| clampp | 0.23 | 0.23 | 0.20 | 0.20 |
| clampn | 0.23 | 0.23 | 0.20 | 0.20 |

Every pair now differs by at most 0.011 fF (range to outp and outn).

Mirroring the right-hand units also moved how each pair couples to the nets that have no twin. Summed over those nets, the difference between the two halves fell for the inputs (27.2 to 22.7 fF), the shunt nodes of the slow set (19.9 to 13.1 fF) and stage one (37.0 to 30.9 fF), and rose for the shunt nodes of the fast set (8.1 to 13.5 fF, mostly 3.55 fF more from nbias into fastn than into fastp).

The function runs below are on the extracted core, 2026-12-21. Before is the layout of commit 0d44403 (`signoff sim signoff/essrx.toml function --corner ss_cold,tt,ss_hot,ff_cold -j 2 --out build/sim/f_base_locked` and `signoff sim signoff/crossings.toml function --corner vdda_low,vddd_low -j 2 --out build/sim/f_base_split`). After is the layout of commit e7729d7 (`signoff sim signoff/essrx.toml function --corner ss_cold -j 1 --out build/sim/f_ss_cold_sym`, the same with `--corner tt,ss_hot,ff_cold -j 2 --out build/sim/f_sym_locked`, and `signoff sim signoff/crossings.toml function --corner vdda_low,vddd_low -j 2 --out build/sim/f_sym_split`).

| Figure | tt | ss_hot | ss_cold | ff_cold | vdda_low | vddd_low |
|---|---|---|---|---|---|---|
| marks (of 8), before and after | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 | 8, 8 |
| extra_marks before | 4 | 2 | 2 | 4 | 2 | 4 |
| extra_marks after | 0 | 0 | 0 | 0 | 0 | 0 |
| swing_fast_to_slow_mv before | -103.39 | -82.10 | -113.46 | -129.47 | -91.19 | -124.22 |
| swing_fast_to_slow_mv after | -13.98 | -12.97 | -14.00 | -8.07 | -14.57 | -10.90 |
| blank_fast_to_slow_ns after | 2.29 | 3.04 | 3.68 | 2.01 | 2.41 | 2.25 |
| swing_slow_to_fast_mv before | 84.35 | 61.54 | 68.97 | 98.36 | 68.62 | 98.90 |
| swing_slow_to_fast_mv after | 10.11 | 9.18 | -4.80 | 11.60 | 8.41 | 11.69 |
| blank_slow_to_fast_ns after | 3.44 | 2.31 | 0 | 3.19 | 1.99 | 3.47 |
| supply_mw after | 9.076 | 7.478 | 4.834 | 10.99 | 7.328 | 10.96 |

A blanking time of 0 means that branch A never left the 5 mV band after that change. The largest swing toward the low comparator is 11.7 mV (vddd_low, slow to fast), against 15.9 mV on the core before the clamp.

The small-signal figures moved little. Before is again commit 0d44403 and after commit e7729d7, 2026-12-21:

| Figure | Corner | Before | After | Run |
|---|---|---|---|---|
| Fast bandwidth, whole channel (MHz) | tt | 377.05 | 377.73 | `signoff sim signoff/essrx.toml ac_fast stability --corner tt,ss_cold -j 2` |
| Fast bandwidth, whole channel (MHz) | ss_cold | 359.98 | 360.41 | the same |
| Lowest phase margin (deg) | tt | 62.06 | 61.72 | the same |
| Lowest phase margin (deg) | ss_cold | 55.00 | 54.69 | the same |
| Fast bandwidth of the core alone (MHz) | tt | 495.00 | 495.87 | before `signoff sim signoff/tia.toml ac_tia -j 2`, after `signoff run signoff/tia.toml -j 2` |
| Fast bandwidth of the core alone (MHz) | ss_hot | 382.47 | 383.15 | the same |
| Fast bandwidth of the core alone (MHz) | ss_cold | 447.97 | 448.44 | the same |
| Fast bandwidth of the core alone (MHz) | ff_cold | 554.01 | 555.05 | the same |

The stability runs at ss_cold found the operating point in both ranges on both cores. `signoff run signoff/tia.toml -j 2` passed with zero DRC errors, matching LVS and the input-pair finger fault caught by lvs. The planted faults of signoff/essrx.toml and the other essrx rows were not run on this core.
