* recovery: a 20 uA pulse at a swept delay after 20 mA, and the clamp's reach
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

* pulse set (slow=0 fast, slow=1 slow); a zero peak leaves a pulse out
.param slow=0 delay_ns=10 small_peak=20u large_ma=20
.param fwhm={slow ? 3n : 300p}
.param large_at={slow ? 12n : 18n}
.param range_start={slow} range_end={slow}

xalone inp apd_pulse peak={small_peak} tpk=8n fwhm={fwhm}
xlarge inp apd_pulse peak={large_ma*1m} tpk={large_at} fwhm={fwhm}
xafter inp apd_pulse peak={small_peak} tpk={large_at + delay_ns*1n} fwhm={fwhm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tdc_lo vddd inp inn

* delay sweep in the fast range, each record ending 3 ns after the small pulse
foreach delay 2 3 4 5 6 7 8 10 12
  alterparam delay_ns=$delay
  reset
  let stop = 21n + $delay * 1n
  tran 5p $&stop 0 20p
  wrdata recovery_{$delay}.txt v(tdc_lo) v(vddd) v(inp) v(inn)
end

* input reach: the large pulse alone, each record ending 4 ns (fast) or 8 ns (slow) after it
alterparam small_peak=0
foreach peak 20 28 40 56 80
  alterparam large_ma=$peak
  reset
  tran 5p 22n 0 20p
  wrdata reach_fast_{$peak}.txt v(inp) v(inn)
end
alterparam slow=1
foreach peak 5 7 10 14 20
  alterparam large_ma=$peak
  reset
  tran 5p 20n 0 50p
  wrdata reach_slow_{$peak}.txt v(inp) v(inn)
end
.endc
.end
