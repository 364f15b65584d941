* essrx receiver channel
.subckt essrx inp inn vref range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi vdda vssa vddd vssd

* join the loop-break pins of the TIA and the bias opamp
xchannel inp inn vref range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi vdda vssa vddd vssd
+ tiap tian tiap tian firstp firstn firstp firstn cmgate cmgate biasgate biasgate essrx_open
.ends essrx

* The channel with the loops of the TIA and the bias opamp open at its pins, for the benches' loop probes
.subckt essrx_open inp inn vref range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi vdda vssa vddd vssd
+ tiap tian fbp fbn firstp firstn gmfp gmfn cmout cmgate biasamp biasgate

* bias
xbias vref nbias pbias ndac biasamp biasgate vdda vssa bias

* transimpedance amplifier
xtia inp inn tiap tian fbp fbn firstp firstn gmfp gmfn cmout cmgate range nbias pbias vdda vssa tia

* post-amplifier, branch A to the low comparator, branch B to the high one
xpost tiap tian outap outan outbp outbn nbias vdda vssa postamp

* threshold DACs at the branch outputs
xdaclo dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6 busy outap outan ndac vddd vssd vssa dac
xdachi dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6 busy outbp outbn ndac vddd vssd vssa dac

* comparators
xcmplo outap outan mark_lo nbias vdda vssa vddd vssd comparator
xcmphi outbp outbn mark_hi nbias vdda vssa vddd vssd comparator

* estimated wire loads
xwire_tiap tiap vssa cparasitic c=10f $ 100 um of Metal2 to the post-amplifier
xwire_tian tian vssa cparasitic c=10f $ 100 um of Metal2 to the post-amplifier
xwire_outap outap vssa cparasitic c=8f $ 80 um to the low comparator and its DAC
xwire_outan outan vssa cparasitic c=8f $ 80 um to the low comparator and its DAC
xwire_outbp outbp vssa cparasitic c=8f $ 80 um to the high comparator and its DAC
xwire_outbn outbn vssa cparasitic c=8f $ 80 um to the high comparator and its DAC
xwire_nbias nbias vssa cparasitic c=60f $ bias line along every block, about 600 um
xwire_pbias pbias vssa cparasitic c=20f $ bias line to the TIA, about 200 um
xwire_ndac ndac vssa cparasitic c=30f $ bias line to both DACs, about 300 um
xwire_marklo mark_lo vssd cparasitic c=15f $ route to the output pin
xwire_markhi mark_hi vssd cparasitic c=15f $ route to the output pin
xwire_busy busy vssd cparasitic c=10f $ route from the logic to both DACs
.ends essrx_open
