* walk_compensated: fast-range pulses between the walk table's points
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.param peak_ua=11.2
.options method=gear

* The channel starts at its operating point, so the pulse peaks at 1 ns. The table's delays
* count from the window's opening 0.6 ns before the peak, as the sweep's do.
xapd inp apd_pulse peak={peak_ua*1u} tpk=1n fwhm=300p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tdc_lo vddd

* Peaks at the geometric middles of table intervals. Each record ends 5 ns after the peak, as
* the table's sweep does, after the latest trailing edge of the locked corners.
foreach peak 11.2 28.3 89.9 285 907 2880 7240 18100
  alterparam peak_ua=$peak
  reset
  tran 5p 6n 0 20p
  wrdata walk_compensated_{$peak}.txt v(tdc_lo) v(vddd)
end
.endc
.end
