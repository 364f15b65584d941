* ac_slow: slow-range transimpedance at branch A
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param range_start=1 range_end=1

Iapd 0 inp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.outap xdut.outan
ac dec 40 1e5 10e9
let zt = v(xdut.outap) - v(xdut.outan)
wrdata ac_slow.txt zt
.endc
.end
