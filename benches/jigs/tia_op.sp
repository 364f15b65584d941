* TIA operating point in either range
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param range_start=0 range_end=0

.control
set num_threads=1
op
print v(inp) v(inn) v(tiap) v(tian) v(firstp) v(firstn) v(cmgate) v(xdut.nbias) v(xdut.pbias)
print v(xdut.xtia.tail1) v(xdut.xtia.tail2) v(xdut.xtia.cmref) v(xdut.xtia.cmsense) v(xdut.xtia.rangeb)
print v(xdut.outap) v(xdut.outan)
let tia_current_ma = -i(vsupa) * 1e3
print tia_current_ma
.endc
.end
