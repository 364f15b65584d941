* model fit: low comparator alone, at the branch output common mode, into its TDC buffer

* The harness instantiates essrx_open. This deck defines it with the bias and the low
* comparator, whose inputs are driven from tiap and tian by the sources below.
.subckt essrx_open inp inn vref range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi vdda vssa vddd vssd
+ tiap tian fbp fbn firstp firstn gmfp gmfn cmout cmgate biasamp biasgate
xbias vref nbias pbias ndac biasamp biasgate vdda vssa bias
xcmplo tiap tian mark_lo nbias vdda vssa vddd vssd comparator
xwire_nbias nbias vssa cparasitic c=60f
xwire_marklo mark_lo vssd cparasitic c=15f
.ends essrx_open

.include $ROOT/benches/harness.sp

* differential input about the branch output common mode
.param branch_cm=1.0
Vcmp_n tian 0 dc {branch_cm}
Vcmp_cm cmp_mid 0 dc {branch_cm}
* The transient ramps through the trip point at 0.25 and then at 0.5 mV/ps, about the
* slopes of the 20 uA and 250 uA pulses at branch A at the threshold at tt.
Vcmp_d tiap cmp_mid dc 0 ac 1 pwl(0 -30m 1n -30m 2n 220m 2.5n 220m 2.6n -30m 5n -30m 6n 470m)

.control
set num_threads=1

* KLU lost the operating point in the ac run at tt, so this deck takes the
* default sparse solver.
option sparse
set wr_singlescale
set wr_vecnames
save mark_lo tdc_lo vddd tiap tian xdut.xcmplo.outp xdut.xcmplo.outn

* transfer through the trip point
dc vcmp_d -5m 5m 0.04m
wrdata comparator_dc.txt v(mark_lo)

* preamplifier response 5 mV from the trip point, where the output stages rest at a rail
alter vcmp_d dc = 5m
ac dec 20 1e6 5e9
let preamp = v(xdut.xcmplo.outp) - v(xdut.xcmplo.outn)
wrdata comparator_ac.txt preamp

* delay of each ramp through the trip point to the TDC buffer's output
tran 2p 7n 0 10p
let ramp = v(tiap) - v(tian)
wrdata comparator_tran.txt ramp v(tdc_lo) v(vddd)
.endc
.end
