* essrx calibration logic and its pins

* defaults, which a bench overrides after its include
.param clk_start=1 clk_cycles=1 clk_stop_after_search=0
.param rst_release=10n cal_start=1

* control pins
.param clk_pulse_cycles=150

* The first clk_pulse_cycles periods come from a pulse source and the rest
* from a behavioural source with the same edges. A pulse source sets its
* breakpoints for every period even while the gate below holds the pin low,
* which keeps the step near 20 ps after the search, and a behavioural clock
* costs more steps per edge. A search on 16 votes a bit ends within 150 cycles.
Vclk clk_pulse 0 pulse(0 {vddd} {clk_start} 100p 100p 2.4n 5n {min(clk_cycles, clk_pulse_cycles)})
Bclk_late clk_late 0 v = (time > clk_start + clk_pulse_cycles * 5n - 1.25n) * (time < clk_start + clk_cycles * 5n - 1.25n)
+ * vddd / 2 * (1 + tanh(18 * sin(1.2566371e9 * (time - clk_start - 50p))))
Bclk_free clk_free 0 v = v(clk_pulse) + v(clk_late)

* A bench may stop the clock once cal_busy has fallen, as the chip's clock
* stops after the search, so that the solver can take long steps.
Bclk clk_source 0 v = v(clk_free) * ((clk_stop_after_search == 0) + (time < cal_start + 40n) + (v(busy) > vddd / 2) > 0)
Rclk clk_source clk 50

* The reset pin falls at 2 ns, because Icarus resets the flops on the falling
* edge and a pin held low from time 0 gives none.
Vrst rst_source 0 pwl(0 {vddd} 2n {vddd} 2.1n 0 {rst_release} 0 {rst_release+100p} {vddd})
Rrst rst_source rst_n 50
Vcal cal_source 0 pwl(0 0 {cal_start} 0 {cal_start+100p} {vddd})
Rcal cal_source calibrate 50
xpin_clk clk 0 cparasitic c=20f
xpin_rst rst_n 0 cparasitic c=20f
xpin_cal calibrate 0 cparasitic c=20f

* Calibration logic in Icarus. One threshold at vddd/2, so that a mid-rail
* comparator output reaches the logic as a level, never as unknown.
aadc [clk rst_n calibrate mark_lo mark_hi tlo6 tlo5 tlo4 tlo3 tlo2 tlo1 tlo0
+ thi6 thi5 thi4 thi3 thi2 thi1 thi0]
+ [clk_d rst_d cal_d cmplo_d cmphi_d
+ tlo6_d tlo5_d tlo4_d tlo3_d tlo2_d tlo1_d tlo0_d
+ thi6_d thi5_d thi4_d thi3_d thi2_d thi1_d thi0_d] logic_in
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
alogic [clk_d rst_d cal_d cmplo_d cmphi_d
+ tlo6_d tlo5_d tlo4_d tlo3_d tlo2_d tlo1_d tlo0_d
+ thi6_d thi5_d thi4_d thi3_d thi2_d thi1_d thi0_d]
+ [dlo6_d dlo5_d dlo4_d dlo3_d dlo2_d dlo1_d dlo0_d
+ dhi6_d dhi5_d dhi4_d dhi3_d dhi2_d dhi1_d dhi0_d busy_d
+ clo6_d clo5_d clo4_d clo3_d clo2_d clo1_d clo0_d
+ chi6_d chi5_d chi4_d chi3_d chi2_d chi1_d chi0_d sat_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/calibration.vvp"] delay=100p
adac [dlo6_d dlo5_d dlo4_d dlo3_d dlo2_d dlo1_d dlo0_d
+ dhi6_d dhi5_d dhi4_d dhi3_d dhi2_d dhi1_d dhi0_d busy_d
+ clo6_d clo5_d clo4_d clo3_d clo2_d clo1_d clo0_d
+ chi6_d chi5_d chi4_d chi3_d chi2_d chi1_d chi0_d sat_d]
+ [dlo6 dlo5 dlo4 dlo3 dlo2 dlo1 dlo0
+ dhi6 dhi5 dhi4 dhi3 dhi2 dhi1 dhi0 busy
+ clo6 clo5 clo4 clo3 clo2 clo1 clo0
+ chi6 chi5 chi4 chi3 chi2 chi1 chi0 cal_sat] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)
