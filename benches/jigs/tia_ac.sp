* TIA and branch A transimpedance in either range
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp
.param range_start=0 range_end=0

Iapd 0 inp dc 0 ac 1

.control
set num_threads=1
save tiap tian xdut.outap xdut.outan
ac dec 40 1e6 10e9
let tia = mag(v(tiap) - v(tian))
let out = mag(v(xdut.outap) - v(xdut.outan))
let tia_low = tia[40] / sqrt(2)
let out_low = out[40] / sqrt(2)
meas ac tia_bw when tia = tia_low fall = 1
meas ac out_bw when out = out_low fall = 1
let tia_zt_kohm = tia[40] / 1e3
let out_zt_kohm = out[40] / 1e3
let tia_bw_mhz = tia_bw / 1e6
let out_bw_mhz = out_bw / 1e6
let post_gain = out[40] / tia[40]
print tia_zt_kohm tia_bw_mhz out_zt_kohm out_bw_mhz post_gain
.endc
.end
