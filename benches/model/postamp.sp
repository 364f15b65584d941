* model fit: post-amplifier alone, driven at the TIA's output common mode, loaded by its DACs and comparators

* The harness instantiates essrx_open. This deck defines it without the TIA, so the
* post-amplifier input is driven from tiap and tian by the sources below.
.subckt essrx_open inp inn vref range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi vdda vssa vddd vssd
+ tiap tian fbp fbn firstp firstn gmfp gmfn cmout cmgate biasamp biasgate
xbias vref nbias pbias ndac biasamp biasgate vdda vssa bias
xpost tiap tian outap outan outbp outbn nbias vdda vssa postamp
xdaclo dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6 busy outap outan ndac vddd vssd vssa dac
xdachi dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6 busy outbp outbn ndac vddd vssd vssa dac
xcmplo outap outan mark_lo nbias vdda vssa vddd vssd comparator
xcmphi outbp outbn mark_hi nbias vdda vssa vddd vssd comparator
xwire_outap outap vssa cparasitic c=8f
xwire_outan outan vssa cparasitic c=8f
xwire_outbp outbp vssa cparasitic c=8f
xwire_outbn outbn vssa cparasitic c=8f
xwire_nbias nbias vssa cparasitic c=60f
xwire_ndac ndac vssa cparasitic c=30f
Itestp 0 outap dc 0 ac 0
Itestn 0 outan dc 0 ac 0
.ends essrx_open

.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp

* differential drive at the TIA's output common mode
.param tia_cm=0.7
Vdrivep tiap 0 dc {tia_cm} ac 0.5
Vdriven tian 0 dc {tia_cm} ac 0.5 180
.csparam code_high={vddd}

.control
set num_threads=1

* KLU found the operating point of op but lost it in each ac at tt, so this deck
* takes the default sparse solver.
option sparse
set wr_singlescale
set wr_vecnames
save tiap tian xdut.outap xdut.outan

* branch A at the held codes
op
let branch_cm = (v(xdut.outap) + v(xdut.outan)) / 2
echo "branch_cm = $&branch_cm"

* gain of branch A
ac dec 20 1e6 5e9
let gain = (v(xdut.outap) - v(xdut.outan)) / (v(tiap) - v(tian))
wrdata postamp_ac.txt gain

* differential output resistance of branch A
alter vdrivep acmag = 0
alter vdriven acmag = 0
alter @i.xdut.itestp[acmag] = 0.5
alter @i.xdut.itestn[acmag] = 0.5
alter @i.xdut.itestn[acphase] = 180
ac lin 1 1e6 1e6
let branch_rout = real(v(xdut.outap) - v(xdut.outan))
echo "branch_rout = $&branch_rout"

* low DAC at code 0 and 127
foreach bit 0 1 2 3 4 5 6
  alter vdlo$bit dc = 0
end
op
let branch_code0 = v(xdut.outap) - v(xdut.outan)
echo "branch_code0 = $&branch_code0"
foreach bit 0 1 2 3 4 5 6
  alter vdlo$bit dc = $&code_high
end
op
let branch_code127 = v(xdut.outap) - v(xdut.outan)
echo "branch_code127 = $&branch_code127"
.endc
.end
