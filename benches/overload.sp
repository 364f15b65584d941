* overload: a small pulse alone, a large pulse, and the small pulse after it
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

* pulse set of each range (slow=0 fast, slow=1 slow)
.param slow=0
.param fwhm={slow ? 3n : 300p}
.param small_peak={slow ? 4u : 20u}
.param large_peak={slow ? 5m : 20m}
.param alone_at={slow ? 15n : 8n}
.param large_at={slow ? 45n : 18n}
.param after_at={slow ? 75n : 28n}
.param range_start={slow} range_end={slow}

xalone inp apd_pulse peak={small_peak} tpk={alone_at} fwhm={fwhm}
xlarge inp apd_pulse peak={large_peak} tpk={large_at} fwhm={fwhm}
xafter inp apd_pulse peak={small_peak} tpk={after_at} fwhm={fwhm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tdc_lo tdc_hi vddd inp inn

* The record stops about 6 ns (fast) or 10 ns (slow) after the last peak, once the
* small pulse's trailing edges are in. The step may grow to 50 ps (fast) or 100 ps
* (slow) away from the edges, where the truncation error holds it.
foreach slow 0 1
  alterparam slow=$slow
  reset
  let stop = 34n + $slow * 51n
  let longest = 50p + $slow * 50p
  tran 5p $&stop 0 $&longest
  wrdata overload_{$slow}.txt v(tdc_lo) v(tdc_hi) v(inp) v(inn) v(vddd)
end
.endc
.end
