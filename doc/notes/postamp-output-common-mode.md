# Post-amplifier output common mode at ss_cold

The branch outputs sit at vdda - 0.263 V at tt, vdda - 0.279 V at ss_hot, vdda - 0.189 V at ss_cold and vdda - 0.251 V at ff_cold, with the DAC at code 64 (`ac_<corner>.sp`, operating point). ss_cold is 61 mV above the vdda - 0.25 V end of the range given for the comparator inputs.

The load drop is the constant-gm tail current times rppd, which is 0.68 times its tt value at ss_cold and 1.2 times at ss_hot. The window of 0.15 V cannot hold a spread of that size, and a larger drop at tt would take the headroom that ss_hot needs in the cascoded branch. The comparator must accept the higher common mode at ss_cold.

## Second cut

The degenerated second cut gives each branch two tails of 9 units, and the larger drop brings ss_cold back inside the window. The operating point of the whole channel (the ac_fast netlist of signoff sim, DAC at code 64) puts the branch outputs at vdda - 0.314 V at tt, vdda - 0.314 V at ss_hot, vdda - 0.209 V at ss_cold and vdda - 0.319 V at ff_cold.

The decks ac_<corner>.sp of the first paragraph were not kept, so those figures come from runs that cannot be repeated from the repository. The pole jig (benches/jigs/postamp_poles.sp) prints the branch output common mode at any corner.
