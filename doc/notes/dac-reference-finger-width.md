# DAC step short by 40%

The first calibration run at tt (signoff sim, calibration bench) found the low comparator's threshold below the start of its ramp. An operating-point run of the whole channel with the threshold code held at 0, 27 and -27 gave 0.90 mV per code at branch A instead of 1.5 mV.

The DAC reference diode in the bias block was one device of 32 units drawn as four 8 um fingers, while every DAC cell is built from 1 um fingers. The narrow fingers carry less current at the same gate voltage, so each cell gave about 60% of its 0.625 uA.

The reference diode is now drawn as 32 fingers of 1 um, the unit finger of the DAC. The same run then gave 1.490 mV per code for codes 27 and -27, within 1% of the resistor ratio.
