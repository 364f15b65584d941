* calibration: search at zero input, then ramp through both thresholds
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/logic.sp
.include $ROOT/benches/thresholds.sp
.param thr_lo_code=27 thr_hi_code=40

* The clock may run for 380 cycles, enough for the longest search (364 cycles
* after three cycles of synchronisation), and stops when cal_busy falls. The
* ramps start after the longest search.
.param rst_release=20n clk_start=30n clk_cycles=380 cal_start=60n clk_stop_after_search=1
.options method=gear

* Keep the usual truncation tolerance. ngspice cuts it to 1 whenever a digital
* bridge is present, which triples the steps spent on every clock edge.
.options xtrtol=7

* Ramp from 1 to 3.5 uA and back, about 0.2 mV/ns at the output, which
* spans 35 to 65 mV at any transimpedance from 20 to 32 kOhm.
Iramp 0 inp pwl(0 0 2.00u 0 2.01u 1u 2.335u 3.5u 2.66u 1u 2.67u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn) v(tdc_lo) v(tdc_hi) v(busy) v(clo6) v(clo5) v(clo4) v(clo3) v(clo2) v(clo1) v(clo0) v(chi6) v(chi5) v(chi4) v(chi3) v(chi2) v(chi1) v(chi0)

* Let the step grow to 10 ns, which the idle time before the ramps and the
* ramps between trips take. Code changes set their own breakpoints, and the
* truncation error catches the comparator trips.
tran 2n 2.66u 0 10n
let branch_a = v(xdut.outap) - v(xdut.outan)
let branch_b = v(xdut.outbp) - v(xdut.outbn)
wrdata calibration.txt branch_a branch_b v(tdc_lo) v(tdc_hi) v(busy) v(clo6) v(clo5) v(clo4) v(clo3) v(clo2) v(clo1) v(clo0) v(chi6) v(chi5) v(chi4) v(chi3) v(chi2) v(chi1) v(chi0)
.endc
.end
