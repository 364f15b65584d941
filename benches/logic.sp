* essrx calibration logic and its pins

* defaults, which a bench overrides after its include
.param clk_start=1 clk_cycles=1 clk_stop_after_search=0
.param rst_release=10n cal_start=1

* clock
* The clock reaches the logic as a digital signal from an oscillator, gated by a
* window of clk_cycles periods. The logic is the only load of the clk pin, and an
* analog clock pin costs about 45 time points a period: every corner of its 100 ps
* edges restarts the step near 1 ps. A digital edge that drives no analog node
* sets no breakpoint.
Vclk_control clk_control 0 1
aclk_osc clk_control clk_free clock_oscillator
.model clock_oscillator d_osc(cntl_array=[0 2] freq_array=[200e6 200e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p)

* A bench may stop the clock once cal_busy has fallen, as the chip's clock
* stops after the search, so that the solver can take long steps.
Bclk_run clk_run 0 v = vddd * (time > clk_start - 2.5n) * (time < clk_start + clk_cycles * 5n - 2.5n)
+ * ((clk_stop_after_search == 0) + (time < cal_start + 40n) + (v(busy) > vddd / 2) > 0)
aclk_run [clk_run] [clk_run_d] logic_in
aclk_gate [clk_free clk_run_d] clk_d clock_gate
.model clock_gate d_and(rise_delay=1p fall_delay=1p)

* The reset pin falls at 2 ns, because Icarus resets the flops on the falling
* edge and a pin held low from time 0 gives none.
Vrst rst_source 0 pwl(0 {vddd} 2n {vddd} 2.1n 0 {rst_release} 0 {rst_release+100p} {vddd})
Rrst rst_source rst_n 50
Vcal cal_source 0 pwl(0 0 {cal_start} 0 {cal_start+100p} {vddd})
Rcal cal_source calibrate 50
xpin_rst rst_n 0 cparasitic c=20f
xpin_cal calibrate 0 cparasitic c=20f

* Calibration logic in Icarus. One threshold at vddd/2, so that a mid-rail
* comparator output reaches the logic as a level, never as unknown.
aadc [rst_n calibrate mark_lo mark_hi tlo6 tlo5 tlo4 tlo3 tlo2 tlo1 tlo0
+ thi6 thi5 thi4 thi3 thi2 thi1 thi0]
+ [rst_d cal_d cmplo_d cmphi_d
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
