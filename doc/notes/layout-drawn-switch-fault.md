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

The patch was regenerated against the resized cells/tia.sp, and the fault was checked again on the layout at commit e4163ac on 2026-12-21. In a copy of the project with the patch applied and `make layout` run, LVS still matched (`signoff run signoff/tia.toml --only lvs`), and `signoff sim signoff/essrx.toml ac_fast --corner ss_hot` (then `--corner ss_cold`) gave these figures on the extracted core:

| Corner | Bandwidth (MHz) | Midband transimpedance (kOhm) |
|---|---|---|
| ss_hot | 18.58 | 500.43 |
| ss_cold | 14.30 | 932.91 |

fast_bandwidth fails at both corners, so the fault is still caught. At ss_cold signoff left fast_transimpedance unmeasured, because 932.91 kOhm lies outside the range it accepts as kOhm. tt and ff_cold were not run with this patch.
