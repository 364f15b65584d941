# First TIA floorplan cost a fifth of the bandwidth

The first drawn core placed the PMOS shunt switches in the top row and the resistors between the CMFB row and the PMOS loads. The input nets then ran on trunks the full height of the cell, and in the band over the stage-two row the firstp track lay beside the inn track. The extracted core held 27.8 fF from firstp to inn and 15.5 fF from firstn to inp. Each of these joins a gate of the input pair to that device's own drain, so it acts as Miller capacitance on the inputs. The whole channel with the extracted core gave 324.56 MHz at tt and 256.75 MHz at ss_hot (`signoff sim signoff/essrx.toml ac_fast`, 2026-12-20), against 426.87 MHz at tt for the schematic without the estimated wire loads (`--schematic`). At ss_hot that left under 3% over the specification's 250 MHz.

The rows were put in the order of the signal (input pair, stage two with the NMOS switches, PMOS switches, resistors, loads, CMFB), so the input nets span the first three rows only. The gmf pair moved into the stage-two row and the replica PMOS into the load row. Tracks were spaced 0.8 um apart instead of 0.4 um and trunks 3 um apart instead of 1.6 um. The firstp to inn coupling fell out of the largest terms, and the channel gave 389.04 MHz at tt and 301.55 MHz at ss_hot with the same command.

A track order that kept the two halves of every differential net apart (p halves, single nets, n halves) was also drawn. It lowered the firstp to firstn coupling but put inp beside firstp, and the channel fell to 376.78 MHz at tt and 291.86 MHz at ss_hot, so the tracks stay in alphabetical order after the supplies.

## Release 0.2

With the resized schematic of release 0.2 drawn on the same floorplan (commit 276c75a), the whole channel with the extracted core gave 228.34 MHz at the crossed corner ff_cold_wcs, against 272.24 MHz with the schematic core (`signoff sim signoff/crossings.toml ac_fast --corner ff_cold_wcs`, with and without `--schematic`, 2026-12-21). The locked corners still passed, with 313.31 MHz at ss_hot.

The cost was traced by removing groups of capacitors from the extracted netlist and simulating it through a scratch copy of the crossings configuration whose `extracted` key named the edited file (ff_cold_wcs, 2026-12-21). Removing every capacitor on the input nets and shunt nodes gave 285.03 MHz, on the output and feedback nets 250.34 MHz, and on the first-stage nets 224.01 MHz. Removing only fastp to fbp (7.5 fF) and fastn to fbn (8.6 fF) gave 254.94 MHz. These two capacitors lie across the fast shunt resistors. The lower end of each resistor rose on Metal3 straight over the resistor body to its band, so the connector of one end covered the whole body.

The layout was changed in four steps, each measured with `signoff sim signoff/crossings.toml ac_fast --corner ff_cold_wcs` on the extracted core (2026-12-21):

| Change | fastp to fbp, fastn to fbn (fF) | Bandwidth at ff_cold_wcs (MHz) |
|---|---|---|
| First floorplan | 7.5, 8.6 | 228.34 |
| Signal tracks and trunks alternated with quiet nets, 2 um and 6 um between two signal nets | 7.5, 8.6 | 228.83 |
| Lower resistor end led out on a Metal2 jog beside the body | 1.3, 2.7 | 247.15 |
| Signal nets ordered by stage, quiet nets first between stages | 1.2, 2.7 | 254.24 |
| Lower resistor end jogged away from the axis | 1.2, 1.7 | 256.23 |

Spacing of 3 um and 8 um between signal nets gave only 248.73 MHz at the third step, so the smaller spacing was kept. The spacing lowered firstp to firstn from 22.9 fF to 5.0 fF and firstp to outn from 13.2 fF to 7.1 fF, but the bandwidth hardly moved. The stage order raised both again (9.5 fF and 10.2 fF) but moved the slow shunt nodes away from the outputs (outn to slown fell from 2.7 fF to 0.1 fF), and the bandwidth rose by 7 MHz. Ordering by stage alone gave 252.25 MHz, and placing the quiet nets between stages first added the rest. The jog first went to the left of every resistor, so on the right half the jog of Rslown ran beside Rfastn and its fastn connector. Jogging away from the axis instead made both halves match (fastn to fbn 1.7 fF) and gave 256.23 MHz, the figure of the final layout (commit a307127).
