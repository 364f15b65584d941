* model: transimpedance of the Verilog-A channel at branch A
.param model_range=0 thr_lo_code=0 thr_hi_code=0
.include $ROOT/benches/codes.sp

Iapd 0 inp dc 0 ac 1
Vrange range 0 {model_range}
xmodel inp 0 range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi tiap tian outap outan outbp outbn essrx_model

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
save outap outan
ac dec 40 1e5 10e9
let zt = v(outap) - v(outan)
wrdata model_ac.txt zt
.endc
.end
