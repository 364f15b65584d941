* TIA output offset at zero input
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp

.control
set num_threads=1
op
let tia = (v(tiap) - v(tian)) * 1e3
let branch = (v(xdut.outap) - v(xdut.outan)) * 1e3
echo "tia_offset_mv = $&tia"
echo "branch_a_offset_mv = $&branch"
.endc
.end
