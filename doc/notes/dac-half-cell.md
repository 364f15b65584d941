# DAC half cell

A single w=1u l=4u device for the half-unit cell carried 0.67 of a unit at tt. The DAC sweep into branch A (`dacsweep_tt.sp`) showed v(outap) - v(outan) of -1.259 mV at code 64 with busy low, where 1.5 units (1.128 mV at the measured LSB) were expected. The kit's model gives a 4 um channel more than half the current of a 2 um one at the same gate voltage.

The half cell is now two unit devices (w=1u l=2u) in series with a common gate, which behave as one device of twice the unit length. The same sweep then gave -1.121 mV at code 64, a half cell of 0.49 unit. The lower device of the stack runs in triode by design and is excluded from the headroom check.

The deck dacsweep_tt.sp was not kept, so these figures come from runs that cannot be repeated from the repository. The DAC step jig (benches/jigs/dac_step.sp) prints the half-cell step at any corner (0.727 mV at tt, 0.49 of an LSB, on 2026-12-20).
