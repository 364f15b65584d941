* stability: Tian probes on every loop
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp

* Each probe is a zero-volt source of the harness at a loop's break point.
* These sources inject into the load side and stay at zero until altered.
Iinj_outerp 0 fbp dc 0 ac 0
Iinj_outern 0 fbn dc 0 ac 0
Iinj_innerp 0 firstp dc 0 ac 0
Iinj_innern 0 firstn dc 0 ac 0
Iinj_cm 0 cmgate dc 0 ac 0
Iinj_bias 0 biasgate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tiap tian fbp fbn gmfp gmfn firstp firstn cmout cmgate i(vprobe_outerp) i(vprobe_outern) i(vprobe_innerp) i(vprobe_innern) i(vprobe_cm) biasamp biasgate i(vprobe_bias)

* fast range
alterparam range_start = 0
alterparam range_end = 0
reset

* outer loop, fast range
alter @vprobe_outerp[acmag] = 1
alter @vprobe_outern[acmag] = 1
alter @vprobe_outern[acphase] = 180
ac dec 20 1e4 1e11
let drive = v(tiap) - v(tian)
let load = v(fbp) - v(fbn)
wrdata stab_outer_fast_v.txt drive load
alter @vprobe_outerp[acmag] = 0
alter @vprobe_outern[acmag] = 0
alter @iinj_outerp[acmag] = 1
alter @iinj_outern[acmag] = 1
alter @iinj_outern[acphase] = 180
ac dec 20 1e4 1e11
let into_drive = i(vprobe_outerp) - i(vprobe_outern)
wrdata stab_outer_fast_i.txt into_drive
alter @iinj_outerp[acmag] = 0
alter @iinj_outern[acmag] = 0

* inner loop, fast range
alter @vprobe_innerp[acmag] = 1
alter @vprobe_innern[acmag] = 1
alter @vprobe_innern[acphase] = 180
ac dec 20 1e4 1e11
let drive = v(gmfp) - v(gmfn)
let load = v(firstp) - v(firstn)
wrdata stab_inner_fast_v.txt drive load
alter @vprobe_innerp[acmag] = 0
alter @vprobe_innern[acmag] = 0
alter @iinj_innerp[acmag] = 1
alter @iinj_innern[acmag] = 1
alter @iinj_innern[acphase] = 180
ac dec 20 1e4 1e11
let into_drive = i(vprobe_innerp) - i(vprobe_innern)
wrdata stab_inner_fast_i.txt into_drive
alter @iinj_innerp[acmag] = 0
alter @iinj_innern[acmag] = 0

* cm loop, fast range
alter @vprobe_cm[acmag] = 1
ac dec 20 1e4 1e11
let drive = v(cmout)
let load = v(cmgate)
wrdata stab_cm_fast_v.txt drive load
alter @vprobe_cm[acmag] = 0
alter @iinj_cm[acmag] = 1
ac dec 20 1e4 1e11
let into_drive = i(vprobe_cm)
wrdata stab_cm_fast_i.txt into_drive
alter @iinj_cm[acmag] = 0

* slow range
alterparam range_start = 1
alterparam range_end = 1
reset

* outer loop, slow range
alter @vprobe_outerp[acmag] = 1
alter @vprobe_outern[acmag] = 1
alter @vprobe_outern[acphase] = 180
ac dec 20 1e4 1e11
let drive = v(tiap) - v(tian)
let load = v(fbp) - v(fbn)
wrdata stab_outer_slow_v.txt drive load
alter @vprobe_outerp[acmag] = 0
alter @vprobe_outern[acmag] = 0
alter @iinj_outerp[acmag] = 1
alter @iinj_outern[acmag] = 1
alter @iinj_outern[acphase] = 180
ac dec 20 1e4 1e11
let into_drive = i(vprobe_outerp) - i(vprobe_outern)
wrdata stab_outer_slow_i.txt into_drive
alter @iinj_outerp[acmag] = 0
alter @iinj_outern[acmag] = 0

* inner loop, slow range
alter @vprobe_innerp[acmag] = 1
alter @vprobe_innern[acmag] = 1
alter @vprobe_innern[acphase] = 180
ac dec 20 1e4 1e11
let drive = v(gmfp) - v(gmfn)
let load = v(firstp) - v(firstn)
wrdata stab_inner_slow_v.txt drive load
alter @vprobe_innerp[acmag] = 0
alter @vprobe_innern[acmag] = 0
alter @iinj_innerp[acmag] = 1
alter @iinj_innern[acmag] = 1
alter @iinj_innern[acphase] = 180
ac dec 20 1e4 1e11
let into_drive = i(vprobe_innerp) - i(vprobe_innern)
wrdata stab_inner_slow_i.txt into_drive
alter @iinj_innerp[acmag] = 0
alter @iinj_innern[acmag] = 0

* cm loop, slow range
alter @vprobe_cm[acmag] = 1
ac dec 20 1e4 1e11
let drive = v(cmout)
let load = v(cmgate)
wrdata stab_cm_slow_v.txt drive load
alter @vprobe_cm[acmag] = 0
alter @iinj_cm[acmag] = 1
ac dec 20 1e4 1e11
let into_drive = i(vprobe_cm)
wrdata stab_cm_slow_i.txt into_drive
alter @iinj_cm[acmag] = 0

* bias opamp loop; its probe runs from the opamp output (+) to the gates
alter @vprobe_bias[acmag] = 1
ac dec 20 1e2 1e11
let drive = v(biasamp)
let load = v(biasgate)
wrdata stab_bias_v.txt drive load
alter @vprobe_bias[acmag] = 0
alter @iinj_bias[acmag] = 1
ac dec 20 1e2 1e11
let into_drive = -i(vprobe_bias)
wrdata stab_bias_i.txt into_drive
alter @iinj_bias[acmag] = 0
.endc
.end
