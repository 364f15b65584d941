* walk_largest jig: edges of the largest pulse of each range, in a long record
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

* range (slow=0 fast, slow=1 slow, set with --at), peaks as in the walk table's sweep
.param slow=0
.param fwhm={slow ? 3n : 300p}
.param tpk={slow ? 9n : 3n}
.param peak={slow ? 5m : 20m}
.param range_start={slow} range_end={slow}
.csparam slow_range={slow}

xapd inp apd_pulse peak={peak} tpk={tpk} fwhm={fwhm}

.control
set num_threads=1
save tdc_lo tdc_hi vddd

* The record runs well past the trailing edge, so that a late edge or a second mark shows.
if slow_range = 0
  tran 5p 25n 0 20p
else
  tran 5p 80n 0 50p
end

* edges of each comparator after the peak, in ns
let half = v(vddd)[0] / 2
let peak_ns = slow_range * 9 + (1 - slow_range) * 3
foreach side lo hi
  meas tran rise_{$side} when v(tdc_{$side})=$&half rise=1
  meas tran fall_{$side} when v(tdc_{$side})=$&half fall=1
  let lead = rise_{$side} * 1e9 - peak_ns
  let trail = fall_{$side} * 1e9 - peak_ns
  echo "lead_{$side}_ns = $&lead"
  echo "trail_{$side}_ns = $&trail"
end
.endc
.end
