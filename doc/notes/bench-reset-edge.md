# Logic unknown without a reset edge

The first `make dac-step` run held both branch outputs at one level for every threshold code. The logic's flops take an asynchronous reset on the falling edge of rst_n, and the bench held rst_n low from time 0, so Icarus saw no edge and the search state stayed unknown. The calibration and function benches hid this, because their first clock edge sends an unknown state to IDLE through the default branch of the state machine. The dac-step sweep runs no clock.

The reset pin of the benches now starts high, falls at 2 ns and rises at the release time, as a reset from the bench would. The reset test in Icarus, which must fail on any unknown output, comes with the logic bench.
