* cal_on_level: a search whose offset sits on a DAC level
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/logic.sp
.include $ROOT/benches/thresholds.sp
.param rst_release=20n clk_start=30n clk_cycles=300 cal_start=60n
.options method=gear

* At 24.71 kOhm, 48.4 nA gives 1.20 mV at branch A, which puts the search
* level of code 1 (1.875 mV) on the low comparator's trip point at tt. The
* calibration bench at tt shows that trip at -0.68 mV of branch A.
Ilevel 0 inp dc 48.4n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 1.6u
let branch_a = v(xdut.outap) - v(xdut.outan)
wrdata cal_on_level.txt branch_a v(mark_lo) v(busy) v(clo6) v(clo5) v(clo4) v(clo3) v(clo2) v(clo1) v(clo0) v(chi6) v(chi5) v(chi4) v(chi3) v(chi2) v(chi1) v(chi0)
.endc
.end
