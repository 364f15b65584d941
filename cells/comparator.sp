* Continuous-time comparator
.subckt comparator inp inn out nbias vdda vssa vddd vssd

* preamplifier
XM1 outn inp tail1 vssa sg13_lv_nmos w=12u l=0.25u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ 0.25u long, lower threshold than 0.13u, so the tail keeps 65 mV at ss_cold
XM2 outp inn tail1 vssa sg13_lv_nmos w=12u l=0.25u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ 0.25u long, lower threshold than 0.13u, so the tail keeps 65 mV at ss_cold
XR1 vdda outn vssa rppd w=1u l=11.3u b=0 $ 3.0 kOhm, 0.45 V drop at tt
XR2 vdda outp vssa rppd w=1u l=11.3u b=0 $ 3.0 kOhm, 0.45 V drop at tt
XM9 tail1 nbias vssa vssa sg13_lv_nmos w=60u l=0.5u ng=12 as=11.05p ad=11.05p ps=69.42u pd=69.42u $ 12 units, 300 uA at tt

* second stage
XM3 mirror outp tail2 vssa sg13_lv_nmos w=12u l=0.3u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ short for speed, wide for a low tail voltage
XM4 out2 outn tail2 vssa sg13_lv_nmos w=12u l=0.3u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u $ short for speed, wide for a low tail voltage
XM5 mirror mirror vdda vdda sg13_lv_pmos w=32u l=0.2u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u $ low gate voltage, keeps XM3 out of triode at ss_cold
XM6 out2 mirror vdda vdda sg13_lv_pmos w=32u l=0.2u ng=4 as=5.44p ad=5.44p ps=34.7u pd=34.7u $ low gate voltage, keeps XM3 out of triode at ss_cold
XM10 tail2 nbias vssa vssa sg13_lv_nmos w=80u l=0.5u ng=16 as=14.45p ad=14.45p ps=90.78u pd=90.78u $ 16 units, 400 uA at tt, slews out2 for 0.37 ns at ss_cold

* output inverters
* The first inverter supplies the gain that the second stage lacks at short channel length, so out is
* rail to rail within 0.1 mV of the trip point. The second restores the polarity.
XM7 drive out2 vssd vssd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ threshold near the second-stage balance
XM8 drive out2 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ threshold near the second-stage balance, fast falling out
XM11 out drive vssd vssd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives one buffer input
XM12 out drive vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives one buffer input
.ends comparator
