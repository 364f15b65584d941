# Start-up of the DAC replica loop

Superseded by the note "Start-up from the zero state", since the long diode described here started the replica too slowly at ss_cold and was replaced by a kick device like the bias block's.

With the replica sink cascoded by four unit switches on von, the replica is a loop (von sets the sink current, the PMOS mirror returns that current to von) that also rests with von at 0 V and no current.

The first start-up copied the bias block's: a weak PMOS pulling a kick node high, an NMOS on von pulling it low, and an NMOS from vddd to von driven by the kick node. The DAC step jig (benches/jigs/dac_step.sp, `signoff sim --schematic benches/sweeps.toml jig_dac_step --corner ss_cold`, 2026-12-20) then found no operating point at code 27 at ss_cold. Gmin stepping, source stepping and the transient operating point all failed with nan node voltages, while the same netlist without the NMOS to von converged at once.

The start-up is now one long PMOS (XMs1, w=0.3u l=2u) from the mirror node to von, with its gate on von. In the zero-current state the mirror node floats near vddd less a threshold, so XMs1 conducts and lifts von until XMr6 carries the sink current. Once running, von lies above the mirror node at ss_cold, and within 0.25 V below it at ff_cold, where the long device leaks a few nA. The operating point at code 27 at ss_cold then converges without gmin stepping.

Even so, one locked sample (ss_cold sample 5, `signoff sim -j 2 signoff/essrx.toml calibration --corner tt,ss_hot,ss_cold,ff_cold`, 2026-12-20) again ended gmin stepping, source stepping and the transient operating point in nan. The calibration and offset benches now give `.nodeset` at 0.9 V for von of both DACs, and the operating point of that sample then converged at once.

The same loss of the operating point hit the DAC step jig at ss_cold, which repeats the operating point at seven codes, both before it gave the `.nodeset` and with every switch drawn at l=0.5u. That switch length was tried to make the cells' drain voltage follow the replica (the cells still sit 1.5 to 8 mV from the replica node), moved them by less than 0.5 mV, and was dropped. The benches of the other rows (ac_fast, ac_slow, stability, walk, function) found their operating point at ss_cold without a `.nodeset` (`signoff sim -j 2 signoff/essrx.toml ac_fast ac_slow stability walk function --corner ss_cold`, 2026-12-20), with 26.8 kOhm, 399 MHz, 79.6 kOhm, 58.3 degrees, 0.34 ns and 8 marks.
