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
