* dac_output_cap jig: capacitance that one DAC adds at each branch output
.param code=127
.param bit0={floor(code/1) - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)} bit5={floor(code/32) - 2*floor(code/64)}
.param bit6={floor(code/64) - 2*floor(code/128)}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* DAC reference: the bias block's 20 uA into a copy of its ndac diode
Iref vdda ndac 20u
XMdiode ndac ndac 0 0 sg13_lv_nmos w=32u l=2u ng=32 as=5.78p ad=5.44p ps=45.56u pd=42.88u

* Hold both outputs at the branch output level of the channel (vdda - 0.21 to 0.31 V over
* the locked corners) and drive outp alone, so the current into outp gives its capacitance.
Voutp outp 0 dc {vdd-0.3} ac 1
Voutn outn 0 dc {vdd-0.3} ac 0

* code pins, unsigned; a bit at 1 turns its cell's outp switch on
Vd0 d0 0 {bit0*vddd}
Vd1 d1 0 {bit1*vddd}
Vd2 d2 0 {bit2*vddd}
Vd3 d3 0 {bit3*vddd}
Vd4 d4 0 {bit4*vddd}
Vd5 d5 0 {bit5*vddd}
Vd6 d6 0 {bit6*vddd}
Vbusy busy 0 0

xdac d0 d1 d2 d3 d4 d5 d6 busy outp outn ndac vddd 0 0 dac

.control
set num_threads=1
save i(voutp)

* every switch on at outp, then every one off
foreach unsigned 127 0
  alterparam code = $unsigned
  reset
  ac lin 1 100e6 100e6
  let farads = imag(-i(voutp)) / (2 * pi * 100e6)
  let femtofarads = farads * 1e15
  echo "outp_code_{$unsigned}_ff = $&femtofarads"
end
.endc
.end
