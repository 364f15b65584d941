* model record: searches of the calibration logic around the Verilog-A channel
.param slot=4.725u clock_period=5n

* channel with no input, in the fast range
Vrange range 0 0
Ntia 0 0 tiap tian range tia_card
Nposta tiap tian outap outan postamp_card
Npostb tiap tian outbp outbn postamp_card
Ndaclo dlo6 dlo5 dlo4 dlo3 dlo2 dlo1 dlo0 busy outap outan dac_card
Ndachi dhi6 dhi5 dhi4 dhi3 dhi2 dhi1 dhi0 busy outbp outbn dac_card

* offset and noise of each comparator, at the post-amplifier output
aoffset %vd([inlo outap inhi outbp]) offset_source
.model offset_source filesource(file="record_offsets.txt" amploffset=[0 0] amplscale=[1 1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=true)
Ncmplo inlo outan mark_lo comparator_card
Ncmphi inhi outbn mark_hi comparator_card

* control pins: a free clock, one reset and a calibrate pulse at the start of each slot
Vclk clk_source 0 pulse(0 {vddd} 2.5n 100p 100p 2.4n {clock_period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 {vddd} 2n {vddd} 2.1n 0 10n 0 10.1n {vddd})
Rrst rst_source rst_n 50
Vcal cal_source 0 pulse(0 {vddd} 20n 100p 100p 40n {slot})
Rcal cal_source calibrate 50

* Calibration logic in Icarus, with the threshold pins at codes 27 (0011011) and 40 (0101000)
Vhigh high 0 {vddd}
aadc [clk rst_n calibrate mark_lo mark_hi 0 0 high high 0 high high 0 high 0 high 0 0 0]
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

* Write one point at the end of each slot, where the search of that slot has ended.
.options interp

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
save busy clo6 clo5 clo4 clo3 clo2 clo1 clo0 chi6 chi5 chi4 chi3 chi2 chi1 chi0
tran $&record_step $&record_stop
wrdata record_codes.txt busy clo6 clo5 clo4 clo3 clo2 clo1 clo0 chi6 chi5 chi4 chi3 chi2 chi1 chi0
.endc
.end
