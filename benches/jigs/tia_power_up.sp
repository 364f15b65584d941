* TIA state after a supply ramp from zero, with no operating point first
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param supply_v0=0 supply_ramp=100n
.options method=gear

.control
set num_threads=1
save tiap tian firstp firstn cmgate xdut.nbias xdut.pbias xdut.xtia.tail1 xdut.xtia.tail2 xdut.xtia.cmref vdda
tran 1n 2u uic
let last = length(time) - 1
let common_mode = v(tiap)[last]
let first = v(firstp)[last]
let tail1 = v(xdut.xtia.tail1)[last]
let tail2 = v(xdut.xtia.tail2)[last]
let cm_gate = v(cmgate)[last]
let nbias = v(xdut.nbias)[last]
let pbias = v(xdut.pbias)[last]
let cm_ref = v(xdut.xtia.cmref)[last]
print common_mode first tail1 tail2 cm_gate nbias pbias cm_ref
.endc
.end
