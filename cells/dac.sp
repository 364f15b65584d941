* threshold DAC

* switch driver of one DAC input
.subckt dacdrive d on off von vddd vssd
XM1 inv d vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input inverter
XM2 inv d vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ input inverter
XM3 buf inv vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second inverter
XM4 buf inv vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ second inverter
XM5 on inv vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ driver of the outp switch
XM6 on inv von vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ driver of the outp switch, pulls up to von only
XM7 off buf vssd vssd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ driver of the outn switch
XM8 off buf von vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ driver of the outn switch, pulls up to von only
.ends dacdrive

.subckt dac d0 d1 d2 d3 d4 d5 d6 busy outp outn ndac vddd vssd vssa

* switch-on level
* The switch gates swing between vssd and von, which a replica of one cell sets so that
* every current source sees the drain voltage of the ndac diode (0.5 percent per 10 mV).
* The replica current comes from four unit sources cascoded by four unit switches on von,
* so it is four cells' current at the cells' own drain voltage at every corner.
XMr1 sink ndac vssa vssa sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ 4 units, 2.5 uA replica current
XMr6 mirror von sink vssa sg13_lv_nmos w=0.6u l=0.25u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u $ four unit switches, hold XMr1 at the cell drain voltage
XMr2 mirror mirror vddd vddd sg13_lv_pmos w=16u l=2u ng=2 as=4.08p ad=2.72p ps=24.72u pd=16.68u $ weak inversion and l=2u, so the copy holds with 0.15 V across XMr3 at ss_cold
XMr3 von mirror vddd vddd sg13_lv_pmos w=16u l=2u ng=2 as=4.08p ad=2.72p ps=24.72u pd=16.68u $ matched to XMr2
XMr4 von von replica vssa sg13_lv_nmos w=0.6u l=0.25u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u $ four unit switches, same current density as every cell switch
XMr5 replica replica vssa vssa sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ four unit sources as a diode, so the cells sit at the reference's drain voltage
XC1 von vssa cap_cmim w=30u l=30u $ 1.4 pF holds von while the drivers switch

* start-up
* The replica loop also rests with von at 0 V and no current. A weak pull-up then holds the
* kick node high, and XMs3 pulls the mirror node down until the mirror drives von up and
* XMs2 takes the kick node low. A diode from the mirror node to von, the first form, lifted
* von too slowly at ss_cold (note "Start-up from the zero state").
XMs1 kick vssd vddd vddd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, about 1 uA, the bias block's kick device
XMs2 kick von vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds kick low once von is up
XMs3 mirror kick vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the mirror node down from the zero-current state; off at rest, so the replica current holds

* input drivers, one per bit and one for busy
Xdrive0 d0 d0on d0off von vddd vssd dacdrive
Xdrive1 d1 d1on d1off von vddd vssd dacdrive
Xdrive2 d2 d2on d2off von vddd vssd dacdrive
Xdrive3 d3 d3on d3off von vddd vssd dacdrive
Xdrive4 d4 d4on d4off von vddd vssd dacdrive
Xdrive5 d5 d5on d5off von vddd vssd dacdrive
Xdrive6 d6 d6on d6off von vddd vssd dacdrive
Xdrivebusy busy busyon busyoff von vddd vssd dacdrive

* Each current source has its own switch pair, both held in saturation at vdda - 0.40 V.
* cell 0
XM0s cell0 ndac vssa vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 unit fingers of w=1u l=2u, one mismatch draw per cell
XM0p outp d0on cell0 vssa sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 1 unit switches of 0.15u, same density as the replica
XM0n outn d0off cell0 vssa sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matched to the outp switch

* cell 1
XM1s cell1 ndac vssa vssa sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u $ 2 unit fingers of w=1u l=2u, one mismatch draw per cell
XM1p outp d1on cell1 vssa sg13_lv_nmos w=0.3u l=0.25u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u $ 2 unit switches of 0.15u, same density as the replica
XM1n outn d1off cell1 vssa sg13_lv_nmos w=0.3u l=0.25u ng=2 as=0.102p ad=0.051p ps=1.96u pd=0.98u $ matched to the outp switch

* cell 2
XM2s cell2 ndac vssa vssa sg13_lv_nmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u $ 4 unit fingers of w=1u l=2u, one mismatch draw per cell
XM2p outp d2on cell2 vssa sg13_lv_nmos w=0.6u l=0.25u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u $ 4 unit switches of 0.15u, same density as the replica
XM2n outn d2off cell2 vssa sg13_lv_nmos w=0.6u l=0.25u ng=4 as=0.153p ad=0.102p ps=2.94u pd=1.96u $ matched to the outp switch

* cell 3
XM3s cell3 ndac vssa vssa sg13_lv_nmos w=8u l=2u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u $ 8 unit fingers of w=1u l=2u, one mismatch draw per cell
XM3p outp d3on cell3 vssa sg13_lv_nmos w=1.2u l=0.25u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u $ 8 unit switches of 0.15u, same density as the replica
XM3n outn d3off cell3 vssa sg13_lv_nmos w=1.2u l=0.25u ng=8 as=0.255p ad=0.204p ps=4.9u pd=3.92u $ matched to the outp switch

* cell 4
XM4s cell4 ndac vssa vssa sg13_lv_nmos w=16u l=2u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u $ 16 unit fingers of w=1u l=2u, one mismatch draw per cell
XM4p outp d4on cell4 vssa sg13_lv_nmos w=2.4u l=0.25u ng=16 as=0.459p ad=0.408p ps=8.82u pd=7.84u $ 16 unit switches of 0.15u, same density as the replica
XM4n outn d4off cell4 vssa sg13_lv_nmos w=2.4u l=0.25u ng=16 as=0.459p ad=0.408p ps=8.82u pd=7.84u $ matched to the outp switch

* cell 5
XM5s cell5 ndac vssa vssa sg13_lv_nmos w=32u l=2u ng=32 as=5.78p ad=5.44p ps=45.56u pd=42.88u $ 32 unit fingers of w=1u l=2u, one mismatch draw per cell
XM5p outp d5on cell5 vssa sg13_lv_nmos w=4.8u l=0.25u ng=32 as=0.867p ad=0.816p ps=16.66u pd=15.68u $ 32 unit switches of 0.15u, same density as the replica
XM5n outn d5off cell5 vssa sg13_lv_nmos w=4.8u l=0.25u ng=32 as=0.867p ad=0.816p ps=16.66u pd=15.68u $ matched to the outp switch

* cell 6
XM6s cell6 ndac vssa vssa sg13_lv_nmos w=64u l=2u ng=64 as=11.22p ad=10.88p ps=88.44u pd=85.76u $ 64 unit fingers of w=1u l=2u, one mismatch draw per cell
XM6p outp d6on cell6 vssa sg13_lv_nmos w=9.6u l=0.25u ng=64 as=1.683p ad=1.632p ps=32.34u pd=31.36u $ 64 unit switches of 0.15u, same density as the replica
XM6n outn d6off cell6 vssa sg13_lv_nmos w=9.6u l=0.25u ng=64 as=1.683p ad=1.632p ps=32.34u pd=31.36u $ matched to the outp switch

* half cell
XMh1 half ndac vssa vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ with XMh2 one device of twice the unit length, half a unit; this one runs in triode by design
XMh2 cellh ndac half vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ upper half of the stacked half-unit source
XMhn outn busyon cellh vssa sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half a unit switch, 0.15u at twice the length
XMhp outp busyoff cellh vssa sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matched to XMhn
.ends
