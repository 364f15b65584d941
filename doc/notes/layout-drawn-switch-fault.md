# Switch-phase fault on the drawn core

Once the channel simulates the extracted TIA, a patch to cells/tia.sp alone no longer reaches the simulation, because the extracted netlist comes from the GDS. The drawn form of the fault patches cells/tia.sp and is built with `make layout`. The layout script takes every device's nets from cells/tia.sp, so the redrawn core carries the same slip and LVS still matches (`signoff run signoff/tia.toml --only lvs` in the patched copy passed).

In a copy of the project with the patch applied and the tia cell's layout key set in signoff/essrx.toml, `signoff sim signoff/essrx.toml ac_fast` gave these figures on 2026-12-20 (extracted core, other blocks schematic):

| Corner | Bandwidth (MHz) | Midband transimpedance (kOhm) |
|---|---|---|
| tt | 349.69 | 37.61 |
| ss_hot | 17.30 | 425.61 |
| ss_cold | 14.25 | 694.41 |

At tt the NMOS of each fast switch still closes the loop well enough to hold the bandwidth above 250 MHz, as it did on the schematic form of the fault. fast_bandwidth fails at ss_hot and ss_cold, so the fault is caught there and not at tt.
