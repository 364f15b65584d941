# Logic co-simulation allows one analysis a deck

The noise_fast and stability benches first included the calibration logic through d_cosim, like every other bench. Their first AC analysis ran, and the next one stopped with "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 19/0" (signoff sim at tt). Icarus cannot be started a second time inside one ngspice process, and every analysis after the first builds the d_cosim instance again.

The logic and its pins now live in benches/logic.sp, which only the benches of a single transient include (function and calibration), where the search acts. The benches of several analyses (ac_fast, ac_slow, noise_fast, stability, walk, startup and jitter) include benches/codes.sp instead. It holds each DAC input, through 200 Ohm, at the code that the logic gives out of reset: the threshold code with bit 6 inverted, a calibration code of zero, and cal_busy low.
