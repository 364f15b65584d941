# CPU time of CI in release 0.5

Release 0.5 adds the compensated-walk bench at four corners, the walk correction bench and its
fault, transistor transients in the model bench and a larger flow run for both logic blocks. CI's
CPU must not grow, so the new benches are paid for by shorter runs elsewhere.

## Baseline and final run

Both are one `.ci/run` in a clean clone with an empty HOME on this 8-core machine, under
`/usr/bin/time`, on 2026-12-21.

| Run | CPU (s) | User (s) | System (s) | Wall | make check CPU (s) | essrx (s) | crossings (s) | tia (s) |
|---|---|---|---|---|---|---|---|---|
| Baseline, landed main 4568441 | 4,033 | 3,964 | 69 | 10 min 32 s | 4,029 | 3,257 | 696 | 38 |
| Final, commit 6f002ab | 3,130 | 3,065 | 65 | 9 min 28 s | 3,126 | 2,563 | 475 | 35 |

The per-configuration figures are the CPU that make check printed for each sign-off run. The
baseline ran while three other sessions on the machine read files and built their trees, and the
final run with nothing else running.

## Where the CPU went

The wall time of each run folder (from its deck to its last file) gives the share of each bench.
The runs are single-threaded, so a folder's wall time is close to its CPU when the machine is not
oversubscribed. Both columns sum every corner, sample and fault of the bench.

| Bench | Baseline (s) | Final (s) |
|---|---|---|
| calibration (20 runs) | 1,138 | 754 |
| startup (essrx and crossings) | 1,104 | 456 |
| stability (essrx and crossings) | 861 | 877 |
| overload | 512 | 156 |
| walk | 300 | 133 |
| walk_compensated (new) | | 255 |
| flow | 201 | 228 |
| model | 172 | 172 |
| function (essrx and crossings) | 390 | 257 |
| faults | 212 | 167 |

The calibration and function runs did not change their decks. The search now ends after 100
cycles instead of 140, and the rest of the difference is most likely the load of the baseline's
machine, as in release 0.4 (note "CPU time of CI in release 0.4"). The flow runs on two threads,
so its wall time understates its CPU (555 s for the final design in a run of its own, against 231 s
for the calibration logic alone in the baseline's make check).

## What was saved

Each change was checked by rerunning the signoff deck of the baseline by hand (2026-12-21) and
comparing its figures.

- Startup: the 1 ms slow supply ramp steps at 200 ns instead of 100 ns. The step is at its limit
  over the whole ramp, so this halves its points. The figures were unchanged to the last digit at
  the four locked corners and at both split supplies, and the runs took 92 to 113 s of CPU against
  139 to 233 s of wall time in the baseline.
- Overload: the step may grow to 50 ps in the fast range and 100 ps in the slow range instead of
  20 ps. At tt the run took 55 s against 121 s. At the four locked corners the highest input moved
  by at most 1.6 mV, the recovery shift by at most 1.4 ps, and no extra edge appeared.
- Walk: each transient starts from the channel's operating point with the codes held, so the
  pulse now peaks at 2 ns instead of 10 ns and the record stops at 7 ns. At tt the run took 41 s
  against 77 s, and walk_ns moved from 0.331653 to 0.331642 ns.
- Compensated walk: its pulses peak at 1 ns for the same reason, with each record ending 5 ns
  after the peak. The spread at tt moved by 0.02 ps.

The stability bench runs 14 AC analyses at each corner, and each starts with an operating point
that needs gmin stepping, about 4.5 s each (three operating points of the tt deck took 15 s), so
about 63 s of the 73 to 107 s of each run. A larger Newton iteration limit (itl1 = 1000) did not
avoid the stepping and took 23 s for the same three, so the bench was left as it was.
