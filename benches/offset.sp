* offset: untrimmed offset of both comparators at the post-amplifier output
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp

* DC input current, swept to find where each comparator trips
Ioffset 0 inp dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tiap) v(tian) v(xdut.xpost.midp) v(xdut.xpost.midn) v(xdut.outap) v(xdut.outan) v(xdut.outbp) v(xdut.outbn) v(mark_lo) v(mark_hi) v(vddd)

* coarse sweep over the whole trim span
dc ioffset -4u 4u 40n
let tia = v(tiap) - v(tian)
let mid = v(xdut.xpost.midp) - v(xdut.xpost.midn)
let branch_a = v(xdut.outap) - v(xdut.outan)
let branch_b = v(xdut.outbp) - v(xdut.outbn)
let level = mean(v(vddd)) / 2
wrdata offset_coarse.txt tia mid branch_a branch_b v(mark_lo) v(mark_hi)
meas dc coarse_lo when v(mark_lo)=$&level cross=1
meas dc coarse_hi when v(mark_hi)=$&level cross=1

* Keep the fine limits in variables, because each sweep opens a new plot.
let start = coarse_lo - 25n
let stop = coarse_lo + 25n
set lo_start = $&start
set lo_stop = $&stop
let start = coarse_hi - 25n
let stop = coarse_hi + 25n
set hi_start = $&start
set hi_stop = $&stop

* fine sweeps of 50 nA around each trip
dc ioffset $lo_start $lo_stop 0.5n
let branch_a = v(xdut.outap) - v(xdut.outan)
wrdata offset_lo.txt branch_a v(mark_lo) v(vddd)
dc ioffset $hi_start $hi_stop 0.5n
let branch_b = v(xdut.outbp) - v(xdut.outbn)
wrdata offset_hi.txt branch_b v(mark_hi) v(vddd)
.endc
.end
