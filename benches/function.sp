* function: calibrate, then time a fast and a slow pulse
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/logic.sp
.include $ROOT/benches/thresholds.sp
.param thr_lo_code=27 thr_hi_code=40
.param rst_release=20n clk_start=30n clk_cycles=300 cal_start=60n
.param range_start=0 range_end=1 range_switch=1.75u
.options method=gear

* pulse times are repeated in the post-processing
xfast inp apd_pulse peak=20u tpk=1.70u fwhm=300p
xslow inp apd_pulse peak=4u tpk=1.95u fwhm=3n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tdc_lo tdc_hi busy vdda vddd i(vsupa) i(vsupd)
tran 50p 1.99u
let supply_a = -i(vsupa)
let supply_d = -i(vsupd)
wrdata function.txt v(tdc_lo) v(tdc_hi) v(busy) v(vdda) v(vddd) supply_a supply_d
.endc
.end
