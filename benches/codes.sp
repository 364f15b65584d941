* essrx DAC codes held as the logic gives them out of reset

* The logic runs only in benches of one analysis, because d_cosim cannot
* restart Icarus within one ngspice process. Here each DAC input is held at
* the code that the logic gives with a calibration code of zero: the
* threshold code with bit 6 inverted, and cal_busy low.
.param busy_held=0
.param dac_lo_u = {thr_lo_code + 64}
.param dac_hi_u = {thr_hi_code + 64}
Vdlo0 dlo0_pin 0 {vddd*(floor(dac_lo_u/1) - 2*floor(dac_lo_u/2))}
Vdlo1 dlo1_pin 0 {vddd*(floor(dac_lo_u/2) - 2*floor(dac_lo_u/4))}
Vdlo2 dlo2_pin 0 {vddd*(floor(dac_lo_u/4) - 2*floor(dac_lo_u/8))}
Vdlo3 dlo3_pin 0 {vddd*(floor(dac_lo_u/8) - 2*floor(dac_lo_u/16))}
Vdlo4 dlo4_pin 0 {vddd*(floor(dac_lo_u/16) - 2*floor(dac_lo_u/32))}
Vdlo5 dlo5_pin 0 {vddd*(floor(dac_lo_u/32) - 2*floor(dac_lo_u/64))}
Vdlo6 dlo6_pin 0 {vddd*(floor(dac_lo_u/64) - 2*floor(dac_lo_u/128))}
Vdhi0 dhi0_pin 0 {vddd*(floor(dac_hi_u/1) - 2*floor(dac_hi_u/2))}
Vdhi1 dhi1_pin 0 {vddd*(floor(dac_hi_u/2) - 2*floor(dac_hi_u/4))}
Vdhi2 dhi2_pin 0 {vddd*(floor(dac_hi_u/4) - 2*floor(dac_hi_u/8))}
Vdhi3 dhi3_pin 0 {vddd*(floor(dac_hi_u/8) - 2*floor(dac_hi_u/16))}
Vdhi4 dhi4_pin 0 {vddd*(floor(dac_hi_u/16) - 2*floor(dac_hi_u/32))}
Vdhi5 dhi5_pin 0 {vddd*(floor(dac_hi_u/32) - 2*floor(dac_hi_u/64))}
Vdhi6 dhi6_pin 0 {vddd*(floor(dac_hi_u/64) - 2*floor(dac_hi_u/128))}
Vbusy busy_pin 0 {busy_held*vddd}
Rdlo0 dlo0_pin dlo0 200
Rdlo1 dlo1_pin dlo1 200
Rdlo2 dlo2_pin dlo2 200
Rdlo3 dlo3_pin dlo3 200
Rdlo4 dlo4_pin dlo4 200
Rdlo5 dlo5_pin dlo5 200
Rdlo6 dlo6_pin dlo6 200
Rdhi0 dhi0_pin dhi0 200
Rdhi1 dhi1_pin dhi1 200
Rdhi2 dhi2_pin dhi2 200
Rdhi3 dhi3_pin dhi3 200
Rdhi4 dhi4_pin dhi4 200
Rdhi5 dhi5_pin dhi5 200
Rdhi6 dhi6_pin dhi6 200
Rbusy busy_pin busy 200
