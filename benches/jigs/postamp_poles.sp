* postamp_poles jig: pole of each post-amplifier stage and its operating margins
.include $ROOT/cells/essrx.sp
.include $ROOT/benches/harness.sp
.include $ROOT/benches/codes.sp

* Start the operating point with each DAC's switch level near its value, as the
* calibration bench does. Some ss_cold operating points end in nan without it.
.nodeset v(xdut.xdaclo.von)=0.9 v(xdut.xdachi.von)=0.9

Iapd 0 inp dc 0 ac 1

.control
set num_threads=1
save v(vdda) v(tiap) v(tian) v(xdut.xpost.midp) v(xdut.xpost.midn) v(xdut.outap) v(xdut.outan)

* margins of the stacked devices, with the instance names of --schematic
op
foreach dev xpost.xm1 xpost.xm3 xpost.xma1 xpost.xma3 xpost.xma5
  let margin = (@n.xdut.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.{$dev}.nsg13_lv_nmos[vdss]) * 1e3
  echo "margin $dev: $&margin mV"
end
let drop = (v(vdda) - v(xdut.outap)) * 1e3
echo "branch output $&drop mV below vdda"

* gain of each stage and the frequency where it falls 3 dB below 10 MHz
ac dec 40 10e6 20e9
let first = mag((v(xdut.xpost.midp) - v(xdut.xpost.midn)) / (v(tiap) - v(tian)))
let second = mag((v(xdut.outap) - v(xdut.outan)) / (v(xdut.xpost.midp) - v(xdut.xpost.midn)))
let first_gain = first[0]
let second_gain = second[0]
let level = first_gain / sqrt(2)
meas ac first_pole_hz when first=$&level fall=1
let level = second_gain / sqrt(2)
meas ac second_pole_hz when second=$&level fall=1
echo "first_gain = $&first_gain"
echo "second_gain = $&second_gain"
.endc
.end
