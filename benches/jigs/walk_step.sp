* walk_step jig: leading edge and width of mark_lo against the largest time step
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.options method=gear

* range (slow=0 fast, slow=1 slow, set with --at) and peak in uA, as in the walk table's sweep
.param slow=0 peak_ua=20
.param fwhm={slow ? 3n : 300p}
.param tpk={slow ? 9n : 3n}
.param range_start={slow} range_end={slow}
.csparam slow_range={slow}

xapd inp apd_pulse peak={peak_ua*1u} tpk={tpk} fwhm={fwhm}

.control
set num_threads=1
save tdc_lo vddd

* Each peak is run at three step limits in ps, and the edges are printed in ps after the peak.
if slow_range = 0
  set peaks = ( 20 1000 )
  set limits = ( 10 20 50 )
  let stop = 10n
  let peak_ps = 3000
else
  set peaks = ( 2 100 )
  set limits = ( 20 50 100 )
  let stop = 25n
  let peak_ps = 9000
end
foreach peak $peaks
  foreach limit $limits
    alterparam peak_ua=$peak
    reset
    tran 5p $&stop 0 {$limit}p
    let half = v(vddd)[0] / 2
    meas tran rise when v(tdc_lo)=$&half rise=1
    meas tran fall when v(tdc_lo)=$&half fall=1
    let lead = rise * 1e12 - peak_ps
    let width = (fall - rise) * 1e12
    echo "lead_{$peak}ua_{$limit}_ps = $&lead"
    echo "width_{$peak}ua_{$limit}_ps = $&width"
  end
end
.endc
.end
