# Kit pad cell at the TIA inputs

Each input of the harness carries the kit's analog pad cell (sg13g2_IOPadAnalog, iovdd at 3.3 V)
and 31 fF for an 80 um bond pad of TopMetal2 over substrate (3.23 aF/um2 and 31.2 aF/um from the
kit's extraction rules), because the kit's bondpad model carries no capacitance. The TIA sits on
the cell's pad node. padres lies behind the secondary protection's rppd and is left open
through 1 GOhm.

Two things were needed to simulate the cell. signoff looks up every name that begins with
sg13g2_ among the standard cells alone, so a `[spice] include` of the IO netlist did not reach it,
and the configuration gives the cell a [[cell]] entry whose schematic is the IO netlist. The
cell's rppd bodies sit on the node sub!, which the harness declares global and ties to ground.
Without that the operating point was singular at sub! and did not converge.

benches/jigs/tia_pad_cap.sp measures the pad node's capacitance from its AC admittance at 100 MHz
(`signoff sim benches/jigs/tia_jigs.toml tia_pad_cap`, 2026-12-20, schematic).

| Corner | 0.65 V (fF) | 0.72 V (fF) | 0.80 V (fF) | 0.90 V (fF) |
|---|---|---|---|---|
| tt | 254.0 | 253.4 | 252.7 | 252.1 |
| ss_hot | 262.4 | 261.6 | 260.9 | 260.2 |
| ss_cold | 254.0 | 253.4 | 252.9 | 252.4 |
| ff_cold | 245.7 | 245.1 | 244.5 | 243.9 |
| ss, 105 C, bcs | 262.9 | 262.1 | 261.4 | 260.7 |

With the release 0.1 TIA at tt, the cell and the bond pad in place of the 0.2 pF estimate lowered
the fast bandwidth from 429.5 to 399.2 MHz. A fixed 265 fF in place of the cell gave 403.2 MHz.
