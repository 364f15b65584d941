# Walk correction setup at the slow corner

## Symptom

The first cuts of the walk correction missed setup at the flow's slow corner (1.08 V, 125 C, 5% derate) once the global router's wire loads were known, although the placement estimate at clock tree synthesis showed them close to met.

| Pipeline | Table | Worst setup slack | Endpoint | Run |
|---|---|---|---|---|
| 3 registers: search, read and subtraction in one stage, product and sum in the next | stand-in | -0.747 ns after the global route repair | leading stamp less the point's delay | `SIGNOFF_DIR=build/flow_a bash flow/run.sh`, 2026-12-21, stopped in detailed routing |
| the same, on a 340 um die with SKIP_INCREMENTAL_REPAIR=1 | stand-in | -0.600 ns in the final checks | borrow | `SIGNOFF_DIR=build/flow_b SKIP_INCREMENTAL_REPAIR=1 bash flow/run.sh`, 2026-12-21 |
| 4 registers: one Booth multiplier of the whole offset (10 by 12 bits) with the rounding in one stage | stand-in | -1.004 ns after the global route repair | rounded step | `SIGNOFF_DIR=build/flow_c bash flow/run.sh`, 2026-12-21, stopped in detailed routing |

## Cause

With area mapping, the multiplier of the whole offset took about 37 cells from the slope register to the product register, 4.35 ns at the placement estimate. The search stage fans the width out to every comparator of both tables before the read and the subtraction. The global router's wire loads add 0.5 to 0.75 ns to such paths.

## Fix

The block now has five registers (note "Walk correction logic"): the search alone, the read of the point with its two subtractions, two multipliers of half the offset each, and the final sum. On the simulated table the walk correction's stages then have between 0.73 ns (read and subtraction) and 1.35 ns (final sum) of setup slack at the slow corner, timed on the final design with its SPEF, and the worst path of the whole run is a DAC code of the calibration logic at 0.30 ns (`HOME=$(mktemp -d) signoff sim signoff/essrx.toml flow --out build/logic/flow_sim`, 2026-12-21, note "OpenROAD flow of the logic").
