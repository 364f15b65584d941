* model bench: leading-edge delay of the low comparator at 20 and 250 uA, as the walk bench runs them
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

* Both pulses run in one transient to save an operating point. The 20 uA pulse peaks
* 1 ns in, where the channel still rests at its operating point, and has settled
* before the 250 uA pulse starts 4.9 ns in. The record stops 1.5 ns after the second
* peak, past the latest leading edge (0.9 ns at the ss corners in release 0.4).
xsmall inp apd_pulse peak=20u tpk=1n fwhm=300p
xlarge inp apd_pulse peak=250u tpk=5.5n fwhm=300p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tdc_lo vddd
tran 5p 7n 0 20p
wrdata delay.txt v(tdc_lo) v(vddd)
.endc
.end
