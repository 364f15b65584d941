* calibration: search at zero input, then ramp through both thresholds
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/logic.sp
.include $ROOT/benches/thresholds.sp
.param thr_lo_code=27 thr_hi_code=40
.param rst_release=20n clk_start=30n clk_cycles=300 cal_start=60n
.options method=gear

* Ramp from 1 to 3.5 uA and back, about 0.2 mV/ns at the output, which
* spans 35 to 65 mV at any transimpedance from 20 to 32 kOhm.
Iramp 0 inp pwl(0 0 1.60u 0 1.61u 1u 1.935u 3.5u 2.26u 1u 2.27u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 2.28u
let branch_a = v(xdut.outap) - v(xdut.outan)
let branch_b = v(xdut.outbp) - v(xdut.outbn)
wrdata calibration.txt branch_a branch_b v(tdc_lo) v(tdc_hi) v(busy) v(clo6) v(clo5) v(clo4) v(clo3) v(clo2) v(clo1) v(clo0) v(chi6) v(chi5) v(chi4) v(chi3) v(chi2) v(chi1) v(chi0)
.endc
.end
