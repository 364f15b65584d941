* model fit: TIA alone, loaded by the post-amplifier input, with the harness's input network

* The harness instantiates essrx_open. This deck defines it with the bias, the TIA and the
* post-amplifier as its load only; the harness's nodesets of the DAC switch levels then
* name no node and are ignored.
.subckt essrx_open inp inn vref range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi vdda vssa vddd vssd
+ tiap tian fbp fbn firstp firstn gmfp gmfn cmout cmgate biasamp biasgate
xbias vref nbias pbias ndac biasamp biasgate vdda vssa bias
xtia inp inn tiap tian fbp fbn firstp firstn gmfp gmfn cmout cmgate range nbias pbias vdda vssa tia
xpost tiap tian outap outan outbp outbn nbias vdda vssa postamp
xwire_tiap tiap vssa cparasitic c=10f
xwire_tian tian vssa cparasitic c=10f
xwire_nbias nbias vssa cparasitic c=60f
xwire_pbias pbias vssa cparasitic c=20f
.ends essrx_open

.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp

Iapd 0 inp dc 0 ac 1

* span of the DC sweep (dc_span, from the bench), 10 steps each way
.csparam dc_span={dc_span}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tiap tian

* output common mode at zero input
op
let tia_cm = (v(tiap) + v(tian)) / 2
echo "tia_cm = $&tia_cm"

* transimpedance
ac dec 20 1e6 3e9
let zt = v(tiap) - v(tian)
wrdata tia_ac.txt zt

* output limiting over a large input current
let dc_low = -dc_span
let dc_step = dc_span / 10
dc iapd $&dc_low $&dc_span $&dc_step
let vod = v(tiap) - v(tian)
wrdata tia_dc.txt vod
.endc
.end
