# DAC steering glitch

A transient at tt stepped branch A from code 63 to 64 at 2 ns and back at 12 ns, with 100 ps input edges and the post-amplifier as load (`glitch_tt.sp`). At the step, v(outap) - v(outan) swings to +63 mV and -39 mV before it settles within 0.05 LSB (75 uV) of its final value 2.1 ns after the input edge. Branch B moves by up to 0.7 mV meanwhile, and von moves by 32 mV.

The code change reverses every switch gate by about 0.75 V, and the gate-drain overlap of the switches (about 4 fF per side for cell 6 and as much again for cells 0 to 5) couples that step into outputs of about 70 fF. Cell 6 and cells 0 to 5 move in opposite directions, so the coupled charge cancels only as far as their edges coincide. A first change, weaker pull-down devices in the switch drivers so that a switch turns off after its partner turns on, raised the peak from 59 to 63 mV and was dropped.

Not fixed. The search waits four clock cycles (20 ns) after each trial code, so the glitch settles well inside the settling time, but a comparator may toggle during it.

The deck glitch_tt.sp was not kept, so these figures come from a run that cannot be repeated from the repository.
