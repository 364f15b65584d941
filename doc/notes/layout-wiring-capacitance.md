# First TIA floorplan cost a fifth of the bandwidth

The first drawn core placed the PMOS shunt switches in the top row and the resistors between the CMFB row and the PMOS loads. The input nets then ran on trunks the full height of the cell, and in the band over the stage-two row the firstp track lay beside the inn track. The extracted core held 27.8 fF from firstp to inn and 15.5 fF from firstn to inp. Each of these bridges the input pair from gate to opposite drain, so it acts as Miller capacitance on the inputs. The whole channel with the extracted core gave 324.56 MHz at tt and 256.75 MHz at ss_hot (`signoff sim signoff/essrx.toml ac_fast`, 2026-12-20), against 426.87 MHz at tt for the schematic without the estimated wire loads (`--schematic`). At ss_hot that left under 3% over the specification's 250 MHz.

The rows were put in the order of the signal (input pair, stage two with the NMOS switches, PMOS switches, resistors, loads, CMFB), so the input nets span the first three rows only. The gmf pair moved into the stage-two row and the replica PMOS into the load row. Tracks were spaced 0.8 um apart instead of 0.4 um and trunks 3 um apart instead of 1.6 um. The firstp to inn coupling fell out of the largest terms, and the channel gave 389.04 MHz at tt and 301.55 MHz at ss_hot with the same command.

A track order that kept the two halves of every differential net apart (p halves, single nets, n halves) was also drawn. It lowered the firstp to firstn coupling but put inp beside firstp, and the channel fell to 376.78 MHz at tt and 291.86 MHz at ss_hot, so the tracks stay in alphabetical order after the supplies.
