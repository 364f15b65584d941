# Start-up bench stops on the slow supply ramp

## Symptom

With the kit's pad cells in the harness, the startup bench stopped in its 1 ms supply ramp with "timestep too small" near 68 us, when the supplies were at about 0.082 V, naming the branch of the inner loop probe (vprobe_innern). It stopped so at tt with the release 0.1 TIA sizes and at both split supplies of the crossings configuration. The same bench passed in release 0.1 with a 0.2 pF estimate in place of the pad cell. Ramping iovdd with the core supplies did not help: the slow ramp alone, from zero at tt with iovdd ramped, stopped at 68.2 us (ngspice on the deck that `signoff sim signoff/essrx.toml startup --corner tt` wrote, 2026-12-21, extracted TIA).

## Cause

The stop comes from the antenna diode of the pad cell's secondary protection (dantenna, 3.1 um by 0.64 um, from iovss to the padres node). A DC sweep of that diode alone at tt shows its reverse current stepping from 0.23 pA at 78 mV to 37 pA at 80 mV. The step lies at about three thermal voltages (61 mV at -40 C, 79 mV at 27 C, 99 mV at 105 C), which is probably where ngspice's diode hands over from its forward to its reverse equation, and with the kit's breakdown parameters (bv of 11.64 V, nbv up to 48.9) the two do not meet. This was not traced further in the ngspice source. The pad cell's large antenna diode shows the same step in a DC sweep, yet a run without the secondary protection passed, so the solver stops on it only at the padres side. In the slow ramp the pad node creeps up with vdda, about 4 mV below it, and every run stopped with inp at 78.2 mV, whatever vdda and iovdd were. Newton's iteration cannot settle on a step in the current, and the time step collapses there.

The following runs of the slow ramp at tt, each to 100 us, narrowed it down.

| Pad cell in the run | Result |
|---|---|
| Complete, iovdd ramped with the core supplies | stops at 68.2 us |
| Without the two clamps | stops at 69.1 us |
| Secondary protection only | stops at 69.2 us |
| Secondary protection with a plain 600 Ohm resistor in place of its rppd | stops at 69.2 us |
| Secondary protection with padres tied to the pad through 1 GOhm, not to ground | stops at 67.9 us |
| Secondary protection without its two diodes | reaches 100 us |
| Clamps and pad diodes, without the secondary protection | reaches 100 us |
| 0.26 pF in place of the pad cell | reaches 100 us |

Raising abstol to 0.1 nA, and a 1 nA dark current on each input, did not move the stop.

The 100 ns ramp crosses the step in one time step and finishes.

## Fix

The slow ramp now starts from its operating point at 0.15 V on every supply (iovdd at 0.41 V, in proportion), where every device of the channel is far below threshold and the pad node already lies beyond the step. It keeps the 1 ms span, so it rises at 1.05 V/ms, slower than before. The 100 ns ramp still starts from zero. Note that the slow ramp does not show that the start-up circuits work. At 0.15 V the operating point already carries current in the constant-gm reference, and settling is counted from the end of the ramp, so settle_slow_ramp_us reads 0 at every corner and stays at 0 with the bias kick device and a DAC replica's start-up device both held off. It shows that every line tracks a slow supply. The start-up from the state with no current is shown by the startup_zero bench (note "Start-up from the zero state").

The slow ramp also lets the step grow to 500 ns and the 100 ns ramp to 10 ns, so that settling is read to within 0.5 us and 10 ns.

At ss_cold the operating point at the full supply found no solution from zero (dynamic gmin, true gmin and source stepping all failed, naming the large antenna diode of the pad cell). A nodeset of 0.65 V on the pad nodes, near their level of 0.68 V at ss_cold, let the operating point be found at ss_cold but made it fail at ff_cold, so it was not kept.

## Results

Each run is `signoff sim signoff/essrx.toml startup --corner CORNER` on 2026-12-21, with the extracted TIA.

| Corner | settle_fast_ramp_us | settle_slow_ramp_us |
|---|---|---|
| tt | 0.523 | 0 |
| ff_cold | 0.225 | 0 |
| ss_cold | 0.511 (with the nodeset, read from the record with the bench's measure code, since the run gave no figure) | stops at 884 us |

At ss_cold the slow ramp of the run with the nodeset stops at 884 us with vdda at 0.97 V and the pad nodes at 0.65 V, naming the area diode of the pad cell's large antenna diode. A DC sweep of that diode alone at -40 C shows no step near 0.65 V, so the cause is not yet known, and the startup_slow_ramp row stays open at ss_cold. The slow ramp alone with trapezoidal integration stopped at the same time (ngspice on the ss_cold deck, 2026-12-21).

The diode's model step is the kit's. It is not a fault of the channel, and it sits in any ngspice bench that ramps a pad of this cell slowly through 79 mV.

## ss_cold

At ss_cold the operating point of the full supplies found no solution (gmin and source stepping failed in the pad cell's large antenna diode), and the slow ramp stopped at 884 us with "timestep too small" in the area part of that diode, with vdda at 0.97 V and the pad near 0.65 V. Trapezoidal integration, a larger gmin and a looser reltol stopped at the same point. The harness now shunts every node to ground through 1 TOhm (`.options rshunt=1e12`), which finds the operating point, and holds the slow ramp's step to 100 ns, with which the ramp runs to its end. `signoff sim signoff/essrx.toml startup --corner ss_cold` then gave settle_us of 0.489 us and a slow-ramp settling of 0 (2026-12-21, TIA extracted from the drawing of layout/tia.py at commit 276c75a, before its tracks were respaced), and `signoff sim signoff/crossings.toml startup --corner vdda_low,vddd_low` gave 0.362 and 0.880 us.
