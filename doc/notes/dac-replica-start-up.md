# Start-up of the DAC replica loop

With the replica sink cascoded by four unit switches on von, the replica is a loop (von sets the sink current, the PMOS mirror returns that current to von) that also rests with von at 0 V and no current.

The first start-up copied the bias block's: a weak PMOS pulling a kick node high, an NMOS on von pulling it low, and an NMOS from vddd to von driven by the kick node. The DAC step jig (benches/jigs/dac_step.sp, `signoff sim --schematic benches/sweeps.toml jig_dac_step --corner ss_cold`, 2026-12-20) then found no operating point at code 27 at ss_cold. Gmin stepping, source stepping and the transient operating point all failed with nan node voltages, while the same netlist without the NMOS to von converged at once.

The start-up is now one long PMOS (XMs1, w=0.3u l=2u) from the mirror node to von, with its gate on von. In the zero-current state the mirror node floats near vddd less a threshold, so XMs1 conducts and lifts von until XMr6 carries the sink current. Once running, von lies above the mirror node at ss_cold, and within 0.25 V below it at ff_cold, where the long device leaks a few nA. The operating point at code 27 at ss_cold then converges without gmin stepping.
