# DAC reference copy error

The first operating point at tt (bias_op.sp) showed two errors in the 20 uA DAC reference. The
opamp held `force` at 0.5915 V, 8.5 mV below vref, because its PMOS loads (w=2u l=1u at 2.6 uA)
sat at a different gate voltage from the pass device that their output drives. The copy device
XMP6 also delivered about 1% more than the pass device XMP5, because its drain sat on the DAC
reference diode at 0.27 V while XMP5's drain sat at 0.6 V.

The opamp loads now run at the pass device's current density, and a 16 kOhm rppd (XR4) in series
with the diode brings the drain of XMP6 to within 10 mV of `force` at tt. The run now gives
`force` at 0.6001 V and 20.007 uA in the diode against 20.000 uA in the pass device. At ss_cold,
where the diode needs 0.34 V, the copy is 0.4% below the pass device.

The deck bias_op.sp of these figures is not kept, so they come from a run that cannot be repeated as it was.
