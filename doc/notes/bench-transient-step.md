# Transient step of the long benches

Superseded by the note "CPU time of the calibration run", which lets the long benches take steps of up to 2 ns.

The first function and calibration runs at tt had used over four CPU minutes each without finishing 2 us of simulated time. Their decks asked for `tran 10p ...`, and ngspice takes the print step as the largest time step when it is smaller than a fiftieth of the run, so every run was held to 10 ps steps (about 200,000 of them).

The decks now ask for a 50 ps step. The clock edges, the PWL corners of the APD pulses and the range switch are breakpoints, and the truncation-error control shortens the step around every edge. The walk and jitter benches, which judge edge times to a few picoseconds, keep their 5 ps and 2 ps steps.
