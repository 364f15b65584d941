* Bias references
.subckt bias vref nbias pbias ndac amp gate vdda vssa

* constant-gm core
XMN1 nbias nbias vssa vssa sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ nbias unit, same device as every tail unit
XMN2 pbias nbias degen vssa sg13_lv_nmos w=20u l=0.5u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u $ four units, sets gm of XMN1 near 1/R
XMP1 pbias pbias vdda vdda sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ pbias unit
XMP2 nbias pbias vdda vdda sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ mirrors one unit into XMN1
XR1 degen vssa vssa rppd w=1u l=13.48u b=0 $ 3.4 kOhm, 25 uA unit at tt

* start-up
XMS1 kick vssa vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, about 1 uA
XMS2 kick nbias vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds kick low once nbias is up
XMS3 pbias kick vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls pbias down from the zero-current state

* opamp bias
XR2 vdda opbias vssa rppd w=0.5u l=300u b=0 $ 156 kOhm, 5.2 uA at tt
XMN3 opbias opbias vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opamp bias diode
XMN4 tail opbias vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opamp tail, 1:1

* opamp
XMN5 mirror force tail vssa sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion at 0.6 V input
XMN6 amp vref tail vssa sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion at 0.6 V input
XMP3 mirror mirror vdda vdda sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same current density as XMP5, no systematic offset
XMP4 amp mirror vdda vdda sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ same current density as XMP5, no systematic offset
XC1 gate vdda cap_cmim w=36u l=36u $ 1.9 pF dominant pole, 61 degrees at ff_cold

* DAC reference
XMP5 force gate vdda vdda sg13_lv_pmos w=24u l=2u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u $ 20 uA pass device, wide so that its gate stays above the opamp tail at ss_hot
XMP6 copy gate vdda vdda sg13_lv_pmos w=24u l=2u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u $ copies the 20 uA into XMN7
XR4 copy ndac vssa rppd w=1u l=62u b=0 $ drops about 0.3 V so that XMP6 sees the drain voltage of XMP5
XR3 force vssa vssa rppd w=1u l=116.5u b=0 $ 30 kOhm, 0.6 V gives 20 uA
XMN7 ndac ndac vssa vssa sg13_lv_nmos w=32u l=2u ng=32 as=5.78p ad=5.44p ps=45.56u pd=42.88u $ 32 DAC units, 1 um fingers like every DAC cell
.ends bias
