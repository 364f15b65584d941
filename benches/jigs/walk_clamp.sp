* walk_clamp jig: input node, leading edge and mark_lo width where the fast table's width stops growing
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param thr_lo_code=27 thr_hi_code=40
.param peak_ua=806
.options method=gear

xapd inp apd_pulse peak={peak_ua*1u} tpk=3n fwhm=300p

.control
set num_threads=1
save tdc_lo vddd inp inn

* highest input, mark_lo's width and its leading edge from the window's opening, in ps, for each peak in uA
foreach peak 403 806 1280 1610 2030 2560 3230 5120 10200 20000
  alterparam peak_ua=$peak
  reset
  tran 5p 8n 0 20p
  let input = vecmax(v(inp))
  let half = v(vddd)[0] / 2
  meas tran rise when v(tdc_lo)=$&half rise=1
  meas tran fall when v(tdc_lo)=$&half fall=1
  let width = (fall - rise) * 1e12
  let lead = (rise - 2.4n) * 1e12
  echo "input_max_{$peak}ua_v = $&input"
  echo "width_{$peak}ua_ps = $&width"
  echo "lead_{$peak}ua_ps = $&lead"
end
.endc
.end
