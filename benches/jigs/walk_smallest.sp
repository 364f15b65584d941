* walk_smallest jig: the smallest pulse of each range's walk table against the low threshold
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

* range (slow=0 fast, slow=1 slow) and the first peak of the walk table's series
.param slow=0 first_ua=10
.param fwhm={slow ? 3n : 300p}
.param tpk={slow ? 9n : 3n}
.param range_start={slow} range_end={slow}

xapd inp apd_pulse peak={first_ua*1u} tpk={tpk} fwhm={fwhm}

.control
set num_threads=1
save tdc_lo vddd xdut.outap xdut.outan

* Branch A's peak above its rest is printed beside the edges, so that the margin over
* the 40.5 mV threshold shows even where the comparator fires.
foreach range 0 1
  alterparam slow=$range
  if $range = 0
    alterparam first_ua=10
    let stop = 6n
  else
    alterparam first_ua=1
    let stop = 24n
  end
  reset
  tran 5p $&stop 0 20p
  let branch = (v(xdut.outap) - v(xdut.outan)) * 1e3
  let rise = vecmax(branch) - branch[0]
  let half = v(vddd)[0] / 2
  meas tran lead when v(tdc_lo)=$&half rise=1
  meas tran trail when v(tdc_lo)=$&half fall=1
  let width = (trail - lead) * 1e9
  echo "branch_rise_{$range}_mv = $&rise"
  echo "width_{$range}_ns = $&width"
end
.endc
.end
