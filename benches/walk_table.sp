* walk table: leading edge and width of mark_lo from the smallest pulse to overload
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

* range (slow=0 fast, slow=1 slow, set with --at) and peak in uA
.param slow=0 peak_ua=10
.param fwhm={slow ? 3n : 300p}
.param tpk={slow ? 9n : 3n}
.param range_start={slow} range_end={slow}
.csparam slow_range={slow}

xapd inp apd_pulse peak={peak_ua*1u} tpk={tpk} fwhm={fwhm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tdc_lo tdc_hi vddd

* Peaks run three to an octave up to the overload rating. The fast records end 0.55 ns after
* the latest trailing edge of the locked corners (7.45 ns, 1.28 mA at ss_hot), and the slow
* ones 2.1 ns after that of 5 mA at ss_hot (22.9 ns).
if slow_range = 0
  foreach peak 10 12.6 15.9 20 25.2 31.7 40 50.4 63.5 80 101 127 160 202 254 320 403 508 640 806 1020 1280 1610 2030 2560 3230 4060 5120 6450 8130 10200 12900 16300 20000
    alterparam peak_ua=$peak
    reset
    tran 5p 8n 0 20p
    wrdata walk_table_fast_{$peak}.txt v(tdc_lo) v(tdc_hi) v(vddd)
  end
else
  foreach peak 1 1.26 1.59 2 2.52 3.17 4 5.04 6.35 8 10.1 12.7 16 20.2 25.4 32 40.3 50.8 64 80.6 102 128 161 203 256 323 406 512 645 813 1020 1290 1630 2050 2580 3250 4100 5000
    alterparam peak_ua=$peak
    reset
    tran 5p 25n 0 20p
    wrdata walk_table_slow_{$peak}.txt v(tdc_lo) v(tdc_hi) v(vddd)
  end
end
.endc
.end
