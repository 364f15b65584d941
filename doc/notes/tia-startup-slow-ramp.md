# Start-up bench stops on the slow supply ramp

With the kit's pad cells in the harness, the startup bench stops in its 1 ms supply ramp with
"timestep too small" near 70 us, when the supplies are at about 0.08 V, and ngspice names the
branch of the inner loop probe (vprobe_innern). It stopped so at tt with the release 0.1 TIA sizes
(`signoff sim signoff/essrx.toml startup --corner tt`, 2026-12-21, schematic), and at both split
supplies of the crossings configuration with the final sizes, so the cause lies in the harness
change and not in the TIA sizes. The same bench passed in release 0.1 with the 0.2 pF estimate.
The 100 ns ramp of the same runs finished.

The pad cells held iovdd at 3.3 V while the core supplies ramped from zero. The harness now ramps
iovdd with the core supplies. No start-up run with that change had finished when this note was
written, so the row stays open. At tt the 100 ns ramp of the final sizes also ran for more than
10 CPU minutes.
