* startup: supplies ramp from zero, fast and slow
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) v(tiap) v(tian) v(tdc_lo) v(tdc_hi)
op
print v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) > startup_op.txt

* Let the step grow to 10 ns after the 100 ns ramp. The ramp corners are
* breakpoints, and settling is read to 5 us.
alterparam supply_v0=0
alterparam supply_ramp=100n
reset
tran 10n 6u 0 10n
let cm = (v(tiap) + v(tian)) / 2
wrdata startup_fast.txt v(vdda) v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) cm v(tdc_lo) v(tdc_hi)

* Start the slow ramp from its operating point at 0.15 V, where every device
* is far below threshold, and keep the 1 ms span, so it rises a little slower
* than 1.2 V/ms. From zero, the pad node crosses about 79 mV of reverse bias on
* the antenna diode of the pad cell's secondary protection, where the kit's
* model steps from 0.2 to 37 pA, and ngspice stops on it when the node creeps
* there.
* Hold the step to 200 ns. With 500 ns, the ramp stopped at 884 us at ss_cold
* in the pad cell's large antenna diode with the pad near 0.65 V.
alterparam supply_v0=0.15
alterparam supply_ramp=1m
reset
tran 200n 1.006m 0 200n
let cm = (v(tiap) + v(tian)) / 2
wrdata startup_slow.txt v(vdda) v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) cm v(tdc_lo) v(tdc_hi)
.endc
.end
