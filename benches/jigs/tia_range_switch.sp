* TIA operating point reached from the slow range by switching to the fast range
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param range_start=1 range_end=0 range_switch=100n
.options method=gear

.control
set num_threads=1
save v(inp) v(inn) v(tiap) v(tian) v(firstp) v(firstn) v(cmgate) v(xdut.xtia.tail1) v(xdut.xtia.tail2) v(xdut.xtia.cmref) v(xdut.outap) v(xdut.outan) i(vsupa)
op
print v(inp) v(inn) v(tiap) v(tian) v(firstp) v(firstn) v(cmgate) v(xdut.xtia.tail1) v(xdut.xtia.tail2) v(xdut.xtia.cmref)
tran 1n 1u
print v(inp)[999] v(inn)[999] v(tiap)[999] v(tian)[999] v(firstp)[999] v(firstn)[999] v(cmgate)[999] v(xdut.xtia.tail1)[999] v(xdut.xtia.tail2)[999] v(xdut.outap)[999] v(xdut.outan)[999]
.endc
.end
