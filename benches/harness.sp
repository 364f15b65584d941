* essrx bench harness

* defaults, which a bench overrides after its include
.param supply_v0={vdd} supply_ramp=1n
.param range_start=0 range_end=0 range_switch=1 range_return=2
.param thr_lo_code=0 thr_hi_code=0

* supplies through their feed resistance
Vsupa supa 0 pwl(0 {supply_v0} {supply_ramp} {vdd})
Vsupd supd 0 pwl(0 {supply_v0*vddd/vdd} {supply_ramp} {vddd})
Rsupa supa vdda 0.5
Rsupd supd vddd 0.5
Rgnda vssa 0 0.5
Rgndd vssd 0 0.5

* bench reference
Vvref vref_source 0 0.6
Rvref vref_source vref 1k

* APD on inp, matching dummy on inn
Capd inp 0 0.5p
Cdummy inn 0 0.5p

* input pads: the kit's analog pad cell with its clamps on a 3.3 V iovdd
* The TIA sits on the cell's pad node, because padres lies behind the secondary
* protection's series rppd, which would put a pole near 230 MHz. The cell's rppd
* bodies are on the kit's global substrate node.
.global sub!
Vsub sub! 0 0
* iovdd ramps with the core supplies, as the supply ramp parameters give
Viovdd iovdd 0 pwl(0 {3.3*supply_v0/vdd} {supply_ramp} 3.3)
xpadcell_p 0 vdda 0 iovdd inp padres_p sg13g2_IOPadAnalog
xpadcell_n 0 vdda 0 iovdd inn padres_n sg13g2_IOPadAnalog
Rpadres_p padres_p 0 1g
Rpadres_n padres_n 0 1g

* bond pads, 80 um of TopMetal2 over substrate
* The kit's bondpad model carries no capacitance, so 3.23 aF/um2 and 31.2 aF/um
* from the kit's extraction rules give about 31 fF each.
xbond_p inp 0 cparasitic c=31f
xbond_n inn 0 cparasitic c=31f

* APD photocurrent: Gaussian of the given FWHM, sampled every half sigma
.subckt apd_pulse node params: peak=20u tpk=10n fwhm=300p
.param sigma={fwhm/2.3548}
Iphoto 0 node pwl(0 0
+ {tpk-5*sigma} {peak*exp(-12.5)}
+ {tpk-4.5*sigma} {peak*exp(-10.125)}
+ {tpk-4*sigma} {peak*exp(-8)}
+ {tpk-3.5*sigma} {peak*exp(-6.125)}
+ {tpk-3*sigma} {peak*exp(-4.5)}
+ {tpk-2.5*sigma} {peak*exp(-3.125)}
+ {tpk-2*sigma} {peak*exp(-2)}
+ {tpk-1.5*sigma} {peak*exp(-1.125)}
+ {tpk-1*sigma} {peak*exp(-0.5)}
+ {tpk-0.5*sigma} {peak*exp(-0.125)}
+ {tpk} {peak}
+ {tpk+0.5*sigma} {peak*exp(-0.125)}
+ {tpk+1*sigma} {peak*exp(-0.5)}
+ {tpk+1.5*sigma} {peak*exp(-1.125)}
+ {tpk+2*sigma} {peak*exp(-2)}
+ {tpk+2.5*sigma} {peak*exp(-3.125)}
+ {tpk+3*sigma} {peak*exp(-4.5)}
+ {tpk+3.5*sigma} {peak*exp(-6.125)}
+ {tpk+4*sigma} {peak*exp(-8)}
+ {tpk+4.5*sigma} {peak*exp(-10.125)}
+ {tpk+5*sigma} {peak*exp(-12.5)})
.ends apd_pulse

* range pin, switched to range_end and back to range_start
Vrange range_source 0 pwl(0 {range_start*vdd} {range_switch} {range_start*vdd} {range_switch+100p} {range_end*vdd}
+ {range_return} {range_end*vdd} {range_return+100p} {range_start*vdd})
Rrange range_source range 50

* the channel, with its loops joined through zero-volt probes
xdut inp inn vref range
+ dlo0 dlo1 dlo2 dlo3 dlo4 dlo5 dlo6
+ dhi0 dhi1 dhi2 dhi3 dhi4 dhi5 dhi6
+ busy mark_lo mark_hi vdda vssa vddd vssd
+ tiap tian fbp fbn firstp firstn gmfp gmfn cmout cmgate biasamp biasgate essrx_open

* loop probes, which the stability bench drives and every other bench leaves at zero
Vprobe_outerp fbp tiap 0
Vprobe_outern fbn tian 0
Vprobe_innerp firstp gmfp 0
Vprobe_innern firstn gmfn 0
Vprobe_cm cmgate cmout 0
Vprobe_bias biasamp biasgate 0

* Start the operating-point search near the bias point. At ss, -40 C and 1.08 V with bcs
* passives, Newton's iterations from zero found no fast-range point although the slow-range
* point, which is the same, was found; any nodeset of the bias lines leads to it.
.nodeset v(xdut.nbias)=0.45 v(xdut.pbias)=0.6

* Start the TIA's stage-one nodes near their level at tt. On the core drawn with shielded range
* tracks and the input clamp, KLU found no fast-range point at ss_cold from the other nodesets
* alone (gmin and source stepping failed). With nodesets of the inputs and outputs as well, the
* default solver lost the slow-range point at ss_cold_bcs (note "Operating point of the redrawn core").
.nodeset v(firstp)=0.9 v(firstn)=0.9

* Start the clamp's shunt gates off. With the 800 Ohm gate resistors neither solver found the
* slow-range point at ss_cold or ss_cold_bcs without it (note "Width of mark_lo above the clamp's onset").
.nodeset v(xdut.xtia.clampp)=0 v(xdut.xtia.clampn)=0

* Start each DAC's switch level near its value, so that the replica loop of each DAC leaves
* its state with no current. Without it, the calibration and offset benches found no point
* for some mismatch samples at ss_cold, and the function bench none at ss_cold once the
* branch loads were lengthened (gmin and source stepping failed, and the transient fallback
* ran for over 20 minutes); with it, gmin stepping completes.
.nodeset v(xdut.xdaclo.von)=0.9 v(xdut.xdachi.von)=0.9

* Shunt every node to ground through 1 TOhm, a convergence aid for the operating point.
* Without it, ngspice found none for the startup bench at ss_cold, nor for one mismatch
* sample of the calibration bench there.
.options rshunt=1e12

* The matrix solver is chosen by each configuration's [spice] options (KLU or the default
* sparse solver), because neither finds every operating point at the cold slow corners
* (note "No operating point at ss, -40 C, 1.08 V with bcs passives").

* TDC inputs: the kit's buffer and 50 fF
Vsuptdc suptdc 0 {vddd}
xtdc_lo tdc_lo mark_lo suptdc 0 sg13g2_buf_1
xtdc_hi tdc_hi mark_hi suptdc 0 sg13g2_buf_1
Ctdc_lo tdc_lo 0 50f
Ctdc_hi tdc_hi 0 50f
