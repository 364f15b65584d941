# Switch-phase fault on the drawn core

Once the channel simulates the extracted TIA, a patch to cells/tia.sp alone no longer reaches the simulation, because the extracted netlist comes from the GDS. The drawn form of the fault patches cells/tia.sp and is built with `make layout`. The layout script takes every device's nets from cells/tia.sp, so the redrawn core carries the same slip and LVS still matches (`signoff run signoff/tia.toml --only lvs` in the patched copy passed).

In a copy of the project with the patch applied and the tia cell's layout key set in signoff/essrx.toml, `signoff sim signoff/essrx.toml ac_fast` gave these figures on 2026-12-20 (extracted core, other blocks schematic):

| Corner | Bandwidth (MHz) | Midband transimpedance (kOhm) |
|---|---|---|
| tt | 349.69 | 37.61 |
| ss_hot | 17.30 | 425.61 |
| ss_cold | 14.25 | 694.41 |

At tt the NMOS of each fast switch still closes the loop well enough to hold the bandwidth above 250 MHz, as it did on the schematic form of the fault. fast_bandwidth fails at ss_hot and ss_cold, so the fault is caught there and not at tt.

## Release 0.2

The patch was regenerated against the resized cells/tia.sp. In a copy of the project with the patch applied and `make layout` run, LVS still matched (`signoff run signoff/tia.toml --only lvs`) on the layouts of commits e4163ac and a307127, and `signoff sim signoff/essrx.toml ac_fast` gave these figures on the extracted core on 2026-12-21:

| Layout | Corner | Bandwidth (MHz) | Midband transimpedance (kOhm) |
|---|---|---|---|
| e4163ac | ss_hot | 18.58 | 500.43 |
| e4163ac | ss_cold | 14.30 | 932.91 |
| a307127 | ss_hot | 18.59 | 500.49 |
| a307127 | ss_cold | no operating point | |

fast_bandwidth fails at ss_hot on both layouts, so the fault is caught there. On the final layout (a307127), ngspice stops at ss_cold with "timestep too small" under the fault, as the first schematic form of the fault did. signoff counts a run with no value as an error rather than a caught fault, so the faults check of the whole configuration can fail at ss_cold although the fault is seen at ss_hot. The layout of a307127 differs from e4163ac only in the side to which each resistor's lower end jogs. At e4163ac, signoff also left fast_transimpedance unmeasured at ss_cold, because 932.91 kOhm lies outside the range it accepts as kOhm. tt and ff_cold were not run with this patch.

## With the feedback capacitors and the KLU solver

The patch was regenerated once more for the core with the feedback capacitors and 300u stage-one
loads. In a copy of the project with the patch applied and `make layout` run, `signoff sim
signoff/essrx.toml ac_fast -j 4` gave, on the extracted core on 2026-12-21:

| Corner | Bandwidth (MHz) | Midband transimpedance (kOhm) |
|---|---|---|
| tt | 385.68 | 45.936 |
| ss_hot | 19.335 | 510.66 |
| ss_cold | 14.322 | 980.67 |
| ff_cold | 440.37 | 34.92 |

With the harness on KLU, ss_cold has an operating point again and the fault fails fast_bandwidth
at ss_hot and ss_cold; tt and ff_cold stay above 250 MHz as before.
