# CPU time of the calibration run

## Symptom

One run of the calibration bench took 496 CPU seconds (8.3 minutes) at tt, sample 1, on this machine (`/usr/bin/time ngspice -b` on the deck that `signoff sim signoff/essrx.toml calibration --corner tt` wrote for release 0.1, 2026-12-20). The sign-off runs 20 of them, which made most of the CPU of a whole run.

## Cause

The deck asked for `tran 50p 2.28u`, and ngspice never steps further than the print step, so the 2.28 us took at least 45,600 time points of the whole channel. The clock also ran for 300 cycles whether the search needed them or not. The record of the first 150 ns shows where the rest went: about 28 time points at each clock edge, because ngspice cuts the truncation tolerance to 1 whenever an XSPICE bridge is in the circuit, and the 50 Ohm clock source into its 20 fF pin has a time constant of 1 ps. Between edges nothing switches.

The clock count was also short. The longest search (bits 1 and 0 both on 128 votes) takes 364 cycles after three cycles of synchronisation, while the deck stopped the clock after 300, so such a search would have failed the bench for want of clock edges.

## Fix

- The step may grow to 2 ns (`tran 2n 2.66u 0 2n`). Clock edges, code changes and comparator trips still get short steps from the truncation error and the breakpoints of their sources.
- The clock can run for 380 cycles, enough for the longest search, and benches/logic.sp stops it when cal_busy falls, as the chip's clock stops after the search. A bench asks for this with `clk_stop_after_search=1`. The other benches keep the free-running clock.
- `.options xtrtol=7` restores the usual truncation tolerance in this bench.
- The ramps start at 2.00 us, after the longest search, with the same shape as before (1 to 3.5 uA and back, about 0.2 mV/ns).
- The deck saves only the vectors that it writes.

Two samples at tt (`signoff sim -j 1 signoff/essrx.toml calibration --corner tt --samples 2`) then took 315 CPU seconds, 2.6 minutes a run, with the search of sample 1 ending after 140 cycles. The residuals of sample 1 agree with the release 0.1 deck within 0.5 uV (low comparator -2.0889 against -2.0894 mV, high comparator 1.0635 against 1.0634 mV), and the codes are the same (-14 and -10).

A clock with smooth edges built from tanh took 19% fewer time points but the same CPU time, and was not kept.

With the pulse clock stopped after the search and `xtrtol=7`, the 20 locked runs (`signoff sim -j 2 signoff/essrx.toml calibration --corner tt,ss_hot,ss_cold,ff_cold`, 2026-12-20) took 2136 CPU seconds, 1.8 minutes a run.

## The clock's breakpoints after the search (release 0.2, not changed)

On the final core a calibration run at tt takes 147 s of analysis on an idle machine, 127 s of it
in loading the matrix (device evaluation), over 9,864 accepted time points (`rusage all` in a copy
of a run folder of the CI run of commit f4c7ea1, 2026-12-21). In the run of tt, sample 1 of
`signoff run signoff/essrx.toml` on commit 5a782ea, about 6,400 of its 13,414 written points fall
between the end of the search (0.77 us) and the ramps (2.0 us), where the step stays near 10 to
40 ps: the clock's pulse source keeps setting four breakpoints a period until its 380 cycles end
at 1.93 us, although the gate holds the pin at zero, and each breakpoint restarts the step.

A clock from an XSPICE digital oscillator, whose control dropped it to 1 kHz once the search ended,
gated in the digital domain and driven onto the pin by a bridge, was tried in a copy of the run
folder. It set no breakpoints after the search, but during the search the step restarted near 1 ps
after every edge, and 0.3 us of simulation took 89 s against 58 s for 0.4 us with the pulse source.
It was not kept. Starting the ramps when the search ends, instead of at a fixed 2.0 us, would cut the
idle part but needs the ramp and its measurement to follow the search's end; it is not built.

## Clock from two sources (release 0.3)

The clock of benches/logic.sp now comes from a pulse source for its first 150 periods and from a
behavioural source with the same edges (a tanh of a sine, about 100 ps from 10 to 90%) for the
rest. A search whose bits all decide on 16 unanimous votes ends after 140 cycles, so in the usual
case the pulse source has stopped setting breakpoints soon after the search, and the behavioural
source, gated off by cal_busy, sets none. A clock wholly from the behavioural source was tried
first: it removed the idle points but spent 8,751 time points on the search against 7,138 with the
pulse source, and two samples took 537 CPU seconds against 494, so it was not kept.

Two samples at tt in a clone of commit 791ea3a with the change (`signoff sim -j 1
signoff/essrx.toml calibration --corner tt --samples 2`, 2026-12-21, user time of the command,
with other simulations on the machine):

| Clock | CPU for both samples (s) | Points of sample 2 after the search and before the ramps | Codes (sample 1, sample 2) | Threshold error (mV) |
|---|---|---|---|---|
| pulse source for 380 cycles | 494 | 5,739 of 13,369 | 7 and 9, -4 and -11 | 0.800609, 0.535798 |
| pulse for 150 cycles, then behavioural | 275 | about 700 | 7 and 9, -4 and -11 | 0.800609, 0.535792 |

The behavioural part was run on its own with the pulse source cut to 20 cycles, so that almost the
whole search ran on it: it gave the same codes, and threshold errors within 0.1 uV of the others
(391 CPU seconds for both samples).

## Digital clock (release 0.4)

The clock from two sources is superseded. The logic now takes its clock from an XSPICE oscillator that drives no analog node, and the calibration step may grow to 10 ns, so a run writes about 1,200 time points in place of 8,400 with the same codes and residuals (note "CPU time of CI in release 0.4").
