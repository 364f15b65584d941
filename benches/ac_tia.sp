* ac_tia: fast-range transimpedance of the TIA core into the post-amplifier input
.include $ROOT/cells/tia.sp
.include $ROOT/cells/postamp.sp
.include $ROOT/cells/bias.sp

* supplies through their feed resistance
Vsupa supa 0 {vdd}
Rsupa supa vdda 0.5
Rgnda vssa 0 0.5

* bench reference
Vvref vref_source 0 0.6
Rvref vref_source vref 1k

* APD and pad on inp, matching dummy on inn
Iapd 0 inp dc 0 ac 1
Capd inp 0 0.5p
xpad_p inp 0 cparasitic c=0.2p
Cdummy inn 0 0.5p
xpad_n inn 0 cparasitic c=0.2p

* range pin low selects the fast range
Vrange range_source 0 0
Rrange range_source range 50

* the core with its loops joined, the bias and the post-amplifier as its load
xbias vref nbias pbias ndac biasgate biasgate vdda vssa bias
xtia inp inn tiap tian tiap tian firstp firstn firstp firstn cmgate cmgate range nbias pbias vdda vssa tia
xpost tiap tian outap outan outbp outbn nbias vdda vssa postamp
xwire_tiap tiap vssa cparasitic c=10f $ 100 um of Metal2 to the post-amplifier
xwire_tian tian vssa cparasitic c=10f $ 100 um of Metal2 to the post-amplifier

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tiap tian
ac dec 40 1e6 10e9
let zt = v(tiap) - v(tian)
wrdata ac_tia.txt zt
.endc
.end
