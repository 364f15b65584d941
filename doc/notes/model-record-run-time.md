# CPU time of the searches through Icarus around the model

## Symptom

The first form of the model record ran every search of the calibration logic through Icarus (d_cosim) around the compiled model, one slot of 945 clock cycles per search in one ngspice transient. Four searches at tt took 7.3 s, about 1.8 s a search, so 1000 searches at each of four corners would take about two CPU hours.

## Cause

A run with the clock, the logic and the offsets but no noise took 19,600 time points for four slots, about five a clock cycle, at 92 us each. The same circuit with the DAC inputs held and no logic took 17 us a point, so the bridges and the co-simulation take most of each point. A new noise sample every cycle trebled the points (64,000), because each one moves the comparator across its trip point. A sine clock with a 1 ns step limit saved 15%.

## Fix

The record steps the algorithm of rtl/calibration.sv clock edge by clock edge in Python (measure/model.py), around the model's static transfer: the DAC step, the half cell and the comparator's offset. The model settles well within a cycle, because the DAC current reaches the comparator through the branch load alone and the comparator's pole lies above 1 GHz at every locked corner, so each edge sees the trial set on the edge before and the noise sample held since the falling edge between them. The first 20 searches of each corner still run through Icarus and the compiled model in one transient, with the same offsets and noise samples, and the record lists every code that differs. In the first check at tt, 10 searches per comparator with 3.38 mV of noise, every code agreed.

A search then takes milliseconds in Python, and the check about 1.3 s a search in ngspice.

## Every search through Icarus

The Python search follows the logic's algorithm but is not the logic, so the record now runs every one of its searches through Icarus and the compiled model as well, with each corner in a process of its own, side by side, and takes the threshold errors from the codes of that run. With the record's offsets, half of them near the decision boundaries, a search costs about 3.8 s of CPU, not 1.3 s: the first 10 and 30 searches of the tt deck took 39 s and 112 s (2026-12-21), so the cost grows linearly with the number of searches and 1000 searches take about an hour at each corner. `make model-record` is outside CI, and its four corners run on four cores at once.

## Slots of 400 cycles and the first 100 searches through Icarus (release 0.5)

The search now ends within 364 cycles (note "Search with a bounded length"), so a slot holds 400 cycles instead of 945, and a search costs about 1.2 s of CPU in the Icarus run (10 searches at tt in 12.5 s, 2026-12-21). `make model-record` runs the first 100 searches of each corner through Icarus, two corners at a time, and steps all 1000 in Python. The record lists the codes of the two that differ.
