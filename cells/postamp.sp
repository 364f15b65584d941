* post-amplifier
.subckt postamp inp inn outap outan outbp outbn nbias vdda vssa

* stage one
XM1 midn inp tail1 vssa sg13_lv_nmos w=36u l=0.2u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u $ 90 uA in weak inversion, so a 0.65 V input leaves the tail 50 mV at ss_hot; l=0.2u avoids the Vth rise at 0.13u
XM2 midp inn tail1 vssa sg13_lv_nmos w=36u l=0.2u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u $ matched to XM1
XM3 tail1 nbias vssa vssa sg13_lv_nmos w=35u l=0.5u ng=7 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ 7 units, 175 uA at tt
* loads
XR1 top midn vssa rppd w=2u l=9.9u b=0 $ 1.3 kOhm, stage gain 2.07 and a 1.6 GHz pole at tt
XR2 top midp vssa rppd w=2u l=9.9u b=0 $ matched to XR1
* load top, tapped for the cascode gate
XR3 cascode top vssa rppd w=4u l=3.65u b=0 $ 250 Ohm, holds the stage-two pair drains 0.2 V above their sources
XR4 vdda cascode vssa rppd w=4u l=5.9u b=0 $ 390 Ohm, cascode gate 70 mV below vdda at tt

* The stage-two pairs are cascoded so that the DAC current sees the load alone.
* branch a, low comparator
XMa1 drainan midp taila vssa sg13_lv_nmos w=14u l=0.2u ng=4 as=3.57p ad=2.38p ps=23.04u pd=15.36u $ 180 uA, gm 2 mS for a branch gain of 2.2; 3.5u fingers keep the stage-one load low
XMa2 drainap midn taila vssa sg13_lv_nmos w=14u l=0.2u ng=4 as=3.57p ad=2.38p ps=23.04u pd=15.36u $ matched to the other pair device
XMa3 outan cascode drainan vssa sg13_lv_nmos w=28u l=0.3u ng=4 as=7.14p ad=4.76p ps=44.04u pd=29.36u $ l=0.3u for output resistance, width for 50 mV headroom at ss_hot
XMa4 outap cascode drainap vssa sg13_lv_nmos w=28u l=0.3u ng=4 as=7.14p ad=4.76p ps=44.04u pd=29.36u $ matched to the other cascode
XMa5 taila nbias vssa vssa sg13_lv_nmos w=65u l=0.5u ng=13 as=11.9p ad=11.9p ps=74.76u pd=74.76u $ 13 units, output common mode vdda - 0.27 V at tt with the DAC current
XRa1 vdda outap vssa rppd w=2u l=9.0u b=0 $ 1.2 kOhm, sets the DAC step with the 30 kOhm reference of the same width
XRa2 vdda outan vssa rppd w=2u l=9.0u b=0 $ matched load
XCa1 outap vssa cparasitic c=10f $ wire to comparator and DAC
XCa2 outan vssa cparasitic c=10f $ wire to comparator and DAC

* branch b, high comparator
XMb1 drainbn midp tailb vssa sg13_lv_nmos w=14u l=0.2u ng=4 as=3.57p ad=2.38p ps=23.04u pd=15.36u $ 180 uA, gm 2 mS for a branch gain of 2.2; 3.5u fingers keep the stage-one load low
XMb2 drainbp midn tailb vssa sg13_lv_nmos w=14u l=0.2u ng=4 as=3.57p ad=2.38p ps=23.04u pd=15.36u $ matched to the other pair device
XMb3 outbn cascode drainbn vssa sg13_lv_nmos w=28u l=0.3u ng=4 as=7.14p ad=4.76p ps=44.04u pd=29.36u $ l=0.3u for output resistance, width for 50 mV headroom at ss_hot
XMb4 outbp cascode drainbp vssa sg13_lv_nmos w=28u l=0.3u ng=4 as=7.14p ad=4.76p ps=44.04u pd=29.36u $ matched to the other cascode
XMb5 tailb nbias vssa vssa sg13_lv_nmos w=65u l=0.5u ng=13 as=11.9p ad=11.9p ps=74.76u pd=74.76u $ 13 units, output common mode vdda - 0.27 V at tt with the DAC current
XRb1 vdda outbp vssa rppd w=2u l=9.0u b=0 $ 1.2 kOhm, sets the DAC step with the 30 kOhm reference of the same width
XRb2 vdda outbn vssa rppd w=2u l=9.0u b=0 $ matched load
XCb1 outbp vssa cparasitic c=10f $ wire to comparator and DAC
XCb2 outbn vssa cparasitic c=10f $ wire to comparator and DAC
.ends
