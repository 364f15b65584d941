* model: leading-edge delay of the Verilog-A channel's low comparator, fast range
.param model_range=0 thr_lo_code=27 thr_hi_code=40
.include $ROOT/benches/codes.sp

* the harness's APD pulses of 300 ps FWHM, 20 uA peaking at 1 ns and 250 uA at 5.5 ns
.param sigma={300p/2.3548} tsmall=1n tlarge=5.5n
Ismall 0 inp pwl(0 0
+ {tsmall-5*sigma} {20u*exp(-12.5)}
+ {tsmall-4.5*sigma} {20u*exp(-10.125)}
+ {tsmall-4*sigma} {20u*exp(-8)}
+ {tsmall-3.5*sigma} {20u*exp(-6.125)}
+ {tsmall-3*sigma} {20u*exp(-4.5)}
+ {tsmall-2.5*sigma} {20u*exp(-3.125)}
+ {tsmall-2*sigma} {20u*exp(-2)}
+ {tsmall-1.5*sigma} {20u*exp(-1.125)}
+ {tsmall-1*sigma} {20u*exp(-0.5)}
+ {tsmall-0.5*sigma} {20u*exp(-0.125)}
+ {tsmall} {20u}
+ {tsmall+0.5*sigma} {20u*exp(-0.125)}
+ {tsmall+1*sigma} {20u*exp(-0.5)}
+ {tsmall+1.5*sigma} {20u*exp(-1.125)}
+ {tsmall+2*sigma} {20u*exp(-2)}
+ {tsmall+2.5*sigma} {20u*exp(-3.125)}
+ {tsmall+3*sigma} {20u*exp(-4.5)}
+ {tsmall+3.5*sigma} {20u*exp(-6.125)}
+ {tsmall+4*sigma} {20u*exp(-8)}
+ {tsmall+4.5*sigma} {20u*exp(-10.125)}
+ {tsmall+5*sigma} {20u*exp(-12.5)})
Ilarge 0 inp pwl(0 0
+ {tlarge-5*sigma} {250u*exp(-12.5)}
+ {tlarge-4.5*sigma} {250u*exp(-10.125)}
+ {tlarge-4*sigma} {250u*exp(-8)}
+ {tlarge-3.5*sigma} {250u*exp(-6.125)}
+ {tlarge-3*sigma} {250u*exp(-4.5)}
+ {tlarge-2.5*sigma} {250u*exp(-3.125)}
+ {tlarge-2*sigma} {250u*exp(-2)}
+ {tlarge-1.5*sigma} {250u*exp(-1.125)}
+ {tlarge-1*sigma} {250u*exp(-0.5)}
+ {tlarge-0.5*sigma} {250u*exp(-0.125)}
+ {tlarge} {250u}
+ {tlarge+0.5*sigma} {250u*exp(-0.125)}
+ {tlarge+1*sigma} {250u*exp(-0.5)}
+ {tlarge+1.5*sigma} {250u*exp(-1.125)}
+ {tlarge+2*sigma} {250u*exp(-2)}
+ {tlarge+2.5*sigma} {250u*exp(-3.125)}
+ {tlarge+3*sigma} {250u*exp(-4.5)}
+ {tlarge+3.5*sigma} {250u*exp(-6.125)}
+ {tlarge+4*sigma} {250u*exp(-8)}
+ {tlarge+4.5*sigma} {250u*exp(-10.125)}
+ {tlarge+5*sigma} {250u*exp(-12.5)})
Vrange range 0 {model_range}
Vsupply vddd 0 {vddd}
xmodel inp 0 range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi tiap tian outap outan outbp outbn essrx_model

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
save mark_lo vddd
tran 5p 7n 0 5p
wrdata model_delay.txt v(mark_lo) v(vddd)
.endc
.end
