# Planted switch fault left the TIA open loop

Superseded by the note "Switch-phase fault on the drawn core", which covers the fault in its drawn form since release 0.2. This note keeps the first, schematic form of release 0.1.

The first form of the planted fault drove both devices of each fast-range switch from the wrong phase of range. In the fast range neither shunt set was then connected, and the TIA ran open loop. In the first whole make check run, ngspice found no operating point for ac_fast at ss_cold under that fault ("timestep too small"), so that corner gave no value. signoff counts a run that gives no value as an error, not as a caught fault, and the faults check failed.

The planted fault now drives only the PMOS of each fast-range switch with the wrong phase, the slip of forgetting the complement in a transmission gate. The NMOS still closes the loop, weakly, so every corner converges. In a copy of the project with the patch applied, ac_fast gave 380 MHz at tt, 19 MHz at ss_hot, 14 MHz at ss_cold and 424 MHz at ff_cold, so fast_bandwidth fails at two corners. The slow range falls to 18 kOhm as well, because the fast set stays connected through the PMOS.
