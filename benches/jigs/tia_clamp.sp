* TIA input clamp under a large pulse in each range
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.options method=gear

* one large pulse per range (slow=0 fast, slow=1 slow)
.param slow=0
.param fwhm={slow ? 3n : 300p}
.param peak={slow ? 5m : 20m}
.param range_start={slow} range_end={slow}
xapd inp apd_pulse peak={peak} tpk={slow ? 10n : 5n} fwhm={fwhm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rest point, and the clamp's capacitance at the input
op
print v(inp) v(tiap) v(xdut.xtia.tail1) v(xdut.xtia.clampp) v(xdut.xtia.clamptop)
let shunt_ff = (@n.xdut.xtia.xmcp.nsg13_lv_nmos[cgdol] + @n.xdut.xtia.xmcp.nsg13_lv_nmos[cjd]) * 1e15
let detector_ff = (@n.xdut.xtia.xmdp.nsg13_lv_pmos[cgsol] + @n.xdut.xtia.xmdp.nsg13_lv_pmos[cjs]) * 1e15
print shunt_ff detector_ff

save inp inn tiap tian xdut.xtia.clampp xdut.xtia.clampn xdut.xtia.clamptop xdut.xtia.clampref
foreach slow 0 1
  alterparam slow=$slow
  reset
  let stop = 20n + $slow * 30n
  tran 5p $&stop 0 20p
  let input_max = max(vecmax(v(inp)), vecmax(v(inn)))
  let input_min = min(vecmin(v(inp)), vecmin(v(inn)))
  let gate_max = vecmax(v(xdut.xtia.clampp))
  let gate_rest = v(xdut.xtia.clampp)[0]
  let top = v(xdut.xtia.clamptop)[0]
  let ref = v(xdut.xtia.clampref)[0]
  echo "set $slow: top_v = $&top ref_v = $&ref"
  let later = 15n + $slow * 25n
  meas tran gate_10ns find v(xdut.xtia.clampp) at=$&later
  meas tran cm_10ns find v(inp) at=$&later
  echo "set $slow: input_max_v = $&input_max input_min_v = $&input_min"
  echo "set $slow: gate_rest_v = $&gate_rest gate_max_v = $&gate_max"
  print gate_10ns cm_10ns
  wrdata clamp_{$slow}.txt v(inp) v(inn) v(tiap) v(tian) v(xdut.xtia.clampp) v(xdut.xtia.clampn) v(xdut.xtia.clampref)
end
.endc
.end
