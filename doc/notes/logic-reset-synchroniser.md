# Reset synchroniser of the calibration logic

Before release 0.3 every flop of the calibration logic took rst_n directly as its asynchronous reset. A rise of rst_n close to a clock edge could then release some flops in one cycle and others in the next, and leave the search state between the two.

rst_n now clears a chain of two flops asynchronously. The output of the second flop is the reset of every other flop, so the reset still reaches them at once, and it is released on the second rising clock edge after rst_n rises. The reset test in Icarus and the cocotb testbench cover the new release (note "Testbench and reset test of the calibration logic"), and the OpenROAD flow times the release as recovery and removal checks (note "OpenROAD flow of the logic").

In benches/logic.sp the reset pin rises at 20 ns and the clock starts at 30 ns, so the logic leaves reset at the clock edge of 35 ns, well before calibrate rises at 60 ns. A bench that runs no clock keeps the logic in reset, where the DAC codes follow the threshold pins with a calibration code of zero, as before.

The benches with the logic acting in ngspice gave the same figures after the change, with the TIA core extracted and every other block as a schematic (2026-12-21):

| Run | Figure |
|---|---|
| `signoff sim signoff/essrx.toml function --corner tt --out build/logic/function_tt` | 8 marks of 8, 9.081 mW |
| `signoff sim -j 1 signoff/essrx.toml calibration --corner tt --out build/logic/cal_tt` | threshold error 0.536, 0.801, 0.892, 0.701 and 1.664 mV over the row's five mismatch samples, untrimmed offset -16.5, 13.5, 6.0, -4.5 and -24.0 mV |
