* function: calibrate, time a fast and a slow pulse, switch the range with no input
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/logic.sp
.include $ROOT/benches/thresholds.sp
.param thr_lo_code=27 thr_hi_code=40
.param range_start=0 range_end=1 range_switch=2.05u range_return=2.285u
.options method=gear

* Stop the clock when cal_busy falls, as the chip's clock stops after the
* search, so that the solver can take long steps before the pulses. The
* first pulse comes after the longest search that 380 cycles allow.
.param rst_release=20n clk_start=30n clk_cycles=380 cal_start=60n clk_stop_after_search=1

* Keep the usual truncation tolerance. ngspice cuts it to 1 whenever a digital
* bridge is present, which triples the steps spent on every clock edge.
.options xtrtol=7

* pulse times are repeated in the post-processing, which reads the range changes from v(range)
xfast inp apd_pulse peak=20u tpk=2.00u fwhm=300p
xslow inp apd_pulse peak=4u tpk=2.25u fwhm=3n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tdc_lo) v(tdc_hi) v(busy) v(range) v(vdda) v(vddd) i(vsupa) i(vsupd) v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn)

* Let the step grow to 2 ns: the clock edges, pulse samples and range switch
* set their own breakpoints, and the comparator edges are caught by the
* truncation error.
tran 2n 2.31u 0 2n
let supply_a = -i(vsupa)
let supply_d = -i(vsupd)
let branch_a = v(xdut.outap) - v(xdut.outan)
let branch_b = v(xdut.outbp) - v(xdut.outbn)
wrdata function.txt v(tdc_lo) v(tdc_hi) v(busy) v(range) v(vdda) v(vddd) supply_a supply_d branch_a branch_b
.endc
.end
