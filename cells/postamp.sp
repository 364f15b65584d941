* post-amplifier
.subckt postamp inp inn outap outan outbp outbn nbias vdda vssa

* Both stages are source-degenerated between split tails, so each gain leans on a ratio of rppd
* units and the constant-gm reference's gm error (about 11% per stage at ss_hot and ff_cold) is
* roughly halved. The degeneration units are rppd of w=2u l=9u like the branch load, so the ratio
* also holds at the resistor corners.

* stage one
XM1 midn inp tail1p vssa sg13_lv_nmos w=112u l=0.4u ng=28 as=20.4p ad=19.04p ps=130.2u pd=121.52u $ 165 uA near weak inversion; l=0.4u and four times the area of l=0.2u cut the offset that 2 nm of length and the threshold give
XM2 midp inn tail1n vssa sg13_lv_nmos w=112u l=0.4u ng=28 as=20.4p ad=19.04p ps=130.2u pd=121.52u $ matched to XM1
XM3 tail1p nbias vssa vssa sg13_lv_nmos w=35u l=0.5u ng=7 as=8.5p ad=5.1p ps=53.4u pd=32.04u $ 7 units, 175 uA at tt
XM4 tail1n nbias vssa vssa sg13_lv_nmos w=35u l=0.5u ng=7 as=8.5p ad=5.1p ps=53.4u pd=32.04u $ 7 units, separate from XM3 for independent mismatch
XR5 tail1p tail1n vssa rppd w=2u l=9.0u b=0 $ three load units in parallel, 400 Ohm, gm times 200 Ohm near 0.6
XR6 tail1p tail1n vssa rppd w=2u l=9.0u b=0 $ degeneration unit
XR7 tail1p tail1n vssa rppd w=2u l=9.0u b=0 $ degeneration unit

* stage-one loads
XR1 top midn vssa rppd w=2u l=11.65u b=0 $ 1.5 kOhm, stage gain 2.35 and 0.27 V drop at tt
XR2 top midp vssa rppd w=2u l=11.65u b=0 $ matched to XR1

* load top, tapped for the cascode gate
XR3 cascode top vssa rppd w=4u l=1.05u b=0 $ 90 Ohm, keeps the stage-two tails 40 mV out of triode at ss_hot
XR4 vdda cascode vssa rppd w=4u l=2.85u b=0 $ 190 Ohm, cascode gate 65 mV below vdda at tt

* The stage-two pairs are cascoded so that the DAC current sees the load alone.
* branch a, low comparator
XMa1 drainan midp tailap vssa sg13_lv_nmos w=48u l=0.2u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u $ 225 uA, gm about 3.5 mS against 300 Ohm of degeneration; 4u fingers keep the stage-one load low
XMa2 drainap midn tailan vssa sg13_lv_nmos w=48u l=0.2u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u $ matched to the other pair device
XMa3 outan cascode drainan vssa sg13_lv_nmos w=36u l=0.3u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u $ l=0.3u for output resistance, width for 225 uA with 50 mV headroom at ss_hot
XMa4 outap cascode drainap vssa sg13_lv_nmos w=36u l=0.3u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u $ matched to the other cascode
XMa5 tailap nbias vssa vssa sg13_lv_nmos w=45u l=0.5u ng=9 as=10.2p ad=6.8p ps=64.08u pd=42.72u $ 9 units, output common mode vdda - 0.21 V at ss_cold with the DAC current
XMa6 tailan nbias vssa vssa sg13_lv_nmos w=45u l=0.5u ng=9 as=10.2p ad=6.8p ps=64.08u pd=42.72u $ 9 units, matched to XMa5
XRa3 tailap tailan vssa rppd w=2u l=9.0u b=0 $ two load units in parallel, 600 Ohm, the load ratio sets the gain
XRa4 tailap tailan vssa rppd w=2u l=9.0u b=0 $ degeneration unit
XRa1 vdda outap vssa rppd w=2u l=9.14u b=0 $ 1.22 kOhm, 1.3 percent above a 25th of the DAC reference to make up the DAC current that the branch output resistance takes, which centres the DAC step at tt
XRa2 vdda outan vssa rppd w=2u l=9.14u b=0 $ matched load
XCa1 outap vssa cparasitic c=10f $ wire to comparator and DAC
XCa2 outan vssa cparasitic c=10f $ wire to comparator and DAC

* branch b, high comparator
XMb1 drainbn midp tailbp vssa sg13_lv_nmos w=48u l=0.2u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u $ 225 uA, gm about 3.5 mS against 300 Ohm of degeneration; 4u fingers keep the stage-one load low
XMb2 drainbp midn tailbn vssa sg13_lv_nmos w=48u l=0.2u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u $ matched to the other pair device
XMb3 outbn cascode drainbn vssa sg13_lv_nmos w=36u l=0.3u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u $ l=0.3u for output resistance, width for 225 uA with 50 mV headroom at ss_hot
XMb4 outbp cascode drainbp vssa sg13_lv_nmos w=36u l=0.3u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u $ matched to the other cascode
XMb5 tailbp nbias vssa vssa sg13_lv_nmos w=45u l=0.5u ng=9 as=10.2p ad=6.8p ps=64.08u pd=42.72u $ 9 units, output common mode vdda - 0.21 V at ss_cold with the DAC current
XMb6 tailbn nbias vssa vssa sg13_lv_nmos w=45u l=0.5u ng=9 as=10.2p ad=6.8p ps=64.08u pd=42.72u $ 9 units, matched to XMb5
XRb3 tailbp tailbn vssa rppd w=2u l=9.0u b=0 $ two load units in parallel, 600 Ohm, the load ratio sets the gain
XRb4 tailbp tailbn vssa rppd w=2u l=9.0u b=0 $ degeneration unit
XRb1 vdda outbp vssa rppd w=2u l=9.14u b=0 $ 1.22 kOhm, 1.3 percent above a 25th of the DAC reference to make up the DAC current that the branch output resistance takes, which centres the DAC step at tt
XRb2 vdda outbn vssa rppd w=2u l=9.14u b=0 $ matched load
XCb1 outbp vssa cparasitic c=10f $ wire to comparator and DAC
XCb2 outbn vssa cparasitic c=10f $ wire to comparator and DAC
.ends
