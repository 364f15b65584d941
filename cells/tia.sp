* TIA core
.subckt tia inp inn outp outn fbp fbn firstp firstn gmfp gmfn cmout cmgate range nbias pbias vdda vssa

* The three TIA loops are opened at pin pairs (outp-fbp, firstp-gmfp, cmout-cmgate), which
* the level above joins, so a bench can break each loop with a probe and no ideal element
* sits inside the drawn core.

* input pair
XM1p firstn inp tail1 vssa sg13_lv_nmos w=128u l=0.2u ng=16 as=23.12p ad=23.12p ps=141.8u pd=141.8u $ 1.15 mA each, moderate inversion for gm, low vgs for the tail
XM1n firstp inn tail1 vssa sg13_lv_nmos w=128u l=0.2u ng=16 as=23.12p ad=23.12p ps=141.8u pd=141.8u $ 1.15 mA each, moderate inversion for gm, low vgs for the tail
XM1t tail1 nbias vssa vssa sg13_lv_nmos w=400u l=0.5u ng=40 as=69.7p ad=69.7p ps=423.9u pd=423.9u $ 80 units, 2 mA

* first stage load
* The pmos sources carry most of the drain current, so the resistors drop about
* 0.3 V at tt: low enough that stage two keeps its tail out of triode at ss_hot,
* high enough that its pair stays out of triode at ff, -40 C, 1.32 V.
XP1p firstp pbias vdda vdda sg13_lv_pmos w=300u l=0.5u ng=30 as=52.7p ad=52.7p ps=320.54u pd=320.54u $ 30 units of the pbias device, 0.69 mA at tt; the 0.44 mA left to the resistor keeps stage two out of triode at ff, -40 C, 1.32 V
XP1n firstn pbias vdda vdda sg13_lv_pmos w=300u l=0.5u ng=30 as=52.7p ad=52.7p ps=320.54u pd=320.54u $ 30 units of the pbias device, 0.69 mA at tt; the 0.44 mA left to the resistor keeps stage two out of triode at ff, -40 C, 1.32 V
XR1p vdda firstp vssa rppd w=4u l=10.16u b=0 $ 670 Ohm, 0.44 mA at tt, sets the stage one common mode
XR1n vdda firstn vssa rppd w=4u l=10.16u b=0 $ 670 Ohm, 0.44 mA at tt, sets the stage one common mode

* second stage
XM2p outn firstp tail2 vssa sg13_lv_nmos w=96u l=0.2u ng=12 as=17.68p ad=17.68p ps=108.4u pd=108.4u $ 1 mA each, 8 um fingers for a low vgs
XM2n outp firstn tail2 vssa sg13_lv_nmos w=96u l=0.2u ng=12 as=17.68p ad=17.68p ps=108.4u pd=108.4u $ 1 mA each, 8 um fingers for a low vgs
XM2t tail2 nbias vssa vssa sg13_lv_nmos w=400u l=0.5u ng=40 as=69.7p ad=69.7p ps=423.9u pd=423.9u $ 80 units, 2 mA for stage-two gm
XR2p vdda outp vssa rppd w=2u l=7.51u b=0 $ 1 kOhm, 0.45 mA at tt
XR2n vdda outn vssa rppd w=2u l=7.51u b=0 $ 1 kOhm, 0.45 mA at tt

* gmf feedback pair
* The outer loop is limited by the core gain, which the gmf pair lowers, so the pair is
* kept light. Its current was chosen from a sweep at tt (doc/notes/tia-gmf-sweep.md).
XMfp gmfp outp tailf vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 6 uA each, 0.14 mS
XMfn gmfn outn tailf vssa sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 6 uA each, 0.14 mS
XMft tailf nbias vssa vssa sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half a unit, 12 uA, the point of most margin in the gmf sweep

* common-mode sense and reference
* The reference is an input-pair replica over 0.25 V, so the input tail keeps its headroom
* while the threshold moves with corner.
XRsp outp cmsense vssa rppd w=1u l=38.64u b=0 $ 10 kOhm, keeps the sense pole clear of the loop crossover
XRsn outn cmsense vssa rppd w=1u l=38.64u b=0 $ 10 kOhm, keeps the sense pole clear of the loop crossover
XMrp cmref pbias vdda vdda sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one pbias unit, 25 uA
XMrn cmref cmref replica vssa sg13_lv_nmos w=3.2u l=0.2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ input device density at 25 uA
XRr replica vssa vssa rppd w=1u l=38.64u b=0 $ 10 kOhm, 0.25 V for the input tail

* common-mode feedback amplifier
XM3a cmdiode cmsense tail3 vssa sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 25 uA each, high vgs so the tail sits low and cmout can swing down
XM3b cmout cmref tail3 vssa sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 25 uA each, high vgs so the tail sits low and cmout can swing down
XM3t tail3 nbias vssa vssa sg13_lv_nmos w=10u l=0.5u ng=2 as=2.55p ad=2.55p ps=16.02u pd=16.02u $ 2 units, 50 uA
XM4a cmdiode cmdiode vdda vdda sg13_lv_pmos w=8u l=0.2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror unit
XM4b cmout cmdiode vdda vdda sg13_lv_pmos w=8u l=0.2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror unit
XCcm vdda cmgate cap_cmim w=12u l=12u $ 218 fF, common-mode loop dominant pole

* common-mode current sources
XM5p outp cmgate vdda vdda sg13_lv_pmos w=240u l=0.2u ng=15 as=43.52p ad=43.52p ps=261.44u pd=261.44u $ 16 um fingers, as the loop sets its gate and no mirror needs them equal to a unit; carries the stage-two current that the load resistors leave, up to 0.75 mA at ss_cold
XM5n outn cmgate vdda vdda sg13_lv_pmos w=240u l=0.2u ng=15 as=43.52p ad=43.52p ps=261.44u pd=261.44u $ 16 um fingers, as the loop sets its gate and no mirror needs them equal to a unit; carries the stage-two current that the load resistors leave, up to 0.75 mA at ss_cold

* fast shunt set
* The sets are sized for the least transimpedance, with slow transistors and bcs rppd.
* The switches sit at the input end, where the swing is least. At a 0.73 V common mode
* the nmos has under 0.5 V of drive, so the pmos carries the switch.
XRfastp fbp fastp vssa rppd w=1u l=26.96u b=0 $ 7 kOhm
XRfastn fbn fastn vssa rppd w=1u l=26.96u b=0 $ 7 kOhm
XCfastp fbp fastp cap_cmim w=3u l=3.5u $ about 16 fF, a phase-lead zero near 1.4 GHz that damps the outer loop's ringing after a 20 mA overload at ss_cold
XCfastn fbn fastn cap_cmim w=3u l=3.5u $ about 16 fF, a phase-lead zero near 1.4 GHz that damps the outer loop's ringing after a 20 mA overload at ss_cold
XSfastpn fastp rangeb inn vssa sg13_lv_nmos w=16u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ little help at 0.75 V, kept for lower common modes
XSfastpp fastp range inn vdda sg13_lv_pmos w=64u l=0.13u ng=4 as=13.6p ad=13.6p ps=81.7u pd=81.7u $ 103 Ohm with the nmos at tt, 1.5% of 7 kOhm
XSfastnn fastn rangeb inp vssa sg13_lv_nmos w=16u l=0.13u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u $ little help at 0.75 V, kept for lower common modes
XSfastnp fastn range inp vdda sg13_lv_pmos w=64u l=0.13u ng=4 as=13.6p ad=13.6p ps=81.7u pd=81.7u $ 103 Ohm with the nmos at tt, 1.5% of 7 kOhm

* slow shunt set
XRslowp fbp slowp vssa rppd w=1u l=79.49u b=0 $ 20.5 kOhm
XRslown fbn slown vssa rppd w=1u l=79.49u b=0 $ 20.5 kOhm
XSslowpn slowp range inn vssa sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ little help at 0.75 V, kept for lower common modes
XSslowpp slowp rangeb inn vdda sg13_lv_pmos w=32u l=0.13u ng=2 as=8.16p ad=8.16p ps=49.02u pd=49.02u $ 211 Ohm with the nmos at tt, 1.0% of 20.5 kOhm
XSslownn slown range inp vssa sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ little help at 0.75 V, kept for lower common modes
XSslownp slown rangeb inp vdda sg13_lv_pmos w=32u l=0.13u ng=2 as=8.16p ad=8.16p ps=49.02u pd=49.02u $ 211 Ohm with the nmos at tt, 1.0% of 20.5 kOhm

* input clamp
* Each input has an nmos shunt whose gate a pmos detector lifts once the input rises
* past clamptop. The detector copies XMb, whose source sits on clamptop, so the onset
* follows the reference rather than vdda. At rest the detector leaks about 6 uA at tt
* and 14 uA at 105 C, which lowers the input common mode through the shunt resistors.
XMcp inp clampp vssa vssa sg13_lv_nmos w=80u l=0.13u ng=16 as=14.45p ad=14.45p ps=90.78u pd=90.78u $ sinks 20 mA within 1.25 V with its gate near 1 V at ss_hot; 43.5 fF at the input
XMcn inn clampn vssa vssa sg13_lv_nmos w=80u l=0.13u ng=16 as=14.45p ad=14.45p ps=90.78u pd=90.78u $ sinks 20 mA within 1.25 V with its gate near 1 V at ss_hot; 43.5 fF at the input
XMdp clampp clampref inp vdda sg13_lv_pmos w=48u l=0.13u ng=6 as=9.52p ad=9.52p ps=58.38u pd=58.38u $ 24 units of XMb, whose current grows with the input above clamptop until the shunt gate passes threshold
XMdn clampn clampref inn vdda sg13_lv_pmos w=48u l=0.13u ng=6 as=9.52p ad=9.52p ps=58.38u pd=58.38u $ 24 units of XMb, whose current grows with the input above clamptop until the shunt gate passes threshold
XRcp clampp vssa vssa rppd w=4u l=12.36u b=0 $ 800 Ohm, lets the shunt gate fall fast enough that the width of mark_lo keeps growing above 1.6 mA
XRcn clampn vssa vssa rppd w=4u l=12.36u b=0 $ 800 Ohm, lets the shunt gate fall fast enough that the width of mark_lo keeps growing above 1.6 mA
XMq clamptop pbias vdda vdda sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ one pbias unit, 25 uA for the reference
XMb clampref clampref clamptop vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ reference unit of the detector, as XMdp sees it at the onset
XRq clampref vssa vssa rppd w=1u l=55u b=0 $ 14 kOhm, puts clamptop about 0.25 V above the input rest at tt
XCq clampref vssa cap_cmim w=20u l=20u $ about 600 fF, holds clampref while the detector gates take their charge

* range complement
XMip rangeb range vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives about 70 fF of switch gates
XMin rangeb range vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives about 70 fF of switch gates
.ends
