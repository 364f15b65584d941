* walk: leading-edge delay of the low comparator against pulse height
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.param peak=20u
.options method=gear

* The record stops 5 ns after the peak, because only the leading edge is timed,
* and the step may grow to 20 ps away from the edges. The channel starts at its
* operating point with the codes held, so the pulse comes at 2 ns.
xapd inp apd_pulse peak={peak} tpk=2n fwhm=300p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tdc_lo vddd inp inn
foreach peak 20 50 100 250
  alterparam peak={$peak}u
  reset
  tran 5p 7n 0 20p
  let cm = (v(inp) + v(inn)) / 2
  wrdata walk_{$peak}ua.txt v(tdc_lo) v(vddd) cm
end
.endc
.end
