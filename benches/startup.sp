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
save vdda xdut.nbias xdut.pbias xdut.ndac tiap tian tdc_lo tdc_hi
op
print v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) > startup_op.txt
alterparam supply_v0=0
alterparam supply_ramp=100n
reset
tran 1n 6u
let cm = (v(tiap) + v(tian)) / 2
wrdata startup_fast.txt v(vdda) v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) cm v(tdc_lo) v(tdc_hi)
alterparam supply_ramp=1m
reset
tran 100n 1.006m
let cm = (v(tiap) + v(tian)) / 2
wrdata startup_slow.txt v(vdda) v(xdut.nbias) v(xdut.pbias) v(xdut.ndac) cm v(tdc_lo) v(tdc_hi)
.endc
.end
